// Band search

module pll_band_search (
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        start,
    input  logic [20:0] nf,
    input  logic [15:0] count,
    input  logic        done,
    output logic [3:0]  band,
    output logic        restart,
    output logic        ready
);

    typedef enum logic [1:0] {IDLE, HALVE, CHECK, NEIGHBOUR} phase_t;

    phase_t             phase;
    logic [3:0]         kept;
    logic [3:0]         mask;
    logic [15:0]        kept_count;
    logic               kept_known;

    logic signed [30:0] error;
    logic               fast;
    logic [3:0]         trial;
    logic signed [30:0] kept_error;
    logic [29:0]        kept_distance;
    logic [29:0]        distance;

    // Compare the count with N.f x 8, both with 16 fraction bits
    assign error    = $signed({2'b00, count, 13'd0}) - $signed({10'd0, nf});
    assign fast     = error > 0;
    assign distance = error[30] ? 30'(-error) : 30'(error);

    assign kept_error    = $signed({2'b00, kept_count, 13'd0}) - $signed({10'd0, nf});
    assign kept_distance = kept_error[30] ? 30'(-kept_error) : 30'(kept_error);

    assign trial = kept | mask;

    // Search from the top bit, keeping a bit while the DCO is still fast
    // A higher band is slower, so the search ends on the slowest band that is still faster than the target.
    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            kept       <= '0;
            mask       <= '0;
            kept_count <= '0;
            kept_known <= 1'b0;
            band       <= '0;
            restart    <= 1'b0;
            ready      <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (start) begin
                phase      <= HALVE;
                kept       <= '0;
                mask       <= 4'b1000;
                kept_known <= 1'b0;
                band       <= 4'b1000;
                restart    <= 1'b1;
                ready      <= 1'b0;
            end else if (done && !restart) begin
                case (phase)
                    HALVE: begin
                        if (fast) begin
                            kept       <= trial;
                            kept_count <= count;
                            kept_known <= 1'b1;
                        end
                        mask <= mask >> 1;
                        if (mask != 4'b0001) begin
                            band    <= (fast ? trial : kept) | (mask >> 1);
                            restart <= 1'b1;
                        end else if (!fast && !kept_known) begin
                            phase   <= CHECK;
                            band    <= 4'd0;
                            restart <= 1'b1;
                        end else begin
                            phase   <= NEIGHBOUR;
                            band    <= fast ? trial + 4'd1 : kept + 4'd1;
                            restart <= 1'b1;
                            if ((fast ? trial : kept) == 4'd15) begin
                                phase <= IDLE;
                                band  <= 4'd15;
                                ready <= 1'b1;
                            end
                        end
                    end

                    // Count band 0, which no trial reached because every trial was slow
                    CHECK: begin
                        kept_count <= count;
                        if (fast) begin
                            phase   <= NEIGHBOUR;
                            band    <= 4'd1;
                            restart <= 1'b1;
                        end else begin
                            phase <= IDLE;
                            band  <= 4'd0;
                            ready <= 1'b1;
                        end
                    end

                    // Keep the nearer of the two bands across the target
                    NEIGHBOUR: begin
                        phase <= IDLE;
                        ready <= 1'b1;
                        band  <= (distance < kept_distance) ? band : kept;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
