// Start-up, calibration and relock cases of the logic bench.

string corner_names [3] = '{"tt", "ss", "ff"};

// Trims and multiplier of the uninterrupted start at tt, N = 16
logic [4:0] reference_trim;
logic [9:0] reference_multiplier = '0;

// COLD START
task automatic case_cold_start(int corner, int n);
    int  cycles;
    real error;
    use_corner(corner);
    reset_loop(n);
    wait_lock(LOCK_CYCLES, cycles);
    error = frequency_error();
    if (corner == 0 && n == 16) begin
        reference_trim       = trim;
        reference_multiplier = ctrl.multiplier;
    end
    report_case($sformatf("cold_start_%s_n%0d", corner_names[corner], n),
                locked && !cal_fail && error < 1.0e-3 && error > -1.0e-3,
                $sformatf("locked %b cal_fail %b after %0d cycles, state %0d, band %0d fine %0d trim %0d, frequency error %.4f %%",
                          locked, cal_fail, cycles, ctrl.state, band, fine, trim, error * 100.0));
    if (locked)
        $display("cold start %s N = %0d: lock in %0d cycles, band %0d, fine %0d, trim %0d, multiplier %0d",
                 corner_names[corner], n, cycles, band, fine, trim, ctrl.multiplier);
endtask

// SETTLE AGAINST THE DLL
// The settle step must outlast every set's DLL settling by a quarter.
task automatic case_settle_margin();
    bit  pass = 1'b1;
    real worst = 0.0;
    for (int corner = 0; corner < 3; corner++) begin
        if (model.dll_settle[corner] > worst)
            worst = model.dll_settle[corner];
    end
    report_case("settle_covers_dll", SETTLE * PERIOD / 1000.0 >= 1.25 * worst,
                $sformatf("settle %0d cycles against a DLL settling of %.1f ns", SETTLE, worst));
endtask

// R5: TARGET ACROSS ONE BAND STEP
// The offset moves the whole table, so the target crosses one band step in
// ten places; twenty DCO start delays move the count windows against DIV.
// Each run must finish band search and the FLL without cal_fail, and lock.
task automatic case_band_step(int n);
    int  bad = 0, runs = 0, cycles;
    real step;
    string first = "";
    use_corner(0);
    band_step_near(n * 0.4, step);
    for (int position = 0; position < 10; position++) begin
        for (int phase = 0; phase < 20; phase++) begin
            model.start_delay = 100.0 + phase * 2500.0 / 20.0;
            reset_loop(n);
            model.offset = -step * position / 10.0;
            wait_lock(LOCK_CYCLES, cycles);
            runs++;
            if (!locked || cal_fail) begin
                bad++;
                if (first == "")
                    first = $sformatf("position %0d, phase %0d: state %0d band %0d fine %0d cal_fail %b",
                                      position, phase, ctrl.state, band, fine, cal_fail);
            end
        end
    end
    $display("band step at N = %0d: %.2f %%, %0d runs, %0d did not lock", n, step * 100.0, runs, bad);
    model.start_delay = 100.0;
    report_case($sformatf("r5_band_step_n%0d", n), bad == 0,
                $sformatf("%0d of %0d runs did not lock, first %s", bad, runs, first));
endtask

// R5: 0.3 % BEYOND THE END BANDS
task automatic case_end_band(bit top);
    int  cycles, lock_seen = 0;
    real target, edge_ghz;
    use_corner(0);
    reset_loop(top ? 18 : 14);
    target   = (top ? 18 : 14) * 0.4;
    edge_ghz = top ? 1000.0 / (model.dco_period(127, 0) * (1.0 + model.offset))
                   : 1000.0 / (model.dco_period(0, 511) * (1.0 + model.offset));
    model.offset = top ? target / (edge_ghz * 1.003) - 1.0 : target / (edge_ghz / 1.003) - 1.0;
    cycles = 0;
    while (!cal_fail && cycles < 2 * LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
        if (locked)
            lock_seen++;
    end
    report_case(top ? "r5_beyond_top_band" : "r5_beyond_bottom_band", cal_fail && lock_seen == 0,
                $sformatf("cal_fail %b after %0d cycles, locked for %0d cycles, state %0d band %0d fine %0d",
                          cal_fail, cycles, lock_seen, ctrl.state, band, fine));
endtask

// R6: EDGE SEARCH FROM BOTH SATURATED SIDES
// From lock, REF stops for 1 us and returns at sixteen phases across its
// period. Every edge search must keep one direction and the loop relock
// within 2 us.
int  slips_later, slips_earlier;
bit  counting_slips = 1'b0;

always @(ctrl.slip_toggle) begin
    if (counting_slips && ctrl.state == EDGE_SEARCH) begin
        if (ctrl.slip_later)
            slips_later++;
        else
            slips_earlier++;
    end
end

task automatic case_edge_search(int n);
    int  reversals = 0, slow = 0, from_low = 0, from_high = 0, cycles;
    bit  ok;
    use_corner(0);
    lock_loop(n, ok);
    for (int phase = 0; phase < 16 && ok; phase++) begin
        stop_reference();
        wait_periods(400);
        ref_restart_shift_ps = phase * PERIOD / 16.0;
        slips_later   = 0;
        slips_earlier = 0;
        counting_slips = 1'b1;
        start_reference();
        wait (ctrl.state == EDGE_SEARCH || ctrl.state == WIDE_LOCK);
        if (ctrl.over_range)
            from_high++;
        else if (ctrl.under_range)
            from_low++;
        wait_lock(800, cycles);
        counting_slips = 1'b0;
        if (slips_later != 0 && slips_earlier != 0)
            reversals++;
        if (!locked)
            slow++;
    end
    report_case($sformatf("r6_edge_search_n%0d", n), ok && reversals == 0 && slow == 0 && from_low > 0 && from_high > 0,
                $sformatf("locked first %b, %0d reversals, %0d relocks over 2 us, %0d starts at code 0 and %0d at code 84",
                          ok, reversals, slow, from_low, from_high));
endtask

// R7: MULTIPLIER WITH AN UNTRIMMED STEP OFF BY 0.7 AND 1.3 TIMES
task automatic case_gain_trim(real factor);
    int  cycles;
    real ideal, ratio;
    use_corner(0);
    model.step_scale = factor * 2.75 / model.trim_step[16];
    reset_loop(16);
    wait_lock(LOCK_CYCLES, cycles);
    ideal = ideal_multiplier();
    ratio = ctrl.multiplier / ideal;
    report_case($sformatf("r7_untrimmed_%0d", $rtoi(factor * 10.0 + 0.5)),
                locked && ratio > 0.95 && ratio < 1.05,
                $sformatf("locked %b, trim %0d gives a %.3f ps step, multiplier %0d against %.1f (%.3f)",
                          locked, trim, model.step_ps(trim), ctrl.multiplier, ideal, ratio));
    $display("untrimmed %.1f: trim %0d, step %.3f ps, multiplier %0d, ideal %.1f", factor, trim,
             model.step_ps(trim), ctrl.multiplier, ideal);
    model.step_scale = 1.0;
endtask

// R9 AND S4: DROPOUT DURING START-UP
// REF stops for 1 us a few cycles into the step. The loop must lock within
// 5 us of the return with the trims of an uninterrupted start. After a
// dropout past the FLL, edge search and wide phase lock must come before the
// calibration resumes. The trim code must be within one of the uninterrupted
// start's, and the multiplier within 5 % of the one that gives G = 0.145.
bit seen_holdover, seen_edge, seen_wide, calibration_before_lock_path;

task automatic case_dropout(int step, string name);
    int  cycles;
    bit  order_ok;
    real ideal;
    use_corner(0);
    reset_loop(16);
    wait (ctrl.state == step);
    wait_ref(12);
    stop_reference();
    wait_periods(400);
    seen_holdover = 1'b0;
    seen_edge = 1'b0;
    seen_wide = 1'b0;
    calibration_before_lock_path = 1'b0;
    start_reference();
    cycles = 0;
    while (!locked && !cal_fail && cycles < LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
        if (ctrl.state == HOLDOVER)
            seen_holdover = 1'b1;
        if (ctrl.state == EDGE_SEARCH)
            seen_edge = 1'b1;
        if (ctrl.state == WIDE_LOCK)
            seen_wide = 1'b1;
        if (ctrl.state == TDC_CAL && seen_holdover && !(seen_edge && seen_wide))
            calibration_before_lock_path = 1'b1;
    end
    order_ok = seen_holdover && (step != TDC_CAL || (seen_edge && seen_wide && !calibration_before_lock_path));
    ideal = ideal_multiplier();
    report_case(name, locked && order_ok && trim <= reference_trim + 5'd1 && trim + 5'd1 >= reference_trim
                && ctrl.multiplier < 1.05 * ideal && ctrl.multiplier > 0.95 * ideal,
                $sformatf("locked %b after %0d cycles, order %b, trim %0d (ideal %0d, uninterrupted %0d), multiplier %0d (ideal %.1f, uninterrupted %0d)",
                          locked, cycles, order_ok, trim, ideal_trim(), reference_trim, ctrl.multiplier, ideal,
                          reference_multiplier));
endtask

// S1: 3 % DRIFT OVER 100 US
// Every band step in lock must keep the code within 2 steps of the lock
// target over the 16 cycles that follow.
task automatic case_drift(real rate_ppm_per_us);
    bit  ok;
    int  unlocked = 0, band_steps = 0, watch = 0, hit = 0, worst_hit = 0;
    logic [6:0] last_band;
    use_corner(0);
    lock_loop(16, ok);
    last_band = band;
    set_drift_ppm_per_us(rate_ppm_per_us);
    repeat (40000) begin
        @(posedge ref_clk);
        if (!locked)
            unlocked++;
        if (watch > 0) begin
            hit = int'(ctrl.count) - LOCK_CODE;
            if (hit < 0)
                hit = -hit;
            if (hit > worst_hit)
                worst_hit = hit;
            watch--;
        end
        if (band != last_band) begin
            band_steps++;
            watch = 16;
        end
        last_band = band;
    end
    set_drift_ppm_per_us(0.0);
    report_case(rate_ppm_per_us > 0 ? "s1_drift_up" : "s1_drift_down",
                ok && unlocked == 0 && !lost_lock && !cal_fail && band_steps > 0 && worst_hit <= 2,
                $sformatf("locked first %b, %0d cycles unlocked, lost_lock %b, cal_fail %b, %0d band steps, largest code offset after a step %0d, offset %.2f %%",
                          ok, unlocked, lost_lock, cal_fail, band_steps, worst_hit, model.offset * 100.0));
endtask

// S3: NEW N IN LOCK
task automatic case_new_n();
    bit  ok;
    int  first, second;
    real error_first, error_second;
    use_corner(0);
    lock_loop(14, ok);
    write_register(4'd0, {8'd0, monitor_on, 1'b0, 5'd18, 1'b1});
    wait_ref(2);
    wait_lock(LOCK_CYCLES, first);
    error_first = frequency_error();
    write_register(4'd0, {8'd0, monitor_on, 1'b0, 5'd14, 1'b1});
    wait_ref(2);
    wait_lock(LOCK_CYCLES, second);
    error_second = frequency_error();
    report_case("s3_new_n", ok && locked && first < LOCK_CYCLES && !cal_fail
                && error_first * error_first < 1.0e-6 && error_second * error_second < 1.0e-6,
                $sformatf("14 to 18 in %0d cycles (error %.4f %%), 18 to 14 in %0d cycles (error %.4f %%), cal_fail %b",
                          first, error_first * 100.0, second, error_second * 100.0, cal_fail));
endtask

// S5: FAST SET AT N = 14 FROM SEVERAL PHASES
task automatic case_fast_n14();
    int  bad = 0, cycles;
    string first = "";
    use_corner(2);
    for (int phase = 0; phase < 8; phase++) begin
        model.start_delay = 100.0 + phase * PERIOD / 8.0;
        reset_loop(14);
        wait_lock(LOCK_CYCLES, cycles);
        if (!locked || cal_fail) begin
            bad++;
            if (first == "")
                first = $sformatf("phase %0d: state %0d trim %0d cal_fail %b", phase, ctrl.state, trim, cal_fail);
        end
    end
    model.start_delay = 100.0;
    report_case("s5_ff_n14", bad == 0, $sformatf("%0d of 8 starts did not lock, first %s", bad, first));
endtask

// RESET IN BAND SEARCH
task automatic case_reset_in_band_search();
    int cycles;
    bit at_reset;
    use_corner(0);
    reset_loop(16);
    wait (ctrl.state == BANK_SEARCH);
    wait_ref(100);
    rst_n = 1'b0;
    wait_ref(4);
    at_reset = band == 7'd64 && fine == 9'd256 && trim == 5'd16 && !dll_en && !dco_en && !locked;
    @(negedge ref_clk);
    rst_n = 1'b1;
    write_register(4'd0, {8'd0, monitor_on, 1'b0, 5'd16, 1'b1});
    wait_lock(LOCK_CYCLES, cycles);
    report_case("reset_in_band_search", at_reset && locked && !cal_fail,
                $sformatf("reset codes %b, locked %b after %0d cycles", at_reset, locked, cycles));
endtask

// CALIBRATION THAT CANNOT SUCCEED
// Steps three times too long leave the trim search at its end code.
task automatic case_impossible_trim();
    int cycles = 0, lock_seen = 0;
    use_corner(0);
    model.step_scale = 3.0;
    reset_loop(16);
    while (!cal_fail && cycles < 2 * LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
        if (locked)
            lock_seen++;
    end
    report_case("cal_fail_trim", cal_fail && lock_seen == 0 && cycles < LOCK_CYCLES,
                $sformatf("cal_fail %b after %0d cycles, trim %0d, locked for %0d cycles", cal_fail, cycles, trim, lock_seen));
    model.step_scale = 1.0;
endtask

// GAINS OF ZERO
// K_P and K_I written 0 through LOOP leave phase lock nothing to act with,
// so edge search and wide phase lock would hand over to each other for ever
// if each entry restarted the step's budget. Each step's budget counts from
// its first entry, so the loop must end in cal_fail, without a lock.
localparam int SETTLE_STATE = 0;
localparam int RANGE_SEARCH = 1;
localparam int FAILED       = 12;

task automatic case_zero_gains(output bit failed);
    int cycles = 0, lock_seen = 0, entries = 0;
    logic [4:0] last_state, before_fail;
    use_corner(0);
    reset_loop(16);
    write_register(4'd4, 16'h0000);
    last_state  = ctrl.state;
    before_fail = ctrl.state;
    while (!cal_fail && cycles < 4 * LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
        if (locked)
            lock_seen++;
        if (ctrl.state != last_state) begin
            if (ctrl.state == EDGE_SEARCH || ctrl.state == WIDE_LOCK)
                entries++;
            if (ctrl.state == FAILED)
                before_fail = last_state;
            last_state = ctrl.state;
        end
    end
    failed = cal_fail;
    $display("zero gains: cal_fail %b after %0d cycles, failed in state %0d after %0d entries of edge search and wide phase lock",
             cal_fail, cycles, before_fail, entries);
    report_case("cal_fail_zero_gains", cal_fail && lock_seen == 0 && ctrl.state == FAILED,
                $sformatf("cal_fail %b after %0d cycles, state %0d (from %0d), %0d entries of edge search and wide phase lock, locked for %0d cycles",
                          cal_fail, cycles, ctrl.state, before_fail, entries, lock_seen));
endtask

// NEW N IN THE FAILED STATE
// From the failed state, a write that is not an accepted new N (here LOOP
// back at its reset gains) leaves it failed. A new valid N restarts from
// band search, where cal_fail falls, since it stands for the failed state,
// and the loop must lock at the new N with cal_fail low throughout.
task automatic check_failed_restart(string name, int n);
    int   cycles = 0, fail_seen = 0, restart_cycles = 0;
    bit   stayed, restarted;
    real  error;
    logic [15:0] status;
    write_register(4'd4, {8'd89, 8'd93});
    wait_ref(20);
    stayed = ctrl.state == FAILED && cal_fail;
    write_register(4'd0, {8'd0, monitor_on, 1'b0, 5'(n), 1'b1});
    restarted = 1'b0;
    while (!restarted && restart_cycles < 8) begin
        @(posedge ref_clk);
        restart_cycles++;
        restarted = ctrl.state == RANGE_SEARCH && !cal_fail;
    end
    while (!locked && cycles < LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
        if (cal_fail)
            fail_seen++;
    end
    error = frequency_error();
    read_register(4'd1, status);
    report_case(name, stayed && restarted && locked && fail_seen == 0 && !status[4] && status[15:11] == 5'd10
                && divn == 5'(n) && error < 1.0e-3 && error > -1.0e-3,
                $sformatf("failed kept over a LOOP write %b, band search %0d cycles after N = %0d %b, locked %b after %0d cycles, cal_fail up for %0d of them, STATUS %h, divn %0d, frequency error %.4f %%",
                          stayed, restart_cycles, n, restarted, locked, cycles, fail_seen, status, divn, error * 100.0));
    if (locked)
        $display("%s: N = %0d restarted from band search and locked in %0d cycles, band %0d fine %0d trim %0d",
                 name, n, cycles, band, fine, trim);
endtask

task automatic case_failed_new_n_zero_gains();
    bit failed;
    case_zero_gains(failed);
    if (failed)
        check_failed_restart("failed_new_n_after_zero_gains", 15);
    else
        report_case("failed_new_n_after_zero_gains", 1'b0, "no failed state to start from");
endtask

// The other failure: 0.3 % beyond the top band at N = 18, then N = 16.
task automatic case_failed_new_n_end_band();
    int  cycles = 0;
    real target, edge_ghz;
    use_corner(0);
    reset_loop(18);
    target   = 18 * 0.4;
    edge_ghz = 1000.0 / (model.dco_period(127, 0) * (1.0 + model.offset));
    model.offset = target / (edge_ghz * 1.003) - 1.0;
    while (!cal_fail && cycles < 2 * LOCK_CYCLES) begin
        @(posedge ref_clk);
        cycles++;
    end
    if (cal_fail)
        check_failed_restart("failed_new_n_after_end_band", 16);
    else
        report_case("failed_new_n_after_end_band", 1'b0, $sformatf("no cal_fail at N = 18 after %0d cycles", cycles));
endtask

// +cases=NAME runs one group of cases alone.
// GROUPS
// +cases=GROUP runs one group alone, so the bench can run its groups side by
// side. +groups lists them and runs none.
// The longest come first.
string groups [$] = '{"band_step_14", "band_step_16", "band_step_18", "settle", "cold_start", "end_band",
                      "edge_search", "gain_trim", "dropout", "drift", "new_n", "fast_n14", "reset",
                      "impossible", "monitor", "dropout_alarm", "second_loss", "preset_watchdog",
                      "zero_gains", "failed_new_n"};

function automatic bit wanted(string group);
    string only;
    if (!$value$plusargs("cases=%s", only))
        return 1'b1;
    return only == group;
endfunction

function automatic bit known_groups();
    string only;
    if (!$value$plusargs("cases=%s", only))
        return 1'b1;
    foreach (groups[index])
        if (groups[index] == only)
            return 1'b1;
    return 1'b0;
endfunction

task automatic run_cases();
    if (wanted("settle"))
        case_settle_margin();
    if (wanted("cold_start")) begin
        for (int corner = 0; corner < 3; corner++) begin
            case_cold_start(corner, 14);
            case_cold_start(corner, 16);
            case_cold_start(corner, 18);
        end
    end
    if (wanted("end_band")) begin
        case_end_band(1'b1);
        case_end_band(1'b0);
    end
    if (wanted("edge_search")) begin
        case_edge_search(14);
        case_edge_search(16);
        case_edge_search(18);
    end
    if (wanted("gain_trim")) begin
        case_gain_trim(0.7);
        case_gain_trim(1.3);
    end
    if (wanted("dropout")) begin
        if (reference_multiplier == 0)
            case_cold_start(0, 16);
        case_dropout(BANK_SEARCH, "r9_dropout_band_search");
        case_dropout(FLL, "r9_dropout_fll");
        case_dropout(TDC_CAL, "r9_s4_dropout_tdc_calibration");
    end
    if (wanted("drift")) begin
        case_drift(300.0);
        case_drift(-300.0);
    end
    if (wanted("new_n"))
        case_new_n();
    if (wanted("fast_n14"))
        case_fast_n14();
    if (wanted("reset"))
        case_reset_in_band_search();
    if (wanted("impossible"))
        case_impossible_trim();
    if (wanted("zero_gains"))
        case_failed_new_n_zero_gains();
    if (wanted("failed_new_n"))
        case_failed_new_n_end_band();
    for (int n = 14; n <= 18; n += 2)
        if (wanted($sformatf("band_step_%0d", n)))
            case_band_step(n);
endtask
