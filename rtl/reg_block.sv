// Register block of the PLL on the reference clock.
`timescale 1ps / 1ps

module reg_block #(
    parameter logic [4:0] DIVN_RESET      = 5'd16,
    parameter logic [7:0] KP_RESET        = 8'd82,    // 2.563 LSB per code, G = 0.145 at unity multiplier
    parameter logic [7:0] KI_RESET        = 8'd70,    // 0.0684 LSB per code, zero at 1.7 MHz
    parameter logic [3:0] THRESHOLD_RESET = 4'd2,     // slips beyond the dead zone
    parameter logic [3:0] HORIZON_RESET   = 4'd10     // 1.0 us
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic [4:0]  divn_request,
    output logic        divn_accepted,
    output logic        bypass_request,
    output logic        monitor_enable,
    output logic [7:0]  loop_kp,
    output logic [7:0]  loop_ki,
    output logic [3:0]  monitor_threshold,
    output logic [3:0]  monitor_horizon,
    output logic        clear,
    output logic        divn_refused,

    input  logic        locked,
    input  logic        lost_lock,
    input  logic        ref_lost,
    input  logic        freq_alarm,
    input  logic        cal_fail,
    input  logic        bypass_active,
    input  logic [4:0]  state,
    input  logic [6:0]  band,
    input  logic [8:0]  fine,
    input  logic [4:0]  trim,
    input  logic [9:0]  multiplier,
    input  logic        under_range,
    input  logic        over_range
);

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_STATUS  = 4'd1;
    localparam logic [3:0] ADDR_CODES   = 4'd2;
    localparam logic [3:0] ADDR_TRIMS   = 4'd3;
    localparam logic [3:0] ADDR_LOOP    = 4'd4;
    localparam logic [3:0] ADDR_MONITOR = 4'd5;
    localparam logic [3:0] ADDR_CLEAR   = 4'd6;

    // WRITES
    wire [4:0] divn_written = reg_wdata[5:1];
    wire       divn_valid   = divn_written >= 5'd14 && divn_written <= 5'd18;
    wire       write_ctrl   = reg_write && reg_addr == ADDR_CTRL;
    wire       write_clear  = reg_write && reg_addr == ADDR_CLEAR;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b1;
            divn_request      <= DIVN_RESET;
            divn_accepted     <= 1'b0;
            bypass_request    <= 1'b0;
            monitor_enable    <= 1'b1;
            loop_kp           <= KP_RESET;
            loop_ki           <= KI_RESET;
            monitor_threshold <= THRESHOLD_RESET;
            monitor_horizon   <= HORIZON_RESET;
            clear             <= 1'b0;
        end else begin
            divn_accepted <= write_ctrl && divn_valid && divn_written != divn_request;
            clear         <= write_clear;

            if (write_ctrl) begin
                enable         <= reg_wdata[0];
                bypass_request <= reg_wdata[6];
                monitor_enable <= reg_wdata[7];
                if (divn_valid)
                    divn_request <= divn_written;
            end

            if (reg_write && reg_addr == ADDR_LOOP) begin
                loop_kp <= reg_wdata[7:0];
                loop_ki <= reg_wdata[15:8];
            end

            if (reg_write && reg_addr == ADDR_MONITOR) begin
                monitor_threshold <= reg_wdata[3:0];
                monitor_horizon   <= reg_wdata[7:4];
            end
        end
    end

    // ASYNCHRONOUS STATUS
    // ref_lost comes from the DIV domain and bypass_active from the mux.
    logic [1:0] ref_lost_sync;
    logic [1:0] bypass_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_lost_sync <= '0;
            bypass_sync   <= '0;
        end else begin
            ref_lost_sync <= {ref_lost_sync[0], ref_lost};
            bypass_sync   <= {bypass_sync[0], bypass_active};
        end
    end

    // STICKY FLAGS
    // The register port runs on REF, so a loss of reference can only be read
    // after REF returns, by which time the watchdog has dropped ref_lost. The
    // loss is therefore kept here until a CLEAR, like the frequency alarm.
    // A flag whose source is still high survives the CLEAR.
    logic ref_lost_seen;
    logic alarm_seen;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            divn_refused  <= 1'b0;
            ref_lost_seen <= 1'b0;
            alarm_seen    <= 1'b0;
        end else begin
            divn_refused  <= (write_ctrl && !divn_valid) || (divn_refused && !clear);
            ref_lost_seen <= ref_lost_sync[1] || (ref_lost_seen && !clear);
            alarm_seen    <= freq_alarm || (alarm_seen && !clear);
        end
    end

    // READ PORT
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                ADDR_CTRL:    reg_rdata <= {8'd0, monitor_enable, bypass_request, divn_request, enable};
                ADDR_STATUS:  reg_rdata <= {state, 1'b0, over_range, under_range, 1'b0, divn_refused,
                                            bypass_sync[1], cal_fail, alarm_seen, ref_lost_seen,
                                            lost_lock, locked};
                ADDR_CODES:   reg_rdata <= {band, fine};
                ADDR_TRIMS:   reg_rdata <= {1'b0, multiplier, trim};
                ADDR_LOOP:    reg_rdata <= {loop_ki, loop_kp};
                ADDR_MONITOR: reg_rdata <= {8'd0, monitor_horizon, monitor_threshold};
                default:      reg_rdata <= '0;
            endcase
    end

endmodule
