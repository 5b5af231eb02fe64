// Loop filter with delta-sigma DAC

module pll_loop_filter #(
    parameter int FRAC = 12
) (
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        early,
    input  logic        shift_auto,
    input  logic [4:0]  shift_bound,
    input  logic [9:0]  shift_limit,
    input  logic [15:0] kp,
    input  logic [15:0] ki,
    input  logic [9:0]  dac_preset,
    input  logic [3:0]  band_preset,
    input  logic signed [15:0] perturb,
    output logic [9:0]  dac,
    output logic [3:0]  band,
    output logic        gear,
    output logic [9:0]  integral
);

    localparam int W = 12 + FRAC;
    localparam int SPAN = 16;
    localparam logic signed [W-1:0] INTEG_MAX = (W'(1) <<< (10 + FRAC)) - 1;

    logic                started;
    logic signed [W-1:0] integ;
    logic [FRAC-1:0]     residue;
    logic [9:0]          dac_reg;
    logic [SPAN-1:0]     history;
    logic [4:0]          depth;
    logic [9+FRAC:0]     mean;
    logic signed [20:0]  slope;
    logic signed [5:0]   balance;
    logic [SPAN-1:0]     balanced;
    logic [9:0]          acquired;
    logic                crossed;
    logic                last;
    logic [9:0]          run;
    logic signed [W-1:0] middle;

    logic [19:0]         kp_gear;
    logic [19:0]         ki_gear;
    logic signed [W-1:0] integ_start;
    logic signed [W-1:0] integ_now;
    logic signed [W-1:0] mean_now;
    logic                flip;
    logic                turn;
    logic signed [W-1:0] integ_base;
    logic signed [W-1:0] integ_sum;
    logic signed [W-1:0] integ_next;
    logic                clamped;
    logic                oldest;
    logic signed [20:0]  slope_next;
    logic signed [W-1:0] mean_next;
    logic signed [W-1:0] prop;
    logic signed [W-1:0] total;
    logic signed [W-1:0] code;
    logic [9:0]          dac_next;
    logic signed [5:0]   balance_next;
    logic [5:0]          balance_size;
    logic                window_balanced;
    logic                window_one_sided;
    logic                crossed_next;
    logic [9:0]          run_next;
    logic signed [W-1:0] middle_sum;
    logic signed [W-1:0] middle_next;
    logic [9:0]          acquired_next;
    logic                shift;

    // Scale gains in acquisition by 4 and 16
    always_comb begin
        if (gear) begin
            kp_gear = 20'(kp);
            ki_gear = 20'(ki);
        end else begin
            kp_gear = 20'(kp) << 2;
            ki_gear = 20'(ki) << 4;
        end
    end

    // Take the preset until the first decision
    assign integ_start = W'({dac_preset, {FRAC{1'b0}}});
    assign integ_now   = started ? integ : integ_start;
    assign mean_now    = started ? W'(mean) : integ_start;

    // Take the integral back to the middle of an overshoot as it ends
    // After the first change of sign, a run of 16 or more equal decisions is the phase error swinging out and back,
    // and the integral passed the code that holds the frequency in the middle of the run, where the error turned.
    assign flip = run != 10'd0 && early != last;
    assign turn = !gear && crossed && flip && run >= 10'(SPAN);

    // Start tracking from the mean of the last 16 acquisition integrals
    // After the first tracking cycle the mean equals the integral, so the load changes nothing from then on.
    assign integ_base = gear ? mean_now : turn ? middle : integ_now;

    // Step the integral against the decision and clamp it to the DAC range
    assign integ_sum = early ? integ_base - W'(ki_gear) : integ_base + W'(ki_gear);

    always_comb begin
        clamped = 1'b1;
        if (integ_sum < 0)
            integ_next = '0;
        else if (integ_sum > INTEG_MAX)
            integ_next = INTEG_MAX;
        else begin
            integ_next = integ_sum;
            clamped    = 1'b0;
        end
    end

    // Slide the 16-cycle window of acquisition integrals
    // Every step in the window is 16 KI, so the window's mean moves by KI times the sum of its signs, exactly.
    assign oldest = history[SPAN-1];

    always_comb begin
        slope_next = early ? slope - 21'(ki) : slope + 21'(ki);
        if (depth == 5'(SPAN))
            slope_next = oldest ? slope_next + 21'(ki) : slope_next - 21'(ki);
    end

    assign mean_next = mean_now + W'(slope_next);

    // Add the proportional step, the perturbation and the delta-sigma residue
    assign prop  = early ? -W'(kp_gear) : W'(kp_gear);
    assign total = integ_next + prop + W'(perturb) + W'({1'b0, residue});
    assign code  = total >>> FRAC;

    // Clamp the code to the DAC
    assign dac_next = (code < 0) ? 10'd0 : (code > 1023) ? 10'd1023 : code[9:0];

    // Sum the signs of the window, late counting +1
    always_comb begin
        balance_next = early ? balance - 6'sd1 : balance + 6'sd1;
        if (depth == 5'(SPAN))
            balance_next = oldest ? balance_next + 6'sd1 : balance_next - 6'sd1;
    end

    assign balance_size     = balance_next[5] ? 6'(-balance_next) : 6'(balance_next);
    assign window_balanced  = !clamped && !turn && depth >= 5'(SPAN - 1) && balance_size <= 6'(shift_bound);
    assign window_one_sided = depth >= 5'(SPAN - 1) && balance_size == 6'(SPAN);

    // Note the first decision that differs from the one before it, and count the run of equal decisions
    assign crossed_next = crossed || flip;
    assign run_next     = (run == 10'd0 || flip) ? 10'd1 : (run == 10'h3ff) ? run : run + 10'd1;

    // Keep the integral after decision ceil(n/2) of a run of n, one step every second decision
    assign middle_sum = early ? middle - W'(ki_gear) : middle + W'(ki_gear);

    always_comb begin
        if (run_next == 10'd1)
            middle_next = integ_next;
        else if (!run_next[0])
            middle_next = middle;
        else if (middle_sum < 0)
            middle_next = '0;
        else if (middle_sum > INTEG_MAX)
            middle_next = INTEG_MAX;
        else
            middle_next = middle_sum;
    end

    // Restart the cycle limit at every one-sided window after that
    // Such a window is an overshoot, and a shift inside it would load the mean of an integral that still swings.
    // The slew from the start phase comes before the first crossing, so it does not hold the limit back.
    assign acquired_next = (crossed_next && window_one_sided) ? 10'd0 :
                           (acquired == 10'h3ff) ? acquired : acquired + 10'd1;

    // Shift once this window and the one before it are balanced, or at the cycle limit
    // A limit of zero never shifts, so that a bench or the sequencer can hold acquisition.
    assign shift = !gear && ((shift_auto && window_balanced && balanced[SPAN-1])
                             || (shift_limit != 10'd0 && acquired_next >= shift_limit));

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            gear     <= 1'b0;
            acquired <= '0;
            crossed  <= 1'b0;
            balanced <= '0;
        end else if (!gear) begin
            gear     <= shift;
            acquired <= acquired_next;
            crossed  <= crossed_next;
            balanced <= (clamped || turn) ? '0 : {balanced[SPAN-2:0], window_balanced};
        end
    end

    // Move the DAC on the edge that carries the decision
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            integ   <= '0;
            residue <= '0;
            dac_reg <= '0;
            last    <= 1'b0;
            run     <= '0;
            middle  <= '0;
        end else begin
            started <= 1'b1;
            integ   <= integ_next;
            residue <= total[FRAC-1:0];
            dac_reg <= dac_next;
            last    <= early;
            run     <= run_next;
            middle  <= middle_next;
        end
    end

    // Restart the window in tracking, after a clamp and after a turn
    // A clamped step is not 16 KI, so the cycles before a clamp count at the clamped value.
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            depth   <= '0;
            mean    <= '0;
            slope   <= '0;
            balance <= '0;
        end else if (gear || clamped || turn) begin
            depth   <= '0;
            mean    <= integ_next[9+FRAC:0];
            slope   <= '0;
            balance <= '0;
        end else begin
            history <= {history[SPAN-2:0], early};
            depth   <= (depth == 5'(SPAN)) ? depth : depth + 5'd1;
            mean    <= mean_next[9+FRAC:0];
            slope   <= slope_next;
            balance <= balance_next;
        end
    end

    assign dac      = started ? dac_reg : dac_preset;
    assign band     = band_preset;
    assign integral = integ_now[9+FRAC:FRAC];

endmodule
