// Lock detector

module pll_lock_detect (
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        early,
    input  logic        tracking,
    input  logic [20:0] nf,
    input  logic [15:0] count,
    input  logic        done,
    input  logic [9:0]  integral,
    output logic        lock,
    output logic        loss,
    output logic        headroom
);

    logic [5:0]         cycle;
    logic signed [7:0]  balance;
    logic               balanced_last;
    logic               balanced_before;
    logic [8:0]         counts [16];
    logic [4:0]         filled;
    logic [10:0]        short_sum;
    logic [12:0]        long_sum;
    logic signed [14:0] drift;

    logic signed [7:0]  balance_next;
    logic [7:0]         balance_size;
    logic               window_end;
    logic               balanced;
    logic [8:0]         entry;
    logic [10:0]        short_next;
    logic [12:0]        long_next;
    logic signed [27:0] error_short;
    logic [27:0]        error_short_size;
    logic               near;
    logic signed [27:0] error_long;
    logic [27:0]        error_long_size;
    logic               far;
    logic signed [24:0] drift_next;
    logic [24:0]        drift_size;
    logic               drifted;
    logic               lost;

    // Sum the signs over 64 cycles, late counting +1
    assign balance_next = early ? balance - 8'sd1 : balance + 8'sd1;
    assign balance_size = balance_next[7] ? 8'(-balance_next) : 8'(balance_next);
    assign window_end   = cycle == 6'd63;
    assign balanced     = balance_size <= 8'd16;

    // Slide 256- and 1024-cycle sums over the 64-cycle counts
    // Consecutive counts lose nothing between them, so a sum is as good as one long window and can be judged every
    // 64 cycles. A 256-cycle count judged only every 256 cycles made lock return up to 5 us later.
    assign entry      = (count > 16'd511) ? 9'd511 : count[8:0];
    assign short_next = short_sum + 11'(entry) - ((filled >= 5'd4) ? 11'(counts[3]) : 11'd0);
    assign long_next  = long_sum + 13'(entry) - ((filled == 5'd16) ? 13'(counts[15]) : 13'd0);

    // Compare the last four counts with N.f x 32
    assign error_short      = $signed({6'd0, short_next, 11'd0}) - $signed({7'd0, nf});
    assign error_short_size = error_short[27] ? 28'(-error_short) : 28'(error_short);
    assign near             = filled >= 5'd3 && error_short_size <= 28'(2 << 11);

    // Compare the last sixteen counts with N.f x 128
    assign error_long      = $signed({6'd0, long_next, 9'd0}) - $signed({7'd0, nf});
    assign error_long_size = error_long[27] ? 28'(-error_long) : 28'(error_long);
    assign far             = filled >= 5'd15 && error_long_size > 28'(4 << 9);

    // Add up every count since lock less N.f x 8, in 1/8192 of a count
    // The counts of consecutive windows add up to the clk_mon edges between their end samples within one count, so
    // while the loop holds its phase the sum stays within one count and the wander, a few ps against 8 DCO periods.
    // Beyond 1.5 counts the DCO has gained or lost at least 4 of its periods against the reference, a quarter of a
    // reference period or more. The signs cannot tell a slip: a phase that stays a few ps on one side gives runs of
    // one sign as long as a slip does.
    // The sum is kept only while it lies within 1.5 counts, which 15 bits hold.
    assign drift_next = $signed({{10{drift[14]}}, drift}) + $signed({3'd0, entry, 13'd0}) - $signed({4'd0, nf});
    assign drift_size = drift_next[24] ? 25'(-drift_next) : 25'(drift_next);
    assign drifted    = drift_size > 25'(3 << 12);

    assign lost = lock && done && (drifted || far);

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            cycle           <= '0;
            balance         <= '0;
            balanced_last   <= 1'b0;
            balanced_before <= 1'b0;
            for (int i = 0; i < 16; i++)
                counts[i] <= '0;
            filled          <= '0;
            short_sum       <= '0;
            long_sum        <= '0;
            drift           <= '0;
            lock            <= 1'b0;
            loss            <= 1'b0;
            headroom        <= 1'b0;
        end else begin
            if (clear)
                loss <= 1'b0;

            // Restart every window while the sequencer is not running the loop
            if (!enable) begin
                cycle           <= '0;
                balance         <= '0;
                balanced_last   <= 1'b0;
                balanced_before <= 1'b0;
                filled          <= '0;
                short_sum       <= '0;
                long_sum        <= '0;
                drift           <= '0;
                lock            <= 1'b0;
                headroom        <= 1'b0;
            end else begin
                cycle <= cycle + 6'd1;
                // Count a block as balanced only once the filter tracks, so that lock is asserted in the tracking gear
                if (window_end) begin
                    balance         <= '0;
                    balanced_last   <= balanced && tracking;
                    balanced_before <= balanced_last;
                end else begin
                    balance <= balance_next;
                end

                if (done) begin
                    counts[0] <= entry;
                    for (int i = 1; i < 16; i++)
                        counts[i] <= counts[i - 1];
                    filled    <= (filled == 5'd16) ? filled : filled + 5'd1;
                    short_sum <= short_next;
                    long_sum  <= long_next;
                    // Start the sum at the count that asserts lock
                    drift     <= (lock && !lost) ? 15'(drift_next) : '0;
                end

                // Assert on two balanced windows and a near count, drop on a drift or a far count
                if (lost) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                end else if (done && near && balanced_last && balanced_before) begin
                    lock <= 1'b1;
                end

                headroom <= integral < 10'd32 || integral > 10'd991;
            end
        end
    end

endmodule
