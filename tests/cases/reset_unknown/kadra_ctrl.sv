// Reset test case with three output bits that no reset reaches.
`timescale 1ps / 1ps

module kadra_ctrl #(
    parameter bit PRESET_LOCK = 1'b0
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic [1:0] select,
    output logic [3:0] steady,
    output logic [2:0] wobble
);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            steady <= '0;
        else
            steady <= {steady[2:0], select[0]};
    end

    always_ff @(posedge div_clk)
        wobble <= ~wobble;

endmodule
