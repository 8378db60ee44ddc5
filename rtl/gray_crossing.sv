// Counts rising edges of one clock in Gray code and decodes the count in another clock's domain.
`timescale 1ps / 1ps

module gray_crossing #(
    parameter int WIDTH = 8
) (
    input  logic             count_clk,
    input  logic             count_rst_n,
    input  logic             sample_clk,
    input  logic             sample_rst_n,
    output logic [WIDTH-1:0] count
);

    // COUNT DOMAIN
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;

    always_ff @(posedge count_clk or negedge count_rst_n) begin
        if (!count_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // SAMPLE DOMAIN
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    always_ff @(posedge sample_clk or negedge sample_rst_n) begin
        if (!sample_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // DECODE
    always_comb
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count[bit_index] = ^(gray_sync >> bit_index);

endmodule
