| row | figure | unit | brief | ours | typ | fast | slow | worst | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il | Switch insertion loss | dB | <=2.5 | <=2.5 | 1.88 | 1.78 | 2.06 | 2.06 | 0.44 | PASS |
| sw_iso | Switch isolation | dB | >=22 | >=22 | 25.4 | 27.1 | 23.8 | 23.8 | 1.78 | PASS |
| sw_rl | Switch return loss, all ports | dB | >=12 | >=12 | 22.3 | 18.1 | 22.2 | 18.1 | 6.08 | PASS |
| fe_gain | Front-end gain | dB | >=20 | >=20 | 25.5 | 29.3 | 20.4 | 20.4 | 0.363 | PASS |
| fe_nf | Front-end noise figure | dB | <=8 | <=8 | 5.83 | 4.98 | 6.91 | 6.91 | 1.09 | PASS |
| fe_op1db | Front-end output P1dB | dBm | >=2 | >=2 | 3.83 | 3.65 | 2.54 | 2.54 | 0.538 | PASS |
| fe_k | Rollett K, min 1-150 GHz | - | - | >=1 | 3.47 | 1.29 | 7.98 | 1.29 | 0.294 | PASS |
| fe_b1 | Stability measure B1, min | - | - | >=0 | 4.95e-06 | 4.04e-06 | 5.95e-06 | 4.04e-06 | 4.04e-6 | PASS |
| pwr_total | Total DC power | mW | <=50 | <=50 | 41.3 | 48.3 | 34.2 | 48.3 | 1.72 | PASS |
| area | Area without pads | mm2 | <=0.5 | <=0.5 | 0.632 | - | - | 0.632 | -0.132 | FAIL |
| vce_max | Max HBT VCE | V | <1.5 | <1.5 | 1.35 | 1.34 | 1.36 | 1.36 | 0.142 | PASS |
| gain_drift | Gain drift -40..125 C | dB | <=2 | <=2 | 1.9 | 1.8 | 1.83 | 1.9 | 0.101 | PASS |
| sens_nl | Sensor nonlinearity, 2-pt trim | C | <=1 | <=1 | 0.476 | 0.517 | 0.423 | 0.517 | 0.483 | PASS |
| sens_i | Sensor current | uA | <=100 | <=100 | 22.1 | 24.7 | 20 | 24.7 | 75.3 | PASS |
| sens_slope | Sensor PTAT slope | mV/C | - | >=1.4 | 1.89 | 1.9 | 1.88 | 1.88 | 0.475 | PASS |
| sens_mc | Sensor error after trim, 30-run MC | C | <=1 | <=1 | 0.541 | - | - | 0.541 | 0.459 | PASS |
