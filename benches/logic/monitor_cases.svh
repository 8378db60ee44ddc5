// Monitor, watchdog and register cases of the logic bench.

localparam logic [3:0] ADDR_CTRL    = 4'd0;
localparam logic [3:0] ADDR_STATUS  = 4'd1;
localparam logic [3:0] ADDR_MONITOR = 4'd5;
localparam logic [3:0] ADDR_CLEAR   = 4'd6;
localparam int         FLAG_LIMIT   = 2000;     // 5 us, the longest wait for a flag

// FINE AT EACH REF EDGE
// Newest first, so fine_history[3] is the code four edges back.
logic [8:0] fine_history [8];

always @(posedge ref_clk) begin
    for (int index = 7; index > 0; index--)
        fine_history[index] = fine_history[index - 1];
    fine_history[0] = fine;
end

// Locks at N = 16 and reports a failed lock as the case's failure.
task automatic lock_for_case(string name, output bit ok);
    lock_loop(16, ok);
    if (!ok)
        report_case(name, 1'b0, $sformatf("no lock before the case, state %0d cal_fail %b", ctrl.state, cal_fail));
endtask

// CTRL word with N = 16, enable and the monitor set
function automatic logic [15:0] ctrl_word(logic [4:0] n, bit bypass_request);
    return {8'd0, 1'b1, bypass_request, n, 1'b1};
endfunction

// FREQUENCY MONITOR LATENCY
// The DCO is frozen against BAND and FINE, so the loop cannot pull the 1 %
// back, and the start is moved against the monitor's quarter boundaries. The
// error is set against N times REF, not against the period the loop holds,
// and goes in before the freeze, which takes the period it finds.
task automatic case_freqmon_latency(output real worst_us);
    int  starts [4] = '{0, 29, 61, 94};
    real signs [2]  = '{1.0, -1.0};
    real latency_us, target_period;
    bit  ok, all_flagged = 1'b1;
    realtime onset;
    string detail = "";

    worst_us = 0.0;
    foreach (signs[sign_index]) begin
        foreach (starts[start_index]) begin
            lock_for_case("freqmon_latency", ok);
            if (!ok) begin
                worst_us = FLAG_LIMIT * PERIOD / 1.0e6;
                return;
            end
            wait_ref(starts[start_index]);
            if (freq_alarm) begin
                report_case("freqmon_latency", 1'b0, "alarm up before the error");
                worst_us = FLAG_LIMIT * PERIOD / 1.0e6;
                return;
            end

            target_period = PERIOD / (divn_now() * (1.0 + signs[sign_index] / 100.0));
            set_offset_percent((model.period / target_period - 1.0) * 100.0);
            freeze_dco(1'b1);
            onset = $realtime;
            fork
                @(posedge freq_alarm);
                wait_ref(FLAG_LIMIT);
            join_any
            disable fork;

            if (freq_alarm) begin
                latency_us = ($realtime - onset) / 1.0e6;
            end else begin
                latency_us = FLAG_LIMIT * PERIOD / 1.0e6;
                all_flagged = 1'b0;
            end
            detail = {detail, $sformatf(" %+.0f%%/%0d: %.3f", signs[sign_index], starts[start_index], latency_us)};
            if (latency_us > worst_us)
                worst_us = latency_us;
        end
    end
    report_case("freqmon_latency", all_flagged && worst_us <= 1.0,
                $sformatf("worst %.3f us, latencies in us by sign and start cycle:%s", worst_us, detail));
    if (all_flagged && worst_us <= 1.0)
        $display("freqmon latencies in us by sign and start cycle:%s", detail);
endtask

// QUIET IN LOCK
// 100 us of lock with a slow drift of 1 ppm a microsecond, which the loop
// follows. Any rise of the monitor, lost lock or loss of reference counts.
task automatic case_false_flags(output int flags);
    bit ok;
    int alarm_rises = 0, lost_rises = 0, ref_rises = 0;
    logic [15:0] status;

    flags = 0;
    lock_for_case("false_flags", ok);
    if (!ok) begin
        flags = 1;
        return;
    end

    set_drift_ppm_per_us(1.0);
    fork
        forever @(posedge freq_alarm) alarm_rises++;
        forever @(posedge lost_lock) lost_rises++;
        forever @(posedge ref_lost) ref_rises++;
        wait_ref(40000);
    join_any
    disable fork;
    set_drift_ppm_per_us(0.0);

    read_register(ADDR_STATUS, status);
    flags = alarm_rises + lost_rises + ref_rises + (freq_alarm | lost_lock | ref_lost) + |status[3:1];
    report_case("false_flags", flags == 0 && locked,
                $sformatf("over 100 us: %0d alarms, %0d lost locks, %0d reference losses, STATUS %h, locked %b",
                          alarm_rises, lost_rises, ref_rises, status, locked));
endtask

// REFUSED N
// Each value is refused and flagged, N stays 16, and no new cold start
// begins, which an accepted N would start with the settle step.
task automatic case_refused_n();
    int values [4] = '{0, 13, 19, 31};
    logic [15:0] control, status;
    bit ok, restarted;

    lock_for_case("refused_n", ok);
    if (!ok)
        return;
    foreach (values[index]) begin
        restarted = 1'b0;
        write_register(ADDR_CTRL, ctrl_word(5'(values[index]), 1'b0));
        repeat (8) begin
            @(posedge ref_clk);
            if (ctrl.state < BANK_SEARCH)
                restarted = 1'b1;
        end
        read_register(ADDR_CTRL, control);
        read_register(ADDR_STATUS, status);
        report_case($sformatf("refused_n%0d", values[index]),
                    control[5:1] == 5'd16 && status[6] && divn == 5'd16 && !restarted,
                    $sformatf("CTRL %h, STATUS %h, divn %0d, cold start %b", control, status, divn, restarted));
        write_register(ADDR_CLEAR, 16'd0);
        wait_ref(2);
        read_register(ADDR_STATUS, status);
        report_case($sformatf("refused_n%0d_clear", values[index]), !status[6],
                    $sformatf("STATUS %h after CLEAR", status));
    end
endtask

// BYPASS WITH THE DCO OFF
// The request must wait while the DCO is stopped and reach the mux once it
// runs again, then go back on a second write.
task automatic case_bypass_waits();
    bit ok, early = 1'b0;
    int cycles = 0;

    lock_for_case("bypass_waits", ok);
    if (!ok)
        return;
    stop_dco();
    wait_ref(16);
    write_register(ADDR_CTRL, ctrl_word(5'd16, 1'b1));
    repeat (64) begin
        @(posedge ref_clk);
        if (bypass || mux_state)
            early = 1'b1;
    end
    start_dco();
    while (!mux_state && cycles < 200) begin
        @(posedge ref_clk);
        cycles++;
    end
    $display("bypass_waits: mux_state %b %0d cycles after the DCO restarted", mux_state, cycles);
    report_case("bypass_waits", !early && mux_state && bypass,
                $sformatf("early %b, mux_state %b %0d cycles after the DCO restarted", early, mux_state, cycles));

    write_register(ADDR_CTRL, ctrl_word(5'd16, 1'b0));
    cycles = 0;
    while (mux_state && cycles < 200) begin
        @(posedge ref_clk);
        cycles++;
    end
    report_case("bypass_returns", !mux_state && !bypass,
                $sformatf("mux_state %b %0d cycles after the request was dropped", mux_state, cycles));
endtask

// LOSS OF REFERENCE
// A 0.3 % offset a few cycles before the loss keeps FINE moving, so the four
// codes before the loss differ. The flag must rise within four periods of
// the first missing edge, FINE must switch to the code of four edges before
// that edge and hold it while REF is missing.
task automatic case_reference_loss(int lead, string name);
    bit ok, held = 1'b1, alarm_seen;
    logic [8:0] restored, recent [4];
    realtime missing;
    real periods;

    lock_for_case(name, ok);
    if (!ok)
        return;
    set_offset_percent(0.3);
    wait_ref(lead);
    @(posedge ref_clk);
    #1;
    stop_reference();
    missing = $realtime - 1 + PERIOD;
    for (int index = 0; index < 4; index++)
        recent[index] = fine_history[index];

    fork
        @(posedge ref_lost);
        #(20 * PERIOD);
    join_any
    disable fork;
    periods = ref_lost ? ($realtime - missing) / PERIOD : 20.0;
    report_case({name, "_flag"}, ref_lost && periods <= 4.0,
                $sformatf("ref_lost %0.2f periods after the first missing edge", periods));
    $display("%s: ref_lost %0.2f periods after the first missing edge", name, periods);

    #(PERIOD / 2);
    restored = fine;
    repeat (16) begin
        #(PERIOD);
        if (fine != restored)
            held = 1'b0;
    end
    $display("%s: FINE %0d, codes at the last four edges %0d %0d %0d %0d (oldest first)",
             name, restored, recent[3], recent[2], recent[1], recent[0]);
    report_case({name, "_restore"},
                ref_lost && restored == recent[3] && held
                    && recent[3] != recent[2] && recent[3] != recent[0],
                $sformatf("FINE %0d, codes at the last four edges %0d %0d %0d %0d (oldest first), held %b",
                          restored, recent[3], recent[2], recent[1], recent[0], held));

    // The monitor must take the return as a fresh start, not as the DIV
    // cycles that ran while REF was missing.
    start_reference();
    alarm_seen = 1'b0;
    repeat (8) begin
        @(posedge ref_clk);
        alarm_seen |= freq_alarm;
    end
    report_case({name, "_return"}, !ref_lost, $sformatf("ref_lost %b eight cycles after REF returned", ref_lost));
    repeat (400) begin
        @(posedge ref_clk);
        alarm_seen |= freq_alarm;
    end
    report_case({name, "_no_alarm"}, !alarm_seen, "frequency alarm within 1 us of the return");
endtask

// REGISTER MAP
task automatic case_registers();
    logic [15:0] data;
    bit ok;

    lock_for_case("registers", ok);
    if (!ok)
        return;
    read_register(ADDR_MONITOR, data);
    report_case("monitor_defaults", data == 16'h00A2, $sformatf("MONITOR %h, threshold 2 and horizon 10 expected", data));
    write_register(ADDR_MONITOR, 16'h00C3);
    read_register(ADDR_MONITOR, data);
    report_case("monitor_write", data == 16'h00C3, $sformatf("MONITOR %h after writing 00c3", data));
    read_register(ADDR_STATUS, data);
    report_case("status_locked", data[0] && !data[1] && !data[2] && !data[3] && !data[4],
                $sformatf("STATUS %h in lock", data));
endtask

// DROPOUTS AND THE FREQUENCY ALARM
// From lock, REF misses GAP edges and returns on its old phase, while the
// DCO holds its frequency. The monitor must take no slip from the DIV cycles
// of the dropout, whatever its ten-bit count made of them (3 and 4 periods
// lie inside its old gap test, 1,021, 1,027 and 2,051 wrap to -3, 3 and 3),
// so no alarm may rise from the gap to 2 us after the return, STATUS must
// keep no alarm, and the loop must lock again.
task automatic case_dropout_alarm();
    int gaps [5] = '{3, 4, 1021, 1027, 2051};
    bit ok, alarm_seen, flagged;
    int cycles;
    logic [15:0] status;

    lock_for_case("dropout_alarm", ok);
    if (!ok)
        return;
    foreach (gaps[index]) begin
        wait_lock(LOCK_CYCLES, cycles);
        wait_ref(600);
        write_register(ADDR_CLEAR, 16'd0);
        wait_ref(2);
        alarm_seen = freq_alarm;
        flagged    = 1'b0;
        fork
            forever @(posedge freq_alarm) alarm_seen = 1'b1;
            forever @(posedge ref_lost) flagged = 1'b1;
            begin
                @(posedge ref_clk);
                #1;
                stop_reference();
                #(gaps[index] * PERIOD - 1);
                start_reference();
                wait_ref(800);
            end
        join_any
        disable fork;
        read_register(ADDR_STATUS, status);
        report_case($sformatf("dropout_%0d_no_alarm", gaps[index]), !alarm_seen && !status[3] && locked,
                    $sformatf("alarm %b, STATUS %h, loss flagged %b, locked %b 2 us after the return",
                              alarm_seen, status, flagged, locked));
        $display("dropout of %0d periods: loss flagged %b, alarm %b, locked %b 2 us after the return",
                 gaps[index], flagged, alarm_seen, locked);
    end
endtask

// SECOND LOSS SOON AFTER A RETURN
// From lock, REF stops for 20 periods, returns for 1 to 20 periods (one run
// each) and stops again. The watchdog's flag must stand within four periods
// of the second loss's first missing edge, whether it fell in between or
// not; the loop relocks between runs.
realtime ref_lost_rise = 0;

always @(posedge ref_lost) ref_lost_rise = $realtime;

task automatic case_second_loss();
    bit ok, all_ok = 1'b1;
    int cycles;
    real periods, worst = 0.0;
    realtime missing;
    string detail = "";

    lock_for_case("second_loss", ok);
    if (!ok)
        return;
    for (int returned = 1; returned <= 20; returned++) begin
        wait_lock(LOCK_CYCLES, cycles);
        wait_ref(200);
        @(posedge ref_clk);
        #1;
        stop_reference();
        #(20 * PERIOD - 1);
        start_reference();
        repeat (returned) @(posedge ref_clk);
        #1;
        stop_reference();
        missing = $realtime - 1 + PERIOD;
        #(missing + 4.0 * PERIOD + 1 - $realtime);
        if (!ref_lost) begin
            periods = 99.0;
            all_ok  = 1'b0;
        end else begin
            periods = ref_lost_rise > missing ? (ref_lost_rise - missing) / PERIOD : 0.0;
        end
        if (periods > worst)
            worst = periods;
        detail = {detail, $sformatf(" %0d: %.2f", returned, periods)};
        #(10 * PERIOD);
        start_reference();
    end
    wait_lock(LOCK_CYCLES, cycles);
    report_case("second_loss", all_ok && locked,
                $sformatf("worst %.2f periods, locked %b at the end, periods by returned periods:%s", worst, locked, detail));
    $display("second loss: flag after the first missing edge in periods by returned periods:%s", detail);
endtask

// PRESET LOCK AGAINST A LONG LOCK
// preset_ctrl, built with PRESET_LOCK, runs on the product's REF, DIV and
// code. It is released from reset with the product long locked, as the
// whole-loop benches release theirs (half a nanosecond before a REF rising
// edge), runs LEAD REF cycles (the refloss bench runs four) and REF stops.
// Both builds must hold the same sequencer, activity and watchdog state at
// the loss, flag the loss at the same DIV sample, and both take it as a lost
// lock and go to holdover when REF returns; the preset build's monitor, on
// from reset, must raise no alarm up to then. The measured
// multiplier and bank step, a band step or hand-over in the product's
// history, and the monitor's first eight cycles are printed, not compared.
int preset_alarms = 0;

always @(posedge preset_ctrl.freq_alarm) preset_alarms++;

// Adds a field that differs between the two builds to the list.
task automatic same(string name, logic [127:0] product, logic [127:0] preset, inout string differences);
    if (product !== preset)
        differences = {differences, $sformatf(" %s %0d/%0d", name, product, preset)};
endtask

task automatic case_preset_watchdog();
    int  leads [3] = '{4, 20, 100};
    bit  ok, all_ok = 1'b1;
    int  cycles;
    realtime missing, product_rise, preset_rise;
    string detail = "", differences;

    lock_for_case("preset_watchdog", ok);
    if (!ok)
        return;
    foreach (leads[index]) begin
        wait_lock(LOCK_CYCLES, cycles);
        write_register(ADDR_CLEAR, 16'd0);
        wait_ref(400);
        @(negedge ref_clk);
        preset_rst_n = 1'b0;
        preset_on    = 1'b1;
        wait_ref(2);
        @(negedge ref_clk);
        #(PERIOD / 2 - 500);
        preset_rst_n = 1'b1;
        preset_alarms = 0;
        wait_ref(leads[index]);
        #1;
        stop_reference();
        missing = $realtime - 1 + PERIOD;

        differences = "";
        same("state", ctrl.state, preset_ctrl.state, differences);
        same("locked", ctrl.locked, preset_ctrl.locked, differences);
        same("lost_lock", ctrl.lost_lock, preset_ctrl.lost_lock, differences);
        same("cal_fail", ctrl.cal_fail, preset_ctrl.cal_fail, differences);
        same("lock_reached", ctrl.lock_reached, preset_ctrl.lock_reached, differences);
        same("gear", ctrl.gear, preset_ctrl.gear, differences);
        same("target", ctrl.target, preset_ctrl.target, differences);
        same("steps.target_goal", ctrl.steps.target_goal, preset_ctrl.steps.target_goal, differences);
        same("steps.done_settle", ctrl.steps.done_settle, preset_ctrl.steps.done_settle, differences);
        same("steps.done_band", ctrl.steps.done_band, preset_ctrl.steps.done_band, differences);
        same("steps.done_fll", ctrl.steps.done_fll, preset_ctrl.steps.done_fll, differences);
        same("steps.done_tdc", ctrl.steps.done_tdc, preset_ctrl.steps.done_tdc, differences);
        same("steps.done_gain", ctrl.steps.done_gain, preset_ctrl.steps.done_gain, differences);
        same("steps.spent", ctrl.steps.spent, preset_ctrl.steps.spent, differences);
        same("hold", ctrl.hold, preset_ctrl.hold, differences);
        same("dco_en", ctrl.dco_en, preset_ctrl.dco_en, differences);
        same("dll_en", ctrl.dll_en, preset_ctrl.dll_en, differences);
        same("dco_running", ctrl.dco_running, preset_ctrl.dco_running, differences);
        same("bypass", ctrl.bypass, preset_ctrl.bypass, differences);
        same("monitor.enable", ctrl.monitor.enable, preset_ctrl.monitor.enable, differences);
        same("watchdog.quiet_limit", ctrl.watchdog.quiet_limit, preset_ctrl.watchdog.quiet_limit, differences);
        $display("preset lock, lead %0d: multiplier %0d/%0d, bank step %0d/%0d, stepped %b/%b, hand-overs %0d/%0d, monitor tracking %b/%b, watchdog armed %b/%b (product/preset)",
                 leads[index], ctrl.multiplier, preset_ctrl.multiplier, ctrl.steps.band_step, preset_ctrl.steps.band_step,
                 ctrl.steps.stepped, preset_ctrl.steps.stepped, ctrl.steps.handovers, preset_ctrl.steps.handovers,
                 ctrl.monitor.tracking, preset_ctrl.monitor.tracking, ctrl.watchdog.armed, preset_ctrl.watchdog.armed);

        product_rise = -1;
        preset_rise  = -1;
        fork
            begin
                @(posedge ref_lost);
                product_rise = $realtime;
            end
            begin
                @(posedge preset_ctrl.ref_lost);
                preset_rise = $realtime;
            end
        join_none
        #(20 * PERIOD);
        disable fork;
        // The sequencer sees the caught loss on REF, once it is back.
        start_reference();
        wait_ref(4);
        if (preset_alarms != 0)
            differences = {differences, $sformatf(" %0d frequency alarms of the preset build", preset_alarms)};
        if (ctrl.state != HOLDOVER || preset_ctrl.state != HOLDOVER || !lost_lock || !preset_ctrl.lost_lock)
            differences = {differences, $sformatf(" after the return state %0d/%0d lost_lock %b/%b",
                                                  ctrl.state, preset_ctrl.state, lost_lock, preset_ctrl.lost_lock)};
        if (differences.len() != 0 || product_rise < 0 || preset_rise != product_rise || product_rise - missing > 4.0 * PERIOD)
            all_ok = 1'b0;
        if (differences.len() == 0)
            differences = " none";
        detail = {detail, $sformatf(" lead %0d: flags at %.2f and %.2f periods, differences:%s;", leads[index],
                                    product_rise < 0 ? 99.0 : (product_rise - missing) / PERIOD,
                                    preset_rise < 0 ? 99.0 : (preset_rise - missing) / PERIOD, differences)};
        @(negedge ref_clk);
        preset_rst_n = 1'b0;
        wait_ref(1);
        @(negedge ref_clk);
        preset_on = 1'b0;
    end
    report_case("preset_watchdog", all_ok, $sformatf("product against preset:%s", detail));
    $display("preset lock against a long lock:%s", detail);
endtask

task automatic run_loss_cases();
    if (wanted("dropout_alarm"))
        case_dropout_alarm();
    if (wanted("second_loss"))
        case_second_loss();
    if (wanted("preset_watchdog"))
        case_preset_watchdog();
endtask

task automatic run_monitor_cases();
    real latency_us;
    int  flags;

    case_registers();
    case_refused_n();
    case_bypass_waits();
    case_reference_loss(6, "ref_loss");
    case_reference_loss(9, "ref_loss_later");
    case_false_flags(flags);
    report_figure("false_flags", flags);
    case_freqmon_latency(latency_us);
    report_figure("freqmon_latency_us", latency_us);
endtask
