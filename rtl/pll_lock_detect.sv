// Lock detector

module pll_lock_detect (
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        early,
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
    logic [1:0]         quarter;
    logic [17:0]        total;

    logic signed [7:0]  balance_next;
    logic [7:0]         balance_size;
    logic               window_end;
    logic               balanced;
    logic               slipped;
    logic signed [27:0] error_short;
    logic [27:0]        error_short_size;
    logic               near;
    logic [17:0]        total_next;
    logic signed [27:0] error_long;
    logic [27:0]        error_long_size;
    logic               far;
    logic               lost;

    // Sum the signs over 64 cycles, late counting +1
    assign balance_next = early ? balance - 8'sd1 : balance + 8'sd1;
    assign balance_size = balance_next[7] ? 8'(-balance_next) : 8'(balance_next);
    assign window_end   = cycle == 6'd63;
    assign balanced     = balance_size <= 8'd16;
    assign slipped      = balance_size > 8'd48;

    // Compare the 256-cycle count with N.f x 32
    assign error_short      = $signed({1'b0, count, 11'd0}) - $signed({7'd0, nf});
    assign error_short_size = error_short[27] ? 28'(-error_short) : 28'(error_short);
    assign near             = error_short_size <= 28'(2 << 11);

    // Add four counts into 1024 cycles and compare with N.f x 128
    assign total_next      = total + 18'(count);
    assign error_long      = $signed({1'b0, total_next, 9'd0}) - $signed({7'd0, nf});
    assign error_long_size = error_long[27] ? 28'(-error_long) : 28'(error_long);
    assign far             = error_long_size > 28'(4 << 9);

    assign lost = lock && ((window_end && slipped) || (done && quarter == 2'd3 && far));

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            cycle           <= '0;
            balance         <= '0;
            balanced_last   <= 1'b0;
            balanced_before <= 1'b0;
            quarter         <= '0;
            total           <= '0;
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
                quarter         <= '0;
                total           <= '0;
                lock            <= 1'b0;
                headroom        <= 1'b0;
            end else begin
                cycle <= cycle + 6'd1;
                if (window_end) begin
                    balance         <= '0;
                    balanced_last   <= balanced;
                    balanced_before <= balanced_last;
                end else begin
                    balance <= balance_next;
                end

                if (done) begin
                    quarter <= quarter + 2'd1;
                    total   <= (quarter == 2'd3) ? '0 : total_next;
                end

                // Assert on two balanced windows and a near count, drop on a slip or a far count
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
