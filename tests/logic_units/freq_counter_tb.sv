`timescale 1ps / 1ps

module freq_counter_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [7:0]  window = 8'd0;
    logic [11:0] count;
    logic        valid;

    freq_counter dut (
        .ref_clk (ref_clk),
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .start   (start),
        .window  (window),
        .count   (count),
        .valid   (valid)
    );

    // CLOCKS
    realtime div_period = 2500;

    always #1250 ref_clk = ~ref_clk;

    initial begin
        #317;
        forever begin
            div_clk = 1'b1;
            #(div_period / 2);
            div_clk = 1'b0;
            #(div_period / 2);
        end
    end

    // One count of WINDOW cycles, checked against the expected edges
    // within one, and the valid pulse WINDOW cycles after start and one
    // cycle wide.
    task automatic count_case(input string name, input realtime period, input int cycles);
        real expected;
        int  waited;
        div_period = period;
        repeat (20) @(posedge ref_clk);
        window <= cycles[7:0];
        start  <= 1'b1;
        @(posedge ref_clk);
        #1 start = 1'b0;
        waited = 0;
        while (!valid && waited <= 300) begin
            @(posedge ref_clk);
            #1 waited++;
        end
        expected = cycles * 2500.0 / period;
        if (!valid)
            $display("FAIL %s: no valid", name);
        else if (waited != cycles)
            $display("FAIL %s: valid after %0d cycles, window %0d", name, waited, cycles);
        else if (count < expected - 1.0 || count > expected + 1.0)
            $display("FAIL %s: count %0d, expected %0.2f", name, count, expected);
        else begin
            @(posedge ref_clk);
            #1;
            if (valid)
                $display("FAIL %s: valid longer than one cycle", name);
            else
                $display("PASS %s", name);
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #5000 rst_n = 1'b1;

        count_case("lock_16", 2500, 16);
        count_case("lock_56", 2500, 56);
        count_case("fast_56", 2500 / 1.0179, 56);
        count_case("slow_56", 2500 / 0.9821, 56);
        count_case("lowest_band", 10028, 56);
        count_case("highest_band", 1077, 255);
        count_case("one_cycle", 2500, 1);

        // A window of zero answers at once with no edges
        window <= 8'd0;
        start  <= 1'b1;
        @(posedge ref_clk);
        #1 start = 1'b0;
        if (valid && count == 12'd0)
            $display("PASS zero_window");
        else
            $display("FAIL zero_window: valid %b count %0d", valid, count);

        $display("DONE");
        $finish;
    end

endmodule
