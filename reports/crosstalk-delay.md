# Crosstalk delay tables against playback

Every written victim delay table of `inv_8` is played back in `pair.sp` (transistor
drivers and receivers of the kit, RC ladders of 20 segments on the local net and 50 on
the global one) at six points that no table was built on: four grid points and two
between grid points, one of them in the last interval of both axes; and at the
table's named points of `acxpi/data/points.toml`, if any. The judge is
|table - ngspice| <= max(5 % of ngspice, 2 ps), with the table's own bilinear
interpolation between grid points. ngspice searches its own worst and best offsets:
31 offsets over the whole overlap, then at most 8 golden-section steps
around each of up to 2 local extremes within max(5 % of the best, 2 ps) of the
best. The tables' form runs the same search on 64 offsets.

Made by `acxpi verify ci` with ngspice-45, then
`python -m acxpi.reports.crosstalk_delay`.

## Worst error per table

The error is a multiple of the bound; a listed table is left out of what is written
and stands on `signoff/pending`. The tables come from the fitted driver surfaces on
the coupled network; beside each value at the worst point stands the paper's closed
form (each driver a ramp behind its resistance on the stage-1 pi) with its matched
two-pole form and with the pi's exact poles, at the same point and by the same
interpolation.

| kit | net | victim edge | table | worst | at | table (ps) | ngspice (ps) | paper, matched (ps) | paper, exact poles (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite | 0.401 | g15_13 | 310.23 | 304.13 | 270.08 | 268.74 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset (listed) | 1.090 | a50_v10 | 75.81 | 80.18 | 87.03 | 84.27 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.430 | g0_0 | 76.17 | 77.84 | 79.23 | 77.92 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 4.180 | g15_13 | -26.45 | -18.09 | 164.89 | 164.49 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset (listed) | 1.206 | a10_v112.5 | 1.02 | 3.43 | 67.54 | 67.57 |
| sky130_fd_sc_hd | global | rise | delay_opposite | 0.158 | g4_2 | 1096.64 | 1088.04 | 861.59 | 887.94 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 0.265 | g38_37 | 372.67 | 377.68 | 415.71 | 413.96 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.083 | b1_1 | 277.49 | 276.34 | 284.65 | 284.23 |
| sky130_fd_sc_hd | global | rise | delay_same | 0.375 | g10_7 | 166.23 | 163.17 | 292.81 | 292.91 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset (listed) | 1.101 | a62.5_v393.75 | 130.67 | 123.85 | 388.04 | 387.07 |
| sky130_fd_sc_hd | local | fall | delay_opposite | 0.233 | g0_0 | 18.36 | 18.82 | 17.48 | 17.47 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.241 | g0_0 | 16.91 | 17.40 | 16.96 | 16.96 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.292 | b5_8 | 52.83 | 53.61 | 53.71 | 53.71 |
| sky130_fd_sc_hd | local | fall | delay_same (listed) | 1.158 | b5_8 | 38.97 | 41.37 | 52.30 | 52.30 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset | 0.751 | a331.25_v400 | 34.56 | 36.06 | 53.58 | 53.58 |
| sky130_fd_sc_hd | local | rise | delay_opposite | 0.110 | b1_1 | 55.53 | 55.84 | 53.05 | 52.99 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset (listed) | 0.364 | g4_2 | 44.38 | 45.21 | 42.78 | 42.72 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.062 | b6_7 | 151.86 | 152.33 | 151.59 | 151.59 |
| sky130_fd_sc_hd | local | rise | delay_same | 0.146 | g0_0 | 28.18 | 27.89 | 31.94 | 31.95 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset | 0.124 | b1_1 | 32.15 | 31.90 | 34.74 | 34.73 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | 0.492 | g16_15 | 337.36 | 329.27 | 293.08 | 291.55 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset | 0.822 | g0_0 | 109.02 | 113.70 | 156.50 | 142.56 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.367 | g0_0 | 83.49 | 85.05 | 88.20 | 86.51 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 5.444 | g16_15 | -12.26 | -1.38 | 181.92 | 181.54 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset | 0.798 | a12.04_v213.6 | -58.02 | -55.80 | 132.36 | 132.52 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | 0.441 | g2_2 | 963.67 | 942.87 | 826.18 | 854.95 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 0.314 | g38_37 | 365.05 | 370.87 | 405.90 | 404.21 |
| sky130_fd_sc_hdll | global | rise | delay_quiet | 0.137 | b1_1 | 258.11 | 256.35 | 268.68 | 268.10 |
| sky130_fd_sc_hdll | global | rise | delay_same | 0.591 | g10_7 | 156.80 | 152.30 | 294.03 | 294.13 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset (listed) | 1.660 | a62.5_v400 | 114.15 | 105.40 | 383.56 | 382.74 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | 0.379 | g0_0 | 20.21 | 20.96 | 19.37 | 19.36 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.396 | g0_0 | 18.68 | 19.47 | 18.87 | 18.87 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.381 | g0_0 | 17.90 | 18.66 | 18.40 | 18.40 |
| sky130_fd_sc_hdll | local | fall | delay_same | 0.807 | b5_8 | 54.45 | 56.74 | 67.64 | 67.64 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.375 | g0_0 | 15.70 | 16.45 | 17.11 | 17.11 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | 0.346 | a750_v17.5 | 39.92 | 39.23 | 40.70 | 40.70 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset | 0.172 | g0_0 | 43.63 | 43.26 | 40.18 | 40.16 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.127 | b5_7 | 152.76 | 153.73 | 153.78 | 153.78 |
| sky130_fd_sc_hdll | local | rise | delay_same | 0.226 | b1_1 | 40.46 | 40.01 | 44.49 | 44.50 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset | 0.200 | b1_1 | 33.39 | 32.99 | 36.17 | 36.17 |

## Invariants and ladder

| kit | net | check | breaks |
|---|---|---|---|
| sky130_fd_sc_hd | global | fall/playback | none |
| sky130_fd_sc_hd | global | fall/table | none |
| sky130_fd_sc_hd | global | high/playback | none |
| sky130_fd_sc_hd | global | high/table | none |
| sky130_fd_sc_hd | global | low/playback | none |
| sky130_fd_sc_hd | global | low/table | none |
| sky130_fd_sc_hd | global | rise/playback | 1: v50: worst 1088.04 ps at aggressor 150 ps > 1000.51 ps at 50 ps |
| sky130_fd_sc_hd | global | rise/table | 15: v10: worst 1034.19 ps at aggressor 100 ps > 986.57 ps at 50 ps |
| sky130_fd_sc_hd | global | ladder 50 against 100 segments | 0.000 % (624.20 against 624.20 ps) |
| sky130_fd_sc_hd | local | fall/playback | none |
| sky130_fd_sc_hd | local | fall/table | none |
| sky130_fd_sc_hd | local | high/playback | none |
| sky130_fd_sc_hd | local | high/table | none |
| sky130_fd_sc_hd | local | low/playback | none |
| sky130_fd_sc_hd | local | low/table | none |
| sky130_fd_sc_hd | local | rise/playback | none |
| sky130_fd_sc_hd | local | rise/table | none |
| sky130_fd_sc_hd | local | ladder 20 against 40 segments | 0.000 % (43.72 against 43.72 ps) |
| sky130_fd_sc_hdll | global | fall/playback | none |
| sky130_fd_sc_hdll | global | fall/table | none |
| sky130_fd_sc_hdll | global | high/playback | none |
| sky130_fd_sc_hdll | global | high/table | none |
| sky130_fd_sc_hdll | global | low/playback | none |
| sky130_fd_sc_hdll | global | low/table | none |
| sky130_fd_sc_hdll | global | rise/playback | none |
| sky130_fd_sc_hdll | global | rise/table | none |
| sky130_fd_sc_hdll | global | ladder 50 against 100 segments | 0.001 % (590.83 against 590.84 ps) |
| sky130_fd_sc_hdll | local | fall/playback | none |
| sky130_fd_sc_hdll | local | fall/table | none |
| sky130_fd_sc_hdll | local | high/playback | none |
| sky130_fd_sc_hdll | local | high/table | none |
| sky130_fd_sc_hdll | local | low/playback | none |
| sky130_fd_sc_hdll | local | low/table | none |
| sky130_fd_sc_hdll | local | rise/playback | none |
| sky130_fd_sc_hdll | local | rise/table | none |
| sky130_fd_sc_hdll | local | ladder 20 against 40 segments | 0.000 % (43.26 against 43.26 ps) |

## Grid

Each victim edge's tables take axes per group: the quiet, best and worst delays
share theirs (over_offset), and the two zero-offset tables theirs (zero_offset). A
group's axes gain a row or column at an interval's middle where the model there
differs from the tables' bilinear value by more than 0.2 of the bound, the worst
first, at most 16 each way for over_offset and 32 for zero_offset; the unseen
points follow each table's axes. Each entry gives the added slew in ps, the ratio
of the difference to the bound, and the table that called for it. Once a count is
spent, every interval of the final axes is checked again; the last column counts
the intervals still over the share and names their tables, each of which misses.

| kit | net | victim edge | group | rows added | columns added | count spent | left over |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | rise | over_offset | 350 (0.4, delay_opposite), 150 (0.4, delay_opposite), 750 (0.3, delay_opposite), 175 (0.3, delay_opposite) | 150 (0.4, delay_same), 300 (0.4, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | global | rise | zero_offset | 750 (31.0, delay_opposite_zero_offset), 150 (2.3, delay_same_zero_offset), 350 (1.5, delay_same_zero_offset), 75 (0.5, delay_same_zero_offset), 625 (31.5, delay_opposite_zero_offset), 875 (18.8, delay_opposite_zero_offset), 125 (0.7, delay_same_zero_offset), 275 (0.6, delay_same_zero_offset), 175 (0.4, delay_same_zero_offset), 425 (0.4, delay_same_zero_offset), 562.5 (31.8, delay_opposite_zero_offset), 687.5 (25.8, delay_opposite_zero_offset), 812.5 (18.9, delay_opposite_zero_offset), 237.5 (0.3, delay_opposite_zero_offset), 593.75 (30.0, delay_opposite_zero_offset), 656.25 (26.0, delay_opposite_zero_offset), 718.75 (22.6, delay_opposite_zero_offset), 781.25 (19.5, delay_opposite_zero_offset), 843.75 (16.3, delay_opposite_zero_offset), 531.25 (7.8, delay_opposite_zero_offset), 578.125 (30.7, delay_opposite_zero_offset), 609.375 (28.4, delay_opposite_zero_offset), 640.625 (26.3, delay_opposite_zero_offset), 703.125 (22.7, delay_opposite_zero_offset), 734.375 (20.8, delay_opposite_zero_offset), 765.625 (19.6, delay_opposite_zero_offset), 570.312 (30.7, delay_opposite_zero_offset), 601.562 (28.4, delay_opposite_zero_offset), 617.188 (27.3, delay_opposite_zero_offset), 566.406 (30.7, delay_opposite_zero_offset), 597.656 (28.5, delay_opposite_zero_offset), 564.453 (30.7, delay_opposite_zero_offset) | 300 (2.7, delay_same_zero_offset), 150 (0.4, delay_opposite_zero_offset), 75 (0.2, delay_opposite_zero_offset), 250 (20.4, delay_opposite_zero_offset), 350 (0.8, delay_same_zero_offset), 125 (0.2, delay_opposite_zero_offset), 175 (0.2, delay_opposite_zero_offset), 112.5 (26.6, delay_opposite_zero_offset), 275 (6.6, delay_opposite_zero_offset), 375 (0.2, delay_same_zero_offset), 187.5 (23.1, delay_opposite_zero_offset), 262.5 (19.9, delay_opposite_zero_offset), 37.5 (7.6, delay_opposite_zero_offset), 118.75 (7.2, delay_opposite_zero_offset), 362.5 (6.3, delay_opposite_zero_offset), 62.5 (29.0, delay_opposite_zero_offset), 193.75 (22.9, delay_opposite_zero_offset), 225 (21.6, delay_opposite_zero_offset), 268.75 (19.8, delay_opposite_zero_offset), 387.5 (15.7, delay_opposite_zero_offset), 31.25 (7.5, delay_opposite_zero_offset), 115.625 (7.2, delay_opposite_zero_offset), 162.5 (7.1, delay_opposite_zero_offset), 325 (6.5, delay_opposite_zero_offset), 28.125 (30.9, delay_opposite_zero_offset), 68.75 (28.7, delay_opposite_zero_offset), 87.5 (27.8, delay_opposite_zero_offset), 212.5 (22.2, delay_opposite_zero_offset), 29.6875 (30.8, delay_opposite_zero_offset), 71.875 (28.6, delay_opposite_zero_offset), 30.4688 (30.8, delay_opposite_zero_offset), 30.8594 (30.8, delay_opposite_zero_offset) | row, column | 42 (delay_opposite_zero_offset) |
| sky130_fd_sc_hd | global | fall | over_offset | 750 (2.6, delay_same), 350 (2.2, delay_same), 150 (0.3, delay_same), 625 (1.0, delay_same), 875 (0.7, delay_same), 425 (0.6, delay_same), 275 (0.2, delay_same), 562.5 (0.3, delay_same), 687.5 (0.2, delay_same) | 300 (1.5, delay_same), 150 (1.0, delay_same), 75 (0.6, delay_same), 37.5 (0.3, delay_same), 17.5 (0.3, delay_same), 250 (0.5, delay_same), 125 (0.3, delay_same), 350 (0.3, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | global | fall | zero_offset | 350 (5.7, delay_same_zero_offset), 150 (2.0, delay_same_zero_offset), 75 (1.6, delay_opposite_zero_offset), 750 (1.1, delay_same_zero_offset), 35 (0.4, delay_same_zero_offset), 275 (3.4, delay_same_zero_offset), 425 (1.9, delay_opposite_zero_offset), 125 (1.4, delay_opposite_zero_offset), 175 (1.0, delay_opposite_zero_offset), 62.5 (0.8, delay_opposite_zero_offset), 625 (0.6, delay_same_zero_offset), 87.5 (0.5, delay_opposite_zero_offset), 237.5 (1.2, delay_same_zero_offset), 312.5 (1.2, delay_opposite_zero_offset), 387.5 (1.1, delay_opposite_zero_offset), 112.5 (0.6, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_opposite_zero_offset), 68.75 (0.3, delay_opposite_zero_offset), 81.25 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 218.75 (0.5, delay_opposite_zero_offset), 256.25 (0.5, delay_opposite_zero_offset), 293.75 (0.4, delay_opposite_zero_offset), 331.25 (0.3, delay_opposite_zero_offset), 368.75 (0.3, delay_opposite_zero_offset), 406.25 (0.2, delay_opposite_zero_offset) | 300 (4.1, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.5, delay_opposite_zero_offset), 37.5 (0.3, delay_same_zero_offset), 350 (1.4, delay_opposite_zero_offset), 250 (1.4, delay_same_zero_offset), 125 (1.1, delay_opposite_zero_offset), 175 (0.7, delay_opposite_zero_offset), 62.5 (0.3, delay_opposite_zero_offset), 87.5 (0.2, delay_same_zero_offset), 43.75 (0.2, delay_opposite_zero_offset), 275 (0.6, delay_opposite_zero_offset), 375 (0.4, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 325 (0.3, delay_same_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_opposite_zero_offset), 112.5 (0.4, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hd | local | rise | over_offset | 350 (0.2, delay_opposite) | 300 (0.3, delay_opposite), 75 (0.3, delay_same), 150 (0.3, delay_opposite) | neither | 0 (none) |
| sky130_fd_sc_hd | local | rise | zero_offset | 350 (2.4, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.5, delay_same_zero_offset), 750 (1.1, delay_opposite_zero_offset), 75 (0.8, delay_opposite_zero_offset), 27.5 (1.1, delay_opposite_zero_offset), 275 (1.0, delay_opposite_zero_offset), 42.5 (0.9, delay_opposite_zero_offset), 625 (0.8, delay_opposite_zero_offset), 125 (0.6, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 425 (0.5, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 237.5 (0.7, delay_same_zero_offset), 31.25 (0.6, delay_opposite_zero_offset), 38.75 (0.4, delay_opposite_zero_offset), 312.5 (0.4, delay_same_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 23.75 (0.3, delay_opposite_zero_offset), 562.5 (0.3, delay_opposite_zero_offset), 462.5 (0.3, delay_opposite_zero_offset), 46.25 (0.3, delay_opposite_zero_offset), 387.5 (0.4, delay_opposite_zero_offset), 68.75 (0.3, delay_opposite_zero_offset), 112.5 (0.2, delay_same_zero_offset), 33.125 (0.2, delay_opposite_zero_offset), 29.375 (0.2, delay_opposite_zero_offset), 218.75 (0.2, delay_same_zero_offset), 331.25 (0.2, delay_opposite_zero_offset), 293.75 (0.2, delay_opposite_zero_offset), 481.25 (0.2, delay_opposite_zero_offset) | 150 (1.2, delay_same_zero_offset), 300 (1.1, delay_same_zero_offset), 37.5 (1.1, delay_opposite_zero_offset), 75 (0.7, delay_opposite_zero_offset), 17.5 (0.5, delay_opposite_zero_offset), 250 (0.9, delay_same_zero_offset), 125 (0.8, delay_opposite_zero_offset), 62.5 (0.5, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 13.75 (0.4, delay_opposite_zero_offset), 21.25 (0.3, delay_opposite_zero_offset), 31.25 (0.3, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 350 (0.2, delay_same_zero_offset), 225 (0.4, delay_opposite_zero_offset), 43.75 (0.4, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 325 (0.3, delay_same_zero_offset), 28.125 (0.3, delay_opposite_zero_offset), 34.375 (0.2, delay_opposite_zero_offset), 112.5 (0.2, delay_opposite_zero_offset), 19.375 (0.2, delay_opposite_zero_offset), 275 (0.3, delay_opposite_zero_offset), 375 (0.3, delay_same_zero_offset), 11.875 (0.2, delay_opposite_zero_offset) | row | 1 (delay_opposite_zero_offset) |
| sky130_fd_sc_hd | local | fall | over_offset | none | 300 (0.6, delay_same), 150 (0.4, delay_same), 75 (0.3, delay_opposite), 37.5 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | local | fall | zero_offset | 350 (6.4, delay_same_zero_offset), 150 (2.8, delay_same_zero_offset), 75 (1.1, delay_same_zero_offset), 35 (0.7, delay_same_zero_offset), 750 (0.4, delay_same_zero_offset), 275 (2.2, delay_same_zero_offset), 125 (0.8, delay_opposite_zero_offset), 425 (0.8, delay_same_zero_offset), 175 (0.5, delay_opposite_zero_offset), 62.5 (0.4, delay_same_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 625 (0.3, delay_same_zero_offset), 27.5 (0.3, delay_same_zero_offset), 237.5 (1.8, delay_same_zero_offset), 312.5 (1.6, delay_same_zero_offset), 112.5 (0.4, delay_same_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_same_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 137.5 (0.3, delay_same_zero_offset), 462.5 (0.2, delay_same_zero_offset), 42.5 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 218.75 (0.7, delay_same_zero_offset), 256.25 (0.7, delay_same_zero_offset), 331.25 (0.6, delay_same_zero_offset), 293.75 (0.4, delay_same_zero_offset), 209.375 (0.2, delay_same_zero_offset), 284.375 (0.2, delay_same_zero_offset) | 300 (3.3, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 37.5 (0.5, delay_same_zero_offset), 250 (1.9, delay_same_zero_offset), 350 (0.7, delay_opposite_zero_offset), 125 (0.6, delay_opposite_zero_offset), 175 (0.6, delay_opposite_zero_offset), 62.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_same_zero_offset), 225 (0.8, delay_same_zero_offset), 275 (0.5, delay_opposite_zero_offset), 325 (0.3, delay_opposite_zero_offset), 137.5 (0.2, delay_same_zero_offset), 112.5 (0.2, delay_opposite_zero_offset), 162.5 (0.2, delay_same_zero_offset), 375 (0.6, delay_same_zero_offset), 212.5 (0.3, delay_same_zero_offset), 237.5 (0.3, delay_same_zero_offset), 337.5 (0.3, delay_same_zero_offset), 187.5 (0.2, delay_same_zero_offset), 262.5 (0.2, delay_same_zero_offset), 362.5 (0.3, delay_same_zero_offset), 387.5 (0.2, delay_same_zero_offset), 312.5 (0.2, delay_same_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | rise | over_offset | 350 (0.2, delay_same), 750 (0.2, delay_same), 75 (0.2, delay_opposite), 875 (0.3, delay_opposite) | 150 (0.4, delay_same), 300 (0.4, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | rise | zero_offset | 750 (29.2, delay_opposite_zero_offset), 350 (8.7, delay_opposite_zero_offset), 150 (2.9, delay_same_zero_offset), 75 (0.8, delay_same_zero_offset), 35 (0.2, delay_same_zero_offset), 625 (30.3, delay_opposite_zero_offset), 875 (14.8, delay_opposite_zero_offset), 425 (8.2, delay_opposite_zero_offset), 125 (1.0, delay_same_zero_offset), 275 (0.7, delay_same_zero_offset), 175 (0.5, delay_same_zero_offset), 87.5 (0.2, delay_same_zero_offset), 62.5 (0.2, delay_same_zero_offset), 562.5 (30.7, delay_opposite_zero_offset), 687.5 (20.1, delay_opposite_zero_offset), 812.5 (14.6, delay_opposite_zero_offset), 462.5 (7.9, delay_opposite_zero_offset), 112.5 (0.3, delay_same_zero_offset), 237.5 (0.2, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 312.5 (0.2, delay_same_zero_offset), 531.25 (30.8, delay_opposite_zero_offset), 593.75 (25.7, delay_opposite_zero_offset), 656.25 (21.3, delay_opposite_zero_offset), 718.75 (18.1, delay_opposite_zero_offset), 781.25 (15.1, delay_opposite_zero_offset), 481.25 (7.7, delay_opposite_zero_offset), 490.625 (32.7, delay_opposite_zero_offset), 515.625 (30.9, delay_opposite_zero_offset), 546.875 (27.4, delay_opposite_zero_offset), 485.938 (32.8, delay_opposite_zero_offset), 483.594 (32.8, delay_opposite_zero_offset) | 37.5 (7.6, delay_opposite_zero_offset), 300 (3.6, delay_same_zero_offset), 150 (0.5, delay_opposite_zero_offset), 31.25 (31.3, delay_opposite_zero_offset), 350 (15.8, delay_opposite_zero_offset), 250 (0.8, delay_same_zero_offset), 34.375 (31.2, delay_opposite_zero_offset), 225 (6.9, delay_opposite_zero_offset), 375 (6.0, delay_opposite_zero_offset), 325 (0.3, delay_same_zero_offset), 125 (0.2, delay_opposite_zero_offset), 275 (0.2, delay_same_zero_offset), 112.5 (26.4, delay_opposite_zero_offset), 287.5 (18.5, delay_opposite_zero_offset), 362.5 (15.4, delay_opposite_zero_offset), 35.9375 (7.5, delay_opposite_zero_offset), 212.5 (6.8, delay_opposite_zero_offset), 175 (0.2, delay_opposite_zero_offset), 75 (28.6, delay_opposite_zero_offset), 118.75 (26.1, delay_opposite_zero_offset), 162.5 (24.0, delay_opposite_zero_offset), 206.25 (22.0, delay_opposite_zero_offset), 237.5 (20.2, delay_opposite_zero_offset), 368.75 (15.2, delay_opposite_zero_offset), 35.1562 (7.5, delay_opposite_zero_offset), 17.5 (32.3, delay_opposite_zero_offset), 34.7656 (30.9, delay_opposite_zero_offset), 121.875 (26.0, delay_opposite_zero_offset), 243.75 (20.0, delay_opposite_zero_offset), 13.75 (32.5, delay_opposite_zero_offset), 21.25 (32.1, delay_opposite_zero_offset), 11.875 (32.7, delay_opposite_zero_offset) | row, column | 29 (delay_opposite_zero_offset) |
| sky130_fd_sc_hdll | global | fall | over_offset | 750 (3.1, delay_same), 350 (1.2, delay_same), 150 (0.3, delay_same), 625 (1.0, delay_same), 875 (0.7, delay_same), 425 (0.6, delay_same), 275 (0.2, delay_same), 562.5 (0.3, delay_same), 687.5 (0.2, delay_same), 387.5 (0.2, delay_same) | 300 (1.6, delay_same), 150 (1.0, delay_same), 75 (0.6, delay_same), 37.5 (0.4, delay_same), 17.5 (0.3, delay_same), 250 (0.5, delay_same), 125 (0.3, delay_same), 350 (0.3, delay_same), 175 (0.2, delay_same), 62.5 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | fall | zero_offset | 350 (5.2, delay_same_zero_offset), 150 (2.6, delay_opposite_zero_offset), 75 (1.6, delay_opposite_zero_offset), 750 (1.0, delay_same_zero_offset), 35 (0.3, delay_same_zero_offset), 275 (2.8, delay_same_zero_offset), 425 (2.6, delay_opposite_zero_offset), 125 (1.5, delay_opposite_zero_offset), 175 (1.2, delay_opposite_zero_offset), 62.5 (0.8, delay_opposite_zero_offset), 87.5 (0.8, delay_opposite_zero_offset), 625 (0.6, delay_same_zero_offset), 312.5 (1.3, delay_opposite_zero_offset), 237.5 (1.3, delay_same_zero_offset), 387.5 (1.1, delay_opposite_zero_offset), 112.5 (0.6, delay_opposite_zero_offset), 137.5 (0.4, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_opposite_zero_offset), 93.75 (0.3, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 81.25 (0.2, delay_opposite_zero_offset), 218.75 (0.5, delay_opposite_zero_offset), 256.25 (0.4, delay_opposite_zero_offset), 293.75 (0.4, delay_opposite_zero_offset), 331.25 (0.3, delay_opposite_zero_offset), 368.75 (0.3, delay_opposite_zero_offset), 406.25 (0.3, delay_opposite_zero_offset), 106.25 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 68.75 (0.2, delay_opposite_zero_offset) | 300 (3.5, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.4, delay_opposite_zero_offset), 350 (1.6, delay_opposite_zero_offset), 125 (1.2, delay_opposite_zero_offset), 250 (1.1, delay_same_zero_offset), 175 (0.9, delay_opposite_zero_offset), 37.5 (0.8, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 87.5 (0.2, delay_same_zero_offset), 275 (0.5, delay_opposite_zero_offset), 325 (0.4, delay_opposite_zero_offset), 375 (0.3, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 112.5 (0.3, delay_opposite_zero_offset), 17.5 (0.3, delay_opposite_zero_offset), 56.25 (0.2, delay_opposite_zero_offset), 68.75 (0.2, delay_opposite_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_opposite_zero_offset), 137.5 (0.2, delay_opposite_zero_offset), 43.75 (0.2, delay_opposite_zero_offset), 31.25 (0.3, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | rise | over_offset | none | 150 (0.3, delay_opposite), 300 (0.3, delay_opposite), 75 (0.3, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | rise | zero_offset | 350 (2.2, delay_same_zero_offset), 35 (1.7, delay_opposite_zero_offset), 150 (1.3, delay_same_zero_offset), 750 (1.0, delay_opposite_zero_offset), 75 (0.6, delay_same_zero_offset), 275 (0.8, delay_same_zero_offset), 625 (0.8, delay_opposite_zero_offset), 27.5 (0.7, delay_opposite_zero_offset), 425 (0.7, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 42.5 (0.6, delay_opposite_zero_offset), 125 (0.5, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 237.5 (0.6, delay_same_zero_offset), 23.75 (0.5, delay_opposite_zero_offset), 31.25 (0.5, delay_opposite_zero_offset), 312.5 (0.4, delay_same_zero_offset), 38.75 (0.4, delay_opposite_zero_offset), 562.5 (0.4, delay_opposite_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 462.5 (0.3, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset) | 300 (1.3, delay_same_zero_offset), 37.5 (1.0, delay_opposite_zero_offset), 150 (1.0, delay_same_zero_offset), 75 (0.6, delay_same_zero_offset), 17.5 (0.3, delay_opposite_zero_offset), 250 (0.6, delay_same_zero_offset), 125 (0.6, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 21.25 (0.5, delay_opposite_zero_offset), 350 (0.4, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 13.75 (0.3, delay_opposite_zero_offset), 31.25 (0.5, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 375 (0.3, delay_opposite_zero_offset), 112.5 (0.2, delay_opposite_zero_offset), 68.75 (0.2, delay_opposite_zero_offset), 275 (0.3, delay_opposite_zero_offset), 28.125 (0.3, delay_opposite_zero_offset), 43.75 (0.4, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | fall | over_offset | none | 300 (0.5, delay_same), 150 (0.4, delay_same), 75 (0.3, delay_same), 37.5 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | fall | zero_offset | 350 (4.8, delay_same_zero_offset), 150 (2.4, delay_same_zero_offset), 75 (1.1, delay_same_zero_offset), 35 (0.7, delay_same_zero_offset), 750 (0.3, delay_same_zero_offset), 275 (1.9, delay_opposite_zero_offset), 125 (0.7, delay_same_zero_offset), 425 (0.6, delay_same_zero_offset), 175 (0.4, delay_same_zero_offset), 62.5 (0.3, delay_same_zero_offset), 27.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_opposite_zero_offset), 625 (0.2, delay_same_zero_offset), 237.5 (1.4, delay_same_zero_offset), 312.5 (1.1, delay_same_zero_offset), 112.5 (0.3, delay_same_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 137.5 (0.2, delay_same_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_same_zero_offset), 42.5 (0.2, delay_opposite_zero_offset), 218.75 (0.5, delay_same_zero_offset), 256.25 (0.5, delay_same_zero_offset), 331.25 (0.5, delay_same_zero_offset), 293.75 (0.3, delay_same_zero_offset) | 300 (2.4, delay_same_zero_offset), 150 (1.6, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 37.5 (0.5, delay_same_zero_offset), 17.5 (0.2, delay_same_zero_offset), 250 (1.6, delay_same_zero_offset), 125 (0.6, delay_same_zero_offset), 350 (0.4, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 62.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_same_zero_offset), 225 (0.6, delay_same_zero_offset), 275 (0.4, delay_opposite_zero_offset), 325 (0.2, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 375 (0.5, delay_same_zero_offset), 212.5 (0.2, delay_same_zero_offset), 237.5 (0.2, delay_same_zero_offset), 337.5 (0.2, delay_same_zero_offset) | neither | 0 (none) |

## Net load against max_capacitance

Each pair's net load on its driver is the wire's cg + cc and the receiver's
measured pin capacitance, as Liberty's total_output_net_capacitance counts it. The
cell's max_capacitance is its load axis end, set by a rule before the drive deck
runs, not measured. A pair past it is marked in its table document under
`drive_limit`.

| kit | cell | net | net load (fF) | max_capacitance (fF) | load |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | inv_8 | global | 284.72 | 433.00 | within |
| sky130_fd_sc_hd | inv_8 | local | 23.13 | 433.00 | within |
| sky130_fd_sc_hdll | inv_8 | global | 286.31 | 436.00 | within |
| sky130_fd_sc_hdll | inv_8 | local | 24.71 | 436.00 | within |

Pairs whose net passes the driver's max_capacitance: none.

## The closed form's zero-length ramps

Where even a step behind R_d Ceff is slower than the driver's own output 20-80 %,
the paper's Thevenin source takes a step; each table document lists these under
`paper.zero_length_ramps`.

- sky130_fd_sc_hdll global, fall: input 10, 17.5, 20, 25, 31.25, 35, 37.5, 43.75, 50, 56.25, 62.5 ps, the driver's own 20-80 % 67.15 to 67.39 ps against a step's 67.41 to 67.43 ps.

## Dense check of the search

The run named above did not include the dense check (`acxpi verify --dense`).

## Offsets: ngspice's own against the model's

Offsets are the aggressor input start less the victim input start. At a point
between grid points the model's offset comes from its own search there.

| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) | ngspice (ps) | table (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -168.7 | -160.5 | 126.43 | 124.15 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g15_13 | -1126.8 | -1128.8 | 304.13 | 310.23 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -189.7 | -203.4 | 133.39 | 132.69 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -323.3 | -335.3 | 133.00 | 132.41 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -171.9 | -185.2 | 131.43 | 130.56 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b14_12 | -1070.6 | -1072.8 | 294.57 | 300.05 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -128.1 | -130.5 | 10.50 | 10.26 |
| sky130_fd_sc_hd | global | fall | delay_same | g15_13 | -980.4 | -983.2 | -18.09 | -26.45 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -174.0 | -171.1 | 5.65 | 7.10 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -279.8 | -292.9 | 10.49 | 10.94 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -147.9 | -153.2 | 7.26 | 8.09 |
| sky130_fd_sc_hd | global | fall | delay_same | b14_12 | -935.0 | -938.8 | -16.95 | -25.27 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 719.1 | 945.71 | 948.01 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g10_7 | -237.7 | -244.6 | 916.96 | 914.53 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 770.3 | 1000.51 | 1004.48 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 764.5 | 770.3 | 1088.04 | 1096.64 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 754.2 | 980.48 | 984.38 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b9_6 | -111.2 | -116.2 | 922.67 | 924.38 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -93.5 | -101.4 | 69.61 | 69.22 |
| sky130_fd_sc_hd | global | rise | delay_same | g10_7 | -1127.0 | -1116.0 | 163.17 | 166.23 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.3 | -124.8 | 77.25 | 76.72 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -252.4 | -260.5 | 78.03 | 77.44 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -108.0 | -111.8 | 74.71 | 74.29 |
| sky130_fd_sc_hd | global | rise | delay_same | b9_6 | -1017.4 | -1007.8 | 150.83 | 152.31 |
| sky130_fd_sc_hd | global | rise | delay_same | a54.6_v258 | 13.1 | 11.3 | 99.81 | 100.29 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -18.4 | 18.82 | 18.36 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g6_9 | -833.6 | -836.9 | 62.27 | 62.17 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -47.9 | -55.6 | 29.17 | 29.19 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -258.1 | -258.5 | 28.20 | 28.20 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -34.4 | -41.4 | 26.95 | 26.79 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b5_8 | -604.9 | -606.7 | 61.65 | 61.66 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -13.3 | 13.47 | 13.16 |
| sky130_fd_sc_hd | local | fall | delay_same | g6_9 | -581.4 | -578.8 | 42.17 | 40.15 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -32.1 | -34.5 | 21.84 | 21.57 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -179.0 | -184.7 | 23.46 | 23.19 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -20.4 | -22.9 | 20.23 | 19.94 |
| sky130_fd_sc_hd | local | fall | delay_same | b5_8 | -410.8 | -409.3 | 41.37 | 38.97 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | -0.5 | 44.02 | 43.87 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g7_8 | -467.6 | -456.9 | 179.62 | 180.55 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 15.3 | 6.3 | 61.44 | 61.21 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -145.3 | -151.3 | 58.42 | 58.27 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 17.2 | 7.6 | 55.84 | 55.53 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b6_7 | -304.2 | -297.0 | 167.75 | 167.93 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -12.0 | -11.4 | 27.89 | 28.18 |
| sky130_fd_sc_hd | local | rise | delay_same | g7_8 | -713.5 | -714.4 | 149.13 | 150.10 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -30.7 | -29.5 | 44.88 | 44.83 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -218.4 | -217.3 | 46.94 | 47.01 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -24.4 | -25.5 | 39.30 | 39.44 |
| sky130_fd_sc_hd | local | rise | delay_same | b6_7 | -504.0 | -503.0 | 137.02 | 136.74 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -149.0 | -150.2 | 144.54 | 143.75 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g16_15 | -1100.1 | -1093.5 | 329.27 | 337.36 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -182.0 | -187.3 | 151.91 | 152.93 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -319.4 | -327.4 | 151.46 | 152.59 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -168.7 | -173.5 | 150.25 | 150.65 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b15_14 | -1041.4 | -1038.6 | 318.44 | 326.24 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -133.3 | 14.53 | 14.09 |
| sky130_fd_sc_hdll | global | fall | delay_same | g16_15 | -1005.5 | -1013.3 | -1.38 | -12.26 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -166.1 | -170.9 | 13.65 | 13.60 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -291.8 | -294.7 | 16.06 | 15.82 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -149.0 | -155.2 | 13.99 | 14.00 |
| sky130_fd_sc_hdll | global | fall | delay_same | b15_14 | -958.0 | -966.9 | -1.03 | -11.86 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 706.1 | 891.66 | 908.84 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g10_7 | -384.7 | -396.9 | 826.67 | 821.67 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 739.1 | 758.0 | 942.87 | 963.67 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 730.2 | 729.2 | 965.57 | 979.62 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 722.6 | 741.7 | 924.75 | 944.38 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_6 | -351.0 | -356.0 | 819.69 | 819.19 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | a275_v75 | 443.2 | 452.2 | 909.12 | 925.37 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -95.1 | -107.1 | 66.11 | 66.06 |
| sky130_fd_sc_hdll | global | rise | delay_same | g10_7 | -1135.1 | -1123.8 | 152.30 | 156.80 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -112.9 | -128.9 | 73.35 | 73.31 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -190.6 | -192.7 | 73.61 | 73.57 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -110.0 | -119.5 | 70.93 | 70.94 |
| sky130_fd_sc_hdll | global | rise | delay_same | b9_6 | -1098.5 | -1090.5 | 145.63 | 148.60 |
| sky130_fd_sc_hdll | global | rise | delay_same | a54.6_v258 | 1.9 | 4.1 | 88.32 | 89.30 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.4 | -20.4 | 20.96 | 20.21 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g6_9 | -808.8 | -819.4 | 79.23 | 79.36 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -47.3 | -45.2 | 31.69 | 31.55 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -255.7 | -260.2 | 30.70 | 30.56 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -34.2 | -31.1 | 29.22 | 29.00 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b5_8 | -586.0 | -593.6 | 76.70 | 76.92 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -11.3 | 15.12 | 14.48 |
| sky130_fd_sc_hdll | local | fall | delay_same | g6_9 | -605.9 | -602.8 | 59.42 | 57.48 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -32.0 | -31.8 | 24.42 | 24.15 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -186.6 | -182.2 | 26.00 | 25.70 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -21.0 | -19.0 | 22.55 | 22.18 |
| sky130_fd_sc_hdll | local | fall | delay_same | b5_8 | -427.2 | -426.2 | 56.74 | 54.45 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | -2.4 | 43.40 | 43.73 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g6_8 | -507.5 | -501.9 | 181.36 | 181.67 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 9.7 | 0.6 | 61.32 | 61.41 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -154.7 | -161.2 | 58.70 | 58.67 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 12.4 | 2.0 | 55.51 | 55.63 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b5_7 | -334.4 | -331.5 | 169.50 | 169.24 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | a750_v17.5 | -679.7 | -732.1 | 39.23 | 39.92 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -13.0 | -9.4 | 28.30 | 28.73 |
| sky130_fd_sc_hdll | local | rise | delay_same | g6_8 | -712.5 | -720.8 | 149.58 | 150.02 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -32.7 | -30.3 | 45.72 | 45.97 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -220.6 | -220.2 | 47.70 | 48.06 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -25.8 | -22.4 | 40.01 | 40.46 |
| sky130_fd_sc_hdll | local | rise | delay_same | b5_7 | -503.8 | -510.3 | 137.89 | 137.26 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. Parallel devices of
a cell are merged into one with `m`, so the hd `inv_8` runs as 2 devices like its
hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 847 | 124.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 25 | 5.1 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 25 | 4.5 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 25 | 4.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 25 | 6.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 25 | 6.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 25 | 5.4 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 25 | 5.2 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 25 | 4.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 4.5 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 3.7 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 3.8 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 4.0 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 3.8 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 873 | 128.0 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 26 | 4.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 26 | 4.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 26 | 5.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 26 | 5.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 26 | 6.5 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 26 | 7.0 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 26 | 5.4 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 26 | 5.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 4.5 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 3.8 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 3.4 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 836 | 149.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 27 | 7.0 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 27 | 7.5 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 27 | 8.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 27 | 7.0 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 27 | 6.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 27 | 6.5 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 27 | 6.7 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 27 | 6.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-noise | 12 | 5.5 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 3.7 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 3.6 | yes |
