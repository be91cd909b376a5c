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
    logic signed [2:0] pair_held [4];
    logic signed [3:0] quad [2];
    logic signed [4:0] count_now;
    logic signed [4:0] count;
    logic signed [4:0] count_newer;
    logic signed [4:0] count_older_negated;

    // Classify each edge bit
    assign history    = {d, last_bit};
    assign transition = history[7:0] ^ history[8:1];
    assign early      = transition & ~(e ^ history[7:0]);
    assign late       = transition & (e ^ history[7:0]);

    // Count early minus late by pairs
    always_comb begin
        for (int k = 0; k < 4; k++)
            pair[k] = $signed({2'b0, early[2 * k]}) + $signed({2'b0, early[2 * k + 1]})
                    - $signed({2'b0, late[2 * k]}) - $signed({2'b0, late[2 * k + 1]});
    end

    // Register the pairs at the input
    // The demux word settles about 2 ns before the edge that takes it, too
    // late for the whole count at the slow corners, so the count finishes a
    // clk250 cycle later.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            last_bit <= 1'b0;
            for (int k = 0; k < 4; k++)
                pair_held[k] <= '0;
        end else begin
            last_bit <= d[7];
            for (int k = 0; k < 4; k++)
                pair_held[k] <= pair[k];
        end
    end

    // Sum the pairs
    always_comb begin
        for (int k = 0; k < 2; k++)
            quad[k] = pair_held[2 * k] + pair_held[2 * k + 1];
        count_now = quad[0] + quad[1];
    end

    // Register every half-word count
    // The registers that the vote reads are loaded on B edges only, so they
    // are stable across the A edge that clk125 trails by the divider skew.
    // The older count is kept negated, which leaves only a compare between
    // the two registers and the vote.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            count               <= '0;
            count_newer         <= '0;
            count_older_negated <= '0;
        end else begin
            count <= count_now;
            if (b_edge) begin
                count_newer         <= count_now;
                count_older_negated <= -count;
            end
        end
    end

    // Vote on the sign of the sum
    assign vote_up   = (count_newer > count_older_negated);
    assign vote_down = (count_newer < count_older_negated);

endmodule
