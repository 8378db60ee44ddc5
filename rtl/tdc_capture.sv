// TDC code capture and ones count, first stage of the filter pipeline.
`timescale 1ps / 1ps

module tdc_capture #(
    parameter int BITS = 84
) (
    input  logic                          ref_clk,
    input  logic                          rst_n,
    input  logic [BITS-1:0]               tdc_q,
    input  logic [$clog2(BITS+1)-1:0]     target,
    output logic signed [$clog2(BITS+1):0] error,        // count less target, registered at REF falling
    output logic [$clog2(BITS+1)-1:0]     count,         // registered at REF rising
    output logic                          under_range,   // code 0, DIV leads the window
    output logic                          over_range     // code BITS, DIV lags the window
);

    localparam int WIDTH = $clog2(BITS + 1);
    localparam logic [BITS-1:0] MID_CODE = {{(BITS - BITS/2){1'b0}}, {(BITS/2){1'b1}}};

    logic [BITS-1:0]  captured;
    logic [WIDTH-1:0] ones;
    logic [WIDTH-1:0] code;

    // CAPTURE AT REF FALLING
    // Reset holds a mid-scale code, so the filter sees no error from the
    // empty pipeline while the first conversion comes through.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            captured <= MID_CODE;
        else
            captured <= tdc_q;
    end

    // ONES COUNT
    // A population count rather than a priority encoder, so a bubble near the
    // edge moves the result by its own weight and no more.
    always_comb begin
        ones = '0;
        for (int i = 0; i < BITS; i++)
            ones = ones + WIDTH'(captured[i]);
    end

    // REGISTER AT THE NEXT REF FALLING
    // The count takes a whole REF cycle, because 84 bits do not add up in the
    // half cycle to REF rising on the slow library.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= WIDTH'(BITS / 2);
            error <= '0;
        end else begin
            code  <= ones;
            error <= $signed({1'b0, ones}) - $signed({1'b0, target});
        end
    end

    // SEQUENCER COPY AT REF RISING
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count       <= WIDTH'(BITS / 2);
            under_range <= 1'b0;
            over_range  <= 1'b0;
        end else begin
            count       <= code;
            under_range <= (code == '0);
            over_range  <= (code == WIDTH'(BITS));
        end
    end

endmodule
