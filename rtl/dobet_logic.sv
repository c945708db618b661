// Divider logic: pulse-swallow counters, clock gates and modulus control

`timescale 1ps / 1ps

module dobet_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [8:0]  n,
    input  logic [19:0] frac,
    input  logic        frac_en,
    input  logic [1:0]  order,
    input  logic        dither_en,
    output logic        mc,
    output logic        tc,
    output logic        frac_err
);

    logic       clk_sdm;
    logic       clk_n;
    logic [8:0] n_frac;
    logic       swallow_frac;
    logic       use_frac;

    // Gated copies of fp: only the reload edge passes (tc is high in the
    // last fp cycle of each period). The modulator's flip-flops hang on
    // clk_sdm, the N register on clk_n, so neither loads the counters' net.
    sky130_fd_sc_hd__dlclkp_1 gate_sdm (
        .GCLK (clk_sdm),
        .GATE (tc),
        .CLK  (clk)
    );

    // a strong gate for the N register: its edge starts the one-cycle path
    // into the counters
    sky130_fd_sc_hd__dlclkp_4 gate_n (
        .GCLK (clk_n),
        .GATE (tc),
        .CLK  (clk)
    );

    dobet_sdm sdm (
        .clk_sdm      (clk_sdm),
        .clk_n        (clk_n),
        .rst_n        (rst_n),
        .n            (n),
        .frac         (frac),
        .frac_en      (frac_en),
        .order        (order),
        .dither_en    (dither_en),
        .n_frac       (n_frac),
        .swallow_frac (swallow_frac),
        .use_frac     (use_frac),
        .frac_err     (frac_err)
    );

    // Counters: n itself in integer mode, the N register in fractional mode
    dobet_counters counters (
        .clk          (clk),
        .rst_n        (rst_n),
        .n            (n),
        .n_frac       (n_frac),
        .swallow_frac (swallow_frac),
        .use_frac     (use_frac),
        .mc           (mc),
        .tc           (tc)
    );

endmodule
