// Self-checking testbench for the reset state of kadra_ctrl in both builds.
`timescale 1ps / 1ps

module kadra_ctrl_tb;

    localparam int PERIOD = 2500;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic [83:0] tdc_q   = {42{1'b1}};
    logic [15:0] preset_rdata, cold_rdata;
    logic [6:0]  preset_band, cold_band;
    logic [8:0]  preset_fine, cold_fine;
    logic [4:0]  preset_divn, cold_divn, preset_trim, cold_trim;
    logic        preset_dco, cold_dco, preset_dll, cold_dll;
    logic        preset_bypass, cold_bypass;
    logic [4:0]  preset_flags, cold_flags;

    kadra_ctrl #(.PRESET_LOCK(1'b1), .BAND_RESET(7'd70), .TRIM_RESET(5'd12)) preset (
        .ref_clk, .div_clk, .rst_n, .reg_addr(4'd0), .reg_wdata(16'd0), .reg_write(1'b0),
        .reg_rdata(preset_rdata), .tdc_q, .mux_state(1'b0), .band(preset_band), .fine(preset_fine),
        .divn(preset_divn), .trim(preset_trim), .dco_en(preset_dco), .dll_en(preset_dll),
        .bypass(preset_bypass), .locked(preset_flags[4]), .lost_lock(preset_flags[3]),
        .ref_lost(preset_flags[2]), .freq_alarm(preset_flags[1]), .cal_fail(preset_flags[0])
    );

    kadra_ctrl #(.SETTLE_CYCLES(20)) cold (
        .ref_clk, .div_clk, .rst_n, .reg_addr(4'd0), .reg_wdata(16'd0), .reg_write(1'b0),
        .reg_rdata(cold_rdata), .tdc_q, .mux_state(1'b0), .band(cold_band), .fine(cold_fine),
        .divn(cold_divn), .trim(cold_trim), .dco_en(cold_dco), .dll_en(cold_dll),
        .bypass(cold_bypass), .locked(cold_flags[4]), .lost_lock(cold_flags[3]),
        .ref_lost(cold_flags[2]), .freq_alarm(cold_flags[1]), .cal_fail(cold_flags[0])
    );

    // Code 52 into two preset builds, one holding FINE for two falling edges
    logic [83:0] far_q = {52{1'b1}};
    logic [8:0]  free_fine, held_fine;

    kadra_ctrl #(.PRESET_LOCK(1'b1)) free (
        .ref_clk, .div_clk, .rst_n, .reg_addr(4'd0), .reg_wdata(16'd0), .reg_write(1'b0),
        .reg_rdata(), .tdc_q(far_q), .mux_state(1'b0), .band(), .fine(free_fine), .divn(), .trim(),
        .dco_en(), .dll_en(), .bypass(), .locked(), .lost_lock(), .ref_lost(), .freq_alarm(), .cal_fail()
    );

    kadra_ctrl #(.PRESET_LOCK(1'b1), .PRESET_HOLD(3)) held (
        .ref_clk, .div_clk, .rst_n, .reg_addr(4'd0), .reg_wdata(16'd0), .reg_write(1'b0),
        .reg_rdata(), .tdc_q(far_q), .mux_state(1'b0), .band(), .fine(held_fine), .divn(), .trim(),
        .dco_en(), .dll_en(), .bypass(), .locked(), .lost_lock(), .ref_lost(), .freq_alarm(), .cal_fail()
    );

    // The preset build runs its monitor and watchdog from reset, as a long
    // lock does; neither may flag the start.
    int preset_alarms = 0;

    always @(posedge preset_flags[1] or posedge preset_flags[2]) preset_alarms++;

    always #(PERIOD / 2) ref_clk = ~ref_clk;
    always #(PERIOD / 2) div_clk = ~div_clk;

    task automatic check(string name, logic ok, string detail);
        if (ok)
            $display("PASS %s", name);
        else
            $display("FAIL %s: %s", name, detail);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #(4 * PERIOD);

        // IN RESET
        // A preset lock holds what a long lock leaves: locked, every step
        // done, the final gear, the DCO running, the watchdog's lock class.
        check("preset_reset", preset.state == 5'd10 && preset.gear == 2'd3 && preset_dll && preset_dco
              && preset_band == 7'd70 && preset_trim == 5'd12 && preset.multiplier == 10'd256
              && preset_flags == 5'b10000 && preset.lock_reached && preset.dco_running
              && preset.watchdog.quiet_limit == 4'd2,
              $sformatf("state %0d gear %0d dll_en %b dco_en %b band %0d trim %0d multiplier %0d flags %b lock_reached %b dco_running %b quiet_limit %0d",
                        preset.state, preset.gear, preset_dll, preset_dco, preset_band, preset_trim, preset.multiplier,
                        preset_flags, preset.lock_reached, preset.dco_running, preset.watchdog.quiet_limit));
        check("cold_reset", cold.state == 5'd0 && !cold_dll && !cold_dco && cold_band == 7'd64
              && cold_fine == 9'd256 && cold_divn == 5'd16,
              $sformatf("state %0d dll_en %b dco_en %b band %0d fine %0d divn %0d",
                        cold.state, cold_dll, cold_dco, cold_band, cold_fine, cold_divn));

        // AFTER RELEASE
        // A steady code 42 keeps the preset build locked; the cold build
        // leaves its settle step only after SETTLE_CYCLES. Code 52,
        // captured at the first falling edge after release, moves FINE at
        // the third, and PRESET_HOLD 3 puts that off to the fourth.
        @(posedge ref_clk) #300 rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        #10;
        check("preset_hold", free_fine != 9'd256 && held_fine == 9'd256,
              $sformatf("after three falling edges FINE %0d without hold, %0d with", free_fine, held_fine));
        @(negedge ref_clk);
        #10;
        check("preset_hold", held_fine != 9'd256, $sformatf("FINE %0d with hold after the fourth", held_fine));
        @(posedge ref_clk);
        #10;
        check("cold_settle", cold.state == 5'd0 && cold_dll && cold_dco,
              $sformatf("state %0d dll_en %b dco_en %b", cold.state, cold_dll, cold_dco));
        repeat (22) @(posedge ref_clk);
        #10;
        check("preset_lock", preset_flags[4] && preset.state == 5'd10 && !preset_flags[0],
              $sformatf("locked %b state %0d cal_fail %b", preset_flags[4], preset.state, preset_flags[0]));
        check("cold_settle", cold.state == 5'd1 && !cold_flags[4],
              $sformatf("state %0d after 24 cycles, locked %b", cold.state, cold_flags[4]));
        repeat (400) @(posedge ref_clk);
        check("preset_quiet", preset_alarms == 0 && preset_flags == 5'b10000 && preset.monitor.tracking,
              $sformatf("%0d flags in 425 cycles, flags %b, monitor tracking %b", preset_alarms, preset_flags,
                        preset.monitor.tracking));

        $display("DONE");
        $finish;
    end

endmodule
