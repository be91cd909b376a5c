// Loop filter

module rx_loop_filter (
    input  logic              clk125,
    input  logic              rst125_n,
    input  logic              vote_up,
    input  logic              vote_down,
    input  logic [1:0]        state,
    input  logic              restart,
    input  logic              override,
    input  logic [4:0]        override_code,
    input  logic [9:0]        kp_acq,
    input  logic [9:0]        kp_trk,
    input  logic [7:0]        ki,
    output logic [12:0]       phase,
    output logic signed [9:0] integral,
    output logic [4:0]        target_down,
    output logic [4:0]        target_hold,
    output logic [4:0]        target_up
);

    localparam logic [1:0] ACQUIRE = 2'd0;
    localparam logic [1:0] FAIL    = 2'd3;

    logic               hold;
    logic signed [11:0] gain;
    logic signed [11:0] integral_wide;
    logic signed [11:0] raw_up;
    logic signed [11:0] raw_down;
    logic signed [11:0] step_up;
    logic signed [11:0] step_down;
    logic [12:0]        phase_up;
    logic [12:0]        phase_down;
    logic [12:0]        phase_hold;
    logic signed [11:0] integral_raw_up;
    logic signed [11:0] integral_raw_down;
    logic signed [9:0]  integral_up;
    logic signed [9:0]  integral_down;
    logic [4:0]         code_now;
    logic [4:0]         distance;
    logic [4:0]         override_next;
    logic [12:0]        next_up;
    logic [12:0]        next_hold;
    logic [12:0]        next_down;
    logic signed [9:0]  next_integral_up;
    logic signed [9:0]  next_integral_down;

    assign hold          = (state == FAIL) || restart;
    assign gain          = (state == ACQUIRE) ? {2'b0, kp_acq} : {2'b0, kp_trk};
    assign integral_wide = {{2{integral[9]}}, integral};

    // Clamp the proportional step
    assign raw_up    = integral_wide + gain;
    assign raw_down  = integral_wide - gain;
    assign step_up   = (raw_up > 12'sd512) ? 12'sd512 : raw_up;
    assign step_down = (raw_down < -12'sd512) ? -12'sd512 : raw_down;

    // Advance the phase for each vote
    assign phase_up   = phase + {step_up[11], step_up};
    assign phase_down = phase + {step_down[11], step_down};
    assign phase_hold = phase + {{3{integral[9]}}, integral};

    // Clamp the integral
    assign integral_raw_up   = integral_wide + {4'b0, ki};
    assign integral_raw_down = integral_wide - {4'b0, ki};
    assign integral_up   = (integral_raw_up > 12'sd511) ? 10'sd511 : integral_raw_up[9:0];
    assign integral_down = (integral_raw_down < -12'sd511) ? -10'sd511 : integral_raw_down[9:0];

    // Step the override target at most 2 codes
    assign code_now = phase[12:8];
    assign distance = override_code - code_now;
    always_comb begin
        if (!distance[4] && distance > 5'd2)
            override_next = code_now + 5'd2;
        else if (distance[4] && distance < 5'd30)
            override_next = code_now - 5'd2;
        else
            override_next = override_code;
    end

    // Choose the three candidates ahead of the vote
    always_comb begin
        if (hold) begin
            next_up   = phase;
            next_hold = phase;
            next_down = phase;
        end else if (override) begin
            next_up   = {override_next, 8'b0};
            next_hold = {override_next, 8'b0};
            next_down = {override_next, 8'b0};
        end else begin
            next_up   = phase_up;
            next_hold = phase_hold;
            next_down = phase_down;
        end

        if (hold || override || state == ACQUIRE) begin
            next_integral_up   = integral;
            next_integral_down = integral;
        end else begin
            next_integral_up   = integral_up;
            next_integral_down = integral_down;
        end
    end

    assign target_up   = next_up[12:8];
    assign target_hold = next_hold[12:8];
    assign target_down = next_down[12:8];

    // Let the vote select
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (restart) begin
            integral <= '0;
        end else if (vote_up) begin
            phase    <= next_up;
            integral <= next_integral_up;
        end else if (vote_down) begin
            phase    <= next_down;
            integral <= next_integral_down;
        end else begin
            phase <= next_hold;
        end
    end

endmodule
