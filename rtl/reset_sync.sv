// Releases a reset at the second clock edge after its input rises.
`timescale 1ps / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= '0;
        else
            stages <= {stages[0], 1'b1};
    end

    assign sync_rst_n = stages[1];

endmodule
