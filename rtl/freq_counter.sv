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

    // DIV DOMAIN
    logic [1:0]  div_reset;
    logic [11:0] div_binary;
    logic [11:0] div_gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset <= '0;
        else
            div_reset <= {div_reset[0], 1'b1};
    end

    always_ff @(posedge div_clk or negedge div_reset[1]) begin
        if (!div_reset[1]) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 12'd1;
            div_gray   <= (div_binary + 12'd1) ^ ((div_binary + 12'd1) >> 1);
        end
    end

    // CROSSING
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic [11:0] edges;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        for (int bit_index = 0; bit_index < 12; bit_index++)
            gray_to_binary[bit_index] = ^(gray >> bit_index);
    endfunction

    assign edges = gray_to_binary(gray_sync);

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
