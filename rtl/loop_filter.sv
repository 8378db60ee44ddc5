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
    input  logic [15:0] kp,            // fine LSB per TDC code
    input  logic [15:0] ki,
    input  logic [9:0]  multiplier,
    input  logic        preset,
    input  logic [8:0]  preset_code,
    input  logic        hold,
    output logic [8:0]  fine
);

    localparam int GAIN_WIDTH = 16 + 10 - MULT_FRAC;
    localparam int FINE_MAX   = 511;
    localparam int ACC_MAX    = FINE_MAX << GAIN_FRAC;

    logic [GAIN_WIDTH-1:0] kp_scaled, ki_scaled;
    logic [9+GAIN_FRAC-1:0] integrator;

    // GAIN TIMES MULTIPLIER
    // Registered on REF rising so that no multiplier by M sits in the
    // half-cycle path from the count to FINE.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_scaled <= '0;
            ki_scaled <= '0;
        end else begin
            kp_scaled <= GAIN_WIDTH'((26'(kp) * 26'(multiplier) + 26'(1 << (MULT_FRAC - 1))) >> MULT_FRAC);
            ki_scaled <= GAIN_WIDTH'((26'(ki) * 26'(multiplier) + 26'(1 << (MULT_FRAC - 1))) >> MULT_FRAC);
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
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= {RESET_CODE, GAIN_FRAC'(0)};
            fine       <= RESET_CODE;
        end else if (preset) begin
            integrator <= {preset_code, GAIN_FRAC'(0)};
            fine       <= preset_code;
        end else if (!hold) begin
            integrator <= (9 + GAIN_FRAC)'(accumulated);
            fine       <= fine_next;
        end
    end

endmodule
