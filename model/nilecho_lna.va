// Behavioural model of the Nilecho receive LNA, fitted to its transistor circuit.
`include "constants.vams"
`include "disciplines.vams"

module nilecho_lna(inp, out, vss);
    inout inp, out, vss;
    electrical inp, out, vss;
    electrical inner, state, rate;

    // The defaults are the fit at tt that the Model records hold (make model-records on
    // commit bacc256). The model bench fits every corner again and passes its own values.

    // GAIN SETTING
    parameter integer gain_code = 2 from [0:3];          // gain[1:0]: 0 is -12 dB, 1 is 6 dB, 2 and 3 are 24 dB

    // 24 DB SETTING
    parameter real gain_24 = 15.63 from (0:inf);         // mid-band, V/V, inverting
    parameter real pole_24 = 125.0e6 from (0:inf);       // natural frequency of the pole pair, Hz
    parameter real q_24 = 0.1895 from (0:inf);
    parameter real zero_tau_24 = 1.996e-9;               // numerator 1 + s * zero_tau, s
    parameter real cin_24 = 4.199e-12 from [0:inf);
    parameter real rout_24 = 3.869e3 from (0:inf);

    // 6 DB SETTING
    parameter real gain_6 = 2.037 from (0:inf);
    parameter real pole_6 = 98.98e6 from (0:inf);
    parameter real q_6 = 0.532 from (0:inf);
    parameter real zero_tau_6 = 2.619e-9;
    parameter real cin_6 = 3.081e-12 from [0:inf);
    parameter real rout_6 = 765.3 from (0:inf);

    // -12 DB SETTING
    parameter real gain_m12 = 0.2639 from (0:inf);
    parameter real pole_m12 = 1.677e9 from (0:inf);
    parameter real q_m12 = 0.1631 from (0:inf);
    parameter real zero_tau_m12 = -1.134e-9;
    parameter real cin_m12 = 2.960e-12 from [0:inf);
    parameter real rout_m12 = 319.6 from (0:inf);

    // COMMON
    parameter real rin = 110.7e3 from (0:inf);           // inp to vss at 100 kHz: Rin with the input cell's bleed
    parameter real vout = 0.9;                           // output level in receive, vref

    // INPUT NOISE
    // The whole LNA's noise, Rin's and the bleed's too, referred to the transducer's
    // open-circuit voltage and fitted from 2.5 to 7.5 MHz. It sits in series with the pin, so
    // it holds for the source that it was fitted with and no other.
    parameter real noise_white = 2.945e-9 from [0:inf);  // V/sqrt(Hz)
    parameter real noise_flicker = 9.887e-9 from [0:inf); // flicker part at 1 MHz, V/sqrt(Hz)
    parameter real noise_slope = 1.58 from (0:inf);      // flicker density goes as f^-slope

    real gain, omega, q, zero_tau, cin, rout;

    analog begin
        case (gain_code)
            0: begin
                gain = gain_m12; omega = `M_TWO_PI * pole_m12; q = q_m12;
                zero_tau = zero_tau_m12; cin = cin_m12; rout = rout_m12;
            end
            1: begin
                gain = gain_6; omega = `M_TWO_PI * pole_6; q = q_6;
                zero_tau = zero_tau_6; cin = cin_6; rout = rout_6;
            end
            default: begin
                gain = gain_24; omega = `M_TWO_PI * pole_24; q = q_24;
                zero_tau = zero_tau_24; cin = cin_24; rout = rout_24;
            end
        endcase

        // INPUT
        V(inp, inner) <+ white_noise(noise_white * noise_white, "white");
        V(inp, inner) <+ flicker_noise(noise_flicker * noise_flicker * pow(1e6, noise_slope), noise_slope, "flicker");
        I(inner, vss) <+ cin * ddt(V(inner, vss)) + V(inner, vss) / rin;

        // POLE PAIR
        // state = -gain * V(inner) / (1 + s / (omega * q) + s^2 / omega^2), rate = s * state / omega
        I(rate, vss) <+ V(rate, vss) - ddt(V(state, vss)) / omega;
        I(state, vss) <+ V(state, vss) + V(rate, vss) / q + ddt(V(rate, vss)) / omega + gain * V(inner, vss);

        // OUTPUT
        I(out, vss) <+ (V(out, vss) - vout - V(state, vss) - zero_tau * omega * V(rate, vss)) / rout;
    end
endmodule
