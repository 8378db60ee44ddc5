// Self-checking testbench for the capture and loop filter pipeline.
`timescale 1ps / 1ps

module loop_filter_tb;

    localparam int PERIOD = 2500;
    localparam int DELAY  = 5 * PERIOD / 2;    // sampled REF rising to FINE

    // Gains as kadra_ctrl sets them at reset, 2.563 and 0.0684 LSB per code.
    localparam logic [15:0] KP = 16'd2624;
    localparam logic [15:0] KI = 16'd70;

    logic        ref_clk     = 1'b0;
    logic        rst_n       = 1'b0;
    logic [83:0] tdc_q       = '0;
    logic [9:0]  multiplier  = 10'd256;
    logic        preset      = 1'b0;
    logic [8:0]  preset_code = 9'd300;
    logic        hold        = 1'b0;
    logic [1:0]  gear        = 2'd3;
    logic        restore     = 1'b0;
    logic [6:0]  count;
    logic signed [7:0] error;
    logic        under_range, over_range;
    logic [8:0]  fine;

    tdc_capture capture (
        .ref_clk, .rst_n, .tdc_q, .target(7'd42), .error, .count, .under_range, .over_range
    );

    loop_filter #(.RESET_CODE(9'd256)) dut (
        .ref_clk, .rst_n, .error, .kp(KP), .ki(KI),
        .multiplier, .gear, .preset, .preset_code, .hold, .restore, .fine, .integral()
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // TDC MODEL
    // The code is valid from 0.4 ns after REF rising to 0.4 ns after REF falling.
    int code = 42;

    always @(posedge ref_clk) begin
        #400;
        for (int i = 0; i < 84; i++)
            tdc_q[i] = (i < code);
    end

    always @(negedge ref_clk) begin
        #400 tdc_q = '0;
    end

    task automatic check(string name, logic ok, string detail);
        if (ok)
            $display("PASS %s", name);
        else
            $display("FAIL %s: %s", name, detail);
    endtask

    // Sets the code for the conversion at the next REF rising edge and
    // returns that edge's time.
    task automatic step_code(int value, output time edge_time);
        @(posedge ref_clk);
        code = value;
        edge_time = $time;
    endtask

    // Waits for a REF rising edge, then reads FINE as left by the last falling edge.
    task automatic settle(int cycles);
        repeat (cycles) @(posedge ref_clk);
        #10;
    endtask

    // Runs code 42 until it has reached the error stage, then loads VALUE
    // into FINE and the integrator at a REF falling edge.
    task automatic load(logic [8:0] value);
        time load_edge;
        step_code(42, load_edge);
        settle(2);
        preset_code = value;
        preset = 1'b1;
        @(negedge ref_clk);
        #10 preset = 1'b0;
    endtask

    time        edge_time;
    logic [8:0] held_start, held_end, previous;
    logic       monotonic;
    logic [8:0] ramp [8];

    initial begin
        #(2 * PERIOD + 300);
        rst_n = 1'b1;
        settle(4);
        check("reset", fine == 9'd256, $sformatf("FINE %0d after reset, expected 256", fine));

        // LOOP DELAY AND SIGN
        // Error +10 with the gains above gives 230, 229, 228 on successive cycles.
        step_code(52, edge_time);
        #(PERIOD / 2 + 20);
        check("loop_delay", fine == 9'd256, $sformatf("FINE %0d after the capture edge", fine));
        #(PERIOD);
        check("loop_delay", fine == 9'd256, $sformatf("FINE %0d after the count edge", fine));
        #(DELAY - 3 * PERIOD / 2 - 40);
        check("loop_delay", fine == 9'd256, $sformatf("FINE %0d 20 ps before the delay", fine));
        #40;
        check("loop_delay", fine == 9'd230, $sformatf("FINE %0d 20 ps after the delay", fine));
        check("sign", fine < 9'd256, "a count above the target raised FINE");
        #(PERIOD);
        check("proportional_integral", fine == 9'd229, $sformatf("second cycle FINE %0d, expected 229", fine));
        #(PERIOD);
        check("proportional_integral", fine == 9'd228, $sformatf("third cycle FINE %0d, expected 228", fine));

        // The opposite error from a fresh preset must raise FINE by the same amount.
        load(9'd256);
        settle(3);
        step_code(32, edge_time);
        settle(3);
        check("sign", fine == 9'd282, $sformatf("error -10 gave FINE %0d, expected 282", fine));

        // GAIN MULTIPLIER
        // M = 2.0 doubles both gains, so error +10 from 256 gives 203.
        multiplier = 10'd512;
        load(9'd256);
        settle(3);
        step_code(52, edge_time);
        settle(3);
        check("multiplier", fine == 9'd203, $sformatf("M = 2 gave FINE %0d, expected 203", fine));
        multiplier = 10'd256;

        // SATURATION
        // Full-scale error for 250 cycles drives FINE to 0 with no wrap. The
        // integrator must stop at 0 too, so one code below the target then
        // gives 3 at once.
        step_code(84, edge_time);
        settle(3);
        monotonic = 1'b1;
        previous  = fine;
        repeat (250) begin
            settle(1);
            if (fine > previous)
                monotonic = 1'b0;
            previous = fine;
        end
        check("saturation", fine == 9'd0 && monotonic, $sformatf("FINE %0d, monotonic %b", fine, monotonic));
        step_code(42, edge_time);
        settle(3);
        check("saturation", fine == 9'd0, $sformatf("FINE %0d at zero error after saturation", fine));
        step_code(41, edge_time);
        settle(3);
        check("saturation", fine == 9'd3, $sformatf("FINE %0d one code under, expected 3", fine));

        step_code(0, edge_time);
        settle(3);
        monotonic = 1'b1;
        previous  = fine;
        repeat (250) begin
            settle(1);
            if (fine < previous)
                monotonic = 1'b0;
            previous = fine;
        end
        check("saturation", fine == 9'd511 && monotonic, $sformatf("FINE %0d, monotonic %b", fine, monotonic));

        // PRESET
        // The preset code loads FINE and the integrator. Error +1 then gives
        // 300 - 0.068 - 2.563, which rounds to 297.
        load(9'd300);
        check("preset", fine == 9'd300, $sformatf("FINE %0d after preset", fine));
        settle(3);
        check("preset", fine == 9'd300, $sformatf("FINE %0d at zero error after preset", fine));
        step_code(43, edge_time);
        settle(3);
        check("preset", fine == 9'd297, $sformatf("FINE %0d, expected 297", fine));

        // HOLD
        // Five cycles of error +18 under hold must leave the integrator at 300.
        // Had it run, FINE would return to 292 rather than 300.
        load(9'd300);
        settle(3);
        hold = 1'b1;
        held_start = fine;
        step_code(60, edge_time);
        settle(6);
        held_end = fine;
        check("hold", held_start == 9'd300 && held_end == 9'd300, $sformatf("FINE %0d under hold", held_end));
        step_code(42, edge_time);
        settle(3);
        hold = 1'b0;
        settle(3);
        check("hold", fine == 9'd300, $sformatf("FINE %0d after hold, expected 300", fine));

        // GEARS
        // The wide gear takes 1.5 times K_P and 2.25 times K_I, so error +10
        // from 256 gives 256 - 38.4 - 1.5, which rounds to 216.
        gear = 2'd0;
        load(9'd256);
        settle(3);
        step_code(52, edge_time);
        settle(3);
        check("gear", fine == 9'd216, $sformatf("wide gear gave FINE %0d, expected 216", fine));
        gear = 2'd3;

        // RESTORE
        // A ramp of distinct codes, then restore between two edges: FINE must
        // at once show the code of four updates back, keep it while the
        // errors go on, and start from it once restore falls.
        load(9'd300);
        settle(3);
        step_code(84, edge_time);
        for (int i = 0; i < 8; i++) begin
            @(negedge ref_clk);
            #10 ramp[i] = fine;
        end
        #(PERIOD / 4);
        restore = 1'b1;
        #1;
        check("restore", fine == ramp[3] && ramp[3] != ramp[4] && ramp[3] != ramp[2],
              $sformatf("FINE %0d on restore, ramp %0d %0d %0d %0d %0d", fine, ramp[2], ramp[3], ramp[4], ramp[5], ramp[7]));
        settle(3);
        check("restore", fine == ramp[3], $sformatf("FINE %0d under restore, expected %0d", fine, ramp[3]));
        step_code(42, edge_time);
        settle(3);
        #(PERIOD / 4);
        restore = 1'b0;
        settle(3);
        check("restore", fine == ramp[3], $sformatf("FINE %0d after restore, expected %0d", fine, ramp[3]));

        $display("DONE");
        $finish;
    end

endmodule
