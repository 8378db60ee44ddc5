// kadra_ctrl with its ports gathered into vectors of at most 32 bits for d_cosim.
`timescale 1ps / 1ps

// The Icarus shim of d_cosim keeps each port in one 32-bit word, so a wider
// port never sees its inputs. It takes the ports in declaration order, most
// significant bit first, which gives one input and one output vector. The
// multiplier comes last, so an instance that lists only the bits up to the
// status keeps every bit in place and drops the multiplier.
module kadra_cosim #(
    parameter [6:0]  BAND_RESET   = 7'd64,
    parameter [8:0]  FINE_RESET   = 9'd256,
    parameter [4:0]  DIVN_RESET   = 5'd16,
    parameter [4:0]  TRIM_RESET   = 5'd16,
    parameter [0:0]  PRESET_LOCK  = 1'b0,
    parameter [9:0]  MULTIPLIER_RESET = 10'd256,
    parameter [15:0] WRITE1_CYCLE = 16'd0,    // REF rising edge after reset release, 0 for none
    parameter [3:0]  WRITE1_ADDR  = 4'd0,
    parameter [15:0] WRITE1_DATA  = 16'd0,
    parameter [15:0] WRITE2_CYCLE = 16'd0,
    parameter [3:0]  WRITE2_ADDR  = 4'd0,
    parameter [15:0] WRITE2_DATA  = 16'd0
) (
    input  wire [2:0]  clocks,     // ref, div_clk, rst_n
    input  wire [27:0] q_high,     // q83 to q56
    input  wire [27:0] q_middle,   // q55 to q28
    input  wire [27:0] q_low,      // q27 to q0
    input  wire        mux_state,
    output wire [6:0]  band,
    output wire [8:0]  fine,
    output wire [4:0]  divn,
    output wire [4:0]  trim,
    output wire [2:0]  enables,    // dco_en, dll_en, bypass
    output wire [4:0]  status,     // locked, lost_lock, ref_lost, freq_alarm, cal_fail
    output wire [9:0]  multiplier  // loop gain multiplier, 8 fractional bits
);

    // SCRIPTED WRITES
    // The register port is not reached from SPICE, so up to two writes are
    // set by parameters. A write is taken at the REF rising edge that ends
    // the cycle in which reg_write is high.
    reg [15:0] edges;

    always @(posedge clocks[2] or negedge clocks[0]) begin
        if (!clocks[0])
            edges <= 16'd0;
        else if (edges != 16'hFFFF)
            edges <= edges + 16'd1;
    end

    wire write1 = WRITE1_CYCLE != 16'd0 && edges == WRITE1_CYCLE - 16'd1;
    wire write2 = WRITE2_CYCLE != 16'd0 && edges == WRITE2_CYCLE - 16'd1;

    wire [3:0]  reg_addr  = write1 ? WRITE1_ADDR : write2 ? WRITE2_ADDR : 4'd0;
    wire [15:0] reg_wdata = write1 ? WRITE1_DATA : write2 ? WRITE2_DATA : 16'd0;

    assign multiplier = ctrl.multiplier;

    // CONTROL
    kadra_ctrl #(
        .BAND_RESET  (BAND_RESET),
        .FINE_RESET  (FINE_RESET),
        .DIVN_RESET  (DIVN_RESET),
        .TRIM_RESET  (TRIM_RESET),
        .PRESET_LOCK (PRESET_LOCK),
        .MULTIPLIER_RESET (MULTIPLIER_RESET)
    ) ctrl (
        .ref_clk    (clocks[2]),
        .div_clk    (clocks[1]),
        .rst_n      (clocks[0]),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (write1 || write2),
        .reg_rdata  (),
        .tdc_q      ({q_high, q_middle, q_low}),
        .mux_state  (mux_state),
        .band       (band),
        .fine       (fine),
        .divn       (divn),
        .trim       (trim),
        .dco_en     (enables[2]),
        .dll_en     (enables[1]),
        .bypass     (enables[0]),
        .locked     (status[4]),
        .lost_lock  (status[3]),
        .ref_lost   (status[2]),
        .freq_alarm (status[1]),
        .cal_fail   (status[0])
    );

endmodule
