// Flags a missing reference clock, watched from the divided-clock domain.
`timescale 1ps / 1ps

// REF rising edges are counted in Gray code and sampled on DIV. The flag
// rises after QUIET consecutive DIV samples show no new REF edge, and falls
// at the first sample that shows one. QUIET starts at QUIET_RESET and then
// follows the DIV/REF frequency ratio measured over each 16 DIV cycles:
//
//   REF edges in 16 DIV cycles   DIV/REF up to   QUIET
//   13 or more                   1.33            2
//   9 to 12                      2.0             3
//   7 or 8                       2.67            4
//   5 or 6                       4.0             6
//   fewer                        unknown         15
//
// A running reference leaves QUIET empty samples in a row only above a ratio
// of QUIET. Each class keeps that above 1.4 times its highest ratio, so a band
// step that speeds the DCO up by 1.4 times between two measurements raises no
// flag.
//
// Limits. With DIV at the REF frequency the flag rises within four REF
// periods of the first missing edge, and within three periods plus the DIV
// lag in lock, also for a second loss soon after a return. A slower DIV
// flags within five DIV periods of the last REF edge. Until the first ratio
// measurement, 16 DIV cycles after reset, QUIET is QUIET_RESET. A reference
// that never starts after reset is not flagged.
// A stopped DIV freezes the flag, so a reference that stops or returns while
// the DCO is off is seen only once DIV runs again. The REF count is five bits
// wide, so DIV must stay above 12.5 MHz for every sample to see it move.
module ref_watchdog #(
    parameter logic [3:0] QUIET_RESET = 4'd15    // 2, steady lock's, where DIV starts at the REF rate
) (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    output logic ref_lost
);

    // REF EDGES
    logic       div_rst_n;
    logic [4:0] ref_count;
    logic [4:0] ref_count_last;
    logic [4:0] step;

    reset_sync div_reset (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .sync_rst_n(div_rst_n)
    );

    gray_crossing #(.WIDTH(5)) ref_crossing (
        .count_clk   (ref_clk),
        .count_rst_n (rst_n),
        .sample_clk  (div_clk),
        .sample_rst_n(div_rst_n),
        .count       (ref_count)
    );

    // The count of new edges goes to the ratio a cycle after the flag sees it.
    wire changed = ref_count != ref_count_last;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ref_count_last <= '0;
            step           <= '0;
        end else begin
            ref_count_last <= ref_count;
            step           <= ref_count - ref_count_last;
        end
    end

    // RATIO
    logic [3:0] cycle;
    logic [4:0] seen;
    logic [3:0] quiet_limit;
    logic [3:0] quiet;

    wire [5:0] seen_next = {1'b0, seen} + {1'b0, step};

    function automatic logic [3:0] limit_for(input logic [4:0] edges);
        if (edges >= 5'd13)
            return 4'd2;
        else if (edges >= 5'd9)
            return 4'd3;
        else if (edges >= 5'd7)
            return 4'd4;
        else if (edges >= 5'd5)
            return 4'd6;
        else
            return 4'd15;
    endfunction

    // The class is taken only from a window whose last sample saw an edge
    // and in which the flag never stood, so neither a window cut short by a
    // loss nor one that straddles the return can raise QUIET and delay the
    // flag. After a return QUIET is the one from before the loss, which is
    // steady lock's when the loss came in lock, until a whole window of the
    // returned reference measures it again.
    logic clean;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            cycle       <= '0;
            seen        <= '0;
            clean       <= 1'b1;
            quiet_limit <= QUIET_RESET;
        end else begin
            cycle <= cycle + 4'd1;
            if (cycle == 4'd15) begin
                seen  <= '0;
                clean <= !ref_lost;
                if (changed && clean && !ref_lost)
                    quiet_limit <= limit_for(seen_next[5] ? 5'd31 : seen_next[4:0]);
            end else begin
                seen <= seen_next[5] ? 5'd31 : seen_next[4:0];
                if (ref_lost)
                    clean <= 1'b0;
            end
        end
    end

    // FLAG
    // Armed by the first REF edge after reset, so that a DCO started before
    // the reference does not flag a loss at start-up.
    logic armed;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            armed    <= 1'b0;
            quiet    <= '0;
            ref_lost <= 1'b0;
        end else if (changed) begin
            armed    <= 1'b1;
            quiet    <= '0;
            ref_lost <= 1'b0;
        end else if (armed) begin
            if (quiet != 4'd15)
                quiet <= quiet + 4'd1;
            if ({1'b0, quiet} + 5'd1 >= {1'b0, quiet_limit})
                ref_lost <= 1'b1;
        end
    end

endmodule
