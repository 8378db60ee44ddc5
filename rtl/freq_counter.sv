// Counts DIV rising edges over a window of reference cycles.
`timescale 1ps / 1ps

module freq_counter (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  window,
    output logic [11:0] count,
    output logic        valid
);

    // DIV EDGES
    logic        div_rst_n;
    logic [11:0] edges;

    reset_sync div_reset (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .sync_rst_n(div_rst_n)
    );

    gray_crossing #(.WIDTH(12)) div_count (
        .count_clk   (div_clk),
        .count_rst_n (div_rst_n),
        .sample_clk  (ref_clk),
        .sample_rst_n(rst_n),
        .count       (edges)
    );

    // WINDOW
    logic [11:0] first;
    logic [7:0]  remaining;
    logic        busy;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            first     <= '0;
            remaining <= '0;
            busy      <= 1'b0;
            count     <= '0;
            valid     <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (start) begin
                first     <= edges;
                remaining <= window;
                busy      <= window != 8'd0;
                if (window == 8'd0) begin
                    count <= '0;
                    valid <= 1'b1;
                end
            end else if (busy) begin
                remaining <= remaining - 8'd1;
                if (remaining == 8'd1) begin
                    busy  <= 1'b0;
                    count <= edges - first;
                    valid <= 1'b1;
                end
            end
        end
    end

endmodule
