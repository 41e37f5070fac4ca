# OpenSTA and the planted faults

Made by `python -m acxpi.reports.sta` on 2026-12-26 at commit 1895988, OpenSTA 3.1.0, ngspice-45. The Liberty and the tables are the build of `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's own segments and values), both inputs at 100 ps.

## Timed path

OpenSTA's arrival at the victim receiver's output against ngspice of the same path in the pair deck. The crosstalk SDF's min and typ are the written delay_same and delay_quiet tables at the path's slews, each split at the driver output's 50 % crossing, with the receiver's delay from its Liberty at the far end's slew. Its max is the model's greatest delay to the receiver's output over the offset, with the aggressor switching against the victim, and ngspice's reference is its own greatest over the same range. OpenSTA 3.1.0 reads no typ value, so typ is timed from a copy of the SDF with typ in all three places. The SPEF row is OpenSTA's own delay calculation. The limit is 10 %. A row on signoff/pending is not judged, and its triple is left out of the SDF. Its OpenSTA column holds the sum of the triple, or nothing where the triple's table is not written either. OpenSTA fills an empty place of the SDF with its own delay with the coupling grounded, so such a path is timed without crosstalk and may be optimistic.

| kit | net | input edge | OpenSTA from | OpenSTA (ps) | ngspice | ngspice (ps) | error | judged |
|---|---|---|---|---:|---|---:|---:|---|
| hdll | local | rise | crosstalk SDF, min | 59.1 | aggressor at the best offset | 58.5 | +1.1 % | yes |
| hdll | local | rise | crosstalk SDF, typ | 65.8 | aggressor quiet | 64.8 | +1.5 % | yes |
| hdll | local | rise | crosstalk SDF, max | 71.1 | greatest over the offsets | 69.9 | +1.8 % | yes |
| hdll | local | rise | SPEF | 69.6 | coupling grounded | 65.2 | +6.8 % | yes |
| hdll | local | fall | crosstalk SDF, min | 79.9 | aggressor at the best offset | 81.8 | -2.2 % | yes |
| hdll | local | fall | crosstalk SDF, typ | 89.4 | aggressor quiet | 90.8 | -1.6 % | yes |
| hdll | local | fall | crosstalk SDF, max | 98.5 | greatest over the offsets | 99.9 | -1.3 % | yes |
| hdll | local | fall | SPEF | 91.4 | coupling grounded | 91.0 | +0.5 % | yes |
| hdll | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hdll | global | rise | crosstalk SDF, typ | 165.3 | aggressor quiet | 163.2 | +1.3 % | yes |
| hdll | global | rise | crosstalk SDF, max | 246.9 | greatest over the offsets | 239.2 | +3.2 % | yes |
| hdll | global | rise | SPEF | 236.5 | coupling grounded | 237.0 | -0.2 % | yes |
| hdll | global | fall | crosstalk SDF, min | 100.0 | aggressor at the best offset | 102.0 | -2.0 % | yes |
| hdll | global | fall | crosstalk SDF, typ | 299.4 | aggressor quiet | 300.7 | -0.4 % | yes |
| hdll | global | fall | crosstalk SDF, max | 827.3 | greatest over the offsets | 824.3 | +0.4 % | yes |
| hdll | global | fall | SPEF | 339.4 | coupling grounded | 343.3 | -1.1 % | yes |
| hd | local | rise | crosstalk SDF, min | 53.0 | aggressor at the best offset | 52.5 | +0.9 % | yes |
| hd | local | rise | crosstalk SDF, typ | 59.9 | aggressor quiet | 59.0 | +1.6 % | yes |
| hd | local | rise | crosstalk SDF, max | 65.4 | greatest over the offsets | 64.1 | +2.1 % | yes |
| hd | local | rise | SPEF | 63.1 | coupling grounded | 59.4 | +6.3 % | yes |
| hd | local | fall | crosstalk SDF, min | 75.8 | aggressor at the best offset | 77.9 | -2.7 % | yes |
| hd | local | fall | crosstalk SDF, typ | 85.9 | aggressor quiet | 87.5 | -1.8 % | yes |
| hd | local | fall | crosstalk SDF, max | 95.8 | greatest over the offsets | 97.1 | -1.3 % | yes |
| hd | local | fall | SPEF | 88.0 | coupling grounded | 87.6 | +0.4 % | yes |
| hd | global | rise | crosstalk SDF, min | - | aggressor at the best offset | - | - | listed |
| hd | global | rise | crosstalk SDF, typ | 155.0 | aggressor quiet | 153.2 | +1.2 % | yes |
| hd | global | rise | crosstalk SDF, max | 221.0 | greatest over the offsets | 216.6 | +2.0 % | yes |
| hd | global | rise | SPEF | 225.3 | coupling grounded | 225.9 | -0.3 % | yes |
| hd | global | fall | crosstalk SDF, min | 98.2 | aggressor at the best offset | 101.1 | -2.9 % | yes |
| hd | global | fall | crosstalk SDF, typ | 302.1 | aggressor quiet | 302.4 | -0.1 % | yes |
| hd | global | fall | crosstalk SDF, max | 898.2 | greatest over the offsets | 896.4 | +0.2 % | yes |
| hd | global | fall | SPEF | 338.2 | coupling grounded | 343.4 | -1.5 % | yes |

The gate finds 0 faults. 2 checks stand on signoff/pending, each row with its reason: `acxpi:sta:timed-path/sky130_fd_sc_hdll/global/rise/min`, `acxpi:sta:timed-path/sky130_fd_sc_hd/global/rise/min`.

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
| hdll | local | rise | min | -35.3 | 35.5 | 36.0 | 34.7 | 35.2 | 0.7 | 38.7 | 23.7 |
| hdll | local | rise | typ | 0.0 | 43.6 | 43.8 | 42.9 | 42.9 | 0.8 | 33.5 | 22.1 |
| hdll | local | rise | max | -55.5 | 49.7 | 49.3 | 48.9 | 48.4 | 0.8 | 31.4 | 21.5 |
| hdll | local | fall | min | -40.7 | 66.0 | 66.3 | 65.1 | 65.3 | 0.9 | 50.7 | 13.9 |
| hdll | local | fall | typ | 0.0 | 75.7 | 75.9 | 74.8 | 74.8 | 0.9 | 47.6 | 13.7 |
| hdll | local | fall | max | 5.5 | 85.1 | 85.0 | 84.2 | 84.0 | 0.9 | 44.4 | 13.4 |
| hdll | global | rise | typ | 0.0 | 120.7 | 121.5 | 93.1 | 93.1 | 27.6 | 139.7 | 44.7 |
| hdll | global | rise | max | -178.5 | 196.3 | 192.8 | 160.7 | 157.0 | 35.7 | 177.9 | 50.6 |
| hdll | global | fall | min | -162.1 | 83.0 | 83.9 | 71.1 | 70.8 | 11.8 | 157.8 | 17.1 |
| hdll | global | fall | typ | 0.0 | 287.3 | 286.5 | 230.8 | 232.0 | 56.6 | 404.6 | 12.1 |
| hdll | global | fall | max | 559.1 | 853.1 | 849.9 | 196.8 | 200.2 | 656.3 | 995.4 | -25.8 |
| hd | local | rise | min | -34.7 | 29.8 | 30.6 | 29.1 | 29.8 | 0.7 | 38.1 | 23.2 |
| hd | local | rise | typ | 0.0 | 38.3 | 38.6 | 37.6 | 37.8 | 0.7 | 32.7 | 21.6 |
| hd | local | rise | max | -58.1 | 44.4 | 44.1 | 43.6 | 43.3 | 0.8 | 30.8 | 21.0 |
| hd | local | fall | min | -40.6 | 64.2 | 64.9 | 63.2 | 63.9 | 0.9 | 50.0 | 11.6 |
| hd | local | fall | typ | 0.0 | 74.4 | 74.8 | 73.4 | 73.7 | 1.0 | 47.5 | 11.5 |
| hd | local | fall | max | 12.4 | 84.4 | 84.5 | 83.4 | 83.5 | 1.0 | 44.9 | 11.4 |
| hd | global | rise | typ | 0.0 | 112.3 | 112.9 | 86.6 | 86.8 | 25.7 | 125.2 | 42.7 |
| hd | global | rise | max | -186.3 | 173.6 | 172.3 | 140.9 | 139.3 | 32.8 | 150.9 | 47.4 |
| hd | global | fall | min | -159.1 | 87.2 | 88.0 | 74.6 | 75.0 | 12.5 | 153.1 | 11.0 |
| hd | global | fall | typ | 0.0 | 306.0 | 305.6 | 247.0 | 249.6 | 58.9 | 422.7 | -3.9 |
| hd | global | fall | max | 655.6 | 944.1 | 944.8 | 208.4 | 211.4 | 735.7 | 1084.8 | -45.9 |

## Planted faults

Each fault's named points, computed by the clean code and by the patched copy from the same driver records, against ngspice of the committed full-study report. The multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper columns give the closed form's matched-pole value (`matched`) clean and faulted at the same point; they are there to show that the fault moves both forms, and never pass or fail an item.

| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean | paper faulted |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 65.52 | 190.60 | 0.18 | 37.66 | 91.92 | 217.82 |
| alpha-sign | hdll global rise/delay_opposite g0_0 | 891.66 | 906.03 | 251.87 | 0.32 | 14.35 | 807.89 | 257.14 |
| alpha-sign | hdll global fall/delay_same g0_0 | 14.53 | 14.68 | 93.92 | 0.07 | 39.69 | 36.26 | 106.82 |
| alpha-sign | hdll global fall/delay_opposite g0_0 | 144.54 | 143.85 | 83.84 | 0.10 | 8.40 | 208.49 | 91.32 |
| coupling-lumped | hdll global low/noise_peak g6_6 | 0.1285 | 0.1302 | 0.0000 | 0.06 | 4.28 | 0.1331 | 0.0000 |
| coupling-lumped | hdll global high/noise_peak g6_6 | 0.3305 | 0.3324 | 0.0000 | 0.06 | 11.02 | 0.3168 | -0.0000 |
| ramp-not-subtracted | hdll local rise/delay_quiet g6_8 | 165.70 | 165.09 | 498.42 | 0.07 | 40.16 | 166.02 | 499.35 |
| ramp-not-subtracted | hdll local fall/delay_quiet g6_9 | 71.18 | 71.05 | 404.38 | 0.04 | 93.62 | 71.99 | 405.33 |
| ramp-not-subtracted | hdll global rise/delay_quiet g9_7 | 430.05 | 431.68 | 765.01 | 0.08 | 15.58 | 441.55 | 774.88 |
| ramp-not-subtracted | hdll global fall/delay_quiet g16_14 | 234.73 | 235.28 | 568.61 | 0.05 | 28.45 | 243.55 | 576.89 |
| alpha-sign | hd global rise/delay_same g0_0 | 69.61 | 68.90 | 208.28 | 0.21 | 39.84 | 95.19 | 232.82 |
| alpha-sign | hd global rise/delay_opposite g0_0 | 945.71 | 946.38 | 270.14 | 0.01 | 14.29 | 880.55 | 273.08 |
| alpha-sign | hd global fall/delay_same g0_0 | 10.50 | 10.66 | 85.30 | 0.08 | 37.40 | 31.81 | 83.84 |
| alpha-sign | hd global fall/delay_opposite g0_0 | 126.43 | 124.20 | 76.44 | 0.35 | 7.91 | 186.23 | 84.04 |
| coupling-lumped | hd global low/noise_peak g6_6 | 0.1196 | 0.1222 | 0.0000 | 0.09 | 3.99 | 0.1269 | 0.0000 |
| coupling-lumped | hd global high/noise_peak g6_6 | 0.3458 | 0.3460 | 0.0000 | 0.01 | 11.53 | 0.3161 | -0.0000 |
| ramp-not-subtracted | hd local rise/delay_quiet g7_8 | 164.58 | 164.69 | 498.02 | 0.01 | 40.52 | 164.02 | 497.35 |
| ramp-not-subtracted | hd local fall/delay_quiet g6_9 | 54.29 | 53.79 | 387.13 | 0.18 | 122.62 | 54.65 | 387.99 |
| ramp-not-subtracted | hd global rise/delay_quiet g10_7 | 445.04 | 446.18 | 779.51 | 0.05 | 15.03 | 452.84 | 786.17 |
| ramp-not-subtracted | hd global fall/delay_quiet g15_13 | 216.30 | 215.95 | 549.28 | 0.03 | 30.79 | 222.53 | 555.87 |

Values are in ps for delay and in VDD for noise. `alpha-sign` fails 8 of its 8 named points. `coupling-lumped` fails 4 of its 4 named points. `ramp-not-subtracted` fails 8 of its 8 named points.
