## Design notes (hand analysis)

- **Topology.** Q1 (1 unit, diode) and Q2 (8 units, R1 in the emitter) share their base; a PMOS mirror forces
  equal collector currents, so I = nf·(k/q)·T·ln 8 / R1 (PTAT, 5.3 uA at 27 C with R1 = 40 sq rppd). M3 copies I
  into R2 = 10·R1 (same rppd width, TC cancels in the ratio): vptat = 10·nf·(k/q)·ln 8·T.
  Hand slope 10 × 1.018 × 86.17 uV/K × ln 8 = 1.825 mV/C; simulated 1.88-1.90 mV/C (+3.5 %: M3 sees a larger
  VDS than M1, and the ideality drift below). 548 mV hand at 27 C vs 547 mV simulated.
- **Supply 1.2 V.** The LV MOS rail; every HBT VCE < 0.8 V (row vce_max holds trivially). Q2 collector sits at
  vdd - VSG = 0.70 V, so Q2 is never saturated (VBC <= +0.09 V at -40 C).
- **Curvature is in the device model.** npn13G2 has tnf = 1.5e-4 /K (forward ideality drifts with temperature),
  so dVBE = nf(T)·VT·ln N is a parabola in T: hand bow a·(dT/2)^2 = 1.5e-4 × 82.5^2 = 1.0 C against the
  end-point chord, measured 0.79-0.95 C. A two-point trim at the Chebyshev points of -40..125 C
  (42.5 ± 82.5/√2 = -15 C and 100 C) crosses the parabola where the minimax line does and halves the
  residual: 0.42-0.52 C. Cancelling the bow with a VBE term would cost > 80 % of the slope (VBE curvature
  relative to its slope is smaller than tnf's), so it is not done.
- **Start-up.** Besides the zero state the loop has a near-zero state (HBT beta collapses at nA), where a
  start-up keyed on vb = VBE released too early (typ -40 C stuck at vb = 0.5 V, 0.4 uA). The start-up now
  senses current: MS4 (copy of I) against MS5 (~0.5 uA sink); the kick MS3 injects into vb until I flows.
  The kick is long-L: its leakage at 125 C fast bent the curve (1.02 C with a 0.5/1 um NMOS kick).
- **Monte Carlo.** The kit draws 10 % area sigma per npn13G2 instance (independent of Nx) plus rppd and MOS
  mismatch. An Is ratio or a constant mirror ratio error is a constant inside ln(): still exactly PTAT, so the
  two-point trim removes it; the trimmed error stays at the model's curvature (max 0.54 C over 30 runs).
  The untrimmed offset (sigma 14 C) and slope (sigma 4.6 %) are dominated by the small R1/R2 (w = 0.5 um)
  and the single-unit Q1: a one-point trim alone would not do.
- **Process reading.** vptat itself is process-blind by construction (547 ± 2 mV over corners at 27 C). The
  process is read in the PTAT current, I = dVBE/R1, which tracks the rppd sheet resistance (15.6 / 17.2 /
  19.3 uA total slow/typ/fast), and in Q1's VBE (HBT Is corner: 715 / 710 / 707 mV). The bias cell can mirror
  the PTAT voltage onto an rppd resistor of the same kind to make an LNA current that is PTAT and
  rppd-compensated, which is how gm (∝ Ic/VT) is kept flat over temperature.
- **Output impedance.** vptat comes straight off R2 (about 104 kohm, with a 0.6 pF MIM filter): load it with a
  MOS gate or a buffer (> 10 Mohm for < 1 % gain error). Supply sensitivity about 40 mV/V at vptat
  (2 C per 100 mV of vdd, PMOS lambda): the sensor needs a regulated 1.2 V rail.

- **Mirror length (sweep, /tmp scratch, all of M1-M3 the same W/L = 5).** The PMOS lambda is both the supply
  sensitivity and a small concave term (M3's VDS = vdd - vptat falls 1.9 mV/C) that offsets part of the
  model's convex bow, so L trades nl against supply rejection:

  | M1-M3 W/L (um) | nl typ / fast / slow (C) | d vptat / d vdd (mV/V) |
  |---|---|---|
  | 5 / 1   | 0.43 / 0.47 / 0.37 | 61 |
  | 10 / 2 (chosen) | 0.48 / 0.52 / 0.42 | 40 |
  | 20 / 4  | 0.51 / 0.54 / 0.47 | 26 |
  | 40 / 8  | 0.52 / 0.55 / 0.49 | 17 |

  10/2 keeps nl near the goal with moderate area; a regulated rail makes 40 mV/V harmless (trim and use at
  the same vdd). Mixing lengths (short M1/M2, long M3) gave lower nl on paper but relies on lambda of
  unlike devices tracking over corners: not taken.
- **Supply range.** vptat holds from vdd = 1.0 to 1.32 V at slow -40 C and fast 125 C (dc sweep, 4 mV per
  ±10 % of vdd).

## Limit note for the lead

sens_slope (>= 0.15 mV/C) was written for a bare 1:8 pair. The output here is amplified by G = R2/R1 = 10:
hand 1.825 mV/C. Suggested limit >= 1.4 mV/C = hand × (1 - 3 × 4.6 % MC slope sigma - 5 % corner and hand
tolerance), rounded down. The planted 1:1 ratio gives -0.28 mV/C and fails either limit.
