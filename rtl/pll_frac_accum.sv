// Fractional accumulator

module pll_frac_accum #(
    parameter logic [15:0] ACC_START = 16'h0000
) (
    input  logic              fdiv,
    input  logic              rst_n,
    input  logic [4:0]        nf_int,
    input  logic [15:0]       nf_frac,
    output logic [15:0]       acc,
    output logic [4:0]        target,
    output logic signed [6:0] delta,
    output logic              plus1,
    output logic [2:0]        n
);

    logic [16:0]       total;
    logic signed [6:0] step;

    // Add the fraction, keeping the carry
    assign total = {1'b0, acc} + {1'b0, nf_frac};

    // Change of the top five bits, carry included
    // The step is signed so that a dither or self-test offset can later move the code forward.
    assign step = $signed({1'b0, total[16:11]}) - $signed({2'b00, acc[15:11]});

    // Update on the edge that starts the count
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            acc    <= ACC_START;
            target <= ACC_START[15:11];
            delta  <= '0;
            plus1  <= 1'b0;
            n      <= '0;
        end else begin
            acc    <= total[15:0];
            target <= total[15:11];
            delta  <= step;
            plus1  <= (step != 0);
            n      <= 3'(nf_int - 5'd12);
        end
    end

endmodule
