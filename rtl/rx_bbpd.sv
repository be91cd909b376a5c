// Bang-bang phase detector

module rx_bbpd (
    input  logic       clk250,
    input  logic       rst250_n,
    input  logic       b_edge,
    input  logic [7:0] d,
    input  logic [7:0] e,
    output logic       vote_up,
    output logic       vote_down
);

    logic              last_bit;
    logic [8:0]        history;
    logic [7:0]        transition;
    logic [7:0]        early;
    logic [7:0]        late;
    logic signed [2:0] pair [4];
    logic signed [3:0] quad [2];
    logic signed [4:0] count_now;
    logic signed [4:0] count;
    logic signed [4:0] count_older;
    logic signed [4:0] count_newer;
    logic signed [5:0] sum;

    // Classify each edge bit
    assign history    = {d, last_bit};
    assign transition = history[7:0] ^ history[8:1];
    assign early      = transition & ~(e ^ history[7:0]);
    assign late       = transition & (e ^ history[7:0]);

    // Count early minus late in a tree
    always_comb begin
        for (int k = 0; k < 4; k++)
            pair[k] = $signed({2'b0, early[2 * k]}) + $signed({2'b0, early[2 * k + 1]})
                    - $signed({2'b0, late[2 * k]}) - $signed({2'b0, late[2 * k + 1]});
        for (int k = 0; k < 2; k++)
            quad[k] = pair[2 * k] + pair[2 * k + 1];
        count_now = quad[0] + quad[1];
    end

    // Register every half-word count
    // The pair that the vote reads is loaded on B edges only, so it is stable
    // across the A edge that clk125 trails by the divider skew.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            last_bit    <= 1'b0;
            count       <= '0;
            count_older <= '0;
            count_newer <= '0;
        end else begin
            last_bit <= d[7];
            count    <= count_now;
            if (b_edge) begin
                count_older <= count;
                count_newer <= count_now;
            end
        end
    end

    // Vote on the sign of the sum
    assign sum       = {count_older[4], count_older} + {count_newer[4], count_newer};
    assign vote_up   = !sum[5] && (sum != '0);
    assign vote_down = sum[5];

endmodule
