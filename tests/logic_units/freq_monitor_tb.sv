`timescale 1ps / 1ps

module freq_monitor_tb;

    logic              ref_clk = 1'b0;
    logic              div_clk = 1'b0;
    logic              rst_n = 1'b1;
    logic              enable = 1'b0;
    logic              ref_lost = 1'b0;
    logic [3:0]        threshold = 4'd2;
    logic [3:0]        horizon = 4'd10;
    logic [4:0]        divn = 5'd16;
    logic              slip_toggle = 1'b0;
    logic              slip_later = 1'b0;
    logic              alarm;
    logic signed [7:0] slips;

    freq_monitor dut (
        .ref_clk     (ref_clk),
        .div_clk     (div_clk),
        .rst_n       (rst_n),
        .enable      (enable),
        .ref_lost    (ref_lost),
        .threshold   (threshold),
        .horizon     (horizon),
        .divn        (divn),
        .slip_toggle (slip_toggle),
        .slip_later  (slip_later),
        .alarm       (alarm),
        .slips     (slips)
    );

    // CLOCKS
    // REF at 2.5 ns. DIV restarts div_lag after a REF edge on each
    // div_restart, and runs at div_period.
    realtime div_period = 2500;
    realtime div_lag = 115;
    event    div_restart;
    int      alarms = 0;

    logic ref_run = 1'b1;

    always #1250 ref_clk = ref_run && !ref_clk;

    initial forever begin
        fork
            begin
                @(posedge ref_clk);
                #(div_lag);
                forever begin
                    div_clk = 1'b1;
                    #(div_period / 2);
                    div_clk = 1'b0;
                    #(div_period / 2);
                end
            end
            @(div_restart);
        join_any
        disable fork;
        div_clk = 1'b0;
    end

    always @(posedge alarm) alarms++;

    // Enables the monitor with DIV in lock at the given lag
    task automatic restart(input realtime lag);
        enable = 1'b0;
        div_period = 2500;
        div_lag = lag;
        -> div_restart;
        repeat (4) @(posedge ref_clk);
        enable = 1'b1;
    endtask

    // LATENCY
    // Applies a frequency error in percent at a given REF cycle after the
    // monitor's own boundary and returns the time to the alarm in us.
    task automatic latency_case(input string name, input realtime lag, input real percent,
                                input int offset, input real limit_us, output real latency_us);
        realtime start;
        restart(lag);
        repeat (400 + offset) @(posedge ref_clk);
        start = $realtime;
        div_period = 2500.0 / (1.0 + percent / 100.0);
        fork
            @(posedge alarm);
            #(3000000);
        join_any
        disable fork;
        latency_us = alarm ? ($realtime - start) / 1.0e6 : 99.0;
        if (latency_us > limit_us)
            $display("FAIL %s: %0.3f us", name, latency_us);
        else
            $display("PASS %s", name);
    endtask

    // DIV stays at the REF rate while COUNT slips in one direction are
    // asked for every SPACING REF cycles, as a sequencer holding DIV in
    // step with the modulus does.
    task automatic modulus_case(input string name, input bit later, input real spacing, input int count,
                                input real limit_us, output real latency_us);
        realtime start;
        real     next;
        int      issued;
        restart(115);
        repeat (400) @(posedge ref_clk);
        start = $realtime;
        next = spacing;
        issued = 0;
        latency_us = 5.0;
        for (int cycle = 1; cycle <= 2000 && !alarm; cycle++) begin
            @(posedge ref_clk);
            #1;
            if (issued < count && cycle >= next) begin
                slip_later  = later;
                slip_toggle = !slip_toggle;
                next = next + spacing;
                issued++;
            end
        end
        if (alarm)
            latency_us = ($realtime - start) / 1.0e6;
        if (latency_us > limit_us)
            $display("FAIL %s: %0.3f us", name, latency_us);
        else
            $display("PASS %s", name);
    endtask

    task automatic quiet_case(input string name, input realtime lag, input real percent, input int cycles);
        int alarms_before;
        restart(lag);
        div_period = 2500.0 / (1.0 + percent / 100.0);
        alarms_before = alarms;
        repeat (cycles) @(posedge ref_clk);
        if (alarms != alarms_before)
            $display("FAIL %s: %0d alarms", name, alarms - alarms_before);
        else
            $display("PASS %s", name);
    endtask

    // REF GAP
    // Drops REF for the given number of periods after a rising edge, with
    // DIV running on. With hold set, ref_lost rises as kadra_ctrl's caught
    // loss does at the latest, after the third REF edge of the return, and
    // falls eight cycles later, after the sequencer has cleared the loss.
    // Returns the alarms seen from the gap to 800 cycles after the return.
    task automatic gap_case(input int periods, input bit hold, output int alarms_seen);
        int      alarms_before;
        restart(115);
        repeat (400) @(posedge ref_clk);
        alarms_before = alarms;
        #1 ref_run = 1'b0;
        #(periods * 2500.0 + 1300 - 1);
        ref_run = 1'b1;
        if (hold) begin
            repeat (3) @(posedge ref_clk);
            #1 ref_lost = 1'b1;
            repeat (8) @(posedge ref_clk);
            #1 ref_lost = 1'b0;
        end
        repeat (800) @(posedge ref_clk);
        alarms_seen = alarms - alarms_before;
    endtask

    real     latency;
    real     worst;
    int      gap_alarms;
    int      gaps [5] = '{3, 4, 1021, 1027, 2051};
    int      alarms_before_gap;
    realtime lags [3] = '{115, 1250, 2450};

    initial begin
        #1 rst_n = 1'b0;
        #5000 rst_n = 1'b1;

        // In lock, at the lock lag and with DIV on the REF edge
        quiet_case("quiet_lock", 115, 0.0, 40000);
        quiet_case("quiet_on_edge", 0, 0.0, 4000);
        quiet_case("quiet_small_error", 115, 0.4, 8000);
        quiet_case("quiet_small_error_slow", 115, -0.4, 8000);

        // 1 % both ways, several lags and start cycles
        worst = 0;
        foreach (lags[index]) begin
            for (int offset = 0; offset < 100; offset += 37) begin
                latency_case($sformatf("fast_%0d_%0d", index, offset), lags[index], 1.0, offset, 1.0, latency);
                if (latency > worst) worst = latency;
                latency_case($sformatf("slow_%0d_%0d", index, offset), lags[index], -1.0, offset, 1.0, latency);
                if (latency > worst) worst = latency;
            end
        end
        $display("worst_latency_us = %0.3f", worst);
        if (worst < 0.5)
            $display("FAIL latency_floor: %0.3f us is faster than three slips allow", worst);
        else
            $display("PASS latency_floor");

        // Threshold and horizon scale the alarm
        threshold = 4'd1;
        latency_case("threshold_one", 1250, -1.0, 0, 0.55, latency);
        threshold = 4'd2;
        horizon = 4'd5;
        quiet_case("short_horizon_quiet", 115, -0.9, 4000);
        latency_case("short_horizon_two_percent", 115, -2.0, 0, 0.55, latency);
        horizon = 4'd10;

        // Slips output follows the sign, in DCO cycles
        restart(1250);
        div_period = 2500.0 / 0.99;
        repeat (260) @(posedge ref_clk);
        if (slips <= -16 && slips >= -64)
            $display("PASS slips_sign");
        else
            $display("FAIL slips_sign: %0d after 260 cycles 1 %% slow", slips);

        // DIV kept in step by modulus slips while the DCO runs 1 % off
        modulus_case("modulus_later", 1'b1, 6.25, 1000, 1.0, latency);
        modulus_case("modulus_earlier", 1'b0, 6.25, 1000, 1.0, latency);
        divn = 5'd14;
        modulus_case("modulus_n14", 1'b1, 1.0 / (0.01 * 14), 1000, 1.0, latency);
        divn = 5'd16;

        // An edge search of one DIV period of slips stays quiet
        modulus_case("modulus_edge_search", 1'b1, 4.0, 16, 5.0, latency);
        if (latency < 5.0)
            $display("FAIL modulus_edge_search_quiet: alarm after %0.3f us", latency);
        else
            $display("PASS modulus_edge_search_quiet");

        // A REF gap of 20 cycles with DIV running raises no alarm after it
        restart(115);
        repeat (400) @(posedge ref_clk);
        alarms_before_gap = alarms;
        ref_run = 1'b0;
        #(20 * 2500);
        ref_run = 1'b1;
        repeat (800) @(posedge ref_clk);
        if (alarms != alarms_before_gap)
            $display("FAIL quiet_ref_gap: %0d alarms after the gap", alarms - alarms_before_gap);
        else
            $display("PASS quiet_ref_gap");

        // A held gap of any length raises no alarm after the return, where
        // an unheld one of three periods does
        foreach (gaps[index]) begin
            gap_case(gaps[index], 1'b1, gap_alarms);
            if (gap_alarms != 0)
                $display("FAIL held_gap_%0d: %0d alarms after the return", gaps[index], gap_alarms);
            else
                $display("PASS held_gap_%0d", gaps[index]);
        end
        gap_case(3, 1'b0, gap_alarms);
        if (gap_alarms == 0)
            $display("FAIL unheld_gap_3: no alarm, so the held cases show nothing");
        else
            $display("PASS unheld_gap_3");

        // After a held gap the new horizon still flags 1 %
        gap_case(1027, 1'b1, gap_alarms);
        begin
            realtime start;
            start = $realtime;
            div_period = 2500.0 / 0.99;
            fork
                @(posedge alarm);
                #(3000000);
            join_any
            disable fork;
            latency = alarm ? ($realtime - start) / 1.0e6 : 99.0;
            if (latency > 1.0)
                $display("FAIL alarm_after_hold: %0.3f us", latency);
            else
                $display("PASS alarm_after_hold");
            div_period = 2500;
        end

        // Disable drops the alarm
        enable = 1'b0;
        repeat (2) @(posedge ref_clk);
        if (alarm)
            $display("FAIL disable: alarm held while disabled");
        else
            $display("PASS disable");

        $display("DONE");
        $finish;
    end

endmodule
