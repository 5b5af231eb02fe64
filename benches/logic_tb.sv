// Logic bench shell
`timescale 1ns/1fs

module logic_tb;

    logic        ref_pre = 1'b0;
    logic        ref_d = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        fdiv = 1'b0;
    logic        clk_mon = 1'b0;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        en;
    logic        div_rst_n;
    logic [3:0]  band;
    logic [9:0]  dac;
    logic [4:0]  target;
    logic [2:0]  n;
    logic        plus1;
    logic        lock;
    logic        cal_fail;
    logic        headroom;
    logic        gear;

    // Plant settings, in femtoseconds, written by the bench
    logic [63:0] mon_half_fs = '0;
    logic [63:0] sample_fs = 64'd1_000_000;
    logic [63:0] rise_fs = '0;
    logic [63:0] fall_fs = '0;
    logic [31:0] rise_request = '0;

    // Gather the outputs that the plant reads every step, and the decision, into two words
    wire [20:0] probe = {early, headroom, gear, cal_fail, lock, dac, band, div_rst_n, en};
    wire [8:0]  words = {target, plus1, n};

    // Reference 1 ns after ref_pre, ref_d 4 ns after the reference
    initial begin
        #19 ref_pre = 1'b1;
        forever begin
            #5 ref_d = 1'b1;
            #5 ref_pre = 1'b0;
            #5 ref_d = 1'b0;
            #5 ref_pre = 1'b1;
        end
    end

    // APB clock
    always #5 pclk = ~pclk;

    // Toggle clk_mon at the plant's half period, held while the DCO is off
    always begin
        if (mon_half_fs == 0)
            @(mon_half_fs);
        else
            #(mon_half_fs * 1.0e-6) clk_mon = ~clk_mon;
    end

    // Place each fdiv pulse that the plant asks for
    // The plant never asks for an edge before the one it placed last, so the transport delays keep their order.
    always @(rise_request) begin
        fdiv <= #(rise_fs * 1.0e-6) 1'b1;
        fdiv <= #((rise_fs + fall_fs) * 1.0e-6) 1'b0;
    end

    // Sample fdiv at the reference edge moved by the detector noise
    always @(posedge ref_pre) begin
        #(sample_fs * 1.0e-6);
        early = fdiv;
    end

    pll_logic dut (
        .ref_d, .rst_n, .early, .fdiv, .clk_mon,
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .en, .div_rst_n, .band, .dac, .target, .n, .plus1,
        .lock, .cal_fail, .headroom, .gear
    );

endmodule
