// Prints the DCO and DIV rising edges of the event-driven oscillator and divider in fs.
`timescale 1fs / 1fs

module loop_event_tb;

    reg  [8:0] fine = 9'd256;
    wire       dco;
    wire       div;

    event_dco #(
        .START_FS       (100000),
        .FINE_LOW       (128),
        .FINE_HIGH      (384),
        .PERIOD_LOW_FS  (156250),
        .PERIOD_HIGH_FS (160000)
    ) oscillator (.fine(fine), .out(dco));

    event_divider #(.DELAY_FS(30000)) divider (.clock(dco), .modulus(5'd16), .out(div));

    always @(posedge dco) $display("dco %0d", $time);
    always @(posedge div) $display("div %0d", $time);

    initial begin
        #20000000;
        fine = 9'd384;
        #20000000;
        $finish;
    end

endmodule
