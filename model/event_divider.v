// Divider as timed edges: a pulse one DCO period wide every modulus DCO rising edges.
`timescale 1fs / 1fs

module event_divider #(
    parameter integer DELAY_FS = 30000    // DCO rising edge to DIV rising edge
) (
    input  wire       clock,
    input  wire [4:0] modulus,
    output reg        out
);

    integer count;

    initial begin
        out = 1'b0;
        count = 0;
    end

    always @(posedge clock) begin
        if (count >= modulus - 1) begin
            count = 0;
            out <= #(DELAY_FS) 1'b1;
        end else begin
            count = count + 1;
            out <= #(DELAY_FS) 1'b0;
        end
    end

endmodule
