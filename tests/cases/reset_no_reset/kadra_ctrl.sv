// Reset test case without a reset input.
`timescale 1ps / 1ps

module kadra_ctrl (
    input  logic       ref_clk,
    input  logic       div_clk,
    output logic [3:0] steady
);

    always_ff @(posedge ref_clk)
        steady <= 4'd0;

endmodule
