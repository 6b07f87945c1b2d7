| row | figure | unit | brief | ours | typ | fast | slow | worst | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il | Switch insertion loss | dB | <=2.5 | <=2.5 | 2.17 | 1.97 | 2.44 | 2.44 | 0.0567 | PASS |
| sw_iso | Switch isolation | dB | >=22 | >=22 | 24.3 | 25.8 | 22.8 | 22.8 | 0.773 | PASS |
| sw_rl | Switch return loss, all ports | dB | >=12 | >=12 | 16.1 | 20 | 13.5 | 13.5 | 1.46 | PASS |
| fe_gain | Front-end gain | dB | >=20 | >=20 | 24.6 | 24.2 | 20.2 | 20.2 | 0.164 | PASS |
| fe_nf | Front-end noise figure | dB | <=8 | <=8 | 6.45 | 5.68 | 7.39 | 7.39 | 0.613 | PASS |
| fe_op1db | Front-end output P1dB | dBm | >=2 | >=2 | 2.96 | -0.818 | 1.61 | -0.818 | -2.82 | FAIL |
| fe_k | Rollett K, min 1-150 GHz | - | - | >=1 | 2.63 | 1.97 | 6.77 | 1.97 | 0.968 | PASS |
| fe_b1 | Stability measure B1, min | - | - | >=0 | 0.000976 | 0.000975 | 0.000977 | 0.000975 | 0.000975 | PASS |
| pwr_total | Total DC power | mW | <=50 | <=50 | 49.2 | 38.9 | 46.3 | 49.2 | 0.759 | PASS |
| area | Area without pads | mm2 | <=0.5 | <=0.5 | 0.397 | - | - | 0.397 | 0.103 | PASS |
| vce_max | Max HBT VCE | V | <1.5 | <1.5 | 1.26 | 1.33 | 1.22 | 1.33 | 0.172 | PASS |
| gain_drift | Gain drift -40..125 C | dB | <=2 | <=2 | 1.91 | 1.03 | 1.84 | 1.91 | 0.0908 | PASS |
| sens_nl | Sensor nonlinearity, 2-pt trim | C | <=1 | <=1 | 0.476 | 0.517 | 0.423 | 0.517 | 0.483 | PASS |
| sens_i | Sensor current | uA | <=100 | <=100 | 22.1 | 24.7 | 20 | 24.7 | 75.3 | PASS |
| sens_slope | Sensor PTAT slope | mV/C | - | >=1.4 | 1.89 | 1.9 | 1.88 | 1.88 | 0.475 | PASS |
| sens_mc | Sensor error after trim, 30-run MC | C | <=1 | <=1 | 0.541 | - | - | 0.541 | 0.459 | PASS |
