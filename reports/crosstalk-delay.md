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

Made by `acxpi verify --dense` on 2026-12-22 on the development machine (8 cores shared with other runs), after `acxpi run ci` with ngspice-45, then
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
| sky130_fd_sc_hd | global | fall | delay_opposite | 0.329 | g0_0 | 124.35 | 126.43 | 186.23 | 185.16 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset | 0.822 | g0_0 | 95.36 | 99.45 | 109.61 | 104.61 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.412 | g0_0 | 76.24 | 77.84 | 79.23 | 77.92 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 6.023 | g15_13 | -30.14 | -18.09 | 164.89 | 164.49 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset (listed) | 1.215 | a12.04_v213.6 | -70.42 | -66.39 | 120.82 | 120.96 |
| sky130_fd_sc_hd | global | rise | delay_opposite | 0.827 | g4_2 | 1132.64 | 1087.67 | 833.17 | 855.14 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 0.593 | g38_37 | 366.47 | 377.68 | 415.72 | 413.97 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.572 | g0_0 | 256.67 | 264.22 | 272.32 | 271.90 |
| sky130_fd_sc_hd | global | rise | delay_same (listed) | 1.192 | a54.6_v258 | 93.86 | 99.81 | 208.19 | 208.20 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset | 0.221 | g0_0 | 83.32 | 84.25 | 137.92 | 138.36 |
| sky130_fd_sc_hd | local | fall | delay_opposite | 0.229 | g2_2 | 29.63 | 29.17 | 27.71 | 27.70 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.149 | b33_29 | 53.96 | 54.36 | 54.53 | 54.53 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.251 | b5_8 | 52.94 | 53.61 | 53.71 | 53.71 |
| sky130_fd_sc_hd | local | fall | delay_same (listed) | 1.463 | b5_8 | 38.34 | 41.37 | 52.30 | 52.30 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset | 0.197 | b33_29 | 53.42 | 53.95 | 54.51 | 54.51 |
| sky130_fd_sc_hd | local | rise | delay_opposite | 0.517 | g4_2 | 59.93 | 58.42 | 56.30 | 56.30 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset | 0.642 | g0_0 | 45.12 | 43.72 | 39.87 | 39.86 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.606 | g0_0 | 35.68 | 34.47 | 35.94 | 35.94 |
| sky130_fd_sc_hd | local | rise | delay_same | 0.612 | g0_0 | 29.11 | 27.89 | 31.94 | 31.95 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset | 0.860 | b1_1 | 34.11 | 32.39 | 35.52 | 35.52 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | 0.399 | g16_14 | 335.84 | 329.27 | 293.08 | 291.54 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset | 0.804 | g0_0 | 109.13 | 113.70 | 156.50 | 142.56 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.378 | g0_0 | 83.44 | 85.05 | 88.20 | 86.51 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 7.618 | g16_14 | -16.61 | -1.38 | 181.92 | 181.54 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset (listed) | 1.648 | a12.04_v213.6 | -60.40 | -55.80 | 132.36 | 132.52 |
| sky130_fd_sc_hdll | global | rise | delay_opposite (listed) | 1.252 | g4_2 | 1005.28 | 946.06 | 797.55 | 821.34 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 0.520 | b37_36 | 357.26 | 366.80 | 402.72 | 401.00 |
| sky130_fd_sc_hdll | global | rise | delay_quiet | 0.406 | g0_0 | 238.98 | 243.94 | 256.10 | 255.52 |
| sky130_fd_sc_hdll | global | rise | delay_same (listed) | 1.322 | a54.6_v258 | 82.48 | 88.32 | 207.69 | 207.70 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset (listed) | 1.364 | a150_v375 | 86.09 | 92.39 | 358.29 | 357.92 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | 0.269 | b5_8 | 77.73 | 76.70 | 70.24 | 70.24 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.192 | g0_0 | 19.09 | 19.47 | 18.87 | 18.87 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.150 | g0_0 | 18.36 | 18.66 | 18.40 | 18.40 |
| sky130_fd_sc_hdll | local | fall | delay_same | 0.998 | b5_8 | 53.91 | 56.74 | 67.64 | 67.64 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.094 | g4_2 | 27.18 | 27.00 | 28.13 | 28.12 |
| sky130_fd_sc_hdll | local | rise | delay_opposite (listed) | 1.117 | a750_v17.5 | 41.47 | 39.23 | 40.71 | 40.70 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset | 0.808 | g0_0 | 45.01 | 43.26 | 40.18 | 40.16 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.741 | g0_0 | 36.03 | 34.55 | 36.36 | 36.36 |
| sky130_fd_sc_hdll | local | rise | delay_same | 0.728 | g0_0 | 29.76 | 28.30 | 32.65 | 32.66 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset | 0.923 | g0_0 | 31.27 | 29.42 | 33.31 | 33.31 |

## Invariants and ladder

| kit | net | check | breaks |
|---|---|---|---|
| sky130_fd_sc_hd | global | fall/playback | none |
| sky130_fd_sc_hd | global | fall/table | none |
| sky130_fd_sc_hd | global | high/playback | none |
| sky130_fd_sc_hd | global | high/table | none |
| sky130_fd_sc_hd | global | low/playback | none |
| sky130_fd_sc_hd | global | low/table | none |
| sky130_fd_sc_hd | global | rise/playback | 1: v50: worst 1087.67 ps at aggressor 200 ps > 1000.51 ps at 50 ps |
| sky130_fd_sc_hd | global | rise/table | 16: v10: worst 1032.76 ps at aggressor 100 ps > 983.84 ps at 50 ps |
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
| sky130_fd_sc_hdll | global | rise/table | 8: v10: worst 992.18 ps at aggressor 100 ps > 947.55 ps at 50 ps |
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
| sky130_fd_sc_hd | global | rise | over_offset | 350 (0.5, delay_opposite), 750 (0.3, delay_opposite) | 150 (0.4, delay_same), 300 (0.4, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | global | rise | zero_offset | 750 (32.6, delay_opposite_zero_offset), 150 (2.5, delay_same_zero_offset), 350 (1.6, delay_same_zero_offset), 75 (0.6, delay_same_zero_offset), 625 (33.0, delay_opposite_zero_offset), 875 (19.4, delay_opposite_zero_offset), 125 (0.8, delay_same_zero_offset), 275 (0.7, delay_same_zero_offset), 425 (0.5, delay_same_zero_offset), 175 (0.4, delay_same_zero_offset), 562.5 (33.3, delay_opposite_zero_offset), 687.5 (27.0, delay_opposite_zero_offset), 812.5 (19.5, delay_opposite_zero_offset), 237.5 (0.3, delay_opposite_zero_offset), 593.75 (33.0, delay_opposite_zero_offset), 656.25 (27.8, delay_opposite_zero_offset), 718.75 (23.6, delay_opposite_zero_offset), 781.25 (20.5, delay_opposite_zero_offset), 843.75 (17.8, delay_opposite_zero_offset), 531.25 (7.9, delay_opposite_zero_offset), 312.5 (0.2, delay_opposite_zero_offset), 578.125 (33.1, delay_opposite_zero_offset), 609.375 (30.0, delay_opposite_zero_offset), 640.625 (28.1, delay_opposite_zero_offset), 671.875 (25.9, delay_opposite_zero_offset), 703.125 (24.1, delay_opposite_zero_offset), 765.625 (20.8, delay_opposite_zero_offset), 570.312 (33.2, delay_opposite_zero_offset), 601.562 (30.6, delay_opposite_zero_offset), 632.812 (28.2, delay_opposite_zero_offset), 566.406 (33.3, delay_opposite_zero_offset), 568.359 (32.9, delay_opposite_zero_offset) | 300 (3.0, delay_same_zero_offset), 150 (0.4, delay_opposite_zero_offset), 75 (0.2, delay_opposite_zero_offset), 250 (21.1, delay_opposite_zero_offset), 350 (0.9, delay_same_zero_offset), 125 (0.2, delay_opposite_zero_offset), 175 (0.2, delay_opposite_zero_offset), 112.5 (7.4, delay_opposite_zero_offset), 275 (6.8, delay_opposite_zero_offset), 375 (0.2, delay_same_zero_offset), 325 (0.2, delay_same_zero_offset), 17.5 (33.6, delay_opposite_zero_offset), 337.5 (18.1, delay_opposite_zero_offset), 106.25 (7.4, delay_opposite_zero_offset), 187.5 (7.1, delay_opposite_zero_offset), 262.5 (6.7, delay_opposite_zero_offset), 137.5 (26.5, delay_opposite_zero_offset), 181.25 (24.4, delay_opposite_zero_offset), 256.25 (21.0, delay_opposite_zero_offset), 21.25 (7.7, delay_opposite_zero_offset), 62.5 (7.5, delay_opposite_zero_offset), 103.125 (7.4, delay_opposite_zero_offset), 225 (6.9, delay_opposite_zero_offset), 312.5 (6.6, delay_opposite_zero_offset), 37.5 (32.2, delay_opposite_zero_offset), 56.25 (30.9, delay_opposite_zero_offset), 118.75 (27.4, delay_opposite_zero_offset), 212.5 (22.9, delay_opposite_zero_offset), 59.375 (30.7, delay_opposite_zero_offset), 68.75 (30.2, delay_opposite_zero_offset), 23.125 (33.0, delay_opposite_zero_offset), 109.375 (27.8, delay_opposite_zero_offset) | row, column | 41 (delay_opposite_zero_offset) |
| sky130_fd_sc_hd | global | fall | over_offset | 750 (2.6, delay_same), 350 (2.3, delay_same), 150 (0.3, delay_same), 625 (1.0, delay_same), 425 (0.6, delay_same), 875 (0.6, delay_same), 275 (0.3, delay_same), 562.5 (0.3, delay_same), 687.5 (0.2, delay_same) | 300 (1.4, delay_same), 150 (1.0, delay_same), 75 (0.6, delay_same), 37.5 (0.3, delay_same), 17.5 (0.3, delay_same), 250 (0.5, delay_same), 125 (0.3, delay_same), 350 (0.3, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | global | fall | zero_offset | 350 (5.8, delay_same_zero_offset), 150 (2.0, delay_same_zero_offset), 75 (1.6, delay_opposite_zero_offset), 750 (1.1, delay_same_zero_offset), 35 (0.4, delay_same_zero_offset), 275 (3.5, delay_same_zero_offset), 425 (1.9, delay_opposite_zero_offset), 125 (1.4, delay_opposite_zero_offset), 175 (1.0, delay_opposite_zero_offset), 62.5 (0.8, delay_opposite_zero_offset), 625 (0.6, delay_same_zero_offset), 87.5 (0.5, delay_opposite_zero_offset), 237.5 (1.2, delay_same_zero_offset), 312.5 (1.1, delay_opposite_zero_offset), 387.5 (1.1, delay_opposite_zero_offset), 112.5 (0.6, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_opposite_zero_offset), 68.75 (0.2, delay_opposite_zero_offset), 81.25 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 218.75 (0.5, delay_opposite_zero_offset), 256.25 (0.5, delay_opposite_zero_offset), 293.75 (0.4, delay_opposite_zero_offset), 331.25 (0.3, delay_opposite_zero_offset), 368.75 (0.3, delay_opposite_zero_offset), 406.25 (0.2, delay_opposite_zero_offset) | 300 (4.2, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.5, delay_opposite_zero_offset), 37.5 (0.3, delay_same_zero_offset), 350 (1.4, delay_opposite_zero_offset), 250 (1.4, delay_same_zero_offset), 125 (1.1, delay_opposite_zero_offset), 175 (0.7, delay_opposite_zero_offset), 62.5 (0.3, delay_opposite_zero_offset), 87.5 (0.2, delay_same_zero_offset), 43.75 (0.2, delay_opposite_zero_offset), 275 (0.5, delay_opposite_zero_offset), 375 (0.4, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 325 (0.3, delay_same_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_opposite_zero_offset), 112.5 (0.4, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hd | local | rise | over_offset | none | 150 (0.3, delay_opposite), 75 (0.3, delay_same), 300 (0.3, delay_opposite) | neither | 0 (none) |
| sky130_fd_sc_hd | local | rise | zero_offset | 350 (2.6, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.6, delay_same_zero_offset), 750 (1.2, delay_opposite_zero_offset), 75 (0.8, delay_same_zero_offset), 625 (1.0, delay_opposite_zero_offset), 275 (0.9, delay_opposite_zero_offset), 42.5 (0.7, delay_opposite_zero_offset), 62.5 (0.7, delay_opposite_zero_offset), 125 (0.6, delay_opposite_zero_offset), 27.5 (0.6, delay_opposite_zero_offset), 425 (0.5, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 237.5 (0.7, delay_opposite_zero_offset), 312.5 (0.5, delay_opposite_zero_offset), 31.25 (0.4, delay_opposite_zero_offset), 23.75 (0.4, delay_opposite_zero_offset), 562.5 (0.3, delay_opposite_zero_offset), 38.75 (0.3, delay_opposite_zero_offset), 112.5 (0.3, delay_opposite_zero_offset), 462.5 (0.2, delay_opposite_zero_offset), 387.5 (0.2, delay_opposite_zero_offset), 218.75 (0.3, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 46.25 (0.2, delay_opposite_zero_offset) | 300 (1.4, delay_same_zero_offset), 150 (1.3, delay_same_zero_offset), 37.5 (1.1, delay_opposite_zero_offset), 75 (0.7, delay_opposite_zero_offset), 17.5 (0.4, delay_opposite_zero_offset), 250 (0.9, delay_same_zero_offset), 125 (0.8, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 350 (0.4, delay_opposite_zero_offset), 21.25 (0.3, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 13.75 (0.3, delay_opposite_zero_offset), 225 (0.5, delay_opposite_zero_offset), 31.25 (0.4, delay_opposite_zero_offset), 275 (0.3, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 43.75 (0.3, delay_opposite_zero_offset), 68.75 (0.2, delay_opposite_zero_offset), 325 (0.2, delay_same_zero_offset), 375 (0.3, delay_opposite_zero_offset), 28.125 (0.2, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hd | local | fall | over_offset | none | 300 (0.6, delay_same), 150 (0.4, delay_same), 75 (0.3, delay_opposite), 37.5 (0.2, delay_quiet) | neither | 0 (none) |
| sky130_fd_sc_hd | local | fall | zero_offset | 350 (7.2, delay_same_zero_offset), 150 (2.9, delay_same_zero_offset), 75 (1.3, delay_same_zero_offset), 35 (0.8, delay_same_zero_offset), 750 (0.4, delay_same_zero_offset), 275 (2.4, delay_opposite_zero_offset), 425 (1.1, delay_same_zero_offset), 125 (1.0, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 62.5 (0.4, delay_opposite_zero_offset), 625 (0.3, delay_same_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 27.5 (0.3, delay_same_zero_offset), 237.5 (1.9, delay_same_zero_offset), 312.5 (1.3, delay_same_zero_offset), 112.5 (0.4, delay_same_zero_offset), 137.5 (0.4, delay_same_zero_offset), 162.5 (0.4, delay_same_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 42.5 (0.3, delay_same_zero_offset), 462.5 (0.2, delay_same_zero_offset), 187.5 (0.2, delay_same_zero_offset), 562.5 (0.2, delay_same_zero_offset), 218.75 (0.7, delay_same_zero_offset), 331.25 (0.6, delay_same_zero_offset), 293.75 (0.6, delay_same_zero_offset), 256.25 (0.5, delay_same_zero_offset), 209.375 (0.2, delay_same_zero_offset) | 300 (3.3, delay_same_zero_offset), 150 (1.9, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 37.5 (0.5, delay_same_zero_offset), 250 (2.3, delay_same_zero_offset), 125 (0.8, delay_same_zero_offset), 350 (0.7, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 62.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_opposite_zero_offset), 225 (0.9, delay_same_zero_offset), 325 (0.7, delay_same_zero_offset), 275 (0.4, delay_opposite_zero_offset), 112.5 (0.3, delay_same_zero_offset), 162.5 (0.3, delay_same_zero_offset), 187.5 (0.3, delay_same_zero_offset), 137.5 (0.3, delay_same_zero_offset), 375 (0.8, delay_same_zero_offset), 237.5 (0.3, delay_same_zero_offset), 287.5 (0.3, delay_same_zero_offset), 337.5 (0.2, delay_same_zero_offset), 212.5 (0.2, delay_same_zero_offset), 312.5 (0.3, delay_same_zero_offset), 262.5 (0.2, delay_same_zero_offset), 362.5 (0.2, delay_same_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | rise | over_offset | 350 (0.3, delay_same), 750 (0.3, delay_same), 150 (0.2, delay_opposite), 875 (0.3, delay_opposite) | 150 (0.5, delay_same), 300 (0.4, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | rise | zero_offset | 750 (32.3, delay_opposite_zero_offset), 350 (8.8, delay_opposite_zero_offset), 150 (3.1, delay_same_zero_offset), 75 (1.0, delay_same_zero_offset), 35 (0.2, delay_same_zero_offset), 625 (32.8, delay_opposite_zero_offset), 875 (15.2, delay_opposite_zero_offset), 425 (8.3, delay_opposite_zero_offset), 125 (1.1, delay_same_zero_offset), 275 (0.8, delay_same_zero_offset), 175 (0.5, delay_same_zero_offset), 87.5 (0.3, delay_same_zero_offset), 62.5 (0.2, delay_same_zero_offset), 562.5 (33.3, delay_opposite_zero_offset), 687.5 (22.8, delay_opposite_zero_offset), 812.5 (15.0, delay_opposite_zero_offset), 462.5 (8.0, delay_opposite_zero_offset), 112.5 (0.3, delay_same_zero_offset), 237.5 (0.3, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 312.5 (0.2, delay_same_zero_offset), 387.5 (0.2, delay_opposite_zero_offset), 531.25 (33.4, delay_opposite_zero_offset), 593.75 (26.8, delay_opposite_zero_offset), 656.25 (23.0, delay_opposite_zero_offset), 718.75 (19.4, delay_opposite_zero_offset), 781.25 (15.9, delay_opposite_zero_offset), 515.625 (33.5, delay_opposite_zero_offset), 578.125 (27.5, delay_opposite_zero_offset), 609.375 (25.3, delay_opposite_zero_offset), 507.812 (33.6, delay_opposite_zero_offset), 503.906 (33.6, delay_opposite_zero_offset) | 17.5 (33.8, delay_opposite_zero_offset), 300 (3.9, delay_same_zero_offset), 150 (0.5, delay_same_zero_offset), 350 (16.3, delay_opposite_zero_offset), 21.25 (7.7, delay_opposite_zero_offset), 250 (0.8, delay_same_zero_offset), 175 (24.0, delay_opposite_zero_offset), 19.375 (7.7, delay_opposite_zero_offset), 375 (6.3, delay_opposite_zero_offset), 325 (0.3, delay_same_zero_offset), 275 (0.2, delay_same_zero_offset), 125 (0.2, delay_opposite_zero_offset), 187.5 (23.5, delay_opposite_zero_offset), 262.5 (19.8, delay_opposite_zero_offset), 18.4375 (7.7, delay_opposite_zero_offset), 112.5 (7.4, delay_opposite_zero_offset), 362.5 (6.2, delay_opposite_zero_offset), 17.9688 (33.6, delay_opposite_zero_offset), 137.5 (25.8, delay_opposite_zero_offset), 225 (21.7, delay_opposite_zero_offset), 268.75 (19.6, delay_opposite_zero_offset), 312.5 (18.1, delay_opposite_zero_offset), 356.25 (16.4, delay_opposite_zero_offset), 387.5 (15.1, delay_opposite_zero_offset), 75 (7.6, delay_opposite_zero_offset), 37.5 (32.4, delay_opposite_zero_offset), 143.75 (25.6, delay_opposite_zero_offset), 162.5 (24.7, delay_opposite_zero_offset), 271.875 (19.5, delay_opposite_zero_offset), 146.875 (25.5, delay_opposite_zero_offset), 168.75 (24.5, delay_opposite_zero_offset), 23.125 (33.3, delay_opposite_zero_offset) | row, column | 31 (delay_opposite_zero_offset) |
| sky130_fd_sc_hdll | global | fall | over_offset | 750 (2.8, delay_same), 350 (1.5, delay_same), 150 (0.4, delay_same), 625 (1.0, delay_same), 875 (0.7, delay_same), 425 (0.6, delay_same), 275 (0.2, delay_same), 562.5 (0.3, delay_same), 687.5 (0.2, delay_same), 387.5 (0.2, delay_same) | 300 (1.5, delay_same), 150 (1.0, delay_same), 75 (0.6, delay_same), 37.5 (0.4, delay_same), 17.5 (0.3, delay_same), 250 (0.5, delay_same), 125 (0.3, delay_same), 350 (0.3, delay_same), 175 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | fall | zero_offset | 350 (5.2, delay_same_zero_offset), 150 (2.6, delay_opposite_zero_offset), 75 (1.6, delay_opposite_zero_offset), 750 (1.0, delay_same_zero_offset), 35 (0.2, delay_same_zero_offset), 275 (2.8, delay_same_zero_offset), 425 (2.6, delay_opposite_zero_offset), 125 (1.5, delay_opposite_zero_offset), 175 (1.2, delay_opposite_zero_offset), 62.5 (0.8, delay_opposite_zero_offset), 87.5 (0.8, delay_opposite_zero_offset), 625 (0.6, delay_same_zero_offset), 312.5 (1.3, delay_opposite_zero_offset), 237.5 (1.3, delay_same_zero_offset), 387.5 (1.1, delay_opposite_zero_offset), 112.5 (0.6, delay_opposite_zero_offset), 137.5 (0.4, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_opposite_zero_offset), 93.75 (0.3, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 81.25 (0.2, delay_opposite_zero_offset), 218.75 (0.5, delay_opposite_zero_offset), 256.25 (0.4, delay_opposite_zero_offset), 293.75 (0.4, delay_opposite_zero_offset), 331.25 (0.3, delay_opposite_zero_offset), 368.75 (0.3, delay_opposite_zero_offset), 406.25 (0.3, delay_opposite_zero_offset), 106.25 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 68.75 (0.2, delay_opposite_zero_offset) | 300 (3.6, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.4, delay_opposite_zero_offset), 350 (1.6, delay_opposite_zero_offset), 125 (1.2, delay_opposite_zero_offset), 250 (1.2, delay_same_zero_offset), 175 (0.9, delay_opposite_zero_offset), 37.5 (0.8, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 87.5 (0.2, delay_same_zero_offset), 275 (0.5, delay_opposite_zero_offset), 325 (0.4, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 375 (0.3, delay_opposite_zero_offset), 112.5 (0.3, delay_opposite_zero_offset), 17.5 (0.3, delay_opposite_zero_offset), 56.25 (0.2, delay_opposite_zero_offset), 68.75 (0.2, delay_opposite_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_opposite_zero_offset), 137.5 (0.2, delay_opposite_zero_offset), 43.75 (0.2, delay_opposite_zero_offset), 31.25 (0.3, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | rise | over_offset | none | 300 (0.3, delay_opposite), 150 (0.3, delay_opposite), 75 (0.3, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | rise | zero_offset | 350 (2.4, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.4, delay_same_zero_offset), 750 (1.0, delay_opposite_zero_offset), 75 (0.7, delay_same_zero_offset), 275 (0.9, delay_same_zero_offset), 625 (0.8, delay_opposite_zero_offset), 425 (0.8, delay_opposite_zero_offset), 27.5 (0.7, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 42.5 (0.5, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 125 (0.5, delay_opposite_zero_offset), 87.5 (0.4, delay_opposite_zero_offset), 237.5 (0.6, delay_opposite_zero_offset), 312.5 (0.4, delay_same_zero_offset), 462.5 (0.4, delay_opposite_zero_offset), 562.5 (0.4, delay_opposite_zero_offset), 31.25 (0.3, delay_opposite_zero_offset), 23.75 (0.3, delay_opposite_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 38.75 (0.2, delay_opposite_zero_offset), 293.75 (0.2, delay_opposite_zero_offset), 56.25 (0.2, delay_opposite_zero_offset) | 300 (1.5, delay_same_zero_offset), 150 (1.0, delay_same_zero_offset), 37.5 (0.9, delay_opposite_zero_offset), 75 (0.5, delay_same_zero_offset), 17.5 (0.3, delay_opposite_zero_offset), 250 (0.7, delay_same_zero_offset), 125 (0.7, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 175 (0.6, delay_opposite_zero_offset), 350 (0.4, delay_opposite_zero_offset), 87.5 (0.4, delay_opposite_zero_offset), 21.25 (0.3, delay_opposite_zero_offset), 13.75 (0.2, delay_opposite_zero_offset), 31.25 (0.5, delay_opposite_zero_offset), 225 (0.3, delay_opposite_zero_offset), 112.5 (0.3, delay_opposite_zero_offset), 375 (0.2, delay_opposite_zero_offset), 275 (0.4, delay_opposite_zero_offset), 325 (0.3, delay_opposite_zero_offset), 43.75 (0.4, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | fall | over_offset | none | 300 (0.5, delay_same), 150 (0.4, delay_same), 75 (0.3, delay_same), 37.5 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | fall | zero_offset | 350 (5.5, delay_same_zero_offset), 150 (2.6, delay_same_zero_offset), 75 (1.3, delay_same_zero_offset), 35 (0.8, delay_same_zero_offset), 750 (0.3, delay_same_zero_offset), 275 (2.1, delay_opposite_zero_offset), 125 (0.9, delay_same_zero_offset), 425 (0.8, delay_same_zero_offset), 175 (0.4, delay_same_zero_offset), 62.5 (0.3, delay_opposite_zero_offset), 27.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_opposite_zero_offset), 625 (0.2, delay_same_zero_offset), 237.5 (1.5, delay_same_zero_offset), 312.5 (0.9, delay_same_zero_offset), 112.5 (0.4, delay_same_zero_offset), 137.5 (0.4, delay_same_zero_offset), 162.5 (0.3, delay_same_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 42.5 (0.3, delay_same_zero_offset), 218.75 (0.5, delay_same_zero_offset), 293.75 (0.5, delay_same_zero_offset), 331.25 (0.5, delay_same_zero_offset), 256.25 (0.4, delay_same_zero_offset), 187.5 (0.3, delay_same_zero_offset) | 300 (2.5, delay_opposite_zero_offset), 150 (1.7, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 37.5 (0.5, delay_same_zero_offset), 250 (1.9, delay_same_zero_offset), 125 (0.8, delay_same_zero_offset), 350 (0.5, delay_same_zero_offset), 175 (0.4, delay_same_zero_offset), 62.5 (0.3, delay_opposite_zero_offset), 87.5 (0.2, delay_opposite_zero_offset), 225 (0.7, delay_same_zero_offset), 325 (0.6, delay_same_zero_offset), 112.5 (0.3, delay_same_zero_offset), 275 (0.3, delay_opposite_zero_offset), 162.5 (0.3, delay_same_zero_offset), 187.5 (0.3, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 375 (0.2, delay_opposite_zero_offset), 212.5 (0.2, delay_same_zero_offset), 287.5 (0.2, delay_same_zero_offset), 237.5 (0.2, delay_same_zero_offset), 262.5 (0.2, delay_same_zero_offset), 312.5 (0.2, delay_same_zero_offset) | neither | 0 (none) |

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
| sky130_fd_sc_hdll | inv_8 | local | 24.72 | 436.00 | within |

Pairs whose net passes the driver's max_capacitance: none.

## The closed form's zero-length ramps

Where even a step behind R_d Ceff is slower than the driver's own output 20-80 %,
the paper's Thevenin source takes a step; each table document lists these under
`paper.zero_length_ramps`.

- sky130_fd_sc_hdll global, fall: input 10, 17.5, 20, 25, 31.25, 35, 37.5, 43.75, 50, 56.25, 62.5 ps, the driver's own 20-80 % 67.15 to 67.39 ps against a step's 67.41 to 67.43 ps.

## Dense check of the search

At one point per victim edge and searched table (the between point in the last
interval of both axes), 121 offsets in ngspice, refined the same way, against
the search's extreme there. A miss is a dense extreme better than the search's
by more than max(1 % of it, 1 ps); a worse one never is.

| kit | net | victim edge | table | point | search (ps at ps) | dense (ps at ps) | gain (ps) | margin (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | rise | delay_same | b7_6 | 150.83 at -1017.4 | 150.82 at -1016.0 | 0.01 | 1.51 | ok |
| sky130_fd_sc_hd | global | rise | delay_opposite | b7_6 | 922.67 at -111.2 | 922.67 at -111.2 | 0.00 | 9.23 | ok |
| sky130_fd_sc_hd | global | fall | delay_same | b14_12 | -16.95 at -935.0 | -16.95 at -935.2 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hd | global | fall | delay_opposite | b14_12 | 294.57 at -1070.6 | 294.57 at -1070.6 | 0.00 | 2.95 | ok |
| sky130_fd_sc_hd | local | rise | delay_same | b5_7 | 137.02 at -504.0 | 137.02 at -503.3 | 0.00 | 1.37 | ok |
| sky130_fd_sc_hd | local | rise | delay_opposite | b5_7 | 167.75 at -304.2 | 167.75 at -303.6 | 0.00 | 1.68 | ok |
| sky130_fd_sc_hd | local | fall | delay_same | b5_8 | 41.37 at -410.8 | 41.37 at -410.7 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hd | local | fall | delay_opposite | b5_8 | 61.65 at -604.9 | 61.65 at -605.1 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hdll | global | rise | delay_same | b9_6 | 145.63 at -1098.5 | 145.59 at -1099.3 | 0.04 | 1.46 | ok |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_6 | 819.69 at -351.0 | 819.69 at -351.2 | -0.01 | 8.20 | ok |
| sky130_fd_sc_hdll | global | fall | delay_same | b15_13 | -1.03 at -958.0 | -1.04 at -958.5 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b15_13 | 318.44 at -1041.4 | 318.45 at -1039.6 | 0.00 | 3.18 | ok |
| sky130_fd_sc_hdll | local | rise | delay_same | b5_7 | 137.89 at -503.8 | 137.89 at -503.2 | 0.00 | 1.38 | ok |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b5_7 | 169.50 at -334.4 | 169.50 at -335.0 | 0.00 | 1.70 | ok |
| sky130_fd_sc_hdll | local | fall | delay_same | b5_8 | 56.74 at -427.2 | 56.74 at -427.4 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b5_8 | 76.70 at -586.0 | 76.70 at -586.3 | 0.00 | 1.00 | ok |

## Offsets: ngspice's own against the model's

Offsets are the aggressor input start less the victim input start. At a point
between grid points the model's offset comes from its own search there.

| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) | ngspice (ps) | table (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -168.7 | -160.1 | 126.43 | 124.35 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g15_13 | -1126.8 | -1130.6 | 304.13 | 308.67 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -189.7 | -189.3 | 133.39 | 132.87 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -323.3 | -325.6 | 133.00 | 132.57 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -171.9 | -175.6 | 131.43 | 130.75 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b14_12 | -1070.6 | -1069.2 | 294.57 | 298.56 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -128.1 | -127.3 | 10.50 | 9.19 |
| sky130_fd_sc_hd | global | fall | delay_same | g15_13 | -980.4 | -982.9 | -18.09 | -30.14 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -174.0 | -169.2 | 5.65 | 4.84 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -279.8 | -289.2 | 10.49 | 9.33 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -147.9 | -153.0 | 7.26 | 6.10 |
| sky130_fd_sc_hd | global | fall | delay_same | b14_12 | -935.0 | -937.3 | -16.95 | -28.88 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 716.8 | 945.71 | 943.97 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g8_7 | -237.7 | -227.3 | 916.96 | 921.21 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 768.0 | 1000.51 | 1001.75 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 725.8 | 768.0 | 1087.67 | 1132.64 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 751.9 | 980.48 | 981.17 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b7_6 | -111.2 | -99.5 | 922.67 | 931.35 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -93.5 | -109.1 | 69.61 | 66.97 |
| sky130_fd_sc_hd | global | rise | delay_same | g8_7 | -1127.0 | -1124.9 | 163.17 | 157.85 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.3 | -128.9 | 77.25 | 74.39 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -335.5 | -334.5 | 78.65 | 75.63 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -108.0 | -115.6 | 74.71 | 71.97 |
| sky130_fd_sc_hd | global | rise | delay_same | b7_6 | -1017.4 | -1016.1 | 150.83 | 144.65 |
| sky130_fd_sc_hd | global | rise | delay_same | a54.6_v258 | 13.1 | 6.9 | 99.81 | 93.86 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -28.2 | 18.82 | 18.67 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g6_9 | -833.6 | -818.2 | 62.27 | 62.55 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -47.9 | -53.1 | 29.17 | 29.63 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -258.1 | -250.2 | 28.20 | 28.55 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -34.4 | -39.3 | 26.95 | 27.22 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b5_8 | -604.9 | -592.1 | 61.65 | 62.12 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -13.3 | 13.47 | 13.28 |
| sky130_fd_sc_hd | local | fall | delay_same | g6_9 | -581.4 | -568.1 | 42.17 | 39.39 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -32.1 | -34.3 | 21.84 | 21.55 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -179.0 | -182.8 | 23.46 | 23.10 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -20.4 | -22.9 | 20.23 | 19.94 |
| sky130_fd_sc_hd | local | fall | delay_same | b5_8 | -410.8 | -400.5 | 41.37 | 38.34 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | -0.1 | 44.02 | 45.12 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g6_8 | -467.6 | -452.5 | 179.62 | 180.16 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 15.3 | 9.7 | 61.44 | 62.51 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -145.3 | -145.6 | 58.42 | 59.93 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 17.2 | 11.5 | 55.84 | 56.86 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b5_7 | -304.2 | -292.2 | 167.75 | 167.94 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -12.0 | -13.3 | 27.89 | 29.11 |
| sky130_fd_sc_hd | local | rise | delay_same | g6_8 | -713.5 | -711.6 | 149.13 | 147.68 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -30.7 | -28.7 | 44.88 | 45.66 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -218.4 | -212.7 | 46.94 | 47.76 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -24.4 | -21.5 | 39.30 | 40.25 |
| sky130_fd_sc_hd | local | rise | delay_same | b5_7 | -504.0 | -501.2 | 137.02 | 135.00 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -149.0 | -156.5 | 144.54 | 143.83 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g16_14 | -1100.1 | -1098.8 | 329.27 | 335.84 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -182.0 | -191.3 | 151.91 | 152.99 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -319.4 | -321.4 | 151.46 | 152.64 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -168.7 | -173.3 | 150.25 | 150.72 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b15_13 | -1041.4 | -1038.0 | 318.44 | 324.62 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -127.4 | 14.53 | 13.21 |
| sky130_fd_sc_hdll | global | fall | delay_same | g16_14 | -1005.5 | -1013.1 | -1.38 | -16.61 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -166.1 | -168.6 | 13.65 | 11.81 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -291.8 | -293.5 | 16.06 | 14.31 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -149.0 | -152.8 | 13.99 | 12.44 |
| sky130_fd_sc_hdll | global | fall | delay_same | b15_13 | -958.0 | -965.2 | -1.03 | -16.12 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 701.6 | 891.66 | 908.29 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g10_7 | -384.7 | -371.0 | 826.67 | 830.01 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 739.1 | 753.5 | 942.87 | 966.06 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 628.5 | 696.1 | 946.06 | 1005.28 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 722.6 | 737.2 | 924.75 | 945.58 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_6 | -351.0 | -333.9 | 819.69 | 829.13 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | a275_v75 | 443.2 | 489.1 | 909.12 | 953.64 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -95.1 | -109.0 | 66.11 | 63.89 |
| sky130_fd_sc_hdll | global | rise | delay_same | g10_7 | -1135.1 | -1129.7 | 152.30 | 148.50 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -112.9 | -128.8 | 73.35 | 71.07 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -270.5 | -268.7 | 74.18 | 71.77 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -110.0 | -117.4 | 70.93 | 68.73 |
| sky130_fd_sc_hdll | global | rise | delay_same | b9_6 | -1098.5 | -1096.1 | 145.63 | 141.17 |
| sky130_fd_sc_hdll | global | rise | delay_same | a54.6_v258 | 1.9 | 0.4 | 88.32 | 82.48 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.4 | -26.3 | 20.96 | 20.74 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g6_9 | -808.8 | -794.5 | 79.23 | 80.13 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -47.3 | -50.9 | 31.69 | 32.21 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -255.7 | -249.5 | 30.70 | 31.18 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -34.2 | -37.1 | 29.22 | 29.63 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b5_8 | -586.0 | -574.5 | 76.70 | 77.73 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -13.3 | 15.12 | 14.91 |
| sky130_fd_sc_hdll | local | fall | delay_same | g6_9 | -605.9 | -590.8 | 59.42 | 56.78 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -32.0 | -35.1 | 24.42 | 24.32 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -186.6 | -190.1 | 26.00 | 25.83 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -21.0 | -22.7 | 22.55 | 22.38 |
| sky130_fd_sc_hdll | local | fall | delay_same | b5_8 | -427.2 | -416.7 | 56.74 | 53.91 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | -2.2 | 43.40 | 45.04 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g6_8 | -507.5 | -491.8 | 181.36 | 182.80 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 9.7 | 4.0 | 61.32 | 62.70 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -154.7 | -155.6 | 58.70 | 60.31 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 12.4 | 5.1 | 55.51 | 56.94 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b5_7 | -334.4 | -323.1 | 169.50 | 170.42 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | a750_v17.5 | -679.7 | -711.7 | 39.23 | 41.47 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -13.0 | -13.3 | 28.30 | 29.76 |
| sky130_fd_sc_hdll | local | rise | delay_same | g6_8 | -712.5 | -707.0 | 149.58 | 148.75 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -32.7 | -28.6 | 45.72 | 46.68 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -220.6 | -214.7 | 47.70 | 48.70 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -25.8 | -21.5 | 40.01 | 41.15 |
| sky130_fd_sc_hdll | local | rise | delay_same | b5_7 | -503.8 | -502.0 | 137.89 | 136.47 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. Parallel devices of
a cell are merged into one with `m`, so the hd `inv_8` runs as 2 devices like its
hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 837 | 217.0 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 25 | 6.2 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 25 | 7.5 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 25 | 6.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 25 | 8.4 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 25 | 8.1 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 25 | 7.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 25 | 7.4 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 25 | 7.3 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 6.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 5.3 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 5.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-sweep | 488 | 86.3 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step0 | 4 | 4.3 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step1 | 4 | 6.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step2 | 4 | 4.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step3 | 4 | 4.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step4 | 4 | 6.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step5 | 4 | 6.2 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step6 | 4 | 6.0 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step7 | 4 | 5.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-fixed | 805 | 220.1 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step0 | 27 | 10.5 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step1 | 27 | 8.1 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step2 | 27 | 7.7 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step3 | 27 | 10.8 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step4 | 27 | 10.3 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step5 | 27 | 8.5 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step6 | 27 | 10.4 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step7 | 27 | 10.5 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-noise | 12 | 7.4 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 5.9 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 5.9 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-sweep | 488 | 150.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step0 | 5 | 7.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step1 | 5 | 5.5 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step2 | 5 | 5.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step3 | 5 | 7.0 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step4 | 5 | 7.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step5 | 5 | 7.1 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step6 | 5 | 6.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step7 | 5 | 6.4 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 869 | 214.4 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 26 | 6.4 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 26 | 6.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 26 | 6.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 26 | 9.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 26 | 5.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 26 | 7.0 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 26 | 8.4 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 26 | 8.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 6.0 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 5.0 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 7.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-sweep | 488 | 88.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step0 | 4 | 6.0 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step1 | 4 | 5.2 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step2 | 4 | 5.0 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step3 | 4 | 6.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step4 | 4 | 5.7 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step5 | 4 | 5.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step6 | 4 | 5.2 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step7 | 4 | 5.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 836 | 194.4 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 27 | 8.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 27 | 9.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 27 | 9.2 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 27 | 8.6 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 27 | 8.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 27 | 8.4 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 27 | 8.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 27 | 9.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-noise | 12 | 8.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 5.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 5.5 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-sweep | 488 | 165.1 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step0 | 4 | 7.4 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step1 | 4 | 8.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step2 | 4 | 7.3 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step3 | 4 | 8.8 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step4 | 4 | 7.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step5 | 4 | 6.0 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step6 | 4 | 7.0 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step7 | 4 | 8.2 | no |
