# OpenSTA and the planted faults

Made by `python -m acxpi.reports.sta` on 2026-12-21 at commit bafe652, OpenSTA 3.1.0, ngspice-45. The Liberty and the tables are the build of `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's own segments and values), both inputs at 100 ps.

## Timed path

OpenSTA's arrival at the victim receiver's output against ngspice of the same path in the pair deck. The crosstalk SDF's min, typ and max are the written delay_same, delay_quiet and delay_opposite tables at the path's slews, each split at the driver output's 50 % crossing, with the receiver's delay from its Liberty at the far end's slew. OpenSTA 3.1.0 reads no typ value, so typ is timed from a copy of the SDF with typ in all three places. The SPEF row is OpenSTA's own delay calculation. The limit is 10 %. A row on signoff/pending is not judged. Its triple is left out of the SDF, and its OpenSTA value is the sum of the triple.

| kit | net | input edge | OpenSTA from | OpenSTA (ps) | ngspice | ngspice (ps) | error | judged |
|---|---|---|---|---:|---|---:|---:|---|
| hdll | local | rise | crosstalk SDF, min | 57.4 | aggressor at the best offset | 58.3 | -1.6 % | yes |
| hdll | local | rise | crosstalk SDF, typ | 65.0 | aggressor quiet | 64.8 | +0.3 % | yes |
| hdll | local | rise | crosstalk SDF, max | 70.5 | aggressor at the worst offset | 69.9 | +0.9 % | yes |
| hdll | local | rise | SPEF | 69.1 | coupling grounded | 65.2 | +6.0 % | yes |
| hdll | local | fall | crosstalk SDF, min | 80.5 | aggressor at the best offset | 81.7 | -1.6 % | yes |
| hdll | local | fall | crosstalk SDF, typ | 90.1 | aggressor quiet | 90.8 | -0.8 % | yes |
| hdll | local | fall | crosstalk SDF, max | 99.4 | aggressor at the worst offset | 99.8 | -0.4 % | yes |
| hdll | local | fall | SPEF | 90.8 | coupling grounded | 91.0 | -0.2 % | yes |
| hdll | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hdll | global | rise | crosstalk SDF, typ | 164.4 | aggressor quiet | 163.2 | +0.7 % | yes |
| hdll | global | rise | crosstalk SDF, max | 244.6 | aggressor at the worst offset | 239.2 | +2.3 % | yes |
| hdll | global | rise | SPEF | 236.8 | coupling grounded | 237.0 | -0.1 % | yes |
| hdll | global | fall | crosstalk SDF, min | 97.8 | aggressor at the best offset | 102.2 | -4.3 % | yes |
| hdll | global | fall | crosstalk SDF, typ | 294.3 | aggressor quiet | 300.7 | -2.1 % | yes |
| hdll | global | fall | crosstalk SDF, max | 1003.1 | aggressor at the worst offset | 264.9 | +278.7 % | listed |
| hdll | global | fall | SPEF | 340.2 | coupling grounded | 343.3 | -0.9 % | yes |
| hd | local | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | local | rise | crosstalk SDF, typ | 59.1 | aggressor quiet | 59.0 | +0.2 % | yes |
| hd | local | rise | crosstalk SDF, max | 64.6 | aggressor at the worst offset | 64.1 | +0.8 % | yes |
| hd | local | rise | SPEF | 62.7 | coupling grounded | 59.4 | +5.7 % | yes |
| hd | local | fall | crosstalk SDF, min | 76.5 | aggressor at the best offset | 77.9 | -1.7 % | yes |
| hd | local | fall | crosstalk SDF, typ | 86.7 | aggressor quiet | 87.5 | -0.9 % | yes |
| hd | local | fall | crosstalk SDF, max | 96.9 | aggressor at the worst offset | 97.1 | -0.2 % | yes |
| hd | local | fall | SPEF | 87.5 | coupling grounded | 87.6 | -0.2 % | yes |
| hd | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | global | rise | crosstalk SDF, typ | 154.3 | aggressor quiet | 153.2 | +0.7 % | yes |
| hd | global | rise | crosstalk SDF, max | 219.8 | aggressor at the worst offset | 216.6 | +1.5 % | yes |
| hd | global | rise | SPEF | 225.9 | coupling grounded | 225.9 | -0.0 % | yes |
| hd | global | fall | crosstalk SDF, min | 95.7 | aggressor at the best offset | 101.3 | -5.5 % | yes |
| hd | global | fall | crosstalk SDF, typ | 294.2 | aggressor quiet | 302.4 | -2.7 % | yes |
| hd | global | fall | crosstalk SDF, max | 1001.3 | aggressor at the worst offset | 261.8 | +282.4 % | listed |
| hd | global | fall | SPEF | 338.3 | coupling grounded | 343.4 | -1.5 % | yes |

The gate finds 0 faults. 5 checks stand on signoff/pending, each row with its reason: `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/fall/max` (+278.7 %), `acxpi:sta:timed-path/sky130_fd_sc_hd/local/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/fall/max` (+282.4 %).

## Quiet against grounded

ngspice with the aggressor held quiet and with every coupling capacitor grounded. The difference is the part of the quiet delay that STA without crosstalk analysis cannot see, because it grounds the coupling. The quiet table, and with it the SDF's typ, holds the aggressor at the victim's start level. The last column holds it at the victim's end level instead. A quiet line held high follows the victim further than one held low, because its driver holds it through the weaker pull-up (the table record's `driver.hold_ohm`), so the quiet delay depends on the neighbour's level. This run is not judged, and the typ value does not cover it.

| kit | net | input edge | quiet (ps) | grounded (ps) | grounded - quiet (ps) | share of quiet | quiet, held at the end level (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| hdll | local | rise | 64.8 | 65.2 | +0.4 | +0.6 % | 65.0 |
| hdll | local | fall | 90.8 | 91.0 | +0.1 | +0.2 % | 90.6 |
| hdll | global | rise | 163.2 | 237.0 | +73.8 | +45.2 % | 197.6 |
| hdll | global | fall | 300.7 | 343.3 | +42.6 | +14.2 % | 264.9 |
| hd | local | rise | 59.0 | 59.4 | +0.4 | +0.7 % | 59.2 |
| hd | local | fall | 87.5 | 87.6 | +0.1 | +0.2 % | 87.3 |
| hd | global | rise | 153.2 | 225.9 | +72.7 | +47.5 % | 188.1 |
| hd | global | fall | 302.4 | 343.4 | +41.0 | +13.6 % | 261.8 |

## The split

Each triple's parts in ps. The table value runs from the victim input's 50 % to the far end's 50 %, and the driver part to the driver output's 50 % in the model's own waveform. ngspice gives the driver output's and the far end's crossing in the same runs (first crossing for min, last for typ and max).

| kit | net | input edge | sense | offset | table | ngspice far end | driver | ngspice driver | wire | far-end slew | receiver |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| hdll | local | rise | min | -30.7 | 35.4 | 35.9 | 34.7 | 35.1 | 0.7 | 33.4 | 22.0 |
| hdll | local | rise | typ | 0.0 | 44.1 | 43.8 | 43.3 | 42.9 | 0.8 | 30.3 | 21.0 |
| hdll | local | rise | max | -56.4 | 50.3 | 49.3 | 49.5 | 48.4 | 0.8 | 28.0 | 20.2 |
| hdll | local | fall | min | -40.9 | 66.9 | 66.3 | 66.0 | 65.3 | 0.9 | 47.8 | 13.6 |
| hdll | local | fall | typ | 0.0 | 76.8 | 75.9 | 75.9 | 74.8 | 0.9 | 44.4 | 13.3 |
| hdll | local | fall | max | 9.4 | 86.4 | 85.0 | 85.4 | 84.0 | 0.9 | 41.9 | 13.1 |
| hdll | global | rise | typ | 0.0 | 121.5 | 121.5 | 93.8 | 93.1 | 27.7 | 131.9 | 42.9 |
| hdll | global | rise | max | -170.3 | 195.8 | 192.9 | 160.2 | 156.9 | 35.7 | 169.7 | 48.8 |
| hdll | global | fall | min | -163.2 | 81.0 | 83.7 | 69.6 | 70.7 | 11.4 | 155.8 | 16.8 |
| hdll | global | fall | typ | 0.0 | 282.4 | 286.5 | 232.2 | 232.0 | 50.2 | 403.7 | 11.9 |
| hdll | global | fall | max | 813.4 | 1028.8 | 249.8 | 199.5 | 200.2 | 829.3 | 1194.6 | -25.6 |
| hd | local | rise | typ | 0.0 | 38.6 | 38.6 | 37.9 | 37.8 | 0.7 | 29.6 | 20.5 |
| hd | local | rise | max | -59.9 | 44.8 | 44.2 | 44.1 | 43.3 | 0.8 | 27.3 | 19.8 |
| hd | local | fall | min | -38.9 | 65.1 | 64.9 | 64.3 | 63.9 | 0.8 | 47.6 | 11.4 |
| hd | local | fall | typ | 0.0 | 75.4 | 74.8 | 74.6 | 73.7 | 0.8 | 45.0 | 11.3 |
| hd | local | fall | max | 16.9 | 85.6 | 84.5 | 84.8 | 83.5 | 0.9 | 44.0 | 11.2 |
| hd | global | rise | typ | 0.0 | 113.1 | 112.9 | 87.2 | 86.8 | 25.8 | 119.1 | 41.2 |
| hd | global | rise | max | -178.3 | 173.9 | 172.3 | 141.0 | 139.2 | 32.9 | 145.4 | 45.8 |
| hd | global | fall | min | -160.3 | 85.0 | 87.9 | 73.6 | 75.1 | 11.4 | 152.3 | 10.7 |
| hd | global | fall | typ | 0.0 | 298.4 | 305.6 | 248.3 | 249.6 | 50.0 | 423.1 | -4.2 |
| hd | global | fall | max | 829.2 | 1071.0 | 1069.6 | 211.0 | 211.4 | 860.0 | 1222.7 | -69.6 |

## Planted faults

Each fault's named points, computed by the clean code and by the patched copy from the same driver records, against ngspice of the committed full-study report. The multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper columns give the closed form's matched-pole value (`matched`) clean and faulted at the same point; they are there to show that the fault moves both forms, and never pass or fail an item.

| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean | paper faulted |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 63.98 | 189.08 | 0.65 | 37.20 | 91.47 | 219.81 |
| alpha-sign | hdll global rise/delay_opposite g0_0 | 891.66 | 904.19 | 244.71 | 0.28 | 14.51 | 789.39 | 257.39 |
| alpha-sign | hdll global fall/delay_same g0_0 | 14.53 | 13.30 | 94.36 | 0.62 | 39.91 | 37.01 | 107.48 |
| alpha-sign | hdll global fall/delay_opposite g0_0 | 144.54 | 143.60 | 84.28 | 0.13 | 8.34 | 206.74 | 92.37 |
| coupling-lumped | hdll global low/noise_peak g6_6 | 0.1285 | 0.1322 | 0.0000 | 0.12 | 4.28 | 0.1340 | 0.0000 |
| coupling-lumped | hdll global high/noise_peak g6_6 | 0.3305 | 0.3352 | 0.0000 | 0.16 | 11.02 | 0.3106 | -0.0000 |
| ramp-not-subtracted | hdll local rise/delay_quiet g10_9 | 165.70 | 165.12 | 498.45 | 0.07 | 40.16 | 165.73 | 499.06 |
| ramp-not-subtracted | hdll local fall/delay_quiet g10_9 | 71.18 | 71.31 | 404.65 | 0.04 | 93.69 | 72.11 | 405.44 |
| ramp-not-subtracted | hdll global rise/delay_quiet g10_9 | 430.05 | 426.64 | 759.97 | 0.16 | 15.34 | 442.03 | 775.36 |
| ramp-not-subtracted | hdll global fall/delay_quiet g10_9 | 234.73 | 236.57 | 569.90 | 0.16 | 28.56 | 244.02 | 577.35 |
| alpha-sign | hd global rise/delay_same g0_0 | 69.61 | 66.96 | 202.77 | 0.76 | 38.26 | 93.90 | 234.70 |
| alpha-sign | hd global rise/delay_opposite g0_0 | 945.71 | 941.68 | 261.25 | 0.09 | 14.47 | 854.61 | 272.75 |
| alpha-sign | hd global fall/delay_same g0_0 | 10.50 | 9.23 | 86.22 | 0.63 | 37.86 | 32.83 | 84.30 |
| alpha-sign | hd global fall/delay_opposite g0_0 | 126.43 | 124.70 | 76.94 | 0.27 | 7.83 | 185.00 | 85.29 |
| coupling-lumped | hd global low/noise_peak g6_6 | 0.1196 | 0.1230 | 0.0000 | 0.11 | 3.99 | 0.1274 | 0.0000 |
| coupling-lumped | hd global high/noise_peak g6_6 | 0.3458 | 0.3498 | 0.0000 | 0.13 | 11.53 | 0.3093 | -0.0000 |
| ramp-not-subtracted | hd local rise/delay_quiet g10_9 | 164.58 | 163.42 | 496.75 | 0.14 | 40.37 | 163.94 | 497.28 |
| ramp-not-subtracted | hd local fall/delay_quiet g10_9 | 54.29 | 53.99 | 387.33 | 0.11 | 122.69 | 54.78 | 388.12 |
| ramp-not-subtracted | hd global rise/delay_quiet g10_9 | 445.04 | 438.77 | 772.10 | 0.28 | 14.70 | 453.07 | 786.41 |
| ramp-not-subtracted | hd global fall/delay_quiet g10_9 | 216.30 | 217.30 | 550.64 | 0.09 | 30.91 | 222.95 | 556.28 |

Values are in ps for delay and in VDD for noise. `alpha-sign` fails 8 of its 8 named points. `coupling-lumped` fails 4 of its 4 named points. `ramp-not-subtracted` fails 8 of its 8 named points.
