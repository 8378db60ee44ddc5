// Proportional-integral loop filter from the TDC count to the DCO fine code.
`timescale 1ps / 1ps

module loop_filter #(
    parameter logic [8:0] RESET_CODE = 9'd256,
    parameter int         GAIN_FRAC  = 10,   // fractional bits of kp, ki and the integrator
    parameter int         MULT_FRAC  = 8     // fractional bits of the gain multiplier
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic signed [7:0] error,   // count less target, registered at REF falling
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
    localparam int HALF_LSB   = 1 << (GAIN_FRAC - 1);

    logic [GAIN_WIDTH-1:0] kp_product, ki_product;
    logic [GAIN_WIDTH-1:0] kp_scaled, ki_scaled;
    logic [9+GAIN_FRAC-1:0] integrator;
    logic [8:0] fine_register;
    logic [8:0] history [4];

    // GEAR FACTORS
    // Eighths of the final gains. The integral factor falls as the square
    // of the proportional one, so the zero keeps its place against the
    // crossover in every gear. The widest gear stays at 1.5 times, because
    // at 2.5 cycles of delay twice the final gain rings for some 30 cycles.
    logic [3:0] gear_kp;
    logic [4:0] gear_ki;

    always_comb begin
        case (gear)
            2'd0:    begin gear_kp = 4'd12; gear_ki = 5'd18; end
            2'd1:    begin gear_kp = 4'd10; gear_ki = 5'd12; end
            2'd2:    begin gear_kp = 4'd9;  gear_ki = 5'd10; end
            default: begin gear_kp = 4'd8;  gear_ki = 5'd8;  end
        endcase
    end

    // GAIN TIMES MULTIPLIER AND GEAR
    // Formed over a full REF cycle and retimed to REF falling, where the PI
    // stage reads it, so the products never share a half cycle with it.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_product <= '0;
            ki_product <= '0;
        end else begin
            kp_product <= GAIN_WIDTH'((30'(kp) * 30'(multiplier) * 30'(gear_kp)
                                       + 30'(1 << (MULT_FRAC + 2))) >> (MULT_FRAC + 3));
            ki_product <= GAIN_WIDTH'((30'(ki) * 30'(multiplier) * 30'(gear_ki)
                                       + 30'(1 << (MULT_FRAC + 2))) >> (MULT_FRAC + 3));
        end
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_scaled <= '0;
            ki_scaled <= '0;
        end else begin
            kp_scaled <= kp_product;
            ki_scaled <= ki_product;
        end
    end

    // PI STAGE
    // A count above the target means DIV lags, so the DCO must speed up,
    // which is a lower fine code. Both sums start from the integrator and
    // run side by side, and the integrator's clamp only selects between
    // them, to keep the stage within one REF cycle on the slow library.
    int proportional, step, accumulated, summed, output_value;
    logic [8:0] fine_next;

    always_comb begin
        proportional = int'(error) * int'(kp_scaled);
        step         = int'(error) * int'(ki_scaled);

        summed      = int'(integrator) - step;
        accumulated = summed;
        if (summed < 0)
            accumulated = 0;
        else if (summed > ACC_MAX)
            accumulated = ACC_MAX;

        if (summed < 0)
            output_value = HALF_LSB - proportional;
        else if (summed > ACC_MAX)
            output_value = ACC_MAX + HALF_LSB - proportional;
        else
            output_value = int'(integrator) + HALF_LSB - step - proportional;

        if (output_value < 0)
            fine_next = '0;
        else if ((output_value >>> GAIN_FRAC) > FINE_MAX)
            fine_next = 9'(FINE_MAX);
        else
            fine_next = 9'(output_value >>> GAIN_FRAC);
    end

    // REGISTER AT REF FALLING
    // FINE moves 2.5 REF cycles after the edge whose code it acts on. The
    // history keeps the code of each of the last four updates. While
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
