// The logic with the event-driven DCO and divider in front of it, in one Icarus instance.
`timescale 1fs / 1fs

// Ports are taken by the d_cosim shim in declaration order, most significant
// bit first, and each must stay within 32 bits.
module event_cosim #(
    parameter [6:0]  BAND_RESET      = 7'd64,
    parameter [8:0]  FINE_RESET      = 9'd256,
    parameter [4:0]  DIVN_RESET      = 5'd16,
    parameter [4:0]  TRIM_RESET      = 5'd16,
    parameter [0:0]  PRESET_LOCK     = 1'b1,
    parameter integer START_FS       = 0,
    parameter integer FINE_LOW       = 128,
    parameter integer FINE_HIGH      = 384,
    parameter integer PERIOD_LOW_FS  = 156250,
    parameter integer PERIOD_HIGH_FS = 157500,
    parameter integer DELAY_FS       = 30000
) (
    input  wire [1:0]  clocks,     // ref, rst_n
    input  wire [27:0] q_high,     // q83 to q56
    input  wire [27:0] q_middle,   // q55 to q28
    input  wire [27:0] q_low,      // q27 to q0
    output wire [8:0]  fine,
    output wire [4:0]  trim,
    output wire        dll_en,
    output wire        div_clk
);

    wire       dco_out;
    wire [6:0] band;
    wire [4:0] divn;

    // OSCILLATOR AND DIVIDER
    event_dco #(
        .START_FS       (START_FS),
        .FINE_LOW       (FINE_LOW),
        .FINE_HIGH      (FINE_HIGH),
        .PERIOD_LOW_FS  (PERIOD_LOW_FS),
        .PERIOD_HIGH_FS (PERIOD_HIGH_FS)
    ) oscillator (
        .fine (fine),
        .out  (dco_out)
    );

    event_divider #(.DELAY_FS(DELAY_FS)) divider (
        .clock   (dco_out),
        .modulus (divn),
        .out     (div_clk)
    );

    // CONTROL
    kadra_ctrl #(
        .BAND_RESET  (BAND_RESET),
        .FINE_RESET  (FINE_RESET),
        .DIVN_RESET  (DIVN_RESET),
        .TRIM_RESET  (TRIM_RESET),
        .PRESET_LOCK (PRESET_LOCK)
    ) ctrl (
        .ref_clk    (clocks[1]),
        .div_clk    (div_clk),
        .rst_n      (clocks[0]),
        .reg_addr   (4'd0),
        .reg_wdata  (16'd0),
        .reg_write  (1'b0),
        .reg_rdata  (),
        .tdc_q      ({q_high, q_middle, q_low}),
        .mux_state  (1'b0),
        .band       (band),
        .fine       (fine),
        .divn       (divn),
        .trim       (trim),
        .dco_en     (),
        .dll_en     (dll_en),
        .bypass     (),
        .locked     (),
        .lost_lock  (),
        .ref_lost   (),
        .freq_alarm (),
        .cal_fail   ()
    );

endmodule
