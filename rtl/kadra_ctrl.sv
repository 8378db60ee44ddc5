// Control logic of the PLL around the TDC capture, the loop filter and the registers.
`timescale 1ps / 1ps

module kadra_ctrl #(
    parameter logic [6:0] BAND_RESET = 7'd64,
    parameter logic [8:0] FINE_RESET = 9'd256,
    parameter logic [4:0] DIVN_RESET = 5'd16,
    parameter logic [4:0] TRIM_RESET = 5'd16
) (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    input  logic [83:0] tdc_q,
    input  logic        mux_state,
    output logic [6:0]  band,
    output logic [8:0]  fine,
    output logic [4:0]  divn,
    output logic [4:0]  trim,
    output logic        dco_en,
    output logic        dll_en,
    output logic        bypass,

    output logic        locked,
    output logic        lost_lock,
    output logic        ref_lost,
    output logic        freq_alarm,
    output logic        cal_fail
);

    localparam logic [6:0] LOCK_TARGET = 7'd42;
    localparam logic [9:0] UNITY_GAIN  = 10'd256;     // multiplier 1.0
    localparam logic [7:0] KP_RESET    = 8'd93;       // 2.906 LSB per code
    localparam logic [7:0] KI_RESET    = 8'd89;       // 0.0869 LSB per code, zero at 1.9 MHz

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_STATUS = 4'd1;
    localparam logic [3:0] ADDR_CODES  = 4'd2;
    localparam logic [3:0] ADDR_TRIMS  = 4'd3;
    localparam logic [3:0] ADDR_LOOP   = 4'd4;
    localparam logic [3:0] ADDR_CLEAR  = 4'd6;

    // REGISTERS
    logic       enable;
    logic [4:0] divn_request;
    logic       bypass_request;
    logic       monitor_enable;
    logic       divn_refused;       // sticky, a write of N outside 14 to 18
    logic [7:0] loop_kp;            // final gear, 3.5 fixed point
    logic [7:0] loop_ki;            // final gear, 0.10 fixed point
    logic [9:0] multiplier;
    logic [1:0] mux_sync;
    logic [6:0] count;
    logic       under_range;
    logic       over_range;

    wire [4:0] divn_written = reg_wdata[5:1];
    wire       divn_valid   = divn_written >= 5'd14 && divn_written <= 5'd18;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            divn_request   <= DIVN_RESET;
            bypass_request <= 1'b0;
            monitor_enable <= 1'b0;
            divn_refused   <= 1'b0;
            loop_kp        <= KP_RESET;
            loop_ki        <= KI_RESET;
        end else if (reg_write) begin
            case (reg_addr)
                ADDR_CTRL: begin
                    enable         <= reg_wdata[0];
                    bypass_request <= reg_wdata[6];
                    monitor_enable <= reg_wdata[7];
                    if (divn_valid)
                        divn_request <= divn_written;
                    else
                        divn_refused <= 1'b1;
                end
                ADDR_LOOP: begin
                    loop_kp <= reg_wdata[7:0];
                    loop_ki <= reg_wdata[15:8];
                end
                ADDR_CLEAR:
                    divn_refused <= 1'b0;
                default: ;
            endcase
        end
    end

    // No calibration writes the multiplier yet.
    assign multiplier = UNITY_GAIN;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            mux_sync <= '0;
        else
            mux_sync <= {mux_sync[0], mux_state};
    end

    // READ PORT
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {8'd0, monitor_enable, bypass_request, divn_request, enable};
                ADDR_STATUS: reg_rdata <= {6'd0, over_range, under_range, 1'b0, divn_refused,
                                           mux_sync[1], cal_fail, freq_alarm, ref_lost,
                                           lost_lock, locked};
                ADDR_CODES:  reg_rdata <= {band, fine};
                ADDR_TRIMS:  reg_rdata <= {1'b0, multiplier, trim};
                ADDR_LOOP:   reg_rdata <= {loop_ki, loop_kp};
                default:     reg_rdata <= '0;
            endcase
    end

    // CAPTURE AND FILTER
    tdc_capture #(.BITS(84)) capture (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .tdc_q       (tdc_q),
        .count       (count),
        .under_range (under_range),
        .over_range  (over_range)
    );

    loop_filter #(.RESET_CODE(FINE_RESET)) filter (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .count       (count),
        .target      (LOCK_TARGET),
        .kp          ({3'd0, loop_kp, 5'd0}),
        .ki          ({8'd0, loop_ki}),
        .multiplier  (multiplier),
        .preset      (1'b0),
        .preset_code (FINE_RESET),
        .hold        (!enable),
        .fine        (fine)
    );

    // DIVIDER MODULUS
    // N crosses into the DIV domain as a bus, so it is taken only when two
    // successive samples agree. N changes rarely and never twice in a few
    // DIV cycles, which makes the check sufficient.
    logic [4:0] divn_meta, divn_sample;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            divn_meta   <= DIVN_RESET;
            divn_sample <= DIVN_RESET;
            divn        <= DIVN_RESET;
        end else begin
            divn_meta   <= divn_request;
            divn_sample <= divn_meta;
            if (divn_sample == divn_meta)
                divn <= divn_sample;
        end
    end

    // ANALOG CONTROLS
    assign band   = BAND_RESET;
    assign trim   = TRIM_RESET;
    assign dco_en = 1'b1;
    assign dll_en = 1'b1;
    assign bypass = bypass_request;

    // STATUS
    // Lock detect, the watchdog and the monitor are not in this shell yet.
    assign locked     = 1'b0;
    assign lost_lock  = 1'b0;
    assign ref_lost   = 1'b0;
    assign freq_alarm = 1'b0;
    assign cal_fail   = 1'b0;

endmodule
