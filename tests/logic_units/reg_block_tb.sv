`timescale 1ps / 1ps

module reg_block_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;

    logic        enable, divn_accepted, bypass_request, monitor_enable, clear, divn_refused;
    logic [4:0]  divn_request;
    logic [7:0]  loop_kp, loop_ki;
    logic [3:0]  monitor_threshold, monitor_horizon;

    logic        locked = 1'b0, lost_lock = 1'b0, ref_lost = 1'b0, freq_alarm = 1'b0;
    logic        cal_fail = 1'b0, bypass_active = 1'b0, under_range = 1'b0, over_range = 1'b0;
    logic [4:0]  state = '0;
    logic [6:0]  band = '0;
    logic [8:0]  fine = '0;
    logic [4:0]  trim = '0;
    logic [9:0]  multiplier = '0;

    reg_block dut (.*);

    always #1250 ref_clk = ~ref_clk;

    // REGISTER ACCESS
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    task automatic expect_register(input string name, input logic [3:0] address, input logic [15:0] expected);
        logic [15:0] data;
        read_register(address, data);
        if (data !== expected)
            $display("FAIL %s: register %0d reads %h, expected %h", name, address, data, expected);
        else
            $display("PASS %s", name);
    endtask

    int refused [4] = '{0, 13, 19, 31};
    int accepted_pulses = 0;
    int clear_pulses = 0;
    always @(posedge ref_clk) begin
        if (divn_accepted) accepted_pulses++;
        if (clear) clear_pulses++;
    end

    initial begin
        logic [15:0] data;

        #1 rst_n = 1'b0;
        #5000 rst_n = 1'b1;

        // Reset values
        expect_register("reset_ctrl", 4'd0, 16'h00A1);
        expect_register("reset_loop", 4'd4, 16'h4652);
        expect_register("reset_monitor", 4'd5, 16'h00A2);
        expect_register("reset_status", 4'd1, 16'h0000);

        // Accepted N, one pulse, and a rewrite of the same N gives none
        write_register(4'd0, 16'h0080 | (16'd15 << 1) | 16'h0001);
        repeat (2) @(negedge ref_clk);
        if (divn_request == 5'd15 && accepted_pulses == 1 && !divn_refused)
            $display("PASS accept_15");
        else
            $display("FAIL accept_15: N %0d, %0d pulses", divn_request, accepted_pulses);
        write_register(4'd0, 16'h0080 | (16'd15 << 1) | 16'h0001);
        repeat (2) @(negedge ref_clk);
        if (accepted_pulses == 1)
            $display("PASS same_n");
        else
            $display("FAIL same_n: %0d pulses", accepted_pulses);

        // Refused values leave N and flag, the other fields still apply
        foreach (refused[index]) begin
            write_register(4'd0, 16'h0001 | (16'(refused[index]) << 1) | 16'h0040);
            repeat (2) @(negedge ref_clk);
            if (divn_request == 5'd15 && divn_refused && bypass_request && !monitor_enable
                    && accepted_pulses == 1)
                $display("PASS refuse_%0d", refused[index]);
            else
                $display("FAIL refuse_%0d: N %0d refused %b", refused[index], divn_request, divn_refused);
            expect_register($sformatf("refuse_status_%0d", refused[index]), 4'd1, 16'h0040);
            write_register(4'd6, 16'h0000);
            repeat (2) @(negedge ref_clk);
            if (divn_refused)
                $display("FAIL refuse_clear_%0d: flag survived CLEAR", refused[index]);
            else
                $display("PASS refuse_clear_%0d", refused[index]);
        end
        if (clear_pulses == 4)
            $display("PASS clear_pulses");
        else
            $display("FAIL clear_pulses: %0d for 4 writes", clear_pulses);

        // Fields of the writable registers
        write_register(4'd4, 16'h1234);
        write_register(4'd5, 16'h00C3);
        expect_register("loop", 4'd4, 16'h1234);
        expect_register("monitor", 4'd5, 16'h00C3);
        if (loop_kp == 8'h34 && loop_ki == 8'h12 && monitor_threshold == 4'd3 && monitor_horizon == 4'd12)
            $display("PASS outputs");
        else
            $display("FAIL outputs: kp %h ki %h threshold %0d horizon %0d",
                     loop_kp, loop_ki, monitor_threshold, monitor_horizon);

        // Read-only fields at their bit positions
        band = 7'h55; fine = 9'h0AA; trim = 5'h13; multiplier = 10'h2C5;
        expect_register("codes", 4'd2, 16'hAAAA);
        expect_register("trims", 4'd3, 16'h58B3);
        locked = 1'b1; lost_lock = 1'b1; cal_fail = 1'b1; state = 5'h15; under_range = 1'b1;
        expect_register("status_fields", 4'd1, 16'hA913);
        locked = 1'b0; lost_lock = 1'b0; cal_fail = 1'b0; state = 5'h0A; over_range = 1'b1; under_range = 1'b0;
        bypass_active = 1'b1;
        repeat (2) @(negedge ref_clk);
        expect_register("status_other", 4'd1, 16'h5220);
        bypass_active = 1'b0; over_range = 1'b0; state = '0;

        // Sticky alarm and reference loss
        @(negedge ref_clk) freq_alarm = 1'b1;
        @(negedge ref_clk) freq_alarm = 1'b0;
        ref_lost = 1'b1;
        repeat (3) @(negedge ref_clk);
        ref_lost = 1'b0;
        repeat (4) @(negedge ref_clk);
        expect_register("sticky", 4'd1, 16'h000C);
        write_register(4'd6, 16'h0000);
        repeat (2) @(negedge ref_clk);
        expect_register("sticky_clear", 4'd1, 16'h0000);
        freq_alarm = 1'b1;
        repeat (2) @(negedge ref_clk);
        write_register(4'd6, 16'h0000);
        repeat (2) @(negedge ref_clk);
        expect_register("sticky_held", 4'd1, 16'h0008);
        freq_alarm = 1'b0;

        // CLEAR reads as zero and an unused address too
        expect_register("clear_reads_zero", 4'd6, 16'h0000);
        expect_register("unused", 4'd9, 16'h0000);

        $display("DONE");
        $finish;
    end

endmodule
