// Interpolator control sets

module rx_pi_ctrl (
    input  logic       clk125,
    input  logic       rst125_n,
    input  logic       update,
    input  logic       vote_up,
    input  logic       vote_down,
    input  logic [4:0] target_down,
    input  logic [4:0] target_hold,
    input  logic [4:0] target_up,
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

    // Decode the three candidates ahead of the vote
    // The edge steps subtract the edge code less the offset, which depends
    // on registers only, so no adder follows the edge target's own.
    assign edge_base = ecode - offset_next;
    assign data_down = update ? next_set(data_set, target_down, target_down - dcode) : data_set;
    assign data_hold = update ? next_set(data_set, target_hold, target_hold - dcode) : data_set;
    assign data_up   = update ? next_set(data_set, target_up, target_up - dcode) : data_set;
    assign edge_down = update ? next_set(edge_set, target_down + offset_next, target_down - edge_base) : edge_set;
    assign edge_hold = update ? next_set(edge_set, target_hold + offset_next, target_hold - edge_base) : edge_set;
    assign edge_up   = update ? next_set(edge_set, target_up + offset_next, target_up - edge_base) : edge_set;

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
