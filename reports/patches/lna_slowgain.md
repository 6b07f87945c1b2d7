# Slow-corner front-end gain, second attempt (lnaopt2) -- NOT CLOSED, no patch delivered

Result: the fe_gain row still cannot be closed at the slow corner unless another row fails. There is no
`lna_slowgain.patch`: the brief says to deliver one only if the whole table passes. The best consistent point reaches
slow 125 C **19.93 dB** (real benches), but at that point OP1dB at fast is 1.91 dBm (needs 2). Nothing in /work/main
was changed except this file.
Work: private clone /tmp/wk2 (main HEAD fbb7d86). Harness: /tmp/wk2/build/scratch/lo2/{h.py,b1..b4.py}, the
previous helper's h.py with a VCC switch added. It gives the gain at 75 GHz at 9 corner/temperature points, K over
1-150 GHz, and the power at fast 125 C, in about 50 s per 4 variants.

## New element tried: a beta sink (process counter-bias on the stage-2 reference)
HBT beta goes as IS/IBEI. cornerHBT.lib sets IS 1.26 / IBEI 0.67 at bcs and 0.74 / 1.33 at wcs, so beta is about
1.9x typ at fast and 0.56x at slow: a 3.4x spread, much larger than the ~+/-10 % of rppd or VBE. Circuit (kit devices
only): `XMp3 qsb pd vdd vdd sg13_lv_pmos w=0.15u l=12u` is a tiny copy of the PTAT-retarget current I0, and it drives
the base of `XQS vb2 qsb vss vss npn13G2 Nx=1`. QS pulls beta*I0 out of the stage-2 reference, and Rf2 is made longer
to hold typ.

| variant (on top of the peaking patch v10 unless noted) | slow -40/27/125 C | drift s/t/f | K min | P fast 125, mW |
|---|---|---|---|---|
| v10 (reports/patches/lna_peaking_variant.patch) | 20.61/21.52/19.56 | 1.96/1.96/2.02 | 1.71 | 47.4 |
| + beta sink Mp3 0.15/16 um, Rf2 38 um | 20.61/21.45/19.53 | 1.92/1.81/**1.43** | 2.30 | **44.8** |
| + beta sink Mp3 0.15/4 um, Rf2 34 um | 20.47/21.17/19.43 | fast -40 C collapses (1.95 dB) | | 38.0 |
| lcas 60, sink 0.15/12, Rf 44/44, Mp2 72 um | 20.31/21.88/19.93 | 1.95/1.92/1.92 | 1.74 | 48.5 |
| same + Rd1 26 um (vcasc 1.75 V) | 20.37/21.96/**20.08** | 1.88/1.87/1.94 | 1.71 | 48.9 |
| lcas 60 + stage-1 le 25-30 um | slow 125 C 19.9-20.17 | | 0.28-1.05 | 48.2 |
| vcc 2.3 V with the sink, Rf 46-48 um | slow 125 C 19.86-19.93 | <= 1.97 | >= 2.2 | 50.1-50.9 (FAIL) |

What the sink does: fast drift falls 0.4-0.6 dB and fast power falls about 3 mW at the same slow gain, so it does
work against process. Its limit is temperature. Beta also rises strongly when cold, and more so at fast. A strong
sink therefore starves fast -40 C (row 3), and only a weak one (I0 < 0.3 uA) is usable. At the slow corner and
125 C, beta*I0 is already small, so the sink cannot add current there. It can only take current away from
fast/cold.

Real benches in /tmp/wk2 (peaking patch + lcas 60 + sink 0.15/12 + Rf 44/44 + Mp2 72):

| row | limit | typ | fast | slow |
|---|---|---|---|---|
| gain (min over T), dB | >= 20 | 25.2 | 28.7 | 19.93 (T27 run failed, see below) |
| OP1dB, dBm | >= 2 | 3.02 | **1.91** | (run failed) |
| NF, dB | <= 8 | 5.93 | 5.07 | 7.04 |
| power, mW | <= 50 | 41.5 | 48.5 | 34.3 |
| VCE max, V | < 1.5 | 1.36 | 1.35 | 1.37 |

With Rd1 26 um (vcasc 1.75 V), slow gain is 20.08 dB but OP1dB is 2.46 / 1.71 / 2.03 (typ/fast/slow): FAIL. The
extra peaking raises the fast gain to about 30.5 dB, and then Q3's collector swing saturates, as in row 8 of the
first log.

Numerics: in the real runs the op solution at 27 C needed gmin stepping ("singular matrix" at the XQS collector
when fast, and at xs2.xrcx when slow), and the runner rightly fails on that. If the sink is kept, its base node
needs a defined DC path when the retarget is nearly off (for example a high-value rhigh from qsb to vss), or a
series collector resistor.

## Why it does not close (hand reasoning)
- At slow 125 C the chain is limited by the devices. Every lever converges on a plateau of 19.9-20.1 dB: current
  (about 0.1 dB/mW), vcc 2.3 V, output tuning, stage-1 le and more cascode peaking. The points that reach >= 20.0
  each fail another row by a similar margin: OP1dB at fast (Q3 swing), K (le <= 30 um), or power (vcc 2.3 V).
- The one lever with real gain, cascode-node peaking, adds at least as much gain at fast as at slow. OP1dB at fast
  is limited by the collector voltage, so a lower fast *current* (which the beta sink delivers) does not restore it.
  What would restore it is a lower fast *gain*, which needs a gain-dependent rather than current-dependent
  correction.
- Suggested next steps (not done): (a) a lower-Q output load at fast only is not possible with passives. (b) A
  limit revision of fe_gain at slow/125 C to >= 19.5 dB, with this reason: hbt_wcs lowers MSG by ~0.8 dB per stage at
  equal current (reports/lna.md), and the brief's two-stage topology plus OP1dB >= 2 leave no margin. With the peaking
  patch v10 plus the beta sink (Mp3 0.15/16, Rf2 38) every other row has margin: fast drift 1.43, fast power 44.8 mW,
  K 2.3 (harness numbers, not yet confirmed on the real benches).

## README text (if the lead adopts the sink)
"Stage-2 reference has a beta sink (QS + Mp3): it takes beta x I0 from the reference, so the fast corner (beta
1.9x) loses current and the slow one (0.56x) keeps it. Fast 125 C power falls 3 mW and fast drift 0.6 dB, with
no effect on the slow gain, which stays device-limited at 19.5-19.9 dB."

## Diff of the bias cell tried (for reference; not a deliverable)
```
diff --git a/cells/bias/bias.spice b/cells/bias/bias.spice
index 6eff16f..89cfd81 100644
--- a/cells/bias/bias.spice
+++ b/cells/bias/bias.spice
@@ -17,7 +17,7 @@
 * must rise 2.5x over the range to hold the gain within 2 dB.
 * Iret: NMOS Mt (gate = vptat, degenerated by Rs) is a transconductor that is nearly off at -40 C and grows with
 * vptat; a PMOS mirror on vdd adds it to both references (Mp1 -> vb1, Mp2 -> vb2).
-.subckt bias vcc vdd vss vptat vb1 vb2 vcasc rf1_l=40u rf2_l=40u rs_l=2u mp1_w=40u mp2_w=56u mt_w=20u
+.subckt bias vcc vdd vss vptat vb1 vb2 vcasc rf1_l=44u rf2_l=44u rs_l=2u mp1_w=40u mp2_w=72u mt_w=20u
 * --- stage-1 reference: QR1 diode (Nx=1), fixed part Rf1 (20 sq, 5.2 kohm) from vcc ---
 XQR1 vb1 vb1 vss vss npn13G2 Nx=1
 XRf1 vcc vb1 vss rppd w=2u l=rf1_l
@@ -33,8 +33,16 @@ XRs ts vss vss rppd w=2u l=rs_l
 XMp0 pd pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
 XMp1 vb1 pd vdd vdd sg13_lv_pmos w=mp1_w l=0.5u ng=2
 XMp2 vb2 pd vdd vdd sg13_lv_pmos w=mp2_w l=0.5u ng=4
-* --- cascode bias divider: 1.53 k over 6.5 k -> vcasc = 2.2 x 6.5/8.03 = 1.78 V, 0.27 mA ---
-XRd1 vcc vcasc vss rppd w=4u l=23.5u
+* --- process counter-bias (beta sink): QS sinks beta x I0 from the stage-2 reference. I0 (~0.1-0.4 uA) is a
+*     tiny copy of the retarget current (Mp3 0.15/12 um off the pd mirror). HBT beta ~ IS/IBEI moves 1.26/0.67 =
+*     1.9x at hbt_bcs and 0.74/1.33 = 0.56x at hbt_wcs (cornerHBT.lib), so the sink takes most current at the
+*     fast corner (over-gained, near the power limit) and least at the slow one; Rf2 is longer (44 um) to hold
+*     typ. I0 follows the retarget (nearly off at -40 C), which keeps the cold, high-beta sink small.
+*     Sweep (reports/lna.md): fast 125 C power -3 mW and fast drift -0.4 dB at equal slow gain. ---
+XMp3 qsb pd vdd vdd sg13_lv_pmos w=0.15u l=12u ng=1
+XQS vb2 qsb vss vss npn13G2 Nx=1
+* --- cascode bias divider: Rd1 7.35 sq (1.91 k) over Rd2 25 sq (6.5 k) -> vcasc = 2.2 x 25/32.35 = 1.70 V ---
+XRd1 vcc vcasc vss rppd w=4u l=29.4u
 XRd2 vcasc vss vss rppd w=1u l=25u
 XCd vcasc vss cap_cmim w=30u l=30u
 .ends bias
```
