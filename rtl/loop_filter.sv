// Proportional-integral loop filter from the TDC count to the DCO fine code.
`timescale 1ps / 1ps

module loop_filter #(
    parameter logic [8:0] RESET_CODE = 9'd256,
    parameter int         GAIN_FRAC  = 10,   // fractional bits of kp, ki and the integrator
    parameter int         MULT_FRAC  = 8     // fractional bits of the gain multiplier
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [6:0]  count,
    input  logic [6:0]  target,
    input  logic [15:0] kp,            // final gear, fine LSB per TDC code
    input  logic [15:0] ki,
    input  logic [9:0]  multiplier,
    input  logic [1:0]  gear,          // 0 wide to 3 final
    input  logic        preset,
    input  logic [8:0]  preset_code,
    input  logic        hold,
    input  logic        restore,       // reference lost, asynchronous
    output logic [8:0]  fine,
    output logic [8:0]  integral       // integrator, whole LSB
);

    localparam int GAIN_WIDTH = 16 + 10 - MULT_FRAC + 2;
    localparam int FINE_MAX   = 511;
    localparam int ACC_MAX    = FINE_MAX << GAIN_FRAC;

    logic [GAIN_WIDTH-1:0] kp_scaled, ki_scaled;
    logic [9+GAIN_FRAC-1:0] integrator;
    logic [8:0] fine_register;
    logic [8:0] history [4];

    // GEAR FACTORS
    // Quarters of the final gains. The integral factor falls as the square
    // of the proportional one, so the zero keeps its place against the
    // crossover in every gear.
    logic [3:0] gear_kp;
    logic [4:0] gear_ki;

    always_comb begin
        case (gear)
            2'd0:    begin gear_kp = 4'd8; gear_ki = 5'd16; end
            2'd1:    begin gear_kp = 4'd6; gear_ki = 5'd9;  end
            2'd2:    begin gear_kp = 4'd5; gear_ki = 5'd6;  end
            default: begin gear_kp = 4'd4; gear_ki = 5'd4;  end
        endcase
    end

    // GAIN TIMES MULTIPLIER AND GEAR
    // Registered on REF rising so that no multiplier sits in the half-cycle
    // path from the count to FINE.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_scaled <= '0;
            ki_scaled <= '0;
        end else begin
            kp_scaled <= GAIN_WIDTH'((30'(kp) * 30'(multiplier) * 30'(gear_kp)
                                      + 30'(1 << (MULT_FRAC + 1))) >> (MULT_FRAC + 2));
            ki_scaled <= GAIN_WIDTH'((30'(ki) * 30'(multiplier) * 30'(gear_ki)
                                      + 30'(1 << (MULT_FRAC + 1))) >> (MULT_FRAC + 2));
        end
    end

    // PI UPDATE
    // A count above the target means DIV lags, so the DCO must speed up,
    // which is a lower fine code.
    int error, proportional, step, accumulated, output_value;
    logic [8:0] fine_next;

    always_comb begin
        error        = int'(count) - int'(target);
        proportional = error * int'(kp_scaled);
        step         = error * int'(ki_scaled);

        accumulated = int'(integrator) - step;
        if (accumulated < 0)
            accumulated = 0;
        else if (accumulated > ACC_MAX)
            accumulated = ACC_MAX;

        output_value = accumulated - proportional;
        if (output_value < 0)
            fine_next = '0;
        else if (((output_value + (1 << (GAIN_FRAC - 1))) >>> GAIN_FRAC) > FINE_MAX)
            fine_next = 9'(FINE_MAX);
        else
            fine_next = 9'((output_value + (1 << (GAIN_FRAC - 1))) >>> GAIN_FRAC);
    end

    // REGISTER AT REF FALLING
    // The history keeps the code of each of the last four updates. While
    // restore is high it stops, and the integrator takes the oldest entry.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator    <= {RESET_CODE, GAIN_FRAC'(0)};
            fine_register <= RESET_CODE;
            for (int i = 0; i < 4; i++)
                history[i] <= RESET_CODE;
        end else if (restore) begin
            integrator    <= {history[3], GAIN_FRAC'(0)};
            fine_register <= history[3];
        end else begin
            history[0] <= fine_register;
            for (int i = 1; i < 4; i++)
                history[i] <= history[i-1];
            if (preset) begin
                integrator    <= {preset_code, GAIN_FRAC'(0)};
                fine_register <= preset_code;
            end else if (!hold) begin
                integrator    <= (9 + GAIN_FRAC)'(accumulated);
                fine_register <= fine_next;
            end
        end
    end

    // HOLDOVER
    // restore rises from the DIV domain while REF may have stopped, so the
    // output switches to the held code at once rather than at a REF edge.
    assign fine     = restore ? history[3] : fine_register;
    assign integral = integrator[9+GAIN_FRAC-1:GAIN_FRAC];

endmodule
