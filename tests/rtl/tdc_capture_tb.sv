// Self-checking testbench for tdc_capture.
`timescale 1ps / 1ps

module tdc_capture_tb;

    localparam int PERIOD = 2500;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [83:0] tdc_q   = '0;
    logic [6:0]  target  = 7'd42;
    logic signed [7:0] error;
    logic [6:0]  count;
    logic        under_range, over_range;

    tdc_capture dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    function automatic logic [83:0] thermometer(int ones);
        thermometer = '0;
        for (int i = 0; i < ones; i++)
            thermometer[i] = 1'b1;
    endfunction

    task automatic check(string name, logic ok, string detail);
        if (ok)
            $display("PASS %s", name);
        else
            $display("FAIL %s: %s", name, detail);
    endtask

    // Code present from 0.4 ns after REF rising to 0.4 ns after REF falling,
    // as the latch matrix gives it, then the count two REF risings later.
    task automatic convert(logic [83:0] code, output logic [6:0] result,
                           output logic low, output logic high);
        @(posedge ref_clk);
        #400 tdc_q = code;
        @(negedge ref_clk);
        #400 tdc_q = '0;
        repeat (2) @(posedge ref_clk);
        #10;
        result = count;
        low    = under_range;
        high   = over_range;
    endtask

    logic [6:0] result;
    logic       low, high;
    logic [83:0] code;
    int          known[5] = '{1, 17, 42, 43, 83};

    initial begin
        // RESET
        #(3 * PERIOD + 100);
        check("reset", count == 7'd42 && !under_range && !over_range,
              $sformatf("count %0d flags %b%b", count, under_range, over_range));
        rst_n = 1'b1;

        // KNOWN CODES
        foreach (known[i]) begin
            convert(thermometer(known[i]), result, low, high);
            check("known_codes", result == 7'(known[i]) && !low && !high,
                  $sformatf("code %0d read %0d flags %b%b", known[i], result, low, high));
        end

        // BUBBLES
        code = thermometer(42);
        code[40] = 1'b0;
        code[43] = 1'b1;
        convert(code, result, low, high);
        check("bubble", result == 7'd42, $sformatf("swap read %0d", result));

        code = thermometer(42);
        code[39] = 1'b0;
        convert(code, result, low, high);
        check("bubble", result == 7'd41, $sformatf("missing one read %0d", result));

        code = thermometer(42);
        code[44] = 1'b1;
        convert(code, result, low, high);
        check("bubble", result == 7'd43, $sformatf("stray one read %0d", result));

        // OUT OF RANGE
        convert('0, result, low, high);
        check("under_range", result == 7'd0 && low && !high,
              $sformatf("code 0 read %0d flags %b%b", result, low, high));
        convert(thermometer(84), result, low, high);
        check("over_range", result == 7'd84 && !low && high,
              $sformatf("code 84 read %0d flags %b%b", result, low, high));
        convert(thermometer(1), result, low, high);
        check("in_range", !low && !high, $sformatf("code 1 flags %b%b", low, high));

        // CAPTURE EDGE
        // A code that changes 50 ps after REF falling must read as before the edge.
        @(posedge ref_clk);
        #400 tdc_q = thermometer(30);
        @(negedge ref_clk);
        #50 tdc_q = thermometer(60);
        #350 tdc_q = '0;
        repeat (2) @(posedge ref_clk);
        #10;
        check("capture_edge", count == 7'd30, $sformatf("read %0d, expected 30", count));

        // A code present only after the falling edge must not be seen.
        @(posedge ref_clk);
        #400 tdc_q = thermometer(20);
        @(negedge ref_clk);
        #300 tdc_q = '0;
        #100 tdc_q = thermometer(70);
        repeat (2) @(posedge ref_clk);
        #10;
        check("capture_edge", count == 7'd20, $sformatf("read %0d, expected 20", count));
        tdc_q = '0;

        // COUNT EDGE
        // The count changes at the second REF rising after the conversion,
        // not at the capture edge or the first rising edge.
        @(posedge ref_clk);
        #400 tdc_q = thermometer(10);
        @(negedge ref_clk);
        #400 tdc_q = '0;
        @(posedge ref_clk);
        #10;
        check("count_edge", count != 7'd10, "count changed one REF rising after the conversion");
        @(posedge ref_clk);
        #10;
        check("count_edge", count == 7'd10, $sformatf("read %0d, expected 10", count));

        // ERROR
        // Count less target, registered at the REF falling edge after the
        // capture, with its sign, for unequal targets on both sides.
        target = 7'd12;
        @(posedge ref_clk);
        #400 tdc_q = thermometer(30);
        @(negedge ref_clk);
        #400 tdc_q = '0;
        @(negedge ref_clk);
        #10;
        check("error", error == 8'sd18, $sformatf("code 30 against 12 gave %0d, expected 18", error));
        target = 7'd50;
        @(posedge ref_clk);
        #400 tdc_q = thermometer(17);
        @(negedge ref_clk);
        #10;
        check("error_edge", error != -8'sd33, "error showed the code at its own capture edge");
        #390 tdc_q = '0;
        @(negedge ref_clk);
        #10;
        check("error", error == -8'sd33, $sformatf("code 17 against 50 gave %0d, expected -33", error));

        $display("DONE");
        $finish;
    end

endmodule
