// Lock sequencer

module rx_lock_seq (
    input  logic        clk125,
    input  logic        rst125_n,
    input  logic        restart,
    input  logic        override,
    input  logic        vote_up,
    input  logic        vote_down,
    input  logic [3:0]  acq_reversals,
    input  logic [15:0] lock_words,
    input  logic [15:0] timeout_words,
    output logic [1:0]  state,
    output logic        locked,
    output logic        lock_fail
);

    localparam logic [1:0] ACQUIRE = 2'd0;
    localparam logic [1:0] TRACK   = 2'd1;
    localparam logic [1:0] LOCKED  = 2'd2;
    localparam logic [1:0] FAIL    = 2'd3;

    logic [1:0]  state_next;
    logic        last_up;
    logic        last_valid;
    logic        reversal;
    logic [3:0]  reversals;
    logic [3:0]  reversals_next;
    logic [15:0] elapsed;
    logic [15:0] elapsed_next;
    logic [15:0] track_words;
    logic [15:0] track_words_next;

    // Spot a vote reversal
    assign reversal = last_valid && ((vote_up && !last_up) || (vote_down && last_up));

    // Count with saturation
    assign reversals_next   = (reversal && reversals != 4'hf) ? reversals + 4'd1 : reversals;
    assign elapsed_next     = (elapsed != 16'hffff) ? elapsed + 16'd1 : elapsed;
    assign track_words_next = (track_words != 16'hffff) ? track_words + 16'd1 : track_words;

    // Pick the next state
    // The time-out wins over a lock or a pass to track on the same word,
    // because it counts every word before locked.
    always_comb begin
        state_next = state;
        case (state)
            ACQUIRE:
                if (elapsed_next >= timeout_words)
                    state_next = FAIL;
                else if (reversals_next >= acq_reversals)
                    state_next = TRACK;
            TRACK:
                if (elapsed_next >= timeout_words)
                    state_next = FAIL;
                else if (track_words_next >= lock_words)
                    state_next = LOCKED;
            default:
                state_next = state;
        endcase
    end

    // Step the sequence
    // It holds while CTRL.OVERRIDE drives the code, so the time-out cannot
    // run out during a test override.
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            state       <= ACQUIRE;
            locked      <= 1'b0;
            lock_fail   <= 1'b0;
            last_up     <= 1'b0;
            last_valid  <= 1'b0;
            reversals   <= '0;
            elapsed     <= '0;
            track_words <= '0;
        end else if (restart) begin
            state       <= ACQUIRE;
            locked      <= 1'b0;
            lock_fail   <= 1'b0;
            last_up     <= 1'b0;
            last_valid  <= 1'b0;
            reversals   <= '0;
            elapsed     <= '0;
            track_words <= '0;
        end else if (!override) begin
            state     <= state_next;
            locked    <= (state_next == LOCKED);
            lock_fail <= (state_next == FAIL);

            // Remember the last non-zero vote
            if (state == ACQUIRE && (vote_up || vote_down)) begin
                last_up    <= vote_up;
                last_valid <= 1'b1;
            end

            // Count reversals, words and track words
            if (state == ACQUIRE)
                reversals <= reversals_next;
            if (state == ACQUIRE || state == TRACK)
                elapsed <= elapsed_next;
            if (state == TRACK)
                track_words <= track_words_next;
        end
    end

endmodule
