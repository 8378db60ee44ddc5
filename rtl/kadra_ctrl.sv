// Control logic of the PLL: capture, loop filter, sequencer, monitors and registers.
`timescale 1ps / 1ps

module kadra_ctrl #(
    parameter logic [6:0] BAND_RESET    = 7'd64,
    parameter logic [8:0] FINE_RESET    = 9'd256,
    parameter logic [4:0] DIVN_RESET    = 5'd16,
    parameter logic [4:0] TRIM_RESET    = 5'd16,
    parameter bit         PRESET_LOCK   = 1'b0,
    parameter int         PRESET_HOLD   = 0,
    parameter int         SETTLE_CYCLES = 80,       // DLL from reset, 66.7 ns at ss, three times over
    parameter logic [9:0] MULTIPLIER_RESET = 10'd256    // gain multiplier before the first trim, 8 fractional bits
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

    // REGISTERS
    logic       enable;
    logic [4:0] divn_request;
    logic       divn_accepted;
    logic       bypass_request;
    logic       monitor_enable;
    logic [7:0] loop_kp;            // final gear, 3.5 fixed point
    logic [7:0] loop_ki;            // final gear, 0.10 fixed point
    logic [3:0] monitor_threshold;
    logic [3:0] monitor_horizon;
    logic       clear;
    logic       divn_refused;
    logic [4:0] state;
    logic [9:0] multiplier;
    logic [6:0] count;
    logic       under_range;
    logic       over_range;

    reg_block #(.DIVN_RESET(DIVN_RESET)) registers (
        .ref_clk           (ref_clk),
        .rst_n             (rst_n),
        .reg_addr          (reg_addr),
        .reg_wdata         (reg_wdata),
        .reg_write         (reg_write),
        .reg_rdata         (reg_rdata),
        .enable            (enable),
        .divn_request      (divn_request),
        .divn_accepted     (divn_accepted),
        .bypass_request    (bypass_request),
        .monitor_enable    (monitor_enable),
        .loop_kp           (loop_kp),
        .loop_ki           (loop_ki),
        .monitor_threshold (monitor_threshold),
        .monitor_horizon   (monitor_horizon),
        .clear             (clear),
        .divn_refused      (divn_refused),
        .locked            (locked),
        .lost_lock         (lost_lock),
        .ref_lost          (ref_lost),
        .freq_alarm        (freq_alarm),
        .cal_fail          (cal_fail),
        .bypass_active     (mux_state),
        .state             (state),
        .band              (band),
        .fine              (fine),
        .trim              (trim),
        .multiplier        (multiplier),
        .under_range       (under_range),
        .over_range        (over_range)
    );

    // REFERENCE WATCHDOG
    // The loss is caught by a flop that ref_lost sets asynchronously, because
    // REF may have stopped. It holds the filter's restored code at the output
    // until the sequencer clears it after REF has returned.
    logic       lost_set;
    logic       lost_armed;
    logic       lost_caught;
    logic       lost_clear;
    logic [1:0] caught_sync;
    logic [1:0] lost_sync;

    // A preset lock starts the watchdog with steady lock's QUIET of 2, the
    // class of a window with DIV at the REF rate. Its arming waits for the
    // first REF edge, as after any reset; in lock that flags a loss at the
    // same DIV sample as a long lock does.
    ref_watchdog #(.QUIET_RESET(PRESET_LOCK ? 4'd2 : 4'd15)) watchdog (
        .ref_clk  (ref_clk),
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .ref_lost (ref_lost)
    );

    // The set flop has no reset of its own, since the library's flops and
    // the front end take one asynchronous control. It is cleared on the
    // first REF edge after reset, and lost_armed masks it until then, so
    // its state is known even when REF is absent through reset.
    always_ff @(posedge ref_clk or posedge ref_lost) begin
        if (ref_lost)
            lost_set <= 1'b1;
        else if (lost_clear || !lost_armed)
            lost_set <= 1'b0;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            lost_armed <= 1'b0;
        else
            lost_armed <= 1'b1;
    end

    assign lost_caught = lost_set && lost_armed;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            caught_sync <= '0;
            lost_sync   <= '0;
        end else begin
            caught_sync <= {caught_sync[0], lost_caught};
            lost_sync   <= {lost_sync[0], ref_lost};
        end
    end

    // CAPTURE AND FILTER
    logic [6:0] target;
    logic [1:0] gear;
    logic       hold;
    logic       preset;
    logic [8:0] preset_code;
    logic [8:0] integral;

    logic signed [7:0] error;

    tdc_capture #(.BITS(84)) capture (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .tdc_q       (tdc_q),
        .target      (target),
        .error       (error),
        .count       (count),
        .under_range (under_range),
        .over_range  (over_range)
    );

    loop_filter #(.RESET_CODE(FINE_RESET)) filter (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .error       (error),
        .kp          ({3'd0, loop_kp, 5'd0}),
        .ki          ({8'd0, loop_ki}),
        .multiplier  (multiplier),
        .gear        (gear),
        .preset      (preset),
        .preset_code (preset_code),
        .hold        (hold),
        .restore     (lost_caught),
        .fine        (fine),
        .integral    (integral)
    );

    // BAND AT REF FALLING
    // The band leaves on the REF falling edge where the filter registers the
    // FINE preset that goes with it, so a band step in lock never runs the
    // DCO for half a cycle on the new band with the old code.
    logic [6:0] band_step;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            band <= BAND_RESET;
        else
            band <= band_step;
    end

    // FREQUENCY COUNTER
    logic        freq_start;
    logic [7:0]  freq_window;
    logic [11:0] freq_count;
    logic        freq_valid;

    freq_counter counter (
        .ref_clk (ref_clk),
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .start   (freq_start),
        .window  (freq_window),
        .count   (freq_count),
        .valid   (freq_valid)
    );

    // SEQUENCER
    logic slip_toggle;
    logic slip_later;
    logic slip_shown;
    logic lock_reached;

    sequencer #(
        .PRESET_LOCK   (PRESET_LOCK),
        .PRESET_HOLD   (PRESET_HOLD),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .MULTIPLIER_RESET (MULTIPLIER_RESET),
        .BAND_RESET    (BAND_RESET),
        .TRIM_RESET    (TRIM_RESET)
    ) steps (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .divn            (divn_request),
        .divn_accepted   (divn_accepted),
        .clear           (clear),
        .loop_kp         (loop_kp),
        .count           (count),
        .under_range     (under_range),
        .over_range      (over_range),
        .fine            (fine),
        .integral        (integral),
        .freq_start      (freq_start),
        .freq_window     (freq_window),
        .freq_count      (freq_count),
        .freq_valid      (freq_valid),
        .ref_lost_caught (caught_sync[1]),
        .ref_lost_level  (lost_sync[1]),
        .lost_clear      (lost_clear),
        .state           (state),
        .band            (band_step),
        .trim            (trim),
        .multiplier      (multiplier),
        .target          (target),
        .gear            (gear),
        .hold            (hold),
        .preset          (preset),
        .preset_code     (preset_code),
        .slip_toggle     (slip_toggle),
        .slip_later      (slip_later),
        .slip_shown      (slip_shown),
        .dco_en          (dco_en),
        .dll_en          (dll_en),
        .locked          (locked),
        .lost_lock       (lost_lock),
        .cal_fail        (cal_fail),
        .lock_reached    (lock_reached)
    );

    // FREQUENCY MONITOR
    // Held by the caught loss of reference, which stays up until the
    // sequencer clears it after the return, so it starts a new horizon then.
    // A preset lock has lock_reached from reset, as a long lock has, so the
    // monitor runs from the release; its first eight cycles follow the phase
    // while its crossing fills, where a long lock's would already track.
    freq_monitor monitor (
        .ref_clk     (ref_clk),
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .enable      (monitor_enable && lock_reached),
        .ref_lost    (caught_sync[1]),
        .threshold   (monitor_threshold),
        .horizon     (monitor_horizon),
        .divn        (divn_request),
        .slip_toggle (slip_toggle),
        .slip_later  (slip_later),
        .alarm       (freq_alarm),
        .slips       ()
    );

    // DIVIDER MODULUS
    // N crosses into the DIV domain as a bus, so it is taken only when two
    // successive samples agree. N changes rarely and never twice in a few
    // DIV cycles, which makes the check sufficient. A slip request arrives
    // as a toggle and gives exactly one DIV period at N+1 or N-1; slip_later
    // has been stable for a REF cycle when the toggle is seen. The divider
    // takes DIVN at a DIV edge for the next period, so the slipped edge is
    // the second one after the change, where the acknowledgement toggles.
    logic [4:0] divn_meta, divn_sample, divn_base;
    logic [2:0] slip_sync;
    logic [1:0] slip_stage;
    logic       slip_ack;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            divn_meta   <= DIVN_RESET;
            divn_sample <= DIVN_RESET;
            divn_base   <= DIVN_RESET;
            divn        <= DIVN_RESET;
            slip_sync   <= '0;
            slip_stage  <= '0;
            slip_ack    <= 1'b0;
        end else begin
            divn_meta   <= divn_request;
            divn_sample <= divn_meta;
            slip_sync   <= {slip_sync[1:0], slip_toggle};
            slip_stage  <= {slip_stage[0], slip_sync[2] != slip_sync[1]};
            if (slip_stage[1])
                slip_ack <= !slip_ack;
            if (divn_sample == divn_meta)
                divn_base <= divn_sample;
            if (slip_sync[2] != slip_sync[1])
                divn <= slip_later ? divn_base + 5'd1 : divn_base - 5'd1;
            else if (divn_sample == divn_meta)
                divn <= divn_sample;
            else
                divn <= divn_base;
        end
    end

    // The acknowledgement waits one more REF cycle after the crossing,
    // because the count of the conversion that shows the slip reaches the
    // sequencer a cycle after its REF edge.
    logic [3:0] ack_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ack_sync <= '0;
        else
            ack_sync <= {ack_sync[2:0], slip_ack};
    end

    assign slip_shown = ack_sync[3] != ack_sync[2];

    // DCO ACTIVITY
    // A Gray counter on DIV, sampled on REF. Any change within eight REF
    // cycles counts as a running DCO. A preset lock starts with the DCO
    // running, as a long lock leaves it.
    logic [2:0] div_count;
    logic [2:0] div_count_last;
    logic [3:0] quiet_cycles;
    logic       dco_running;

    gray_crossing #(.WIDTH(3)) div_activity (
        .count_clk   (div_clk),
        .count_rst_n (rst_n),
        .sample_clk  (ref_clk),
        .sample_rst_n(rst_n),
        .count       (div_count)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_count_last <= '0;
            quiet_cycles   <= PRESET_LOCK ? 4'd0 : 4'd8;
        end else begin
            div_count_last <= div_count;
            if (div_count != div_count_last)
                quiet_cycles <= '0;
            else if (quiet_cycles != 4'd8)
                quiet_cycles <= quiet_cycles + 4'd1;
        end
    end

    assign dco_running = quiet_cycles != 4'd8;

    // BYPASS REQUEST
    // The mux is asked to switch only while both of its clocks run, so a
    // request made without one of them waits.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            bypass <= 1'b0;
        else if (dco_running && dco_en && !lost_sync[1] && !caught_sync[1])
            bypass <= bypass_request;
    end

endmodule
