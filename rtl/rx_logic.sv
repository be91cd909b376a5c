// Receiver logic

module rx_logic (
    input  logic        clk250,
    input  logic        clk125,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        dsel_i,
    output logic        dsel_q,
    output logic [7:0]  dw,
    output logic        esel_i,
    output logic        esel_q,
    output logic [7:0]  ew,
    output logic        locked,
    output logic        lock_fail
);

    localparam logic [1:0] FAIL = 2'd3;

    logic              rst250_n;
    logic              rst125_n;
    logic              b_edge;
    logic              vote_up;
    logic              vote_down;
    logic [1:0]        state;
    logic [1:0]        state_up;
    logic [1:0]        state_down;
    logic [1:0]        state_hold;
    logic              override;
    logic              restart;
    logic              prbs_clear;
    logic [9:0]        kp_acq;
    logic [9:0]        kp_trk;
    logic [9:0]        kp_acq_next;
    logic [9:0]        kp_trk_next;
    logic [7:0]        ki;
    logic [4:0]        edge_offset;
    logic [15:0]       timeout_words;
    logic [15:0]       lock_words;
    logic [3:0]        acq_reversals;
    logic [4:0]        override_code;
    logic [12:0]       phase;
    logic signed [9:0] integral;
    logic [9:0]        kp;
    logic              over_up;
    logic              under_down;
    logic [4:0]        override_next;
    logic [4:0]        dcode;
    logic [4:0]        ecode;
    logic [15:0]       prbs_errors;
    logic              prbs_synced;

    // Release reset in each clock domain
    rx_reset_sync reset_250 (.clk(clk250), .rst_n(rst_n), .rst_sync_n(rst250_n));
    rx_reset_sync reset_125 (.clk(clk125), .rst_n(rst_n), .rst_sync_n(rst125_n));

    rx_deser16 deser (
        .clk250, .clk125, .rst250_n, .rst125_n, .d,
        .b_edge, .word, .word_valid
    );

    rx_bbpd bbpd (
        .clk250, .rst250_n, .b_edge, .d, .e,
        .vote_up, .vote_down
    );

    rx_lock_seq lock_seq (
        .clk125, .rst125_n, .restart, .override, .vote_up, .vote_down,
        .acq_reversals, .lock_words, .timeout_words,
        .state, .state_up, .state_down, .state_hold, .locked, .lock_fail
    );

    rx_loop_filter loop_filter (
        .clk125, .rst125_n, .vote_up, .vote_down, .state, .state_up, .state_down, .state_hold,
        .restart, .override, .override_code, .kp_acq_next, .kp_trk_next, .ki,
        .phase, .integral, .kp, .over_up, .under_down, .override_next
    );

    rx_pi_ctrl pi_ctrl (
        .clk125, .rst125_n,
        .update(state != FAIL && !restart),
        .vote_up, .vote_down, .phase, .integral, .kp, .over_up, .under_down, .override, .override_next,
        .edge_offset,
        .dsel_i, .dsel_q, .dw, .dcode,
        .esel_i, .esel_q, .ew, .ecode
    );

    rx_prbs7_chk prbs7_chk (
        .clk125, .rst125_n, .clear(prbs_clear), .word, .word_valid,
        .errors(prbs_errors), .synced(prbs_synced)
    );

    rx_regs regs (
        .clk125, .rst125_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .state, .locked, .lock_fail, .dcode, .ecode, .phase, .integral,
        .prbs_errors, .prbs_synced,
        .override, .restart, .prbs_clear, .kp_acq, .kp_trk, .kp_acq_next, .kp_trk_next, .ki, .edge_offset,
        .timeout_words, .lock_words, .acq_reversals, .override_code
    );

endmodule
