// ip/va/cusprx_ctrl.va -- behavioural model of the CUSPRX enable/control pins (state decode, no RF).
// Compiled by OpenVAF in the flow (make va -> build/ip/cusprx_ctrl.osdi); never commit the .osdi.
//
// Pins (inputs): v1, v2 = switch controls of the front-end (cells/swt/swt.spice: 0 / 1 V levels),
//                vcc, vdd = LNA rails (vcc: cascode/bias rail, vdd: 1.2 V rail of stage 1, mirrors, sensor), vss.
// Pins (outputs, logic 0 / voh through rlog to vss, for a digital-side check or a top-level testbench):
//   pass1  = 1 when throw rf1 (TX) passes: its shunt bank is off, i.e. v1 low
//   pass2  = 1 when throw rf2 (RX, LNA input) passes: v2 low
//   lna_on = 1 when the LNA is biased: both rails present (there is no separate logic enable pin on the
//            front-end: the LNA is enabled by its supplies; its bias follows vcc and vdd, cells/bias/bias.spice)
// Truth table (v1 v2 -> pass1 pass2):  0 0 -> 1 1 (both throws open: a lossy splitter, not a use state)
//                                      1 0 -> 0 1 (receive)    0 1 -> 1 0 (transmit)    1 1 -> 0 0 (isolate)
// Input load: each control pin drives 6 shunt-HBT bases through 2.0 kohm each (swt.spice); when high it sinks
//   (V - vbe_on)/r_in, smoothed (softplus of width vs) for convergence. The flow sets vbe_on and r_in from the
//   switch's op bench (build/results/swt/op: vbe_max_v, i_dc_ma); defaults are the hand values (2.0 k / 6).
// Thresholds: half the nominal logic or rail level (digital convention; the transistor switch is fully on at
//   1 V and off at 0 V, the decode is not meant for intermediate levels).
`include "disciplines.vams"
`include "constants.vams"

module cusprx_ctrl(v1, v2, vcc, vdd, vss, pass1, pass2, lna_on);
    inout v1, v2, vcc, vdd, vss, pass1, pass2, lna_on;
    electrical v1, v2, vcc, vdd, vss, pass1, pass2, lna_on;

    parameter real vth_ctrl = 0.5  from (0:inf);    // V, half of the 1 V control level
    parameter real vcc_on   = 1.15 from (0:inf);    // V, half of the 2.3 V vcc rail (bias.spice, frontend benches)
    parameter real vdd_on   = 0.6  from (0:inf);    // V, half of the 1.2 V vdd rail
    parameter real vw       = 0.01 from (0:inf);    // V, width of the decode steps
    parameter real voh      = 1.0  from (0:inf);    // V, output logic high
    parameter real rlog     = 1e3  from (0:inf);    // ohm, output resistance of the logic outputs
    parameter real vbe_on   = 0.85 from (0:inf);    // V, base-emitter drop of the saturated shunt bank
    parameter real r_in     = 333.0 from (0:inf);   // ohm, 6 x 2.0 kohm base resistors in parallel
    parameter real vs       = 0.01 from (0:inf);    // V, softplus width of the input load

    real h1, h2, hcc, hdd;

    analog function real softplus;
        input x, w; real x, w;
        softplus = (x / w > 40.0) ? x : w * ln(1.0 + exp(x / w));
    endfunction

    analog begin
        h1  = 0.5 * (1.0 + tanh((V(v1, vss) - vth_ctrl) / vw));
        h2  = 0.5 * (1.0 + tanh((V(v2, vss) - vth_ctrl) / vw));
        hcc = 0.5 * (1.0 + tanh((V(vcc, vss) - vcc_on) / vw));
        hdd = 0.5 * (1.0 + tanh((V(vdd, vss) - vdd_on) / vw));
        // control-pin load: the saturated bank's base current
        I(v1, vss) <+ softplus(V(v1, vss) - vbe_on, vs) / r_in;
        I(v2, vss) <+ softplus(V(v2, vss) - vbe_on, vs) / r_in;
        // decoded state
        I(pass1, vss)  <+ (V(pass1, vss)  - voh * (1.0 - h1)) / rlog;
        I(pass2, vss)  <+ (V(pass2, vss)  - voh * (1.0 - h2)) / rlog;
        I(lna_on, vss) <+ (V(lna_on, vss) - voh * hcc * hdd) / rlog;
    end
endmodule
