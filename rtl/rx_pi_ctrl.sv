// Interpolator control sets

module rx_pi_ctrl (
    input  logic       clk125,
    input  logic       rst125_n,
    input  logic       update,
    input  logic       vote_up,
    input  logic       vote_down,
    input  logic [12:0] phase,
    input  logic signed [9:0] integral,
    input  logic [9:0] kp,
    input  logic       over_up,
    input  logic       under_down,
    input  logic       override,
    input  logic [4:0] override_next,
    input  logic [4:0] edge_offset,
    output logic       dsel_i,
    output logic       dsel_q,
    output logic [7:0] dw,
    output logic [4:0] dcode,
    output logic       esel_i,
    output logic       esel_q,
    output logic [7:0] ew,
    output logic [4:0] ecode
);

    // A set is {code, sel_i, sel_q, w}
    localparam logic [14:0] DATA_RESET = {5'd0, 1'b0, 1'b0, 8'h00};
    localparam logic [14:0] EDGE_RESET = {5'd8, 1'b1, 1'b0, 8'hff};

    // Decode one code into {sel_i, sel_q, w}
    function automatic logic [9:0] code_set(input logic [4:0] code);
        logic [3:0] units;
        logic [7:0] w;
        units = code[3] ? 4'd8 - {1'b0, code[2:0]} : {1'b0, code[2:0]};
        for (int j = 0; j < 8; j++)
            w[j] = (j < units);
        return {code[4] ^ code[3], code[4], w};
    endfunction

    // Move one set toward a target
    // A sign that would change while its pair still carries units stops the
    // code at the first quadrant boundary on the way, with the old sign kept.
    // The step is the target minus the code, modulo 32, so its bit 4 gives
    // the direction of the shorter way round.
    function automatic logic [14:0] next_set(input logic [14:0] current, input logic [4:0] target,
                                             input logic [4:0] step);
        logic [4:0] code;
        logic       sel_i;
        logic       sel_q;
        logic [7:0] w;
        logic [4:0] boundary;
        logic [9:0] target_set;
        logic [9:0] boundary_set;
        {code, sel_i, sel_q, w} = current;
        if (!step[4])
            boundary = {code[4:3] + 2'd1, 3'b0};
        else if (code[2:0] != 3'd0)
            boundary = {code[4:3], 3'b0};
        else
            boundary = {code[4:3] - 2'd1, 3'b0};
        target_set   = code_set(target);
        boundary_set = code_set(boundary);
        if (target_set[9] != sel_i && !w[7])
            return {boundary, sel_i, boundary_set[8:0]};
        else if (target_set[8] != sel_q && w[0])
            return {boundary, boundary_set[9], sel_q, boundary_set[7:0]};
        else
            return {target, target_set};
    endfunction

    logic [14:0] data_set;
    logic [14:0] edge_set;
    logic [4:0]  offset;
    logic [4:0]  offset_diff;
    logic [4:0]  offset_next;
    logic [4:0]  edge_base;
    logic [14:0] data_down;
    logic [14:0] data_hold;
    logic [14:0] data_up;
    logic [14:0] edge_down;
    logic [14:0] edge_hold;
    logic [14:0] edge_up;
    logic [12:0] integral_phase;
    logic [12:0] gain_up;
    logic [12:0] gain_down;
    logic [4:0]  code_above;
    logic [4:0]  code_below;
    logic [4:0]  data_target_up;
    logic [4:0]  data_target_hold;
    logic [4:0]  data_target_down;
    logic [4:0]  data_step_up;
    logic [4:0]  data_step_hold;
    logic [4:0]  data_step_down;
    logic [4:0]  edge_target_up;
    logic [4:0]  edge_target_hold;
    logic [4:0]  edge_target_down;
    logic [4:0]  edge_step_up;
    logic [4:0]  edge_step_hold;
    logic [4:0]  edge_step_down;

    // Move the offset in effect at most 2 codes toward the register
    // A write to EDGE_OFFSET would otherwise jump the edge set by up to 16
    // codes and could flip a sign while its pair still carries units.
    assign offset_diff = edge_offset - offset;
    always_comb begin
        if (offset_diff == 5'd0)
            offset_next = offset;
        else if (offset_diff == 5'd1 || offset_diff == 5'd31)
            offset_next = edge_offset;
        else if (!offset_diff[4])
            offset_next = offset + 5'd2;
        else
            offset_next = offset - 5'd2;
    end

    // Upper bits of one vote's next phase with a code added
    // The code joins the loop filter's phase step in one sum, so each set's
    // target and step come out of one carry chain rather than two in a row.
    // The cases follow rx_loop_filter, which keeps the phase itself. Under a
    // restart and in fail both sets hold, so those cases are left out. Every
    // input is an argument, because Icarus updates a continuous assignment
    // only when a function's arguments change.
    function automatic logic [4:0] code_after(input logic overridden, input logic [4:0] override_code_next,
                                              input logic clamped, input logic [4:0] clamped_code,
                                              input logic [12:0] phase_now, input logic [12:0] integral_now,
                                              input logic [12:0] gain_step, input logic [4:0] code);
        logic [12:0] sum;
        sum = phase_now + integral_now + gain_step + {code, 8'b0};
        if (overridden)
            return override_code_next + code;
        else if (clamped)
            return clamped_code + code;
        else
            return sum[12:8];
    endfunction

    assign integral_phase = {{3{integral[9]}}, integral};
    assign gain_up        = {3'b0, kp};
    assign gain_down      = -{3'b0, kp};
    assign code_above     = phase[12:8] + 5'd2;
    assign code_below     = phase[12:8] - 5'd2;

    // Targets and steps of both sets for each vote
    assign data_target_up   = code_after(override, override_next, over_up, code_above, phase, integral_phase,
                                         gain_up, 5'd0);
    assign data_target_hold = code_after(override, override_next, 1'b0, code_above, phase, integral_phase,
                                         13'd0, 5'd0);
    assign data_target_down = code_after(override, override_next, under_down, code_below, phase, integral_phase,
                                         gain_down, 5'd0);
    assign data_step_up     = code_after(override, override_next, over_up, code_above, phase, integral_phase,
                                         gain_up, -dcode);
    assign data_step_hold   = code_after(override, override_next, 1'b0, code_above, phase, integral_phase,
                                         13'd0, -dcode);
    assign data_step_down   = code_after(override, override_next, under_down, code_below, phase, integral_phase,
                                         gain_down, -dcode);
    assign edge_target_up   = code_after(override, override_next, over_up, code_above, phase, integral_phase,
                                         gain_up, offset_next);
    assign edge_target_hold = code_after(override, override_next, 1'b0, code_above, phase, integral_phase,
                                         13'd0, offset_next);
    assign edge_target_down = code_after(override, override_next, under_down, code_below, phase, integral_phase,
                                         gain_down, offset_next);
    assign edge_step_up     = code_after(override, override_next, over_up, code_above, phase, integral_phase,
                                         gain_up, -edge_base);
    assign edge_step_hold   = code_after(override, override_next, 1'b0, code_above, phase, integral_phase,
                                         13'd0, -edge_base);
    assign edge_step_down   = code_after(override, override_next, under_down, code_below, phase, integral_phase,
                                         gain_down, -edge_base);

    // Decode the three candidates ahead of the vote
    // The edge steps subtract the edge code less the offset, which depends
    // on registers only.
    assign edge_base = ecode - offset_next;
    assign data_down = update ? next_set(data_set, data_target_down, data_step_down) : data_set;
    assign data_hold = update ? next_set(data_set, data_target_hold, data_step_hold) : data_set;
    assign data_up   = update ? next_set(data_set, data_target_up, data_step_up) : data_set;
    assign edge_down = update ? next_set(edge_set, edge_target_down, edge_step_down) : edge_set;
    assign edge_hold = update ? next_set(edge_set, edge_target_hold, edge_step_hold) : edge_set;
    assign edge_up   = update ? next_set(edge_set, edge_target_up, edge_step_up) : edge_set;

    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n)
            offset <= 5'd8;
        else if (update)
            offset <= offset_next;
    end

    // Let the vote select
    always_ff @(posedge clk125 or negedge rst125_n) begin
        if (!rst125_n) begin
            data_set <= DATA_RESET;
            edge_set <= EDGE_RESET;
        end else if (vote_up) begin
            data_set <= data_up;
            edge_set <= edge_up;
        end else if (vote_down) begin
            data_set <= data_down;
            edge_set <= edge_down;
        end else begin
            data_set <= data_hold;
            edge_set <= edge_hold;
        end
    end

    assign {dcode, dsel_i, dsel_q, dw} = data_set;
    assign {ecode, esel_i, esel_q, ew} = edge_set;

endmodule
