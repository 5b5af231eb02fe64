// PLL logic top level

module pll_logic (
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        early,
    input  logic        fdiv,
    input  logic        clk_mon,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        en,
    output logic        div_rst_n,
    output logic [3:0]  band,
    output logic [9:0]  dac,
    output logic [4:0]  target,
    output logic [2:0]  n,
    output logic        plus1,
    output logic        lock,
    output logic        cal_fail,
    output logic        headroom,
    output logic        gear
);

    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] TRIM     = 4'd3;
    localparam logic [3:0] ACQUIRE  = 4'd5;
    localparam logic [3:0] TRACK    = 4'd6;

    logic               reset_meta, loop_rst_n;

    logic               run, adapt, nf_write, clear_loss;
    logic [20:0]        nf_request;
    logic [15:0]        kp, ki;
    logic [4:0]         shift_bound;
    logic [9:0]         shift_limit;
    logic [11:0]        kref;
    logic [9:0]         window_low, window_high;
    logic [10:0]        goal;

    logic [3:0]         state;
    logic               filter_rst_n;
    logic               search_start, trim_start, trim_retarget, trim_load, monitor_restart;
    logic [20:0]        nf_active, nf_pending;

    logic [3:0]         search_band;
    logic               search_restart, search_ready;

    logic [3:0]         trim_band;
    logic [9:0]         trim_code;
    logic               trim_restart, trim_ready, trim_fail, trim_in_band;
    logic [1:0]         trim_window;
    logic signed [11:0] preset, difference;
    logic [15:0]        scale_trim;

    logic [1:0]         monitor_window;
    logic               restart;
    logic [15:0]        count;
    logic               done;

    logic [15:0]        kp_active, ki_active, scale;
    logic signed [15:0] perturb;
    logic [9:0]         dac_preset, integral;
    logic [3:0]         band_preset;
    logic               searching;
    logic               loss;
    logic [15:0]        accumulator;
    logic signed [6:0]  delta;

    // Synchronise the release of the power-on reset to ref_d
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            loop_rst_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            loop_rst_n <= reset_meta;
        end
    end

    pll_regs regs (
        .pclk           (pclk),
        .presetn        (presetn),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .ref_d          (ref_d),
        .rst_n          (loop_rst_n),
        .run            (run),
        .adapt          (adapt),
        .nf             (nf_request),
        .nf_write       (nf_write),
        .kp             (kp),
        .ki             (ki),
        .shift_bound    (shift_bound),
        .shift_limit    (shift_limit),
        .kref           (kref),
        .window_low     (window_low),
        .window_high    (window_high),
        .goal           (goal),
        .clear_loss     (clear_loss),
        .lock           (lock),
        .loss           (loss),
        .cal_fail       (cal_fail),
        .headroom       (headroom),
        .gear           (gear),
        .band           (band),
        .state          (state),
        .dac            (dac),
        .monitor_count  (count),
        .monitor_window (monitor_window),
        .difference     (difference),
        .preset         (preset),
        .kp_active      (kp_active),
        .ki_active      (ki_active),
        .scale          (scale)
    );

    pll_sequencer sequencer (
        .ref_d           (ref_d),
        .rst_n           (loop_rst_n),
        .run             (run),
        .nf_request      (nf_request),
        .nf_write        (nf_write),
        .search_ready    (search_ready),
        .trim_ready      (trim_ready),
        .trim_fail       (trim_fail),
        .trim_in_band    (trim_in_band),
        .gear            (gear),
        .state           (state),
        .en              (en),
        .div_rst_n       (div_rst_n),
        .filter_rst_n    (filter_rst_n),
        .search_start    (search_start),
        .trim_start      (trim_start),
        .trim_retarget   (trim_retarget),
        .trim_load       (trim_load),
        .monitor_restart (monitor_restart),
        .nf_active       (nf_active),
        .nf_pending      (nf_pending),
        .cal_fail        (cal_fail)
    );

    // Give the monitor to the search, the trim or the lock detector
    always_comb begin
        case (state)
            SEARCH: begin
                monitor_window = 2'd0;
                restart        = search_restart;
            end
            TRIM: begin
                monitor_window = trim_window;
                restart        = trim_restart;
            end
            default: begin
                monitor_window = 2'd0;
                restart        = monitor_restart;
            end
        endcase
    end

    pll_freq_monitor monitor (
        .clk_mon (clk_mon),
        .ref_d   (ref_d),
        .rst_n   (loop_rst_n),
        .window  (monitor_window),
        .restart (restart),
        .count   (count),
        .done    (done)
    );

    pll_band_search search (
        .ref_d   (ref_d),
        .rst_n   (loop_rst_n),
        .start   (search_start),
        .nf      (nf_active),
        .count   (count),
        .done    (done && state == SEARCH),
        .band    (search_band),
        .restart (search_restart),
        .ready   (search_ready)
    );

    pll_gain_trim trim (
        .ref_d       (ref_d),
        .rst_n       (loop_rst_n),
        .start       (trim_start),
        .retarget    (trim_retarget),
        .band_start  (search_band),
        .nf          (nf_pending),
        .nf_old      (nf_active),
        .integral    (integral),
        .kref        (kref),
        .window_low  (window_low),
        .window_high (window_high),
        .count       (count),
        .done        (done && state == TRIM),
        .band        (trim_band),
        .code        (trim_code),
        .restart     (trim_restart),
        .window      (trim_window),
        .ready       (trim_ready),
        .fail        (trim_fail),
        .preset      (preset),
        .difference  (difference),
        .scale       (scale_trim),
        .in_band     (trim_in_band)
    );

    pll_gain_adapt adaptation (
        .ref_d      (ref_d),
        .rst_n      (loop_rst_n),
        .adapt      (adapt),
        .tracking   (state == TRACK),
        .load       (trim_load),
        .scale_trim (scale_trim),
        .goal       (goal),
        .early      (early),
        .kp         (kp),
        .ki         (ki),
        .kp_active  (kp_active),
        .ki_active  (ki_active),
        .perturb    (perturb),
        .scale      (scale)
    );

    // Preset the filter from the search or the trim
    // Each module takes its start pulse one cycle late, so the band that is in use stays on the DCO through that cycle.
    assign searching   = (state == SEARCH && !search_start) || (state == TRIM && trim_start);
    assign band_preset = searching ? search_band : trim_band;
    assign dac_preset  = (state == SEARCH || searching) ? 10'd512 : trim_code;

    pll_loop_filter filter (
        .ref_d       (ref_d),
        .rst_n       (filter_rst_n),
        .early       (early),
        .shift_auto  (1'b1),
        .shift_bound (shift_bound),
        .shift_limit (shift_limit),
        .kp          (kp_active),
        .ki          (ki_active),
        .dac_preset  (dac_preset),
        .band_preset (band_preset),
        .perturb     (perturb),
        .dac         (dac),
        .band        (band),
        .gear        (gear),
        .integral    (integral)
    );

    // Hold the accumulator with the counter
    // N.f comes from ref_d without a synchroniser. In lock fdiv rises within a DCO period of the reference, so a new
    // N.f settles about 4 ns after an fdiv edge and 15 ns before the next.
    pll_frac_accum accum (
        .fdiv    (fdiv),
        .rst_n   (div_rst_n),
        .nf_int  (nf_active[20:16]),
        .nf_frac (nf_active[15:0]),
        .acc     (accumulator),
        .target  (target),
        .delta   (delta),
        .plus1   (plus1),
        .n       (n)
    );

    pll_lock_detect lock_detect (
        .ref_d    (ref_d),
        .rst_n    (loop_rst_n),
        .enable   (state == ACQUIRE || state == TRACK),
        .clear    (clear_loss),
        .early    (early),
        .tracking (gear),
        .nf       (nf_active),
        .count    (count),
        .done     (done),
        .integral (integral),
        .lock     (lock),
        .loss     (loss),
        .headroom (headroom)
    );

endmodule
