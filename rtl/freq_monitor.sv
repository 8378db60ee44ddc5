// Frequency monitor counting cycle slips of the DCO against N times REF.
`timescale 1ps / 1ps

// The phase is kept in DCO cycles: N times the slip of DIV against REF plus
// one cycle for each modulus slip that the sequencer asks for. Counting DIV
// alone would miss a DCO running off frequency while edge search holds DIV
// in step by stepping N. The alarm rises when the phase has moved from one
// of the last four quarter-horizon boundaries by the threshold or more
// beyond a dead zone of one DIV cycle. A 1 % error slips one DIV cycle in
// 100 REF cycles, so the defaults (threshold 2, horizon 1 us) flag it within
// 300 REF cycles plus the crossing, and never flag an error below 0.5 %.
// While the reference is lost the monitor is held, and on the return it
// starts a new horizon, so the DIV cycles that ran during a dropout of any
// length are never taken as slips.
module freq_monitor (
    input  logic              ref_clk,
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              ref_lost,     // caught loss of reference on REF, held past the return
    input  logic [3:0]        threshold,    // slips beyond the dead zone, 0 acts as 1
    input  logic [3:0]        horizon,      // units of 40 REF cycles, 0 acts as 1
    input  logic [4:0]        divn,         // requested N
    input  logic              slip_toggle,  // one DIV period at N+1 or N-1 per toggle
    input  logic              slip_later,   // N+1 when high
    output logic              alarm,
    output logic signed [7:0] slips         // DCO cycles, saturated
);

    localparam int WIDTH = 10;

    // DIV EDGES
    logic             div_rst_n;
    logic [WIDTH-1:0] div_count;
    logic [WIDTH-1:0] div_edges;
    logic [WIDTH-1:0] div_edges_last;

    reset_sync div_reset (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .sync_rst_n(div_rst_n)
    );

    gray_crossing #(.WIDTH(WIDTH)) div_crossing (
        .count_clk   (div_clk),
        .count_rst_n (div_rst_n),
        .sample_clk  (ref_clk),
        .sample_rst_n(rst_n),
        .count       (div_count)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_edges      <= '0;
            div_edges_last <= '0;
        end else begin
            div_edges      <= div_count;
            div_edges_last <= div_edges;
        end
    end

    // PHASE
    // Each REF cycle adds N times the DIV edges seen less one, plus the
    // modulus slip, so the phase in DCO cycles wraps cleanly and needs one
    // small multiply. The scaled step is registered before it is added, which
    // shortens the path to the alarm. phase_now holds this cycle's step.
    localparam int WIDE = 16;

    logic                   toggle_last;
    logic signed [WIDE-1:0] scaled_step;
    logic                   gap;
    logic signed [WIDE-1:0] phase;

    wire  [WIDTH-1:0]        div_moved = div_edges - div_edges_last - 1'b1;
    wire  signed [WIDTH-1:0] div_step  = $signed(div_moved);
    wire  signed [WIDE-1:0]  modulus   = $signed({{(WIDE-5){1'b0}}, divn});
    wire  signed [WIDE-1:0]  slip_step = slip_toggle == toggle_last ? 16'sd0 : slip_later ? 16'sd1 : -16'sd1;
    wire  signed [WIDE-1:0]  phase_now = phase + scaled_step;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            scaled_step <= '0;
            gap         <= 1'b0;
            phase       <= '0;
        end else begin
            toggle_last <= slip_toggle;
            scaled_step <= div_step * modulus + slip_step;
            gap         <= div_step > 4 || div_step < -4;
            phase       <= phase_now;
        end
    end

    // BOUNDARIES
    wire [3:0] horizon_used   = horizon == 4'd0 ? 4'd1 : horizon;
    wire [3:0] threshold_used = threshold == 4'd0 ? 4'd1 : threshold;
    wire [7:0] quarter        = horizon_used * 8'd10;

    // The boundaries follow the phase for eight cycles after enable, so a
    // step still in the crossing and pipeline is not taken as a slip. A
    // caught loss of reference holds them the same way. kadra_ctrl has it
    // here by the third REF edge of the return at the latest, while the DIV
    // cycles of the dropout could raise the alarm from the sixth on, and it
    // stays up until the sequencer clears it after the return. So any gap
    // that the watchdog flags (two periods or more in lock) ends in a new
    // horizon whatever the ten-bit count made of it. More than four DIV
    // edges in one REF cycle can only follow a gap in REF too, and also
    // restart the eight cycles, for a gap that no flag covers.
    logic [3:0]             settle;
    logic                   tracking;
    logic [7:0]             elapsed;
    logic signed [WIDE-1:0] boundary [4];

    assign tracking = enable && !ref_lost && settle == 4'd8;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            settle <= '0;
        else if (!enable || ref_lost || gap)
            settle <= '0;
        else if (settle != 4'd8)
            settle <= settle + 4'd1;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed <= '0;
            for (int index = 0; index < 4; index++)
                boundary[index] <= '0;
        end else if (!tracking) begin
            elapsed <= '0;
            for (int index = 0; index < 4; index++)
                boundary[index] <= phase_now;
        end else if (elapsed + 8'd1 >= quarter) begin
            elapsed     <= '0;
            boundary[0] <= phase_now;
            for (int index = 1; index < 4; index++)
                boundary[index] <= boundary[index - 1];
        end else begin
            elapsed <= elapsed + 8'd1;
        end
    end

    // ALARM
    // Drifts are in DCO cycles, so the limit is N times the threshold and
    // the dead zone together. A boundary holds phase_now, which is the next
    // value of phase, so drifts are taken from phase.
    logic signed [WIDE-1:0] limit;
    logic signed [WIDE-1:0] drift [4];
    logic                   beyond;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            limit <= '0;
        else
            limit <= modulus * $signed({{(WIDE-4){1'b0}}, threshold_used}) + modulus;
    end

    always_comb begin
        beyond = 1'b0;
        for (int index = 0; index < 4; index++) begin
            drift[index] = phase - boundary[index];
            if (drift[index] >= limit || drift[index] <= -limit)
                beyond = 1'b1;
        end
    end

    // The slips output is the drift from the oldest boundary in DCO cycles.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            alarm <= 1'b0;
            slips <= '0;
        end else begin
            alarm <= tracking && beyond;
            if (!tracking)
                slips <= '0;
            else if (drift[3] > 127)
                slips <= 8'sd127;
            else if (drift[3] < -127)
                slips <= -8'sd127;
            else
                slips <= drift[3][7:0];
        end
    end

endmodule
