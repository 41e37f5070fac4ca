# OpenSTA and the planted faults

Made by `python -m acxpi.reports.sta` on 2026-12-22 at commit 6ac35e1 with uncommitted changes, OpenSTA 3.1.0, ngspice-45. The Liberty and the tables are the build of `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's own segments and values), both inputs at 100 ps.

## Timed path

OpenSTA's arrival at the victim receiver's output against ngspice of the same path in the pair deck. The crosstalk SDF's min, typ and max are the written delay_same, delay_quiet and delay_opposite tables at the path's slews, each split at the driver output's 50 % crossing, with the receiver's delay from its Liberty at the far end's slew. OpenSTA 3.1.0 reads no typ value, so typ is timed from a copy of the SDF with typ in all three places. The SPEF row is OpenSTA's own delay calculation. The limit is 10 %. A row on signoff/pending is not judged. Its triple is left out of the SDF, and its OpenSTA value is the sum of the triple.

| kit | net | input edge | OpenSTA from | OpenSTA (ps) | ngspice | ngspice (ps) | error | judged |
|---|---|---|---|---:|---|---:|---:|---|
| hdll | local | rise | crosstalk SDF, min | 57.5 | aggressor at the best offset | 58.3 | -1.5 % | yes |
| hdll | local | rise | crosstalk SDF, typ | 65.1 | aggressor quiet | 64.8 | +0.4 % | yes |
| hdll | local | rise | crosstalk SDF, max | 70.6 | aggressor at the worst offset | 69.9 | +1.0 % | yes |
| hdll | local | rise | SPEF | 69.6 | coupling grounded | 65.2 | +6.8 % | yes |
| hdll | local | fall | crosstalk SDF, min | 80.7 | aggressor at the best offset | 81.8 | -1.3 % | yes |
| hdll | local | fall | crosstalk SDF, typ | 90.3 | aggressor quiet | 90.8 | -0.6 % | yes |
| hdll | local | fall | crosstalk SDF, max | - | aggressor at the worst offset | - | - | listed |
| hdll | local | fall | SPEF | 91.4 | coupling grounded | 91.0 | +0.5 % | yes |
| hdll | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hdll | global | rise | crosstalk SDF, typ | 164.3 | aggressor quiet | 163.2 | +0.6 % | yes |
| hdll | global | rise | crosstalk SDF, max | 245.1 | aggressor at the worst offset | 239.2 | +2.5 % | yes |
| hdll | global | rise | SPEF | 236.5 | coupling grounded | 237.0 | -0.2 % | yes |
| hdll | global | fall | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hdll | global | fall | crosstalk SDF, typ | 293.3 | aggressor quiet | 300.7 | -2.5 % | yes |
| hdll | global | fall | crosstalk SDF, max | - | aggressor at the worst offset | - | - | listed |
| hdll | global | fall | SPEF | 339.4 | coupling grounded | 343.3 | -1.1 % | yes |
| hd | local | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | local | rise | crosstalk SDF, typ | 59.1 | aggressor quiet | 59.0 | +0.2 % | yes |
| hd | local | rise | crosstalk SDF, max | 64.7 | aggressor at the worst offset | 64.1 | +1.0 % | yes |
| hd | local | rise | SPEF | 63.1 | coupling grounded | 59.4 | +6.3 % | yes |
| hd | local | fall | crosstalk SDF, min | 76.8 | aggressor at the best offset | 77.9 | -1.4 % | yes |
| hd | local | fall | crosstalk SDF, typ | 86.9 | aggressor quiet | 87.5 | -0.6 % | yes |
| hd | local | fall | crosstalk SDF, max | 97.0 | aggressor at the worst offset | 97.1 | -0.0 % | yes |
| hd | local | fall | SPEF | 88.0 | coupling grounded | 87.6 | +0.4 % | yes |
| hd | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | global | rise | crosstalk SDF, typ | 154.1 | aggressor quiet | 153.2 | +0.6 % | yes |
| hd | global | rise | crosstalk SDF, max | 219.6 | aggressor at the worst offset | 216.6 | +1.4 % | yes |
| hd | global | rise | SPEF | 225.3 | coupling grounded | 225.9 | -0.3 % | yes |
| hd | global | fall | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | global | fall | crosstalk SDF, typ | 293.9 | aggressor quiet | 302.4 | -2.8 % | yes |
| hd | global | fall | crosstalk SDF, max | 1004.1 | aggressor at the worst offset | 261.8 | +283.5 % | listed |
| hd | global | fall | SPEF | 338.2 | coupling grounded | 343.4 | -1.5 % | yes |

The gate finds 0 faults. 8 checks stand on signoff/pending, each row with its reason: `acxpi:sta:timed-path/sky130_fd_sc_hdll/local/fall/max`, `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/fall/min`, `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/fall/max`, `acxpi:sta:timed-path/sky130_fd_sc_hd/local/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/fall/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/fall/max` (+283.5 %).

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
| hdll | local | rise | min | -30.9 | 35.3 | 35.9 | 34.6 | 35.1 | 0.7 | 33.6 | 22.1 |
| hdll | local | rise | typ | 0.0 | 44.0 | 43.8 | 43.2 | 42.9 | 0.8 | 30.3 | 21.1 |
| hdll | local | rise | max | -56.5 | 50.3 | 49.3 | 49.5 | 48.4 | 0.8 | 28.0 | 20.3 |
| hdll | local | fall | min | -40.6 | 67.0 | 66.3 | 66.2 | 65.3 | 0.9 | 47.4 | 13.7 |
| hdll | local | fall | typ | 0.0 | 76.9 | 75.9 | 76.0 | 74.8 | 0.9 | 44.1 | 13.4 |
| hdll | global | rise | typ | 0.0 | 121.0 | 121.5 | 93.4 | 93.1 | 27.6 | 131.5 | 43.3 |
| hdll | global | rise | max | -172.2 | 196.0 | 192.9 | 160.4 | 156.9 | 35.6 | 167.9 | 49.1 |
| hdll | global | fall | typ | 0.0 | 281.2 | 286.5 | 231.1 | 232.0 | 50.1 | 402.9 | 12.1 |
| hd | local | rise | typ | 0.0 | 38.5 | 38.6 | 37.8 | 37.8 | 0.7 | 29.7 | 20.6 |
| hd | local | rise | max | -59.9 | 44.8 | 44.2 | 44.0 | 43.3 | 0.8 | 27.3 | 19.9 |
| hd | local | fall | min | -38.6 | 65.2 | 64.9 | 64.5 | 63.9 | 0.8 | 47.1 | 11.5 |
| hd | local | fall | typ | 0.0 | 75.5 | 74.8 | 74.7 | 73.7 | 0.8 | 44.5 | 11.4 |
| hd | local | fall | max | 16.8 | 85.6 | 84.5 | 84.8 | 83.5 | 0.9 | 43.4 | 11.4 |
| hd | global | rise | typ | 0.0 | 112.5 | 112.9 | 86.8 | 86.8 | 25.8 | 118.9 | 41.6 |
| hd | global | rise | max | -180.2 | 173.5 | 172.3 | 140.7 | 139.3 | 32.8 | 143.7 | 46.1 |
| hd | global | fall | typ | 0.0 | 297.6 | 305.6 | 247.8 | 249.6 | 49.9 | 421.2 | -3.8 |
| hd | global | fall | max | 832.5 | 1073.5 | 1072.2 | 209.3 | 211.4 | 864.3 | 1224.7 | -69.4 |

## Planted faults

Each fault's named points, computed by the clean code and by the patched copy from the same driver records, against ngspice of the committed full-study report. The multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper columns give the closed form's matched-pole value (`matched`) clean and faulted at the same point; they are there to show that the fault moves both forms, and never pass or fail an item.

| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean | paper faulted |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 63.89 | 187.10 | 0.67 | 36.60 | 91.92 | 217.82 |
| alpha-sign | hdll global rise/delay_opposite g0_0 | 891.66 | 908.29 | 244.19 | 0.37 | 14.52 | 807.89 | 257.14 |
| alpha-sign | hdll global fall/delay_same g0_0 | 14.53 | 13.21 | 93.83 | 0.66 | 39.65 | 36.26 | 106.82 |
| alpha-sign | hdll global fall/delay_opposite g0_0 | 144.54 | 143.83 | 83.73 | 0.10 | 8.41 | 208.49 | 91.32 |
| coupling-lumped | hdll global low/noise_peak g6_6 | 0.1285 | 0.1321 | 0.0000 | 0.12 | 4.28 | 0.1331 | 0.0000 |
| coupling-lumped | hdll global high/noise_peak g6_6 | 0.3305 | 0.3372 | 0.0000 | 0.22 | 11.02 | 0.3168 | -0.0000 |
| ramp-not-subtracted | hdll local rise/delay_quiet g6_8 | 165.70 | 165.41 | 498.74 | 0.04 | 40.20 | 166.02 | 499.35 |
| ramp-not-subtracted | hdll local fall/delay_quiet g6_9 | 71.18 | 71.19 | 404.52 | 0.00 | 93.66 | 71.99 | 405.32 |
| ramp-not-subtracted | hdll global rise/delay_quiet g10_7 | 430.05 | 425.73 | 759.06 | 0.20 | 15.30 | 441.55 | 774.88 |
| ramp-not-subtracted | hdll global fall/delay_quiet g16_14 | 234.73 | 235.38 | 568.71 | 0.06 | 28.46 | 243.55 | 576.89 |
| alpha-sign | hd global rise/delay_same g0_0 | 69.61 | 66.97 | 201.41 | 0.76 | 37.87 | 95.19 | 232.83 |
| alpha-sign | hd global rise/delay_opposite g0_0 | 945.71 | 943.97 | 261.37 | 0.04 | 14.47 | 880.52 | 273.08 |
| alpha-sign | hd global fall/delay_same g0_0 | 10.50 | 9.19 | 85.48 | 0.65 | 37.49 | 31.81 | 83.71 |
| alpha-sign | hd global fall/delay_opposite g0_0 | 126.43 | 124.35 | 76.39 | 0.33 | 7.92 | 186.23 | 84.04 |
| coupling-lumped | hd global low/noise_peak g6_6 | 0.1196 | 0.1230 | 0.0000 | 0.12 | 3.99 | 0.1269 | 0.0000 |
| coupling-lumped | hd global high/noise_peak g6_6 | 0.3458 | 0.3500 | 0.0000 | 0.14 | 11.53 | 0.3161 | -0.0000 |
| ramp-not-subtracted | hd local rise/delay_quiet g6_8 | 164.58 | 163.50 | 496.83 | 0.13 | 40.38 | 164.02 | 497.36 |
| ramp-not-subtracted | hd local fall/delay_quiet g6_9 | 54.29 | 53.85 | 387.18 | 0.16 | 122.64 | 54.65 | 387.99 |
| ramp-not-subtracted | hd global rise/delay_quiet g8_7 | 445.04 | 437.92 | 771.26 | 0.32 | 14.66 | 452.84 | 786.18 |
| ramp-not-subtracted | hd global fall/delay_quiet g15_13 | 216.30 | 216.12 | 549.45 | 0.02 | 30.81 | 222.53 | 555.86 |

Values are in ps for delay and in VDD for noise. `alpha-sign` fails 8 of its 8 named points. `coupling-lumped` fails 4 of its 4 named points. `ramp-not-subtracted` fails 8 of its 8 named points.
