// Calibration and loop sequencer

module pll_sequencer #(
    parameter int BIAS_CYCLES    = 64,
    parameter int RELEASE_CYCLES = 4
) (
    input  logic        ref_d,
    input  logic        rst_n,
    input  logic        run,
    input  logic [20:0] nf_request,
    input  logic        nf_write,
    input  logic        search_ready,
    input  logic        trim_ready,
    input  logic        trim_fail,
    input  logic        trim_in_band,
    input  logic        gear,
    output logic [3:0]  state,
    output logic        en,
    output logic        div_rst_n,
    output logic        filter_rst_n,
    output logic        search_start,
    output logic        trim_start,
    output logic        trim_retarget,
    output logic        trim_load,
    output logic        monitor_restart,
    output logic [20:0] nf_active,
    output logic [20:0] nf_pending,
    output logic        cal_fail
);

    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] BIAS     = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] TRIM     = 4'd3;
    localparam logic [3:0] RELEASE  = 4'd4;
    localparam logic [3:0] ACQUIRE  = 4'd5;
    localparam logic [3:0] TRACK    = 4'd6;
    localparam logic [3:0] RETARGET = 4'd7;
    localparam logic [3:0] FAIL     = 4'd8;

    logic [6:0] timer;

    assign cal_fail = state == FAIL;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            timer           <= '0;
            en              <= 1'b0;
            div_rst_n       <= 1'b0;
            filter_rst_n    <= 1'b0;
            search_start    <= 1'b0;
            trim_start      <= 1'b0;
            trim_retarget   <= 1'b0;
            trim_load       <= 1'b0;
            monitor_restart <= 1'b0;
            nf_active       <= 21'h0f2000;
            nf_pending      <= 21'h0f2000;
        end else begin
            search_start    <= 1'b0;
            trim_start      <= 1'b0;
            trim_retarget   <= 1'b0;
            trim_load       <= 1'b0;
            monitor_restart <= 1'b0;
            if (nf_write)
                nf_pending <= nf_request;

            if (!run) begin
                state        <= OFF;
                en           <= 1'b0;
                div_rst_n    <= 1'b0;
                filter_rst_n <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        en    <= 1'b1;
                        timer <= 7'(BIAS_CYCLES - 1);
                    end

                    BIAS: begin
                        if (timer == 7'd0) begin
                            state        <= SEARCH;
                            nf_active    <= nf_write ? nf_request : nf_pending;
                            search_start <= 1'b1;
                        end else begin
                            timer <= timer - 7'd1;
                        end
                    end

                    // Start the search again on a write of N.f
                    SEARCH: begin
                        if (nf_write) begin
                            nf_active    <= nf_request;
                            search_start <= 1'b1;
                        end else if (search_ready && !search_start) begin
                            state      <= TRIM;
                            trim_start <= 1'b1;
                        end
                    end

                    TRIM: begin
                        if (nf_write) begin
                            state        <= SEARCH;
                            nf_active    <= nf_request;
                            search_start <= 1'b1;
                        end else if (trim_ready && !trim_start) begin
                            state     <= trim_fail ? FAIL : RELEASE;
                            trim_load <= !trim_fail;
                            timer     <= 7'(RELEASE_CYCLES - 1);
                        end
                    end

                    // Release the counter and the filter on the same reference edge
                    // The wait lets the scaled gains settle after a trim, because KP and KI share one multiplier.
                    RELEASE: begin
                        if (nf_write) begin
                            state         <= RETARGET;
                            trim_retarget <= 1'b1;
                        end else if (filter_rst_n) begin
                            filter_rst_n <= 1'b0;
                            timer        <= 7'(RELEASE_CYCLES - 1);
                        end else if (timer != 7'd0) begin
                            timer <= timer - 7'd1;
                        end else begin
                            state           <= ACQUIRE;
                            div_rst_n       <= 1'b1;
                            filter_rst_n    <= 1'b1;
                            monitor_restart <= 1'b1;
                        end
                    end

                    ACQUIRE, TRACK: begin
                        if (nf_write) begin
                            state         <= RETARGET;
                            trim_retarget <= 1'b1;
                        end else if (gear) begin
                            state <= TRACK;
                        end
                    end

                    // Restart the filter from the new preset, and the counter only when the band must change
                    // In the band the filter keeps its code for one more cycle, so that the new N.f reaches the
                    // accumulator at the fdiv edge before the DAC moves. The other order put 16 ns of a count at the
                    // new frequency but the old N.f, a phase step of 0.66 ns for a step of 4% in N.f.
                    RETARGET: begin
                        if (nf_write) begin
                            trim_retarget <= 1'b1;
                        end else if (trim_ready && !trim_retarget) begin
                            nf_active <= nf_pending;
                            if (trim_in_band) begin
                                state <= RELEASE;
                            end else begin
                                state        <= SEARCH;
                                div_rst_n    <= 1'b0;
                                filter_rst_n <= 1'b0;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    FAIL: begin
                        if (nf_write) begin
                            state        <= SEARCH;
                            nf_active    <= nf_request;
                            search_start <= 1'b1;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
