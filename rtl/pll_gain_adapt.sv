// Gain adaptation

module pll_gain_adapt (
    input  logic               ref_d,
    input  logic               rst_n,
    input  logic               adapt,
    input  logic               tracking,
    input  logic               load,
    input  logic [15:0]        scale_trim,
    input  logic [10:0]        goal,
    input  logic               early,
    input  logic [15:0]        kp,
    input  logic [15:0]        ki,
    output logic [15:0]        kp_active,
    output logic [15:0]        ki_active,
    output logic signed [15:0] perturb,
    output logic [15:0]        scale
);

    logic [14:0]        lfsr;
    logic               applied;
    logic               applied_valid;
    logic [9:0]         cycle;
    logic signed [11:0] correlation;
    logic [15:0]        scale_adapt;
    logic [15:0]        scale_low;
    logic [15:0]        scale_high;

    logic               running;
    logic               push;
    logic signed [11:0] correlation_next;
    logic [16:0]        scale_up;
    logic [15:0]        scale_down;
    logic               second;
    logic [31:0]        product;
    logic [15:0]        rounded;
    logic [17:0]        scale_limit;

    assign running = adapt && tracking;
    assign push    = lfsr[0];

    // Perturb the DAC by half the tracking KP, sign from the sequence
    // Half of KP is 1/8 LSB at the nominal gain, below the DAC LSB, and the delta-sigma passes it unbiased.
    assign perturb = !running ? 16'sd0 : push ? $signed({1'b0, kp_active[15:1]}) : -$signed({1'b0, kp_active[15:1]});

    // Count decisions that follow the perturbation of the cycle before
    // A raised DAC makes the DCO fast and fdiv early, so early = 1 agrees with a positive push.
    assign correlation_next = (early == applied) ? correlation + 12'sd1 : correlation - 12'sd1;

    // Step the scale by 1/32 toward the goal
    assign scale_up    = {1'b0, scale_adapt} + 17'(scale_adapt >> 5);
    assign scale_down  = scale_adapt - (scale_adapt >> 5);
    assign scale_limit = {scale_trim, 2'b00};

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            lfsr          <= 15'h0001;
            applied       <= 1'b0;
            applied_valid <= 1'b0;
            cycle         <= '0;
            correlation   <= '0;
            scale_adapt   <= '0;
            scale_low     <= '0;
            scale_high    <= '0;
        end else if (load) begin
            scale_adapt   <= scale_trim;
            scale_low     <= scale_trim >> 2;
            scale_high    <= (scale_limit > 18'hffff) ? 16'hffff : scale_limit[15:0];
            applied_valid <= 1'b0;
            cycle         <= '0;
            correlation   <= '0;
        end else if (!running) begin
            applied_valid <= 1'b0;
            cycle         <= '0;
            correlation   <= '0;
        end else begin
            lfsr          <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            applied       <= push;
            applied_valid <= 1'b1;
            if (applied_valid) begin
                cycle <= cycle + 10'd1;
                if (cycle == 10'd1023) begin
                    correlation <= '0;
                    if (correlation_next > $signed({1'b0, goal}))
                        scale_adapt <= (scale_down < scale_low) ? scale_low : scale_down;
                    else if (correlation_next < $signed({1'b0, goal}))
                        scale_adapt <= (scale_up > 17'(scale_high)) ? scale_high : scale_up[15:0];
                end else begin
                    correlation <= correlation_next;
                end
            end
        end
    end

    // Scale KP and KI on alternate cycles with one multiplier, rounded and kept between 1 and 65535
    assign scale   = adapt ? scale_adapt : scale_trim;
    assign product = (second ? ki : kp) * scale + 32'd128;
    assign rounded = (product[31:24] != 0) ? 16'hffff : (product[23:8] == 0) ? 16'd1 : product[23:8];

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            second    <= 1'b0;
            kp_active <= 16'd1;
            ki_active <= 16'd1;
        end else begin
            second <= !second;
            if (second)
                ki_active <= rounded;
            else
                kp_active <= rounded;
        end
    end

endmodule
