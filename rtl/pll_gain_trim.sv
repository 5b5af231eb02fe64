// Gain trim and DAC preset

module pll_gain_trim #(
    parameter int SPACING  = 64,
    parameter int ESTIMATE = 40
) (
    input  logic               ref_d,
    input  logic               rst_n,
    input  logic               start,
    input  logic               retarget,
    input  logic [3:0]         band_start,
    input  logic [20:0]        nf,
    input  logic [20:0]        nf_old,
    input  logic [9:0]         integral,
    input  logic [11:0]        kref,
    input  logic [9:0]         window_low,
    input  logic [9:0]         window_high,
    input  logic [15:0]        count,
    input  logic               done,
    output logic [3:0]         band,
    output logic [9:0]         code,
    output logic               restart,
    output logic [1:0]         window,
    output logic               ready,
    output logic               fail,
    output logic signed [11:0] preset,
    output logic signed [11:0] difference,
    output logic [15:0]        scale,
    output logic               in_band
);

    typedef enum logic [3:0] {
        IDLE, MID, LOW, HIGH, OFFSET, EVALUATE, SCALE, MOVE, FINISH
    } phase_t;

    phase_t             phase;
    logic               second;
    logic               scaling;
    logic [9:0]         centre;
    logic [15:0]        count_low;
    logic signed [11:0] first_preset;
    logic signed [11:0] first_difference;
    logic [3:0]         first_band;
    logic               offset_down;

    logic [31:0]        dividend;
    logic [15:0]        divisor;
    logic [31:0]        quotient;
    logic [16:0]        remainder;
    logic [5:0]         steps;
    logic               dividing;
    logic               counted;

    logic signed [21:0] error_mid;
    logic signed [27:0] estimate_step;
    logic signed [27:0] estimate;
    logic [9:0]         centre_next;
    logic signed [16:0] count_step;
    logic signed [11:0] difference_next;
    logic signed [21:0] error_low;
    logic [21:0]        error_size;
    logic signed [12:0] offset;
    logic signed [13:0] preset_sum;
    logic signed [11:0] preset_next;
    logic signed [12:0] moved_sum;
    logic signed [11:0] moved;
    logic               accepted;
    logic               below;
    logic               neighbour;
    logic [12:0]        first_distance;
    logic [12:0]        second_distance;
    logic [23:0]        kref_product;
    logic [12:0]        expected;
    logic signed [21:0] nf_step;
    logic [20:0]        nf_step_size;
    logic [16:0]        remainder_shift;

    // Take only a count that started after this module's own restart
    assign counted = done && !restart;

    // Estimate the preset from the count at mid code
    assign error_mid     = $signed({10'd0, nf[20:9]}) - $signed({2'b00, count, 4'd0});
    assign estimate_step = 28'(error_mid) * 28'(ESTIMATE);
    assign estimate      = 28'sd512 + (estimate_step >>> 4);
    assign centre_next   = (estimate < 28'(SPACING)) ? 10'(SPACING)
                         : (estimate > 28'(1023 - SPACING)) ? 10'(1023 - SPACING) : estimate[9:0];

    // Saturate the difference of the two counts to 12 bits
    assign count_step      = $signed({1'b0, count}) - $signed({1'b0, count_low});
    assign difference_next = (count_step > 17'sd2047) ? 12'sd2047
                           : (count_step < -17'sd2048) ? -12'sd2048 : 12'(count_step);

    // Compare the lower count with N.f x 128, 4 fraction bits
    assign error_low  = $signed({6'd0, nf[20:5]}) - $signed({2'b00, count_low, 4'd0});
    assign error_size = error_low[21] ? 22'(-error_low) : 22'(error_low);

    // Add the rounded offset to the lower code
    assign offset      = (quotient > 32'd2047) ? 13'sd2047 : 13'($signed({1'b0, quotient[11:0]}));
    assign preset_sum  = 14'(centre - 10'(SPACING)) + (offset_down ? -14'(offset) : 14'(offset));
    assign preset_next = (preset_sum > 14'sd2047) ? 12'sd2047 : (preset_sum < -14'sd2048) ? -12'sd2048
                       : 12'(preset_sum);

    // Move the integral by the step of N.f
    assign nf_step      = $signed({1'b0, nf}) - $signed({1'b0, nf_old});
    assign nf_step_size = nf_step[21] ? 21'(-nf_step) : 21'(nf_step);
    assign moved_sum    = 13'({3'b000, integral}) + (nf_step[21] ? -13'(offset) : 13'(offset));
    assign moved        = (moved_sum > 13'sd2047) ? 12'sd2047 : (moved_sum < -13'sd2048) ? -12'sd2048
                        : 12'(moved_sum);

    // Check the preset against the window
    assign below     = preset < $signed({2'b00, window_low});
    assign accepted  = !below && preset <= $signed({2'b00, window_high});
    assign neighbour = below ? band != 4'd15 : band != 4'd0;

    // Measure distances from mid code in 13 bits, because a preset can lie 2560 codes below it
    assign first_distance  = (first_preset >= 12'sd512) ? 13'(first_preset) - 13'sd512
                           : 13'sd512 - 13'(first_preset);
    assign second_distance = (preset >= 12'sd512) ? 13'(preset) - 13'sd512 : 13'sd512 - 13'(preset);

    // Scale kref to this N.f, 4 fraction bits, from N.f with 7 fraction bits
    assign kref_product = 24'(kref) * 24'(nf[20:9]);
    assign expected     = 13'((kref_product + 24'h400) >> 11);

    // Divide one quotient bit a cycle
    assign remainder_shift = {remainder[15:0], dividend[31]};

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
        end else if (dividing) begin
            if (remainder_shift >= {1'b0, divisor}) begin
                remainder <= remainder_shift - {1'b0, divisor};
                quotient  <= {quotient[30:0], 1'b1};
            end else begin
                remainder <= remainder_shift;
                quotient  <= {quotient[30:0], 1'b0};
            end
            steps <= steps - 6'd1;
        end else begin
            remainder <= '0;
            quotient  <= '0;
            steps     <= 6'd32;
        end
    end

    // Step through the windows and the arithmetic
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            second           <= 1'b0;
            scaling          <= 1'b0;
            centre           <= 10'd512;
            count_low        <= '0;
            first_preset     <= '0;
            first_difference <= '0;
            first_band       <= '0;
            offset_down      <= 1'b0;
            dividend         <= '0;
            divisor          <= '0;
            dividing         <= 1'b0;
            band             <= '0;
            code             <= 10'd512;
            restart          <= 1'b0;
            window           <= 2'd0;
            ready            <= 1'b0;
            fail             <= 1'b0;
            preset           <= '0;
            difference       <= '0;
            scale            <= '0;
            in_band          <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (dividing)
                dividend <= {dividend[30:0], 1'b0};

            if (start) begin
                phase    <= MID;
                second   <= 1'b0;
                band     <= band_start;
                code     <= 10'd512;
                window   <= 2'd0;
                restart  <= 1'b1;
                ready    <= 1'b0;
                fail     <= 1'b0;
                dividing <= 1'b0;
            end else if (retarget) begin
                phase    <= MOVE;
                ready    <= 1'b0;
                dividend <= 32'(nf_step_size) + 32'(difference) * 32'd2;
                divisor  <= 16'(difference) * 16'd4;
                dividing <= 1'b1;
            end else begin
                case (phase)
                    MID: if (counted) begin
                        phase   <= LOW;
                        centre  <= centre_next;
                        code    <= centre_next - 10'(SPACING);
                        window  <= 2'd2;
                        restart <= 1'b1;
                    end

                    LOW: if (counted) begin
                        phase     <= HIGH;
                        count_low <= count;
                        code      <= centre + 10'(SPACING);
                        restart   <= 1'b1;
                    end

                    // Divide 16 |error| + d by 2 d, which rounds the offset half up
                    HIGH: if (counted) begin
                        difference <= difference_next;
                        if (difference_next <= 0) begin
                            phase <= FINISH;
                            fail  <= 1'b1;
                        end else begin
                            phase       <= OFFSET;
                            offset_down <= error_low[21];
                            dividend    <= {6'd0, error_size, 4'd0} + 32'(difference_next);
                            divisor     <= 16'(difference_next) * 16'd2;
                            dividing    <= 1'b1;
                        end
                    end

                    OFFSET: if (dividing && steps == 6'd1) begin
                        dividing <= 1'b0;
                    end else if (!dividing) begin
                        phase  <= EVALUATE;
                        preset <= preset_next;
                    end

                    // Move one band at most, then keep the preset nearer mid code
                    EVALUATE: begin
                        if (accepted || (!second && !neighbour)) begin
                            phase <= SCALE;
                        end else if (!second) begin
                            second           <= 1'b1;
                            first_preset     <= preset;
                            first_difference <= difference;
                            first_band       <= band;
                            band             <= below ? band + 4'd1 : band - 4'd1;
                            phase            <= MID;
                            code             <= 10'd512;
                            window           <= 2'd0;
                            restart          <= 1'b1;
                        end else begin
                            phase <= SCALE;
                            if (first_distance <= second_distance) begin
                                preset     <= first_preset;
                                difference <= first_difference;
                                band       <= first_band;
                            end
                        end
                    end

                    // Divide 32 k_exp + d by 2 d for the gain scale
                    SCALE: if (!dividing && !scaling) begin
                        if (preset < 0 || preset > 12'sd1023) begin
                            phase <= FINISH;
                            fail  <= 1'b1;
                        end else begin
                            scaling  <= 1'b1;
                            dividend <= {14'd0, expected, 5'd0} + 32'(difference);
                            divisor  <= 16'(difference) * 16'd2;
                            dividing <= 1'b1;
                        end
                    end else if (dividing && steps == 6'd1) begin
                        dividing <= 1'b0;
                    end else if (!dividing) begin
                        scaling <= 1'b0;
                        phase   <= FINISH;
                        scale   <= (quotient > 32'hffff) ? 16'hffff : quotient[15:0];
                        code    <= preset[9:0];
                    end

                    // Divide |step of N.f| + 2 d by 4 d, which rounds the code step half up
                    MOVE: if (dividing && steps == 6'd1) begin
                        dividing <= 1'b0;
                    end else if (!dividing) begin
                        phase   <= FINISH;
                        preset  <= moved;
                        in_band <= moved >= $signed({2'b00, window_low}) && moved <= $signed({2'b00, window_high});
                        code    <= moved[9:0];
                    end

                    FINISH: begin
                        phase <= IDLE;
                        ready <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
