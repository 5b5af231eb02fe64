// Frequency monitor

module pll_freq_monitor #(
    parameter int SETTLE = 8
) (
    input  logic        clk_mon,
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic [1:0]  window,
    input  logic        restart,
    output logic [15:0] count,
    output logic        done
);

    logic [15:0] ticks;
    logic [15:0] ticks_gray;
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;
    logic [15:0] ticks_ref;
    logic [15:0] ticks_start;
    logic [10:0] cycle;
    logic [10:0] cycle_last;
    logic [3:0]  settle;
    logic        counting;

    // Count clk_mon in Gray code
    // Only one bit of the Gray word moves on each clk_mon edge, so a sample taken on ref_d is either the old or the
    // new value and a window loses at most one count. The 16 synchroniser bits need a skew limit below one clk_mon
    // period in the flow.
    always_ff @(posedge clk_mon or negedge rst_n) begin
        if (!rst_n) begin
            ticks      <= '0;
            ticks_gray <= '0;
        end else begin
            ticks      <= ticks + 16'd1;
            ticks_gray <= (ticks + 16'd1) ^ ((ticks + 16'd1) >> 1);
        end
    end

    // Bring the Gray word to ref_d
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= ticks_gray;
            gray_sync <= gray_meta;
        end
    end

    // Convert back to binary
    always_comb begin
        ticks_ref = gray_sync;
        for (int i = 1; i < 16; i++)
            ticks_ref = ticks_ref ^ (gray_sync >> i);
    end

    // Select the window length
    always_comb begin
        case (window)
            2'd0:    cycle_last = 11'd63;
            2'd1:    cycle_last = 11'd255;
            2'd2:    cycle_last = 11'd1023;
            default: cycle_last = 11'd2047;
        endcase
    end

    // Wait for the DCO to settle, then count back-to-back windows
    // Each window starts from the sample that ended the one before, so consecutive counts add up without a gap.
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            settle      <= '0;
            counting    <= 1'b0;
            cycle       <= '0;
            ticks_start <= '0;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                settle   <= 4'(SETTLE - 1);
                counting <= 1'b0;
            end else if (!counting) begin
                if (settle == 4'd0) begin
                    counting    <= 1'b1;
                    cycle       <= '0;
                    ticks_start <= ticks_ref;
                end else begin
                    settle <= settle - 4'd1;
                end
            end else if (cycle >= cycle_last) begin
                cycle       <= '0;
                ticks_start <= ticks_ref;
                count       <= ticks_ref - ticks_start;
                done        <= 1'b1;
            end else begin
                cycle <= cycle + 11'd1;
            end
        end
    end

endmodule
