# OpenSTA and the planted faults

Made by `python -m acxpi.reports.sta` on 2026-12-23 at commit cb5b2c9 with uncommitted changes, OpenSTA 3.1.0, ngspice-45. The Liberty and the tables are the build of `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's own segments and values), both inputs at 100 ps.

## Timed path

OpenSTA's arrival at the victim receiver's output against ngspice of the same path in the pair deck. The crosstalk SDF's min and typ are the written delay_same and delay_quiet tables at the path's slews, each split at the driver output's 50 % crossing, with the receiver's delay from its Liberty at the far end's slew. Its max is the model's greatest delay to the receiver's output over the offset, with the aggressor switching against the victim, and ngspice's reference is its own greatest over the same range. OpenSTA 3.1.0 reads no typ value, so typ is timed from a copy of the SDF with typ in all three places. The SPEF row is OpenSTA's own delay calculation. The limit is 10 %. A row on signoff/pending is not judged, and its triple is left out of the SDF. Its OpenSTA column holds the sum of the triple, or nothing where the triple's table is not written either. OpenSTA fills an empty place of the SDF with its own delay with the coupling grounded, so such a path is timed without crosstalk and may be optimistic.

| kit | net | input edge | OpenSTA from | OpenSTA (ps) | ngspice | ngspice (ps) | error | judged |
|---|---|---|---|---:|---|---:|---:|---|
| hdll | local | rise | crosstalk SDF, min | 58.4 | aggressor at the best offset | 58.5 | -0.1 % | yes |
| hdll | local | rise | crosstalk SDF, typ | 65.1 | aggressor quiet | 64.8 | +0.5 % | yes |
| hdll | local | rise | crosstalk SDF, max | 70.4 | greatest over the offsets | 69.9 | +0.6 % | yes |
| hdll | local | rise | SPEF | 69.6 | coupling grounded | 65.2 | +6.8 % | yes |
| hdll | local | fall | crosstalk SDF, min | 80.4 | aggressor at the best offset | 81.8 | -1.6 % | yes |
| hdll | local | fall | crosstalk SDF, typ | 89.7 | aggressor quiet | 90.8 | -1.3 % | yes |
| hdll | local | fall | crosstalk SDF, max | 98.8 | greatest over the offsets | 99.9 | -1.0 % | yes |
| hdll | local | fall | SPEF | 91.4 | coupling grounded | 91.0 | +0.5 % | yes |
| hdll | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hdll | global | rise | crosstalk SDF, typ | 165.2 | aggressor quiet | 163.2 | +1.2 % | yes |
| hdll | global | rise | crosstalk SDF, max | 246.3 | greatest over the offsets | 239.2 | +3.0 % | yes |
| hdll | global | rise | SPEF | 236.5 | coupling grounded | 237.0 | -0.2 % | yes |
| hdll | global | fall | crosstalk SDF, min | 100.8 | aggressor at the best offset | 102.2 | -1.4 % | yes |
| hdll | global | fall | crosstalk SDF, typ | 299.6 | aggressor quiet | 300.7 | -0.4 % | yes |
| hdll | global | fall | crosstalk SDF, max | 825.8 | greatest over the offsets | 824.3 | +0.2 % | yes |
| hdll | global | fall | SPEF | 339.4 | coupling grounded | 343.3 | -1.1 % | yes |
| hd | local | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | local | rise | crosstalk SDF, typ | 59.6 | aggressor quiet | 59.0 | +1.0 % | yes |
| hd | local | rise | crosstalk SDF, max | 65.0 | greatest over the offsets | 64.1 | +1.3 % | yes |
| hd | local | rise | SPEF | 63.1 | coupling grounded | 59.4 | +6.3 % | yes |
| hd | local | fall | crosstalk SDF, min | 76.1 | aggressor at the best offset | 77.9 | -2.3 % | yes |
| hd | local | fall | crosstalk SDF, typ | 86.0 | aggressor quiet | 87.5 | -1.7 % | yes |
| hd | local | fall | crosstalk SDF, max | 96.0 | greatest over the offsets | 97.1 | -1.1 % | yes |
| hd | local | fall | SPEF | 88.0 | coupling grounded | 87.6 | +0.4 % | yes |
| hd | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | global | rise | crosstalk SDF, typ | 154.9 | aggressor quiet | 153.2 | +1.1 % | yes |
| hd | global | rise | crosstalk SDF, max | 220.6 | greatest over the offsets | 216.6 | +1.8 % | yes |
| hd | global | rise | SPEF | 225.3 | coupling grounded | 225.9 | -0.3 % | yes |
| hd | global | fall | crosstalk SDF, min | 98.5 | aggressor at the best offset | 101.3 | -2.7 % | yes |
| hd | global | fall | crosstalk SDF, typ | 302.1 | aggressor quiet | 302.4 | -0.1 % | yes |
| hd | global | fall | crosstalk SDF, max | 896.7 | greatest over the offsets | 896.4 | +0.0 % | yes |
| hd | global | fall | SPEF | 338.2 | coupling grounded | 343.4 | -1.5 % | yes |

The gate finds 0 faults. 3 checks stand on signoff/pending, each row with its reason: `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/local/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/rise/min`.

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

Each triple's parts in ps. The far-end value runs from the victim input's 50 % to the far end's 50 % crossing that the path takes, which is the table value for min and typ, and the driver part to the driver output's 50 % in the model's own waveform. ngspice gives the driver output's and the far end's crossing in the same runs (first crossing for min, last for typ and max).

| kit | net | input edge | sense | offset | far end | ngspice far end | driver | ngspice driver | wire | far-end slew | receiver |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| hdll | local | rise | min | -34.4 | 35.3 | 36.0 | 34.6 | 35.2 | 0.7 | 36.8 | 23.1 |
| hdll | local | rise | typ | 0.0 | 43.6 | 43.8 | 42.9 | 42.9 | 0.7 | 31.7 | 21.5 |
| hdll | local | rise | max | -54.3 | 49.4 | 49.3 | 48.7 | 48.4 | 0.7 | 29.8 | 20.9 |
| hdll | local | fall | min | -42.4 | 66.3 | 66.3 | 65.4 | 65.3 | 0.9 | 53.1 | 14.1 |
| hdll | local | fall | typ | 0.0 | 75.8 | 75.9 | 74.8 | 74.8 | 1.0 | 49.9 | 13.9 |
| hdll | local | fall | max | 6.9 | 85.2 | 85.0 | 84.2 | 84.0 | 1.0 | 46.7 | 13.6 |
| hdll | global | rise | typ | 0.0 | 121.0 | 121.5 | 93.4 | 93.1 | 27.6 | 137.1 | 44.2 |
| hdll | global | rise | max | -178.5 | 196.3 | 192.8 | 160.7 | 157.0 | 35.5 | 174.3 | 50.0 |
| hdll | global | fall | min | -161.1 | 83.7 | 83.8 | 71.4 | 70.9 | 12.3 | 161.5 | 17.1 |
| hdll | global | fall | typ | 0.0 | 287.6 | 286.5 | 230.6 | 232.0 | 57.0 | 408.1 | 11.9 |
| hdll | global | fall | max | 555.4 | 850.8 | 847.6 | 196.8 | 200.2 | 654.0 | 995.3 | -25.0 |
| hd | local | rise | typ | 0.0 | 38.3 | 38.6 | 37.6 | 37.8 | 0.7 | 31.6 | 21.3 |
| hd | local | rise | max | -58.5 | 44.3 | 44.1 | 43.5 | 43.3 | 0.7 | 29.7 | 20.7 |
| hd | local | fall | min | -38.3 | 64.4 | 64.9 | 63.5 | 63.9 | 1.0 | 51.1 | 11.7 |
| hd | local | fall | typ | 0.0 | 74.4 | 74.8 | 73.4 | 73.7 | 1.0 | 49.0 | 11.6 |
| hd | local | fall | max | 13.4 | 84.4 | 84.5 | 83.5 | 83.5 | 1.0 | 46.5 | 11.5 |
| hd | global | rise | typ | 0.0 | 112.5 | 112.9 | 86.7 | 86.8 | 25.7 | 123.7 | 42.5 |
| hd | global | rise | max | -188.0 | 173.6 | 172.2 | 140.9 | 139.3 | 32.7 | 148.8 | 47.0 |
| hd | global | fall | min | -156.8 | 87.6 | 87.9 | 74.8 | 75.1 | 12.8 | 154.9 | 10.9 |
| hd | global | fall | typ | 0.0 | 306.1 | 305.6 | 247.0 | 249.6 | 59.2 | 424.9 | -4.0 |
| hd | global | fall | max | 653.5 | 942.4 | 943.4 | 208.4 | 211.4 | 734.0 | 1084.6 | -45.7 |

## Planted faults

Each fault's named points, computed by the clean code and by the patched copy from the same driver records, against ngspice of the committed full-study report. The multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper columns give the closed form's matched-pole value (`matched`) clean and faulted at the same point; they are there to show that the fault moves both forms, and never pass or fail an item.

| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean | paper faulted |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 66.06 | 190.89 | 0.01 | 37.75 | 91.92 | 217.82 |
| alpha-sign | hdll global rise/delay_opposite g0_0 | 891.66 | 908.84 | 252.00 | 0.39 | 14.35 | 807.89 | 257.14 |
| alpha-sign | hdll global fall/delay_same g0_0 | 14.53 | 14.09 | 93.78 | 0.22 | 39.62 | 36.26 | 106.82 |
| alpha-sign | hdll global fall/delay_opposite g0_0 | 144.54 | 143.75 | 83.79 | 0.11 | 8.41 | 208.49 | 91.32 |
| coupling-lumped | hdll global low/noise_peak g6_6 | 0.1285 | 0.1294 | 0.0000 | 0.03 | 4.28 | 0.1331 | 0.0000 |
| coupling-lumped | hdll global high/noise_peak g6_6 | 0.3305 | 0.3337 | 0.0000 | 0.11 | 11.02 | 0.3168 | -0.0000 |
| ramp-not-subtracted | hdll local rise/delay_quiet g6_8 | 165.70 | 165.23 | 498.57 | 0.06 | 40.18 | 166.02 | 499.35 |
| ramp-not-subtracted | hdll local fall/delay_quiet g6_9 | 71.18 | 70.99 | 404.32 | 0.05 | 93.60 | 71.99 | 405.33 |
| ramp-not-subtracted | hdll global rise/delay_quiet g10_7 | 430.05 | 431.91 | 765.24 | 0.09 | 15.59 | 441.55 | 774.88 |
| ramp-not-subtracted | hdll global fall/delay_quiet g16_15 | 234.73 | 235.50 | 568.83 | 0.07 | 28.47 | 243.55 | 576.89 |
| alpha-sign | hd global rise/delay_same g0_0 | 69.61 | 69.22 | 208.50 | 0.11 | 39.91 | 95.19 | 232.82 |
| alpha-sign | hd global rise/delay_opposite g0_0 | 945.71 | 948.01 | 270.25 | 0.05 | 14.28 | 880.55 | 273.08 |
| alpha-sign | hd global fall/delay_same g0_0 | 10.50 | 10.26 | 85.22 | 0.12 | 37.36 | 31.81 | 83.84 |
| alpha-sign | hd global fall/delay_opposite g0_0 | 126.43 | 124.15 | 76.41 | 0.36 | 7.91 | 186.23 | 84.04 |
| coupling-lumped | hd global low/noise_peak g6_6 | 0.1196 | 0.1218 | 0.0000 | 0.07 | 3.99 | 0.1269 | 0.0000 |
| coupling-lumped | hd global high/noise_peak g6_6 | 0.3458 | 0.3469 | 0.0000 | 0.04 | 11.53 | 0.3161 | -0.0000 |
| ramp-not-subtracted | hd local rise/delay_quiet g7_8 | 164.58 | 164.83 | 498.16 | 0.03 | 40.54 | 164.02 | 497.35 |
| ramp-not-subtracted | hd local fall/delay_quiet g6_9 | 54.29 | 53.76 | 387.09 | 0.20 | 122.60 | 54.65 | 387.99 |
| ramp-not-subtracted | hd global rise/delay_quiet g10_7 | 445.04 | 446.33 | 779.67 | 0.06 | 15.04 | 452.84 | 786.17 |
| ramp-not-subtracted | hd global fall/delay_quiet g15_13 | 216.30 | 216.10 | 549.44 | 0.02 | 30.80 | 222.53 | 555.87 |

Values are in ps for delay and in VDD for noise. `alpha-sign` fails 8 of its 8 named points. `coupling-lumped` fails 4 of its 4 named points. `ramp-not-subtracted` fails 8 of its 8 named points.
