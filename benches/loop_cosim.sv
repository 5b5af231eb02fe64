// Loop logic with the reference source

`timescale 1ns / 1ps

module loop_cosim #(
    parameter int  BAND       = 8,
    parameter int  DAC_PRESET = 512,
    parameter int  NF_INT     = 15,
    parameter int  NF_FRAC    = 'h2000,
    parameter int  ACC_START  = 0,
    parameter int  KP         = 1024,
    parameter int  KI         = 16,
    parameter int  SHIFT_AUTO  = 1,
    parameter int  SHIFT_BOUND = 4,
    parameter int  SHIFT_LIMIT = 0,
    parameter int  REF_EDGE   = 1,
    parameter real REF_DELAY  = 18.0,
    parameter real REF_PERIOD = 20.0,
    parameter int  REF_CYCLES = 0
) (
    input  logic [3:0]  pins_in,
    output logic [24:0] pins_out
);

    logic [23:0] logic_out;
    logic        fdiv, rst_n;
    logic        ref_out = 1'b0;
    int          fdiv_edges = 0;

    assign fdiv  = pins_in[1];
    assign rst_n = pins_in[0];

    loop_logic #(
        .BAND       (BAND),
        .DAC_PRESET (DAC_PRESET),
        .NF_INT     (NF_INT),
        .NF_FRAC    (NF_FRAC),
        .ACC_START  (ACC_START),
        .KP         (KP),
        .KI         (KI),
        .SHIFT_AUTO  (SHIFT_AUTO),
        .SHIFT_BOUND (SHIFT_BOUND),
        .SHIFT_LIMIT (SHIFT_LIMIT)
    ) core_logic (
        .pins_in  (pins_in),
        .pins_out (logic_out)
    );

    // Count fdiv edges after the counter leaves reset
    always @(posedge fdiv) begin
        if (rst_n)
            fdiv_edges <= fdiv_edges + 1;
    end

    // Start the reference a set time after the chosen fdiv edge
    // The start is timed from an fdiv edge, because the phase of the ring at the release of reset is only known
    // once it has been simulated.
    initial begin
        if (REF_CYCLES > 0) begin
            wait (fdiv_edges == REF_EDGE + 1);
            #(REF_DELAY);
            repeat (REF_CYCLES) begin
                ref_out = 1'b1;
                #(REF_PERIOD / 2.0);
                ref_out = 1'b0;
                #(REF_PERIOD / 2.0);
            end
        end
    end

    assign pins_out = {logic_out, ref_out};

endmodule
