// Real-number model of the analog macro: DCO, divider, TDC with its DLL, and the mux.
`timescale 1ps / 1fs

module macro_model (
    input  logic        ref_clk,
    input  logic [6:0]  band,
    input  logic [8:0]  fine,
    input  logic [4:0]  divn,
    input  logic [4:0]  trim,
    input  logic        dco_en,
    input  logic        dll_en,
    input  logic        bypass,
    output logic        div_clk,
    output logic [83:0] tdc_q,
    output logic        mux_state
);

    `include "logic_params.svh"

    // SETTINGS
    int  corner      = 0;        // parameter set, 0 tt, 1 ss, 2 ff
    real offset      = 0.0;      // relative frequency offset on top of the table
    real drift       = 0.0;      // offset change per microsecond
    real step_scale  = 1.0;      // scales every TDC step of the set
    bit  frozen      = 1'b0;     // DCO ignores BAND and FINE
    bit  stopped     = 1'b0;     // DCO held off by the testbench
    real start_delay = 100.0;    // DCO start to its first counted edge, ps

    // DCO AND DIVIDER STATE
    real next_edge;              // counted DCO edge that ends the DIV period
    real last_update;
    real cycles_left;
    real period;
    real frozen_period;
    bit  running     = 1'b0;
    real div_times [4];
    int  div_edges   = 0;

    // TDC AND DLL STATE
    // Line X is 9 steps a stage at once; the DLL brings line Y to 8 steps a
    // stage, first order, from its fast end at 0.6 of that.
    real tau_y       = 0.0;      // line Y stage delay, ps
    real tau_drift   = 0.0;      // change of tau2 left by a reference dropout, ps
    real last_ref    = -1.0;     // previous REF edge, ps

    initial begin
        div_clk   = 1'b0;
        tdc_q     = '0;
        mux_state = 1'b0;
        foreach (div_times[i])
            div_times[i] = -1.0e9;
    end

    // TABLE LOOK-UPS
    function automatic real dco_period(int code_band, int code_fine);
        real slow, fast;
        fast = 1000.0 / band_fast[corner * 128 + code_band];
        slow = 1000.0 / band_slow[corner * 128 + code_band];
        return (fast + (slow - fast) * code_fine / 511.0) / (1.0 + offset);
    endfunction

    function automatic real step_ps(int code_trim);
        return trim_step[corner * 32 + code_trim] * step_scale;
    endfunction

    function automatic real dco_frequency_ghz();
        return 1000.0 / period;
    endfunction

    // Frequency change per fine LSB at the present codes, in GHz
    function automatic real fine_gain_ghz();
        return 1000.0 / dco_period(band, fine) - 1000.0 / dco_period(band, fine < 511 ? fine + 1 : fine);
    endfunction

    // PHASE ACCOUNTING
    // The period is piecewise constant, so the DCO cycles still to run before
    // the counted edge are brought up to date at every code change.
    task automatic retime();
        real now;
        now = $realtime;
        if (running)
            cycles_left = cycles_left - (now - last_update) / period;
        last_update = now;
        period = frozen ? frozen_period / (1.0 + offset) : dco_period(band, fine);
        next_edge = now + cycles_left * period;
        disable waiting;
    endtask

    // Line Y tap j of arbiter m, whose threshold is i tau1 - j tau2
    function automatic int line_y_tap(int m);
        for (int i = 0; i <= 16; i++)
            if ((9 * i - m) % 8 == 0 && (9 * i - m) / 8 >= 0 && (9 * i - m) / 8 <= 8)
                return (9 * i - m) / 8;
        return 0;
    endfunction

    task automatic restart();
        running     = dco_en && !stopped;
        last_update = $realtime;
        period      = dco_period(band, fine);
        cycles_left = start_delay / period;
        next_edge   = $realtime + start_delay;
        tau_y       = 0.0;
        tau_drift   = 0.0;
        last_ref    = -1.0;
        div_clk     = 1'b0;
        foreach (div_times[i])
            div_times[i] = -1.0e9;
        disable waiting;
    endtask

    task automatic freeze(bit on);
        frozen_period = dco_period(band, fine) * (1.0 + offset);
        frozen = on;
        retime();
    endtask

    always @(band, fine) if (!frozen) retime();
    always @(offset) retime();

    always @(dco_en, stopped) begin
        if ((dco_en && !stopped) != running) begin
            if (running)
                retime();
            running = dco_en && !stopped;
            last_update = $realtime;
            if (running)
                cycles_left = start_delay / dco_period(band, fine);
            retime();
        end
    end

    // Drift steps every 10 ns.
    always begin
        #10000;
        if (drift != 0.0)
            offset = offset + drift * 0.01;
    end

    // DCO EDGES
    logic div_fire = 1'b0;

    always begin
        if (!running) begin
            @(running);
        end else begin
            begin : waiting
                #(next_edge - $realtime);
            end
            if (running && $realtime >= next_edge - 1.0e-3) begin
                last_update = next_edge;
                if ($isunknown(divn) || divn == 5'd0) begin
                    $display("model: DIVN %b at %0t ps, counted as 16", divn, $time);
                    cycles_left = 16;
                end else begin
                    cycles_left = divn;
                end
                next_edge   = last_update + cycles_left * period;
                div_fire    = !div_fire;
            end
        end
    end

    // DIV_CLK is a pulse one DCO period wide, a divider delay after the
    // counted edge.
    always @(div_fire) begin
        #(divider_delay[corner]);
        div_clk = 1'b1;
        for (int i = 3; i > 0; i--)
            div_times[i] = div_times[i-1];
        div_times[0] = $realtime;
        div_edges++;
        #(period);
        div_clk = 1'b0;
    end

    // TDC
    // The first DIV edge after the input latches were reset, 0.85 ns before
    // REF, and before the backup set 1 ns after REF gives the lag; no edge in
    // that window reads as code 84.
    real dll_time_constant;

    always @(posedge ref_clk) begin : convert
        real ref_time, lag, step, threshold;
        int  code;

        ref_time = $realtime;
        dll_time_constant = dll_settle[corner] * 1000.0 / 6.0;
        if (!dll_en || tau_y == 0.0)
            tau_y = 0.6 * 8.0 * step_ps(trim);
        else
            tau_y = tau_y + (8.0 * step_ps(trim) - tau_y) * (1.0 - $exp(-2500.0 / dll_time_constant));

        // DROPOUT DRIFT
        // The control drifts while REF is away, and the DLL takes the drift
        // back at its own rate from the first edge after the return.
        if (!dll_en)
            tau_drift = 0.0;
        else if (last_ref >= 0.0 && ref_time - last_ref > 3750.0)
            tau_drift = tau_drift + dll_dropout[corner] * (ref_time - last_ref - 2500.0) * 1.0e-6;
        else
            tau_drift = tau_drift * $exp(-2500.0 / dll_time_constant);
        last_ref = ref_time;

        #1000;
        lag = 1.0e9;
        for (int i = 3; i >= 0; i--) begin
            if (lag > 1.0e8 && div_times[i] >= ref_time - 850.0 && div_times[i] <= ref_time + 1000.0)
                lag = div_times[i] - ref_time;
        end

        // A trim step down outruns the DLL, and the lines can briefly cross.
        step = 9.0 * step_ps(trim) - tau_y;
        if (step < 0.3)
            step = 0.3;
        threshold = tdc_offset[corner];
        if (lag > 1.0e8)
            code = 84;
        else if (tau_drift != 0.0) begin
            // threshold m moves by j(m) times the change of tau2
            code = 0;
            for (int m = 0; m < 84; m++)
                if (lag > threshold + m * step - line_y_tap(m) * tau_drift)
                    code++;
        end else if (lag <= threshold)
            code = 0;
        else
            code = ($rtoi((lag - threshold) / step) + 1 > 84) ? 84 : $rtoi((lag - threshold) / step) + 1;
        for (int i = 0; i < 84; i++)
            tdc_q[i] = (i < code);
    end

    always @(negedge ref_clk) begin
        #400;
        tdc_q = '0;
    end

    // MUX
    // The select crosses into both clock domains, so it completes only while
    // both run.
    always @(posedge ref_clk) begin
        if (bypass != mux_state && running) begin
            repeat (2) @(posedge ref_clk);
            if (running && bypass != mux_state)
                mux_state = bypass;
        end
    end

endmodule
