`timescale 1ps / 1ps

module ref_watchdog_tb;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b1;
    logic ref_lost;

    ref_watchdog dut (
        .ref_clk  (ref_clk),
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .ref_lost (ref_lost)
    );

    // Second watchdog that starts as a loop preset in lock
    logic    preset_lost;
    realtime preset_missing;
    real     preset_periods;

    ref_watchdog #(.QUIET_RESET(4'd2)) preset (
        .ref_clk  (ref_clk),
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .ref_lost (preset_lost)
    );

    // CLOCKS
    // REF runs at 2.5 ns while ref_run is set. DIV runs at div_period,
    // starting div_lag after a REF edge, while div_run is set.
    logic    ref_run = 1'b1;
    logic    div_run = 1'b1;
    realtime div_period = 2500;
    int      flags = 0;

    always begin
        #1250 ref_clk = ref_run;
        #1250 ref_clk = 1'b0;
    end

    task automatic start_div(input realtime lag);
        @(posedge ref_clk);
        #(lag);
        div_run = 1'b1;
    endtask

    always begin
        if (!div_run)
            @(posedge div_run);
        div_clk = 1'b1;
        #(div_period / 2);
        div_clk = 1'b0;
        #(div_period / 2);
    end

    always @(posedge ref_lost) flags++;

    // CHECKS
    task automatic quiet_case(input string name, input realtime period, input int cycles);
        int flags_before;
        div_period = period;
        flags_before = flags;
        repeat (cycles) @(posedge ref_clk);
        if (flags != flags_before || ref_lost)
            $display("FAIL %s: %0d flags with REF running", name, flags - flags_before);
        else
            $display("PASS %s", name);
    endtask

    // Stops REF after a rising edge and returns the time from the first
    // missing edge to the flag, in REF periods.
    task automatic loss_case(input string name, input realtime limit_periods, output real periods);
        realtime missing;
        @(posedge ref_clk);
        ref_run = 1'b0;
        missing = $realtime + 2500;
        fork
            begin
                @(posedge ref_lost);
            end
            begin
                #(200000);
            end
        join_any
        disable fork;
        periods = ref_lost ? ($realtime - missing) / 2500.0 : 999.0;
        if (periods > limit_periods)
            $display("FAIL %s: flagged %0.2f periods after the first missing edge", name, periods);
        else
            $display("PASS %s", name);
        $display("%s_periods = %0.3f", name, periods);
        ref_run = 1'b1;
        @(posedge ref_clk);
        #(3 * div_period + 100);
        if (ref_lost)
            $display("FAIL %s_return: flag still up three DIV periods after REF returned", name);
        else
            $display("PASS %s_return", name);
    endtask

    // SECOND LOSS SOON AFTER A RETURN
    // From lock, REF stops for 20 periods, returns for RETURNED periods and
    // stops again. The flag must stand within four periods of the second
    // loss's first missing edge, whether it fell in between or not.
    realtime last_rise = 0;

    always @(posedge ref_lost) last_rise = $realtime;

    task automatic second_loss_case(input int returned, output real periods);
        realtime missing;
        bit      standing;
        @(posedge ref_clk);
        #1 ref_run = 1'b0;
        #(20 * 2500 + 100);
        ref_run = 1'b1;
        repeat (returned) @(posedge ref_clk);
        #1 ref_run = 1'b0;
        missing = $realtime - 1 + 2500;
        #(missing + 4 * 2500 + 1 - $realtime);
        standing = ref_lost;
        periods = !standing ? 99.0 : last_rise > missing ? (last_rise - missing) / 2500.0 : 0.0;
        if (!standing)
            $display("FAIL second_loss_%0d: no flag four periods after the first missing edge", returned);
        else
            $display("PASS second_loss_%0d", returned);
        $display("second_loss_%0d_periods = %0.3f", returned, periods);
        #(10 * 2500);
        ref_run = 1'b1;
        repeat (100) @(posedge ref_clk);
    endtask

    real periods;
    real second_worst;

    initial begin
        // No reference at all after reset
        ref_run = 1'b0;
        #1 rst_n = 1'b0;
        #5000 rst_n = 1'b1;
        #200000;
        if (ref_lost || preset_lost)
            $display("FAIL absent: flag with REF never seen since reset");
        else
            $display("PASS absent");

        // Preset ratio: six REF edges, then none
        ref_run = 1'b1;
        repeat (6) @(posedge ref_clk);
        ref_run = 1'b0;
        preset_missing = $realtime + 2500;
        @(posedge preset_lost);
        preset_periods = ($realtime - preset_missing) / 2500.0;
        if (preset_periods > 4.0)
            $display("FAIL preset_loss: flagged %0.2f periods after the first missing edge", preset_periods);
        else
            $display("PASS preset_loss");
        $display("preset_loss_periods = %0.3f", preset_periods);
        #1 rst_n = 1'b0;
        #5000 rst_n = 1'b1;

        div_run = 1'b0;
        ref_run = 1'b1;
        start_div(115);

        // Running reference at every DIV rate that band search reaches
        quiet_case("quiet_lock", 2500, 2000);
        quiet_case("quiet_slow", 10000, 400);
        quiet_case("quiet_half", 5000, 400);
        quiet_case("quiet_near", 2475, 2000);
        quiet_case("quiet_fast", 1923, 2000);
        quiet_case("quiet_faster", 1389, 2000);
        quiet_case("quiet_top", 976, 2000);

        // Speed-up by 1.4 times between two measurements
        div_period = 2500;
        repeat (100) @(posedge ref_clk);
        quiet_case("quiet_step_up", 2500 / 1.4, 200);
        quiet_case("quiet_step_down", 2500, 200);

        // DCO stopped and restarted in a faster band
        @(posedge div_clk);
        div_run = 1'b0;
        repeat (40) @(posedge ref_clk);
        div_run = 1'b1;
        quiet_case("quiet_restart", 2500 / 1.3, 400);

        // Loss in lock and at the latest DIV phase
        div_period = 2500;
        div_run = 1'b0;
        #3000;
        start_div(115);
        repeat (100) @(posedge ref_clk);
        loss_case("loss_lock", 3.1, periods);

        // Second loss after 1 to 20 returned periods, in lock
        second_worst = 0.0;
        for (int returned = 1; returned <= 20; returned++) begin
            second_loss_case(returned, periods);
            if (periods > second_worst)
                second_worst = periods;
        end
        $display("second_loss_worst_periods = %0.3f", second_worst);
        repeat (20) @(posedge ref_clk);
        div_run = 1'b0;
        #3000;
        start_div(2480);
        repeat (40) @(posedge ref_clk);
        loss_case("loss_late_phase", 4.0, periods);

        // Loss while DIV runs 1 % off, at several phases
        for (int phase = 0; phase < 8; phase++) begin
            div_period = phase[0] ? 2475 : 2525;
            repeat (37 + 13 * phase) @(posedge ref_clk);
            loss_case($sformatf("loss_fll_%0d", phase), 4.0, periods);
        end

        // Slow DIV flags within five DIV periods of the last REF edge
        div_period = 10000;
        repeat (100) @(posedge ref_clk);
        loss_case("loss_slow", 19.0, periods);

        $display("DONE");
        $finish;
    end

endmodule
