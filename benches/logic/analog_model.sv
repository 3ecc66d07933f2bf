// ------------------------------------------------------------------------------
// analog_model.sv    analog blocks as the logic sees them
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module analog_model (
    input  logic       clk,
    input  logic [3:0] coarse0,
    input  logic [3:0] coarse1,
    input  logic [3:0] coarse2,
    input  logic [5:0] fine0,
    input  logic [5:0] fine1,
    input  logic [5:0] fine2,
    input  logic [3:0] div_m,
    input  logic [1:0] bias,
    input  logic       pd,
    input  logic       inj_en,
    input  logic       sel_ring,
    input  logic       out_en,
    input  logic       park,
    input  int         fit,
    input  real        temp,
    input  logic       dead,
    input  real        scale,
    input  real        skew,
    input  real        jitter,
    input  logic [6:0] trim,
    input  real        null_zero,
    input  real        null_one,
    input  real        trim_step,
    input  real        pol_up,
    input  real        pol_down,
    input  real        pol_up_move,
    input  real        pol_down_move,
    output logic       fd_up,
    output logic       fd_beat,
    output logic       bb_early,
    output logic       bb_pol,
    output logic       div_i,
    output logic       div_q,
    output logic       ref_selected,
    output logic       ring_selected,
    output logic       running
);

    int   seg, edge_count;
    real  seg_t0, seg_t1, seg_theta, seg_rate;
    real  edge_theta, edge_rate;
    logic edge_pulsed;

    ring_model ring (
        .clk, .coarse0, .coarse1, .coarse2, .fine0, .fine1, .fine2, .bias,
        .pd, .inj_en, .fit, .temp, .dead, .scale,
        .seg, .seg_t0, .seg_t1, .seg_theta, .seg_rate,
        .edge_count, .edge_theta, .edge_rate, .edge_pulsed, .running
    );

    div_model divider (
        .seg, .seg_t0, .seg_t1, .seg_theta, .seg_rate, .div_m, .skew, .jitter, .div_i, .div_q
    );

    bb_sampler_model sampler (
        .edge_count, .edge_theta, .edge_rate, .edge_pulsed, .trim, .null_zero, .null_one,
        .trim_step, .pol_up, .pol_down, .pol_up_move, .pol_down_move, .bb_early, .bb_pol
    );

    fd_rot_model detector (
        .clk, .div_i, .div_q, .fd_up, .fd_beat
    );

    out_buf_model switch (
        .clk, .running, .sel_ring, .en(out_en), .park, .ref_selected, .ring_selected
    );

endmodule
