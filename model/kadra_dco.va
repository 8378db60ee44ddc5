// Phase-domain DCO and divider of the KADRA loop model.
`include "constants.vams"
`include "disciplines.vams"

// DCO. The phase in cycles is the integral of the frequency, and the output is
// a smooth function of it, so no event is needed.
module kadra_dco(period, enable, phase, frequency, out);
    input period, enable;
    output phase, frequency, out;
    electrical period, enable, phase, frequency, out;
    parameter real vdd = 0.7;
    parameter real phase0 = 0.0;
    parameter real sharpness = 8.0;
    real f;

    analog begin
        // period is in ps, frequency is written in GHz
        f = min(max(V(enable) / vdd, 0.0), 1.0) * 1.0e3 / max(V(period), 1.0);
        V(frequency) <+ f;
        V(phase) <+ phase0 + idt(f * 1.0e9, 0.0);
        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    end
endmodule

// Divider. The divided phase integrates the DCO frequency over the modulus,
// which the logic changes just after a DIV rising edge, as the real divider
// loads it.
module kadra_divider(frequency, modulus, phase, out);
    input frequency, modulus;
    output phase, out;
    electrical frequency, modulus, phase, out;
    parameter real vdd = 0.7;
    parameter real phase0 = 0.0;
    parameter real sharpness = 8.0;

    analog begin
        V(phase) <+ phase0 + idt(V(frequency) * 1.0e9 / max(V(modulus), 1.0), 0.0);
        V(out) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    end
endmodule
