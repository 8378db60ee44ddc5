`timescale 1ps / 1ps

module kadra_cosim_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [83:0] q = '0;
    wire  [6:0]  band;
    wire  [8:0]  fine;
    wire  [4:0]  divn, trim;
    wire  [2:0]  enables;
    wire  [4:0]  status;
    wire  [9:0]  multiplier;

    kadra_cosim #(
        .PRESET_LOCK  (1'b1),
        .WRITE1_CYCLE (16'd2),
        .WRITE1_ADDR  (4'd5),
        .WRITE1_DATA  (16'h00C3),
        .WRITE2_CYCLE (16'd7),
        .WRITE2_ADDR  (4'd4),
        .WRITE2_DATA  (16'h1234)
    ) dut (
        .clocks    ({ref_clk, div_clk, rst_n}),
        .q_high    (q[83:56]),
        .q_middle  (q[55:28]),
        .q_low     (q[27:0]),
        .mux_state (1'b0),
        .band      (band),
        .fine      (fine),
        .divn      (divn),
        .trim      (trim),
        .enables   (enables),
        .status    (status),
        .multiplier (multiplier)
    );

    // Clocks start only after the reset release, as in the transistor benches.
    logic running = 1'b0;
    always #1250 ref_clk = running && !ref_clk;
    initial begin
        wait (running);
        #115;
        forever begin
            div_clk = 1'b1;
            #1250;
            div_clk = 1'b0;
            #1250;
        end
    end

    // Each write seen by kadra_ctrl, as the REF edge count after release
    int edges = 0;
    int writes = 0;
    always @(posedge ref_clk) begin
        edges++;
        if (dut.ctrl.reg_write) begin
            writes++;
            $display("write %0d at edge %0d address %0d data %h", writes, edges, dut.ctrl.reg_addr, dut.ctrl.reg_wdata);
        end
    end

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #3000 running = 1'b1;
        repeat (24) @(posedge ref_clk);
        #1;
        $display("status %b", status);
        $display("multiplier %0d", multiplier);
        $display("registers %h %h", dut.ctrl.registers.loop_ki, dut.ctrl.registers.monitor_threshold);
        $display("DONE");
        $finish;
    end

endmodule
