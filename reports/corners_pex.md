| row | figure | unit | brief | ours | typ | fast | slow | worst | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il | Switch insertion loss | dB | <=2.5 | <=2.5 | 2.29 | 2.17 | 2.48 | 2.48 | 0.0194 | PASS |
| sw_iso | Switch isolation | dB | >=22 | >=22 | 24.8 | 26.4 | 23.2 | 23.2 | 1.22 | PASS |
| sw_rl | Switch return loss, all ports | dB | >=12 | >=12 | 19.2 | 16.9 | 18.1 | 16.9 | 4.93 | PASS |
| fe_gain | Front-end gain | dB | >=20 | >=20 | 22.3 | 23.9 | 18.2 | 18.2 | -1.84 | FAIL |
| fe_nf | Front-end noise figure | dB | <=8 | <=8 | 7.27 | 6.46 | 8.2 | 8.2 | -0.201 | FAIL |
| fe_op1db | Front-end output P1dB | dBm | >=2 | >=2 | - | - | - | - | - | FAIL |
| fe_k | Rollett K, min 1-150 GHz | - | - | >=1 | 3.06 | 2.67 | 6.17 | 2.67 | 1.67 | PASS |
| fe_b1 | Stability measure B1, min | - | - | >=0 | 9.26e-06 | 7.62e-06 | 1.11e-05 | 7.62e-06 | 7.62e-6 | PASS |
| pwr_total | Total DC power | mW | <=50 | <=50 | 46.7 | 39.4 | 43.1 | 46.7 | 3.3 | PASS |
| area | Area without pads | mm2 | <=0.5 | <=0.5 | 0.397 | - | - | 0.397 | 0.103 | PASS |
| vce_max | Max HBT VCE | V | <1.5 | <1.5 | 1.24 | 1.31 | 1.23 | 1.31 | 0.194 | PASS |
| gain_drift | Gain drift -40..125 C | dB | <=2 | <=2 | 2.44 | 0.905 | 2.47 | 2.47 | -0.472 | FAIL |
| sens_nl | Sensor nonlinearity, 2-pt trim | C | <=1 | <=1 | 0.436 | 0.473 | 0.386 | 0.473 | 0.527 | PASS |
| sens_i | Sensor current | uA | <=100 | <=100 | 22 | 24.5 | 19.9 | 24.5 | 75.5 | PASS |
| sens_slope | Sensor PTAT slope | mV/C | - | >=1.4 | 1.87 | 1.88 | 1.86 | 1.86 | 0.459 | PASS |
| sens_mc | Sensor error after trim, 30-run MC | C | <=1 | <=1 | 0.557 | - | - | 0.557 | 0.443 | PASS |
