| row | figure | unit | brief | ours | typ | fast | slow | worst | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il | Switch insertion loss | dB | <=2.5 | <=2.5 | 1.96 | 1.83 | 2.19 | 2.19 | 0.31 | PASS |
| sw_iso | Switch isolation | dB | >=22 | >=22 | 26.9 | 28.6 | 25.2 | 25.2 | 3.18 | PASS |
| sw_rl | Switch return loss, all ports | dB | >=12 | >=12 | 22.4 | 19.3 | 17.9 | 17.9 | 5.93 | PASS |
| fe_gain | Front-end gain | dB | >=20 | >=20 | 23.6 | 27.6 | 18.3 | 18.3 | -1.72 | FAIL |
| fe_nf | Front-end noise figure | dB | <=8 | <=8 | 5.97 | 5.09 | 7.09 | 7.09 | 0.911 | PASS |
| fe_op1db | Front-end output P1dB | dBm | >=2 | >=2 | 2.86 | 2.71 | 2.5 | 2.5 | 0.498 | PASS |
| fe_k | Rollett K, min 1-150 GHz | - | - | >=1 | 8.38 | 6.03 | 14 | 6.03 | 5.03 | PASS |
| fe_b1 | Stability measure B1, min | - | - | >=0 | 4.66e-06 | 3.8e-06 | 5.6e-06 | 3.8e-06 | 3.8e-6 | PASS |
| pwr_total | Total DC power | mW | <=50 | <=50 | 39.7 | 48.1 | 32.3 | 48.1 | 1.89 | PASS |
| area | Area without pads | mm2 | <=0.5 | <=0.5 | 1.32 | - | - | 1.32 | -0.824 | FAIL |
| vce_max | Max HBT VCE | V | <1.5 | <1.5 | 1.28 | 1.27 | 1.29 | 1.29 | 0.211 | PASS |
| gain_drift | Gain drift -40..125 C | dB | <=2 | <=2 | 1.74 | 1.48 | 1.73 | 1.74 | 0.258 | PASS |
| sens_nl | Sensor nonlinearity, 2-pt trim | C | <=1 | <=1 | 0.476 | 0.517 | 0.423 | 0.517 | 0.483 | PASS |
| sens_i | Sensor current | uA | <=100 | <=100 | 22.1 | 24.7 | 20 | 24.7 | 75.3 | PASS |
| sens_slope | Sensor PTAT slope | mV/C | - | >=1.4 | 1.89 | 1.9 | 1.88 | 1.88 | 0.475 | PASS |
| sens_mc | Sensor error after trim, 30-run MC | C | <=1 | <=1 | 0.541 | - | - | 0.541 | 0.459 | PASS |
