* Line-model check: a quarter wave (at 75 GHz) of ms50 between 50 ohm ports.
* Hand figures (models/microstrip.tcl): Z0 49.95 ohm, lambda/4 563.8 um, loss 0.789 dB/mm -> S21 -0.445 dB
* (0.922 dB/mm, -0.52 dB before the ground-R model correction of 2026-12-16, reports/lna.md), -90 deg.
* Metal TCR (models/stack.tcl): the hand loss at -40 / 125 C is the model re-evaluated there (tests/test_models.tcl).
* corners: typ fast slow
* temps: -40 27 125
.include @MODELS@
X1 p1 p2 0 ms50 l=563.8u
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
sp lin 3 74e9 76e9
let s21 = db(s_2_1[1])
let ph = 180/pi*cph(s_2_1)
let p = ph[1]
let s11 = db(s_1_1[1])
echo "RESULT s21_db $&s21"
echo "RESULT s21_deg $&p"
echo "RESULT s11_db $&s11"
.endc
.end
