`include "constants.vams"
`include "disciplines.vams"

module nemix_model(rf_in, lo_in, if_p, if_n);
    inout rf_in, lo_in, if_p, if_n;
    electrical rf_in, lo_in, if_p, if_n, nn;

    parameter real rin = 50.0 from (0:inf);        // input resistance at f_RF, ohm
    parameter real rlo = 50.0 from (0:inf);        // LO port termination, ohm
    parameter real a_lna = 10.0;                   // rf_in to LNA output, V/V
    parameter real a_balun = 1.0;                  // LNA output to the mixer gates, differential, V/V
    parameter real a1 = 5e-3;                      // mixer transconductance, A/V
    parameter real a3 = 0.0;                       // third-order term, A/V^3
    parameter real a2 = 0.0;                       // second-order term after commutation, A/V^2
    parameter real ios = 0.0;                      // IF offset current after commutation, A
    parameter real vlo_k = 0.05 from (0:inf);      // LO voltage at lo_in for tanh = 0.76, V
    parameter real rout = 450.0 from (0:inf);      // IF output resistance of each side, ohm
    parameter real cout = 0.2e-12 from [0:inf);    // IF output capacitance of each side, F
    parameter real vcm = 0.9;                      // IF open-circuit common mode, V
    parameter real sn = 0.0 from [0:inf);          // input-referred white noise, V^2/Hz
    parameter real kn = 0.0 from [0:inf);          // input-referred flicker noise at 1 Hz, V^2/Hz

    real vg, i_rf, s, i_if;

    analog begin
        // INPUT-REFERRED NOISE
        // A 1 ohm branch turns the noise currents into the voltage vn at node nn.
        I(nn) <+ V(nn);
        I(nn) <+ white_noise(sn, "white");
        I(nn) <+ flicker_noise(kn, 1.0, "flicker");

        // PORTS
        I(rf_in) <+ V(rf_in) / rin;
        I(lo_in) <+ V(lo_in) / rlo;

        // FRONT END AND MIXER
        vg = a_lna * a_balun * (V(rf_in) + V(nn));
        i_rf = a1 * vg + a3 * vg * vg * vg;
        s = tanh(V(lo_in) / vlo_k);
        // the even-order term and the offset come after the commutation
        i_if = s * i_rf + a2 * vg * vg + ios;

        // IF OUTPUT
        I(if_p) <+ (V(if_p) - vcm) / rout + cout * ddt(V(if_p)) - 0.5 * i_if;
        I(if_n) <+ (V(if_n) - vcm) / rout + cout * ddt(V(if_n)) + 0.5 * i_if;
    end
endmodule
