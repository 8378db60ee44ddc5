// Ideal two-line TDC: thermometer of the DIV delay behind REF in 2.75 ps steps.
`timescale 1fs/1fs
module tdc_behav (
    input  wire [1:0]  in_vec,   // ref, div
    output reg  [83:0] out_vec   // q83 to q0
);
    localparam real STEP = 2750.0;       // fs
    localparam real WINDOW = 1000000.0;  // a DIV later than 1 ns reads as full scale

    wire ref_clk = in_vec[1];
    wire div_clk = in_vec[0];
    real ref_time;
    real div_time;
    reg  waiting;
    integer code;

    function [83:0] thermometer(input integer count);
        integer m;
        begin
            for (m = 0; m < 84; m = m + 1) thermometer[m] = (m < count);
        end
    endfunction

    initial begin
        out_vec = 84'd0;
        waiting = 1'b0;
        ref_time = 0.0;
        div_time = -1.0e12;
    end

    always @(posedge ref_clk) begin
        ref_time = $realtime;
        if (ref_time - div_time < WINDOW / 2) begin
            out_vec = 84'd0;
            waiting = 1'b0;
        end else begin
            waiting = 1'b1;
            #(WINDOW);
            if (waiting) begin
                out_vec = {84{1'b1}};
                waiting = 1'b0;
            end
        end
    end

    always @(posedge div_clk) begin
        div_time = $realtime;
        if (waiting) begin
            code = $rtoi((div_time - ref_time) / STEP) + 1;
            if (code > 84) code = 84;
            out_vec = thermometer(code);
            waiting = 1'b0;
        end
    end
endmodule
