// Snavel VCO behavioural model: frequency and amplitude fitted from the extracted core
//
// Continuous time only (no events, no idt, no idtmod): a capacitor on the internal node PH
// integrates the frequency, so V(PH) is the phase in cycles, and the outputs are the
// amplitude times the sine of that phase around their DC level.
//
// For band code k (k = 2*B1 + B0) at tuning voltage x = V(VT, VSS) and temperature T in C:
//   f_k(x, T) = sum(aki * x^i) + (T - tref) * sum(bki * x^i),  i = 0..4
//   vout_k    = ampk (differential peak of OUTP - OUTN)
// The bits are read as levels against VDD/2, each through a tanh of width vlevel so that the
// frequency moves smoothly while a bit switches.
//
// Port currents: the supply draws isup, IREF sinks through riref (the reference diode's
// V/I at 250 uA), VT, B0 and B1 draw none. The outputs are ideal voltages.
// The coefficients come from benches/model_fit.py, as a .model card in build/model/.

`include "disciplines.vams"
`include "constants.vams"

module snavel_vco(VDD, VSS, VT, B0, B1, IREF, OUTP, OUTN);
    inout VDD, VSS, VT, B0, B1, IREF, OUTP, OUTN;
    electrical VDD, VSS, VT, B0, B1, IREF, OUTP, OUTN;
    electrical PH;

    // frequency polynomial of each code at tref: Hz, Hz/V, ... Hz/V^4
    parameter real a00 = 2.7e9 from (0:inf);
    parameter real a01 = 0.0;
    parameter real a02 = 0.0;
    parameter real a03 = 0.0;
    parameter real a04 = 0.0;
    parameter real a10 = 2.6e9 from (0:inf);
    parameter real a11 = 0.0;
    parameter real a12 = 0.0;
    parameter real a13 = 0.0;
    parameter real a14 = 0.0;
    parameter real a20 = 2.5e9 from (0:inf);
    parameter real a21 = 0.0;
    parameter real a22 = 0.0;
    parameter real a23 = 0.0;
    parameter real a24 = 0.0;
    parameter real a30 = 2.4e9 from (0:inf);
    parameter real a31 = 0.0;
    parameter real a32 = 0.0;
    parameter real a33 = 0.0;
    parameter real a34 = 0.0;
    // temperature slope of each code: Hz/C, Hz/(C V), ... Hz/(C V^4)
    parameter real b00 = 0.0;
    parameter real b01 = 0.0;
    parameter real b02 = 0.0;
    parameter real b03 = 0.0;
    parameter real b04 = 0.0;
    parameter real b10 = 0.0;
    parameter real b11 = 0.0;
    parameter real b12 = 0.0;
    parameter real b13 = 0.0;
    parameter real b14 = 0.0;
    parameter real b20 = 0.0;
    parameter real b21 = 0.0;
    parameter real b22 = 0.0;
    parameter real b23 = 0.0;
    parameter real b24 = 0.0;
    parameter real b30 = 0.0;
    parameter real b31 = 0.0;
    parameter real b32 = 0.0;
    parameter real b33 = 0.0;
    parameter real b34 = 0.0;
    // differential output peak of each code, V
    parameter real amp0 = 0.4 from [0:inf);
    parameter real amp1 = 0.4 from [0:inf);
    parameter real amp2 = 0.4 from [0:inf);
    parameter real amp3 = 0.4 from [0:inf);
    parameter real vcm = 0.6;                       // output DC level above VSS, V
    parameter real isup = 4.5e-3 from [0:inf);      // supply current, A
    parameter real riref = 2.4e3 from (0:inf);      // IREF to VSS, ohm
    parameter real tref = 27.0;                     // C, where the a coefficients hold
    parameter real vlevel = 0.01 from (0:inf);      // width of a bit's switching, V
    parameter real cph = 1e-12 from (0:inf);        // phase capacitor: 1 pF a cycle per second
    parameter real gleak = 1e-15 from (0:inf);      // DC path of PH; its time constant cph/gleak is 1000 s

    real x, dt, w0, w1, f0, f1, f2, f3, freq, amp, run;

    analog begin
        x = V(VT, VSS);
        dt = $temperature - `P_CELSIUS0 - tref;
        w0 = 0.5 * (1.0 + tanh((V(B0, VSS) - 0.5 * V(VDD, VSS)) / vlevel));
        w1 = 0.5 * (1.0 + tanh((V(B1, VSS) - 0.5 * V(VDD, VSS)) / vlevel));

        f0 = a00 + x * (a01 + x * (a02 + x * (a03 + x * a04)))
             + dt * (b00 + x * (b01 + x * (b02 + x * (b03 + x * b04))));
        f1 = a10 + x * (a11 + x * (a12 + x * (a13 + x * a14)))
             + dt * (b10 + x * (b11 + x * (b12 + x * (b13 + x * b14))));
        f2 = a20 + x * (a21 + x * (a22 + x * (a23 + x * a24)))
             + dt * (b20 + x * (b21 + x * (b22 + x * (b23 + x * b24))));
        f3 = a30 + x * (a31 + x * (a32 + x * (a33 + x * a34)))
             + dt * (b30 + x * (b31 + x * (b32 + x * (b33 + x * b34))));
        freq = (1 - w1) * ((1 - w0) * f0 + w0 * f1) + w1 * ((1 - w0) * f2 + w0 * f3);
        amp = (1 - w1) * ((1 - w0) * amp0 + w0 * amp1) + w1 * ((1 - w0) * amp2 + w0 * amp3);

        // The phase starts at zero in the operating point and turns once time runs.
        run = ($abstime > 0) ? 1.0 : 0.0;
        I(PH) <+ cph * ddt(V(PH));
        I(PH) <+ -cph * freq * run;
        I(PH) <+ gleak * V(PH);

        V(OUTP, VSS) <+ vcm + 0.5 * amp * sin(`M_TWO_PI * V(PH));
        V(OUTN, VSS) <+ vcm - 0.5 * amp * sin(`M_TWO_PI * V(PH));
        I(VDD, VSS) <+ isup;
        I(IREF, VSS) <+ V(IREF, VSS) / riref;
    end
endmodule
