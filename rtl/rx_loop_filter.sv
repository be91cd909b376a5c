// Loop filter

module rx_loop_filter (
    input  logic              clk125,
    input  logic              rst125_n,
    input  logic              vote_up,
    input  logic              vote_down,
    input  logic [1:0]        state,
    input  logic [1:0]        state_up,
    input  logic [1:0]        state_down,
    input  logic [1:0]        state_hold,
    input  logic              restart,
    input  logic              override,
    input  logic [4:0]        override_code,
    input  logic [9:0]        kp_acq_next,
    input  logic [9:0]        kp_trk_next,
    input  logic [7:0]        ki,
    output logic [12:0]       phase,
    output logic signed [9:0] integral,
    output logic [9:0]        kp,
    output logic              over_up,
    output logic              under_down,
    output logic [4:0]        override_next
);

    localparam logic [1:0] ACQUIRE = 2'd0;
    localparam logic [1:0] FAIL    = 2'd3;

    logic signed [11:0] gain;
    logic signed [11:0] integral_wide;
    logic [12:0]        integral_phase;
    logic [12:0]        sum_up;
    logic [12:0]        sum_down;
    logic [12:0]        phase_up;
    logic [12:0]        phase_down;
    logic [12:0]        phase_hold;
    logic signed [11:0] integral_raw_up;
    logic signed [11:0] integral_raw_down;
    logic signed [9:0]  integral_up;
    logic signed [9:0]  integral_down;
    logic [4:0]         code_now;
    logic [4:0]         distance;
    logic [12:0]        next_up;
    logic [12:0]        next_hold;
    logic [12:0]        next_down;
    logic signed [9:0]  next_integral_up;
    logic signed [9:0]  next_integral_hold;
    logic signed [9:0]  next_integral_down;

    // Gain of the state in effect
    // It is registered with the state, because the state decode and the
    // choice between the two gains would otherwise lead every adder below.
    // The reset value is KP_ACQ's, as the sequencer starts in acquire.
    function automatic logic [9:0] gain_of(input logic [1:0] next_state);
        return (next_state == ACQUIRE) ? kp_acq_next : kp_trk_next;
    endfunction

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n)
            kp <= 10'd512;
        else if (vote_up)
            kp <= gain_of(state_up);
        else if (vote_down)
            kp <= gain_of(state_down);
        else
            kp <= gain_of(state_hold);
    end

    assign gain           = {2'b0, kp};
    assign integral_wide  = {{2{integral[9]}}, integral};
    assign integral_phase = {{3{integral[9]}}, integral};

    // Test the step clamps
    assign over_up    = (integral_wide + gain > 12'sd512);
    assign under_down = (integral_wide - gain < -12'sd512);

    // Advance the phase for each vote
    // The unclamped sums are formed alongside the clamp tests rather than
    // after them, to keep the clamp out of the carry path.
    assign sum_up     = phase + integral_phase + {1'b0, gain};
    assign sum_down   = phase + integral_phase - {1'b0, gain};
    assign phase_up   = over_up ? phase + 13'd512 : sum_up;
    assign phase_down = under_down ? phase - 13'd512 : sum_down;
    assign phase_hold = phase + integral_phase;

    // Clamp the integral
    assign integral_raw_up   = integral_wide + {4'b0, ki};
    assign integral_raw_down = integral_wide - {4'b0, ki};
    assign integral_up   = (integral_raw_up > 12'sd511) ? 10'sd511 : integral_raw_up[9:0];
    assign integral_down = (integral_raw_down < -12'sd511) ? -10'sd511 : integral_raw_down[9:0];

    // Step the override target at most 2 codes
    assign code_now = phase[12:8];
    assign distance = override_code - code_now;
    assign override_next = (distance > 5'd2 && distance < 5'd16) ? code_now + 5'd2
                         : (distance >= 5'd16 && distance < 5'd30) ? code_now - 5'd2
                         : override_code;

    // Choose the three candidates ahead of the vote
    always_comb begin
        if (restart || state == FAIL) begin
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

        if (restart) begin
            next_integral_up   = '0;
            next_integral_hold = '0;
            next_integral_down = '0;
        end else if (override || state == ACQUIRE || state == FAIL) begin
            next_integral_up   = integral;
            next_integral_hold = integral;
            next_integral_down = integral;
        end else begin
            next_integral_up   = integral_up;
            next_integral_hold = integral;
            next_integral_down = integral_down;
        end
    end

    // Let the vote select
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (vote_up) begin
            phase    <= next_up;
            integral <= next_integral_up;
        end else if (vote_down) begin
            phase    <= next_down;
            integral <= next_integral_down;
        end else begin
            phase    <= next_hold;
            integral <= next_integral_hold;
        end
    end

endmodule
