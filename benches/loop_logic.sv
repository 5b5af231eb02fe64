// Loop logic for the transistor loop

`timescale 1ns / 1ps

module loop_logic #(
    parameter int          BAND        = 8,
    parameter int          DAC_PRESET  = 512,
    parameter int          NF_INT      = 15,
    parameter int          NF_FRAC     = 'h2000,
    parameter int          ACC_START   = 0,
    parameter int          KP          = 1024,
    parameter int          KI          = 16,
    parameter int          SHIFT_AUTO  = 1,
    parameter int          SHIFT_BOUND = 4,
    parameter int          SHIFT_LIMIT = 0
) (
    input  logic [3:0]  pins_in,
    output logic [23:0] pins_out
);

    logic ref_d, early, fdiv, rst_n;
    logic gear;
    logic [9:0]  dac;
    logic [3:0]  band;
    logic [15:0] acc;
    logic [4:0]  target;
    logic signed [6:0] delta;
    logic        plus1;
    logic [2:0]  n;

    assign {ref_d, early, fdiv, rst_n} = pins_in;

    pll_loop_filter filter (
        .ref_d       (ref_d),
        .rst_n       (rst_n),
        .early       (early),
        .shift_auto  (1'(SHIFT_AUTO)),
        .shift_bound (5'(SHIFT_BOUND)),
        .shift_limit (10'(SHIFT_LIMIT)),
        .kp          (16'(KP)),
        .ki          (16'(KI)),
        .dac_preset  (10'(DAC_PRESET)),
        .band_preset (4'(BAND)),
        .perturb     (16'sd0),
        .dac         (dac),
        .band        (band),
        .gear        (gear),
        .integral    ()
    );

    pll_frac_accum #(
        .ACC_START (16'(ACC_START))
    ) accum (
        .fdiv    (fdiv),
        .rst_n   (rst_n),
        .nf_int  (5'(NF_INT)),
        .nf_frac (16'(NF_FRAC)),
        .acc     (acc),
        .target  (target),
        .delta   (delta),
        .plus1   (plus1),
        .n       (n)
    );

    assign pins_out = {dac, band, target, n, plus1, gear};

endmodule
