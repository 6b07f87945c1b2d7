// ip/va/cusprx_sensor.va -- behavioural model of the CUSPRX delta-VBE PTAT sensor (cells/sensor/sensor.spice).
// Compiled by OpenVAF in the flow (make va -> build/ip/cusprx_sensor.osdi); never commit the .osdi.
//
// Pins: vdd (1.2 V rail), vss, vptat (PTAT output, source impedance rout, filter cap cout).
//
// Transfer (T in C, from the device temperature $temperature):
//   v(T) = v27 + slope*(T - 27) + curv*(T - 27)*(T - (2*tmid - 27))
//   The quadratic term vanishes at 27 C and its derivative vanishes at tmid, so slope is the chord slope of any
//   two points symmetric about tmid: with tmid = 42.5 C it is exactly the two-point-trim slope of the bench
//   sensor/temp (trim points -15 C and 100 C, the Chebyshev points of -40..125 C).
//   curv is the bow left by the ideality drift of npn13G2 (sensor.spice header: tnf).
// Process: v27, slope, curv, idd27 are per-corner model-card values that flow/ip/va.tcl derives from the
//   transistor-level results (build/results/sensor/temp/sch_<corner>_T27.res); the defaults below are the hand
//   analysis of sensor.spice (G*nf*k/q*ln8*T: 548 mV at 27 C, 1.825 mV/C, no bow).
// Trim: trim_off (V, added) and trim_gain (scales the temperature terms) model the integrator's two-point trim
//   (or a deliberately mis-trimmed part); both neutral by default.
// Supply: the output follows the rail only above vdd_min (the transistor sensor is characterised at 1.2 V;
//   below vdd_min it is modelled as off, a smooth step of width vdd_w). Supply current is PTAT from idd27.
`include "disciplines.vams"
`include "constants.vams"

module cusprx_sensor(vdd, vss, vptat);
    inout vdd, vss, vptat;
    electrical vdd, vss, vptat, vint;

    // transfer (hand-analysis defaults; the flow overrides them per corner from measured results)
    parameter real v27   = 0.548     from (0:inf);      // V at 27 C
    parameter real slope = 1.825e-3  from (0:inf);      // V/C, two-point chord slope about tmid
    parameter real curv  = 0.0;                         // V/C^2, bow of the transfer
    parameter real tmid  = 42.5;                        // C, centre of the trim points (-15 C, 100 C)
    // trim
    parameter real trim_off  = 0.0;                     // V
    parameter real trim_gain = 1.0 from (0:inf);        // -
    // output stage: R2 of the sensor (rppd 0.5 x 200 um, 400 sq x 260 ohm/sq) and its 20 x 20 um MIM filter
    parameter real rout  = 104e3 from (0:inf);          // ohm
    parameter real cout  = 0.6e-12 from [0:inf);        // F
    // supply
    parameter real idd27   = 17e-6 from [0:inf);        // A at 27 C (bench sensor/temp i27_ua)
    parameter real vdd_min = 0.9 from (0:inf);          // V, below it the sensor is modelled as off
    parameter real vdd_w   = 0.02 from (0:inf);         // V, width of that step

    real tc, vt, on;

    analog begin
        tc = $temperature - `P_CELSIUS0;
        vt = v27 + trim_off
             + trim_gain * (slope * (tc - 27.0) + curv * (tc - 27.0) * (tc - (2.0 * tmid - 27.0)));
        on = 0.5 * (1.0 + tanh((V(vdd, vss) - vdd_min) / vdd_w));
        // Thevenin output: internal source vint, rout to the pin, cout at the pin
        V(vint, vss) <+ on * vt;
        I(vint, vptat) <+ V(vint, vptat) / rout;
        I(vptat, vss) <+ cout * ddt(V(vptat, vss));
        // PTAT supply current (the core current is dVBE/R1, proportional to T in kelvin)
        I(vdd, vss) <+ on * idd27 * $temperature / (27.0 + `P_CELSIUS0);
    end
endmodule
