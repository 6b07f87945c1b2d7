| row | figure | unit | brief | ours | typ | fast | slow | worst | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il | Switch insertion loss | dB | <=2.5 | <=2.5 | 4.2 | 3.73 | 4.69 | 4.69 | -2.19 | FAIL |
| sw_iso | Switch isolation | dB | >=22 | >=22 | 21.3 | 22.5 | 20 | 20 | -1.95 | FAIL |
| sw_rl | Switch return loss, all ports | dB | >=12 | >=12 | 5.13 | 5.8 | 4.62 | 4.62 | -7.38 | FAIL |
| fe_gain | Front-end gain | dB | >=20 | >=20 | - | - | - | - | - | FAIL |
| fe_nf | Front-end noise figure | dB | <=8 | <=8 | - | - | - | - | - | FAIL |
| fe_op1db | Front-end output P1dB | dBm | >=2 | >=2 | - | - | - | - | - | FAIL |
| fe_k | Rollett K, min 1-150 GHz | - | - | >=1 | - | - | - | - | - | FAIL |
| fe_b1 | Stability measure B1, min | - | - | >=0 | - | - | - | - | - | FAIL |
| pwr_total | Total DC power | mW | <=50 | <=50 | - | - | - | - | - | FAIL |
| area | Area without pads | mm2 | <=0.5 | <=0.5 | - | - | - | - | - | FAIL |
| vce_max | Max HBT VCE | V | <1.5 | <1.5 | - | - | - | - | - | FAIL |
| gain_drift | Gain drift -40..125 C | dB | <=2 | <=2 | - | - | - | - | - | FAIL |
| sens_nl | Sensor nonlinearity, 2-pt trim | C | <=1 | <=1 | 0.481 | 0.523 | 0.428 | 0.523 | 0.477 | PASS |
| sens_i | Sensor current | uA | <=100 | <=100 | 22 | 24.5 | 19.9 | 24.5 | 75.5 | PASS |
| sens_slope | Sensor PTAT slope | mV/C | - | >=1.4 | 1.88 | 1.89 | 1.87 | 1.87 | 0.467 | PASS |
| sens_mc | Sensor error after trim, 30-run MC | C | <=1 | <=1 | 0.594 | - | - | 0.594 | 0.406 | PASS |
