// Ring DCO as timed edges, its period linear in the fine code between two measured points.
`timescale 1fs / 1fs

module event_dco #(
    parameter integer START_FS       = 0,        // first rising edge
    parameter integer FINE_LOW       = 128,
    parameter integer FINE_HIGH      = 384,
    parameter integer PERIOD_LOW_FS  = 156250,   // period at FINE_LOW
    parameter integer PERIOD_HIGH_FS = 157500    // period at FINE_HIGH
) (
    input  wire [8:0] fine,
    output reg        out
);

    real next_edge;

    function real period(input [8:0] code);
        period = PERIOD_LOW_FS + (1.0 * code - FINE_LOW) * (PERIOD_HIGH_FS - PERIOD_LOW_FS)
                 / (FINE_HIGH - FINE_LOW);
    endfunction

    // Edge times are kept as reals and only each wait is rounded to the
    // 1 fs tick, so the rounding never accumulates into a frequency error.
    initial begin
        out = 1'b0;
        next_edge = START_FS;
        #(next_edge - $realtime);
        forever begin
            out = 1'b1;
            next_edge = next_edge + period(fine) / 2.0;
            #(next_edge - $realtime);
            out = 1'b0;
            next_edge = next_edge + period(fine) / 2.0;
            #(next_edge - $realtime);
        end
    end

endmodule
