// ---------------------------------------------------------------------------
// aq_osc.sv : real-number model of the trimmed I/Q oscillator
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module aq_osc #(
    parameter real I_LSB_UA   = 1.0,    // DAC unit current
    parameter real BASE_LSB   = 32.0,   // DAC base, in LSB
    parameter real I_REF_UA   = 32.0,   // tail at code 0
    parameter real F_REF_HZ   = 5.0e6,  // frequency at code 0
    parameter real LAW_A      = 0.5,    // ln(f / F_REF) = A x + B x^2 + C x^3
    parameter real LAW_B      = 0.0,    // x = ln(I_tail / I_REF)
    parameter real LAW_C      = 0.0,
    parameter real AMP_I_V    = 0.2,
    parameter real AMP_Q_V    = 0.2,
    parameter real DC_I_V     = 1.0,
    parameter real DC_Q_V     = 1.0,
    parameter real T90_NS     = 1500.0, // enable to 90% of the final amplitude
    parameter real STEP_NS    = 0.25
) (
    input  logic       en,
    input  logic [6:0] code,
    output real        iout,
    output real        qout
);

    localparam real TWO_PI = 6.283185307179586;

    real tail_ua;
    real x;
    real f_hz;
    real phase;
    real envelope;
    real tau_ns;
    real t_enable;

    initial begin
        phase    = 0.0;
        envelope = 0.0;
        tau_ns   = T90_NS / $ln(10.0);
        iout     = DC_I_V;
        qout     = DC_Q_V;
    end

    always @(posedge en) t_enable = $realtime;

    // tail current, frequency law, phase and envelope
    always #(STEP_NS) begin
        tail_ua = I_LSB_UA * (BASE_LSB + code);
        x       = $ln(tail_ua / I_REF_UA);
        f_hz    = F_REF_HZ * $exp(LAW_A * x + LAW_B * x * x + LAW_C * x * x * x);
        if (en) begin
            phase    = phase + TWO_PI * f_hz * STEP_NS * 1.0e-9;
            if (phase >= TWO_PI) phase = phase - TWO_PI;
            envelope = 1.0 - $exp(-($realtime - t_enable) / tau_ns);
        end else begin
            phase    = 0.0;
            envelope = 0.0;
        end
        iout = DC_I_V + AMP_I_V * envelope * $cos(phase);
        qout = DC_Q_V + AMP_Q_V * envelope * $sin(phase);
    end

endmodule
