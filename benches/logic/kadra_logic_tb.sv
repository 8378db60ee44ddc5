// Self-checking bench of kadra_ctrl closed around the real-number macro model.
`timescale 1ps / 1fs

module kadra_logic_tb;

    localparam real PERIOD      = 2500.0;
    localparam int  LOCK_CYCLES = 2000;          // 5 us
    localparam int  SETTLE      = 80;            // kadra_ctrl's default SETTLE_CYCLES
    localparam int  LOCK_CODE   = 42;            // the sequencer's lock target

    // STATES OF THE SEQUENCER
    localparam int BANK_SEARCH = 2;
    localparam int FLL         = 3;
    localparam int EDGE_SEARCH = 4;
    localparam int WIDE_LOCK   = 5;
    localparam int TDC_CAL     = 6;
    localparam int LOCKED      = 10;
    localparam int HOLDOVER    = 11;

    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b1;
    logic [3:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic [83:0] tdc_q;
    logic        div_clk, mux_state;
    logic [6:0]  band;
    logic [8:0]  fine;
    logic [4:0]  divn, trim;
    logic        dco_en, dll_en, bypass;
    logic        locked, lost_lock, ref_lost, freq_alarm, cal_fail;

    kadra_ctrl ctrl (
        .ref_clk, .div_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .tdc_q, .mux_state, .band, .fine, .divn, .trim, .dco_en, .dll_en, .bypass,
        .locked, .lost_lock, .ref_lost, .freq_alarm, .cal_fail
    );

    macro_model model (
        .ref_clk, .band, .fine, .divn, .trim, .dco_en, .dll_en, .bypass,
        .div_clk, .tdc_q, .mux_state
    );

    // PRESET BUILD
    // A kadra_ctrl built for a preset lock beside the product, on the
    // product's REF, DIV and code, so that its state can be held against a
    // long lock's. Its clocks run only in the case that compares them, and
    // its outputs drive nothing.
    bit   preset_on    = 1'b0;
    logic preset_rst_n = 1'b0;
    wire  preset_ref   = preset_on && ref_clk;
    wire  preset_div   = preset_on && div_clk;

    kadra_ctrl #(.PRESET_LOCK(1'b1)) preset_ctrl (
        .ref_clk(preset_ref), .div_clk(preset_div), .rst_n(preset_rst_n), .reg_addr(4'd0), .reg_wdata(16'd0),
        .reg_write(1'b0), .reg_rdata(), .tdc_q, .mux_state, .band(), .fine(), .divn(), .trim(), .dco_en(),
        .dll_en(), .bypass(), .locked(), .lost_lock(), .ref_lost(), .freq_alarm(), .cal_fail()
    );

    // REFERENCE
    bit  ref_running          = 1'b1;
    real ref_restart_shift_ps = 0.0;

    always begin
        if (!ref_running) begin
            wait (ref_running);
            #(PERIOD + ref_restart_shift_ps);
        end
        ref_clk = 1'b1;
        #(PERIOD / 2);
        ref_clk = 1'b0;
        #(PERIOD / 2);
    end

    // HOOKS
    int failures   = 0;
    bit monitor_on = 1'b1;

    task automatic report_case(string name, bit pass, string reason);
        if (pass) begin
            $display("case %s: pass", name);
        end else begin
            $display("case %s: fail %s", name, reason);
            failures++;
        end
    endtask

    task automatic report_figure(string name, real value);
        $display("figure %s = %0g", name, value);
    endtask

    task automatic use_corner(int index);
        model.corner = index;
    endtask

    task automatic wait_ref(int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    task automatic wait_periods(int periods);
        #(periods * PERIOD);
    endtask

    task automatic write_register(logic [3:0] addr, logic [15:0] data);
        @(posedge ref_clk);
        #1;
        reg_addr  = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge ref_clk);
        #1;
        reg_write = 1'b0;
    endtask

    task automatic read_register(logic [3:0] addr, output logic [15:0] data);
        @(posedge ref_clk);
        #1;
        reg_addr = addr;
        @(posedge ref_clk);
        #1;
        data = reg_rdata;
    endtask

    task automatic set_offset_ppm(real ppm);
        model.offset = ppm * 1.0e-6;
    endtask

    task automatic set_offset_percent(real percent);
        model.offset = percent * 1.0e-2;
    endtask

    task automatic set_drift_ppm_per_us(real rate);
        model.drift = rate * 1.0e-6;
    endtask

    task automatic stop_reference();
        ref_running = 1'b0;
    endtask

    task automatic start_reference();
        ref_running = 1'b1;
    endtask

    task automatic stop_dco();
        model.stopped = 1'b1;
    endtask

    task automatic start_dco();
        model.stopped = 1'b0;
    endtask

    task automatic freeze_dco(bit on);
        model.freeze(on);
    endtask

    // Reset with the model restarted, then N written with enable set.
    task automatic reset_loop(int n);
        rst_n     = 1'b0;
        reg_write = 1'b0;
        ref_restart_shift_ps = 0.0;
        model.drift      = 0.0;
        model.offset     = 0.0;
        model.stopped    = 1'b0;
        if (model.frozen)
            model.freeze(1'b0);
        if (!ref_running)
            start_reference();
        wait_ref(8);
        model.restart();
        @(negedge ref_clk);
        rst_n = 1'b1;
        write_register(4'd0, {8'd0, monitor_on, 1'b0, 5'(n), 1'b1});
    endtask

    // Waits for locked, or cal_fail, for at most the given REF cycles.
    task automatic wait_lock(int limit, output int cycles);
        cycles = 0;
        while (!locked && !cal_fail && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    task automatic lock_loop(int n, output bit ok);
        int cycles;
        reset_loop(n);
        wait_lock(2 * LOCK_CYCLES, cycles);
        ok = locked;
    endtask

    // MODEL FIGURES
    function automatic real frequency_error();
        return 1000.0 / model.period / (divn_now() * 0.4) - 1.0;
    endfunction

    function automatic int divn_now();
        return int'(ctrl.divn_request);
    endfunction

    // Multiplier that gives G = 0.145 at the final gear with the model's
    // gains at the present codes
    function automatic real ideal_multiplier();
        real slope;
        slope = PERIOD * model.fine_gain_ghz() / (1000.0 / model.period * model.step_ps(trim));
        return 0.145 / (slope * ctrl.loop_kp / 32.0) * 256.0;
    endfunction

    // Trim code whose step is nearest 2.75 ps
    function automatic int ideal_trim();
        int best = 0;
        for (int code = 1; code < 32; code++) begin
            if ((model.step_ps(code) - 2.75) ** 2 < (model.step_ps(best) - 2.75) ** 2)
                best = code;
        end
        return best;
    endfunction

    // Relative frequency step between adjacent bands at mid fine, near the
    // frequency given, in the range that band search picks
    task automatic band_step_near(real target_ghz, output real step);
        real low, high;
        int  range_code;
        step = 0.0;
        range_code = 0;
        while (range_code < 3 && 1000.0 / model.dco_period(range_code * 32 + 31, 256) <= target_ghz)
            range_code++;
        for (int bank = 0; bank < 31 && step == 0.0; bank++) begin
            low  = 1000.0 / model.dco_period(range_code * 32 + bank, 256);
            high = 1000.0 / model.dco_period(range_code * 32 + bank + 1, 256);
            if (high > target_ghz)
                step = high / low - 1.0;
        end
    endtask

    // TRACE
    // +trace prints every sequencer state change.
    bit trace;

    initial trace = $test$plusargs("trace");

    // +stop_ns=T ends the run early.
    initial begin
        int stop_ns;
        if ($value$plusargs("stop_ns=%d", stop_ns)) begin
            #(stop_ns * 1000.0);
            $display("stopped at %0d ns", stop_ns);
            $finish;
        end
    end

    always @(ctrl.state) begin
        if (trace)
            $display("%.1f ns: state %0d band %0d fine %0d trim %0d count %0d multiplier %0d",
                     $realtime / 1000.0, ctrl.state, band, fine, trim, ctrl.count, ctrl.multiplier);
    end

    // CASES
    `include "cases.svh"
    `include "monitor_cases.svh"

    initial begin
        if ($test$plusargs("groups")) begin
            foreach (groups[index])
                $display("group %s", groups[index]);
            $finish;
        end
        if (!known_groups()) begin
            $display("unknown case group");
            $finish;
        end
        run_cases();
        use_corner(0);
        if (wanted("monitor"))
            run_monitor_cases();
        run_loss_cases();
        $display("failures = %0d", failures);
        $display("DONE");
        $finish;
    end

endmodule
