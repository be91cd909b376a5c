// PRBS7 checker

module rx_prbs7_chk (
    input  logic        clk125,
    input  logic        rst125_n,
    input  logic        clear,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic [15:0] errors,
    output logic        synced
);

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  mismatches;
    logic [16:0] errors_sum;

    // Extend the stream from the seed, oldest bit first
    always_comb begin
        stream[6:0] = synced ? history : word[6:0];
        for (int n = 7; n < 23; n++)
            stream[n] = stream[n - 7] ^ stream[n - 6];
    end

    // Compare with the word
    assign mismatch = synced ? (stream[22:7] ^ word) : {stream[15:7] ^ word[15:7], 7'b0};

    always_comb begin
        mismatches = '0;
        for (int n = 0; n < 16; n++)
            mismatches = mismatches + {4'b0, mismatch[n]};
    end

    assign errors_sum = {1'b0, errors} + {12'b0, mismatches};

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            history <= '0;
            synced  <= 1'b0;
            errors  <= '0;
        end else if (clear) begin
            synced <= 1'b0;
            errors <= '0;
        end else if (word_valid) begin
            if (synced) begin
                // Count mismatches and run on from the checker's own bits
                history <= stream[22:16];
                errors  <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
                if (mismatches > 5'd4)
                    synced <= 1'b0;
            end else begin
                // Seed from the word and synchronise on a clean match
                history <= stream[15:9];
                synced  <= (mismatch == '0);
            end
        end
    end

endmodule
