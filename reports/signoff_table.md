| row | unit | brief | ours | typ sch / pex | fast sch / pex | slow sch / pex | worst pex | margin pex | sch | pex |
|---|---|---|---|---|---|---|---|---|---|---|
| sw_il Switch insertion loss | dB | <= 2.5 | <= 2.5 | 2.17 / 2.29 | 1.97 / 2.17 | 2.44 / 2.48 | 2.48 | 0.0194 | PASS | **PASS** |
| sw_iso Switch isolation | dB | >= 22 | >= 22 | 24.3 / 24.8 | 25.8 / 26.4 | 22.8 / 23.2 | 23.2 | 1.22 | PASS | **PASS** |
| sw_rl Switch return loss, all ports | dB | >= 12 | >= 12 | 16.1 / 19.2 | 20 / 16.9 | 13.5 / 18.1 | 16.9 | 4.93 | PASS | **PASS** |
| fe_gain Front-end gain | dB | >= 20 | >= 20 | 24.6 / 22.3 | 24.2 / 23.9 | 20.2 / 18.2 | 18.2 | -1.84 | PASS | **FAIL** |
| fe_nf Front-end noise figure | dB | <= 8 | <= 8 | 6.45 / 7.27 | 5.68 / 6.46 | 7.39 / 8.2 | 8.2 | -0.201 | PASS | **FAIL** |
| fe_op1db Front-end output P1dB | dBm | >= 2 | >= 2 | 2.96 / - | -0.818 / - | 1.61 / - | - | - | FAIL | **FAIL** |
| fe_k Rollett K, min 1-150 GHz | - | - | >= 1 | 2.63 / 3.06 | 1.97 / 2.67 | 6.77 / 6.17 | 2.67 | 1.67 | PASS | **PASS** |
| fe_b1 Stability measure B1, min | - | - | >= 0 | 0.000976 / 9.26e-06 | 0.000975 / 7.62e-06 | 0.000977 / 1.11e-05 | 7.62e-06 | 7.62e-6 | PASS | **PASS** |
| pwr_total Total DC power | mW | <= 50 | <= 50 | 49.2 / 46.7 | 38.9 / 39.4 | 46.3 / 43.1 | 46.7 | 3.3 | PASS | **PASS** |
| area Area without pads | mm2 | <= 0.5 | <= 0.5 | 0.397 / 0.397 | (layout) | (layout) | 0.397 | 0.103 | PASS | **PASS** |
| vce_max Max HBT VCE | V | < 1.5 | < 1.5 | 1.26 / 1.24 | 1.33 / 1.31 | 1.22 / 1.23 | 1.31 | 0.194 | PASS | **PASS** |
| gain_drift Gain drift -40..125 C | dB | <= 2 | <= 2 | 1.91 / 2.44 | 1.03 / 0.905 | 1.84 / 2.47 | 2.47 | -0.472 | PASS | **FAIL** |
| sens_nl Sensor nonlinearity, 2-pt trim | C | <= 1 | <= 1 | 0.476 / 0.436 | 0.517 / 0.473 | 0.423 / 0.386 | 0.473 | 0.527 | PASS | **PASS** |
| sens_i Sensor current | uA | <= 100 | <= 100 | 22.1 / 22 | 24.7 / 24.5 | 20 / 19.9 | 24.5 | 75.5 | PASS | **PASS** |
| sens_slope Sensor PTAT slope | mV/C | - | >= 1.4 | 1.89 / 1.87 | 1.9 / 1.88 | 1.88 / 1.86 | 1.86 | 0.459 | PASS | **PASS** |
| sens_mc Sensor error after trim, 30-run MC | C | <= 1 | <= 1 | 0.541 / 0.557 | - / - | - / - | 0.557 | 0.443 | PASS | **PASS** |
