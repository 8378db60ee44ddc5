// The logic with the ideal TDC in front of it, in one Icarus instance.
`timescale 1fs / 1fs

module kadra_cosim_tdc #(
    parameter [6:0] BAND_RESET = 7'd64,
    parameter [8:0] FINE_RESET = 9'd256,
    parameter [4:0] DIVN_RESET = 5'd16,
    parameter [4:0] TRIM_RESET = 5'd16
) (
    input  wire [2:0]  clocks,     // ref, div_clk, rst_n
    input  wire [27:0] q_high,     // not read
    input  wire [27:0] q_middle,   // not read
    input  wire [27:0] q_low,      // not read
    input  wire        mux_state,
    output wire [6:0]  band,
    output wire [8:0]  fine,
    output wire [4:0]  divn,
    output wire [4:0]  trim,
    output wire [2:0]  enables,    // dco_en, dll_en, bypass
    output wire [27:0] code_high,  // q83 to q56
    output wire [27:0] code_middle,
    output wire [27:0] code_low
);

    wire [83:0] code;

    tdc_behav converter (
        .in_vec  (clocks[2:1]),
        .out_vec (code)
    );

    kadra_ctrl #(
        .BAND_RESET (BAND_RESET),
        .FINE_RESET (FINE_RESET),
        .DIVN_RESET (DIVN_RESET),
        .TRIM_RESET (TRIM_RESET)
    ) ctrl (
        .ref_clk    (clocks[2]),
        .div_clk    (clocks[1]),
        .rst_n      (clocks[0]),
        .reg_addr   (4'd0),
        .reg_wdata  (16'd0),
        .reg_write  (1'b0),
        .reg_rdata  (),
        .tdc_q      (code),
        .mux_state  (mux_state),
        .band       (band),
        .fine       (fine),
        .divn       (divn),
        .trim       (trim),
        .dco_en     (enables[2]),
        .dll_en     (enables[1]),
        .bypass     (enables[0]),
        .locked     (),
        .lost_lock  (),
        .ref_lost   (),
        .freq_alarm (),
        .cal_fail   ()
    );

    assign {code_high, code_middle, code_low} = code;

endmodule
