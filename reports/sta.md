# OpenSTA and the planted faults

Made by `python -m acxpi.reports.sta` on 2026-12-21 at commit 204d424, OpenSTA 3.1.0, ngspice-45. The Liberty and the tables are the build of `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's own segments and values), both inputs at 100 ps.

## Timed path

OpenSTA's arrival at the victim receiver's output against ngspice of the same path in the pair deck. The crosstalk SDF's min, typ and max are the written delay_same, delay_quiet and delay_opposite tables at the path's slews, each split at the driver output's 50 % crossing, with the receiver's delay from its Liberty at the far end's slew. OpenSTA 3.1.0 reads no typ value, so typ is timed from a copy of the SDF with typ in all three places. The SPEF row is OpenSTA's own delay calculation. The limit is 10 %. A row on signoff/pending is not judged. Its triple is left out of the SDF, and its OpenSTA value is the sum of the triple.

| kit | net | input edge | OpenSTA from | OpenSTA (ps) | ngspice | ngspice (ps) | error | judged |
|---|---|---|---|---:|---|---:|---:|---|
| hdll | local | rise | crosstalk SDF, min | 57.4 | aggressor at the best offset | 58.3 | -1.6 % | yes |
| hdll | local | rise | crosstalk SDF, typ | 65.0 | aggressor quiet | 64.8 | +0.3 % | yes |
| hdll | local | rise | crosstalk SDF, max | 70.5 | aggressor at the worst offset | 69.9 | +0.9 % | yes |
| hdll | local | rise | SPEF | 69.2 | coupling grounded | 65.2 | +6.2 % | yes |
| hdll | local | fall | crosstalk SDF, min | 80.5 | aggressor at the best offset | 81.8 | -1.5 % | yes |
| hdll | local | fall | crosstalk SDF, typ | 90.1 | aggressor quiet | 90.8 | -0.9 % | yes |
| hdll | local | fall | crosstalk SDF, max | 99.4 | aggressor at the worst offset | 99.8 | -0.5 % | yes |
| hdll | local | fall | SPEF | 90.8 | coupling grounded | 91.0 | -0.3 % | yes |
| hdll | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hdll | global | rise | crosstalk SDF, typ | 164.3 | aggressor quiet | 163.2 | +0.7 % | yes |
| hdll | global | rise | crosstalk SDF, max | 244.9 | aggressor at the worst offset | 239.2 | +2.4 % | yes |
| hdll | global | rise | SPEF | 236.6 | coupling grounded | 237.0 | -0.2 % | yes |
| hdll | global | fall | crosstalk SDF, min | 97.8 | aggressor at the best offset | 102.2 | -4.3 % | yes |
| hdll | global | fall | crosstalk SDF, typ | 293.6 | aggressor quiet | 300.7 | -2.4 % | yes |
| hdll | global | fall | crosstalk SDF, max | 1003.5 | aggressor at the worst offset | 264.9 | +278.8 % | listed |
| hdll | global | fall | SPEF | 339.4 | coupling grounded | 343.3 | -1.1 % | yes |
| hd | local | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | local | rise | crosstalk SDF, typ | 59.1 | aggressor quiet | 59.0 | +0.2 % | yes |
| hd | local | rise | crosstalk SDF, max | 64.6 | aggressor at the worst offset | 64.1 | +0.9 % | yes |
| hd | local | rise | SPEF | 62.7 | coupling grounded | 59.4 | +5.6 % | yes |
| hd | local | fall | crosstalk SDF, min | 76.5 | aggressor at the best offset | 77.9 | -1.8 % | yes |
| hd | local | fall | crosstalk SDF, typ | 86.7 | aggressor quiet | 87.5 | -0.9 % | yes |
| hd | local | fall | crosstalk SDF, max | 96.8 | aggressor at the worst offset | 97.1 | -0.2 % | yes |
| hd | local | fall | SPEF | 87.3 | coupling grounded | 87.6 | -0.4 % | yes |
| hd | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | global | rise | crosstalk SDF, typ | 154.2 | aggressor quiet | 153.2 | +0.6 % | yes |
| hd | global | rise | crosstalk SDF, max | 219.6 | aggressor at the worst offset | 216.6 | +1.4 % | yes |
| hd | global | rise | SPEF | 225.6 | coupling grounded | 225.9 | -0.1 % | yes |
| hd | global | fall | crosstalk SDF, min | 95.6 | aggressor at the best offset | 101.3 | -5.6 % | yes |
| hd | global | fall | crosstalk SDF, typ | 293.6 | aggressor quiet | 302.4 | -2.9 % | yes |
| hd | global | fall | crosstalk SDF, max | 1000.8 | aggressor at the worst offset | 261.8 | +282.2 % | listed |
| hd | global | fall | SPEF | 337.8 | coupling grounded | 343.4 | -1.6 % | yes |

The gate finds 0 faults. 5 checks stand on signoff/pending, each row with its reason: `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/fall/max` (+278.8 %), `acxpi:sta:timed-path/sky130_fd_sc_hd/local/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/fall/max` (+282.2 %).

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
| hdll | local | rise | typ | 0.0 | 44.0 | 43.8 | 43.3 | 42.9 | 0.8 | 30.2 | 21.0 |
| hdll | local | rise | max | -56.4 | 50.3 | 49.3 | 49.4 | 48.4 | 0.8 | 28.0 | 20.3 |
| hdll | local | fall | min | -40.7 | 66.9 | 66.3 | 66.0 | 65.3 | 0.9 | 47.7 | 13.6 |
| hdll | local | fall | typ | 0.0 | 76.8 | 75.9 | 75.9 | 74.8 | 0.9 | 44.4 | 13.3 |
| hdll | local | fall | max | 9.2 | 86.3 | 85.0 | 85.4 | 84.0 | 0.9 | 41.8 | 13.0 |
| hdll | global | rise | typ | 0.0 | 121.4 | 121.5 | 93.8 | 93.1 | 27.7 | 131.8 | 42.8 |
| hdll | global | rise | max | -168.8 | 196.2 | 192.9 | 160.5 | 156.9 | 35.7 | 169.3 | 48.6 |
| hdll | global | fall | min | -162.9 | 80.9 | 83.7 | 69.5 | 70.7 | 11.4 | 155.7 | 16.9 |
| hdll | global | fall | typ | 0.0 | 281.6 | 286.5 | 231.4 | 232.0 | 50.2 | 402.9 | 12.0 |
| hdll | global | fall | max | 814.5 | 1029.1 | 249.8 | 198.4 | 200.2 | 830.8 | 1195.4 | -25.7 |
| hd | local | rise | typ | 0.0 | 38.6 | 38.6 | 37.9 | 37.8 | 0.7 | 29.5 | 20.5 |
| hd | local | rise | max | -59.8 | 44.9 | 44.2 | 44.1 | 43.3 | 0.8 | 27.2 | 19.8 |
| hd | local | fall | min | -38.9 | 65.1 | 64.9 | 64.3 | 63.9 | 0.8 | 47.6 | 11.4 |
| hd | local | fall | typ | 0.0 | 75.4 | 74.8 | 74.5 | 73.7 | 0.8 | 45.0 | 11.3 |
| hd | local | fall | max | 16.6 | 85.6 | 84.5 | 84.7 | 83.5 | 0.9 | 43.8 | 11.2 |
| hd | global | rise | typ | 0.0 | 113.0 | 112.9 | 87.2 | 86.8 | 25.9 | 119.1 | 41.2 |
| hd | global | rise | max | -178.3 | 174.0 | 172.3 | 141.0 | 139.2 | 32.9 | 144.8 | 45.7 |
| hd | global | fall | min | -160.6 | 84.8 | 87.9 | 73.4 | 75.1 | 11.4 | 152.3 | 10.8 |
| hd | global | fall | typ | 0.0 | 297.6 | 305.6 | 247.6 | 249.6 | 49.9 | 421.7 | -4.0 |
| hd | global | fall | max | 829.4 | 1070.4 | 1069.8 | 210.0 | 211.4 | 860.4 | 1221.8 | -69.6 |

## Planted faults

Each fault's named points, computed by the clean code and by the patched copy from the same driver records, against ngspice of the committed full-study report. The multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper columns give the closed form's matched-pole value (`matched`) clean and faulted at the same point; they are there to show that the fault moves both forms, and never pass or fail an item.

| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean | paper faulted |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 63.93 | 187.85 | 0.66 | 36.83 | 91.36 | 218.69 |
| alpha-sign | hdll global rise/delay_opposite g0_0 | 891.66 | 904.49 | 244.28 | 0.29 | 14.52 | 793.36 | 256.88 |
| alpha-sign | hdll global fall/delay_same g0_0 | 14.53 | 13.32 | 94.40 | 0.61 | 39.93 | 36.91 | 107.47 |
| alpha-sign | hdll global fall/delay_opposite g0_0 | 144.54 | 144.10 | 84.29 | 0.06 | 8.34 | 207.47 | 92.18 |
| coupling-lumped | hdll global low/noise_peak g6_6 | 0.1285 | 0.1319 | 0.0000 | 0.12 | 4.28 | 0.1334 | 0.0000 |
| coupling-lumped | hdll global high/noise_peak g6_6 | 0.3305 | 0.3357 | 0.0000 | 0.17 | 11.02 | 0.3127 | -0.0000 |
| ramp-not-subtracted | hdll local rise/delay_quiet g10_9 | 165.70 | 164.95 | 498.28 | 0.09 | 40.14 | 165.56 | 498.89 |
| ramp-not-subtracted | hdll local fall/delay_quiet g10_9 | 71.18 | 71.28 | 404.61 | 0.03 | 93.68 | 72.08 | 405.41 |
| ramp-not-subtracted | hdll global rise/delay_quiet g10_9 | 430.05 | 426.01 | 759.35 | 0.19 | 15.31 | 441.52 | 774.86 |
| ramp-not-subtracted | hdll global fall/delay_quiet g10_9 | 234.73 | 236.15 | 569.48 | 0.12 | 28.52 | 243.82 | 577.15 |
| alpha-sign | hd global rise/delay_same g0_0 | 69.61 | 66.80 | 201.50 | 0.81 | 37.89 | 94.13 | 233.44 |
| alpha-sign | hd global rise/delay_opposite g0_0 | 945.71 | 940.95 | 260.42 | 0.10 | 14.49 | 862.46 | 272.36 |
| alpha-sign | hd global fall/delay_same g0_0 | 10.50 | 9.31 | 86.13 | 0.60 | 37.82 | 32.59 | 84.41 |
| alpha-sign | hd global fall/delay_opposite g0_0 | 126.43 | 124.80 | 76.92 | 0.26 | 7.83 | 185.97 | 84.94 |
| coupling-lumped | hd global low/noise_peak g6_6 | 0.1196 | 0.1230 | 0.0000 | 0.11 | 3.99 | 0.1272 | 0.0000 |
| coupling-lumped | hd global high/noise_peak g6_6 | 0.3458 | 0.3493 | 0.0000 | 0.11 | 11.53 | 0.3118 | -0.0000 |
| ramp-not-subtracted | hd local rise/delay_quiet g10_9 | 164.58 | 163.09 | 496.43 | 0.18 | 40.33 | 163.62 | 496.95 |
| ramp-not-subtracted | hd local fall/delay_quiet g10_9 | 54.29 | 54.15 | 387.49 | 0.05 | 122.75 | 54.95 | 388.28 |
| ramp-not-subtracted | hd global rise/delay_quiet g10_9 | 445.04 | 437.96 | 771.29 | 0.32 | 14.66 | 452.54 | 785.87 |
| ramp-not-subtracted | hd global fall/delay_quiet g10_9 | 216.30 | 217.14 | 550.47 | 0.08 | 30.90 | 223.05 | 556.38 |

Values are in ps for delay and in VDD for noise. `alpha-sign` fails 8 of its 8 named points. `coupling-lumped` fails 4 of its 4 named points. `ramp-not-subtracted` fails 8 of its 8 named points.
