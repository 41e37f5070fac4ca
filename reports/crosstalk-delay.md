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
| sky130_fd_sc_hd | global | fall | delay_opposite | 0.401 | g15_13 | 310.24 | 304.13 | 270.08 | 268.74 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset (listed) | 1.070 | a50_v10 | 75.90 | 80.18 | 87.03 | 84.27 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.485 | g0_0 | 75.95 | 77.84 | 79.23 | 77.92 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 3.254 | b14_12 | -23.46 | -16.95 | 158.40 | 158.02 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset (listed) | 1.100 | a10_v125 | -6.94 | -4.74 | 73.28 | 73.42 |
| sky130_fd_sc_hd | global | rise | delay_opposite | 0.130 | g4_2 | 1095.14 | 1088.04 | 861.59 | 887.94 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 0.272 | g38_37 | 372.53 | 377.68 | 415.71 | 413.96 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.071 | b1_1 | 277.32 | 276.34 | 284.65 | 284.23 |
| sky130_fd_sc_hd | global | rise | delay_same | 0.255 | g4_2 | 77.04 | 78.03 | 113.16 | 113.23 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset | 0.837 | a62.5_v393.75 | 129.04 | 123.85 | 388.04 | 387.07 |
| sky130_fd_sc_hd | local | fall | delay_opposite | 0.200 | g0_0 | 18.42 | 18.82 | 17.48 | 17.47 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.224 | g0_0 | 16.95 | 17.40 | 16.96 | 16.96 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.279 | b5_8 | 52.86 | 53.61 | 53.71 | 53.71 |
| sky130_fd_sc_hd | local | fall | delay_same | 0.966 | b5_8 | 39.37 | 41.37 | 52.30 | 52.30 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset | 0.527 | a331.25_v400 | 35.01 | 36.06 | 53.58 | 53.58 |
| sky130_fd_sc_hd | local | rise | delay_opposite | 0.139 | b1_1 | 55.45 | 55.84 | 53.05 | 52.99 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset | 0.427 | g4_2 | 46.11 | 47.12 | 44.37 | 44.30 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.078 | b6_7 | 151.74 | 152.33 | 151.59 | 151.59 |
| sky130_fd_sc_hd | local | rise | delay_same | 0.127 | b6_7 | 136.15 | 137.02 | 148.14 | 148.14 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset | 0.136 | b1_1 | 32.67 | 32.39 | 35.52 | 35.51 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | 0.494 | g16_14 | 337.39 | 329.27 | 293.08 | 291.55 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset (listed) | 1.053 | a50_v10 | 83.12 | 87.74 | 160.14 | 159.25 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.446 | g0_0 | 83.16 | 85.05 | 88.20 | 86.51 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 3.947 | b15_13 | -8.93 | -1.03 | 174.42 | 174.06 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset (listed) | 1.070 | a10_v175 | -32.07 | -29.93 | 110.34 | 110.63 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | 0.395 | g2_2 | 961.47 | 942.87 | 826.18 | 854.95 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 0.325 | g38_37 | 364.83 | 370.87 | 405.90 | 404.21 |
| sky130_fd_sc_hdll | global | rise | delay_quiet | 0.116 | b1_1 | 257.83 | 256.35 | 268.68 | 268.10 |
| sky130_fd_sc_hdll | global | rise | delay_same | 0.298 | g9_7 | 154.57 | 152.30 | 294.03 | 294.13 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset (listed) | 1.121 | a62.5_v400 | 111.31 | 105.40 | 383.56 | 382.74 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | 0.348 | g0_0 | 20.27 | 20.96 | 19.37 | 19.36 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.372 | g0_0 | 18.73 | 19.47 | 18.87 | 18.87 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.365 | g0_0 | 17.93 | 18.66 | 18.40 | 18.40 |
| sky130_fd_sc_hdll | local | fall | delay_same | 0.598 | b5_8 | 55.04 | 56.74 | 67.64 | 67.64 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.342 | g0_0 | 15.77 | 16.45 | 17.11 | 17.11 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | 0.293 | a750_v17.5 | 39.82 | 39.23 | 40.70 | 40.70 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset | 0.275 | g4_2 | 45.01 | 45.64 | 44.13 | 44.06 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.144 | b5_7 | 152.63 | 153.73 | 153.78 | 153.78 |
| sky130_fd_sc_hdll | local | rise | delay_same | 0.208 | b5_7 | 136.45 | 137.89 | 150.59 | 150.59 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset | 0.192 | b1_1 | 33.37 | 32.99 | 36.17 | 36.17 |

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
| sky130_fd_sc_hd | global | rise/table | 15: v10: worst 1032.48 ps at aggressor 100 ps > 984.92 ps at 50 ps |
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
| sky130_fd_sc_hd | global | rise | over_offset | 350 (0.4, delay_opposite), 150 (0.3, delay_opposite), 750 (0.3, delay_opposite), 175 (0.2, delay_opposite) | 150 (0.4, delay_same), 300 (0.4, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | global | rise | zero_offset | 750 (31.0, delay_opposite_zero_offset), 150 (2.4, delay_same_zero_offset), 350 (1.6, delay_same_zero_offset), 75 (0.5, delay_same_zero_offset), 625 (31.5, delay_opposite_zero_offset), 875 (18.8, delay_opposite_zero_offset), 125 (0.7, delay_same_zero_offset), 275 (0.6, delay_same_zero_offset), 425 (0.4, delay_same_zero_offset), 175 (0.4, delay_same_zero_offset), 562.5 (31.8, delay_opposite_zero_offset), 687.5 (25.8, delay_opposite_zero_offset), 812.5 (18.9, delay_opposite_zero_offset), 237.5 (0.3, delay_opposite_zero_offset), 593.75 (30.0, delay_opposite_zero_offset), 656.25 (26.0, delay_opposite_zero_offset), 718.75 (22.6, delay_opposite_zero_offset), 781.25 (19.4, delay_opposite_zero_offset), 843.75 (16.2, delay_opposite_zero_offset), 531.25 (7.8, delay_opposite_zero_offset), 312.5 (0.2, delay_opposite_zero_offset), 546.875 (32.5, delay_opposite_zero_offset), 578.125 (30.7, delay_opposite_zero_offset), 609.375 (28.3, delay_opposite_zero_offset), 640.625 (26.2, delay_opposite_zero_offset), 671.875 (23.9, delay_opposite_zero_offset), 703.125 (22.6, delay_opposite_zero_offset), 570.312 (30.7, delay_opposite_zero_offset), 585.938 (29.3, delay_opposite_zero_offset), 601.562 (28.4, delay_opposite_zero_offset), 597.656 (28.4, delay_opposite_zero_offset), 595.703 (28.4, delay_opposite_zero_offset) | 300 (2.8, delay_same_zero_offset), 150 (0.4, delay_opposite_zero_offset), 75 (0.2, delay_opposite_zero_offset), 250 (20.4, delay_opposite_zero_offset), 350 (0.8, delay_same_zero_offset), 125 (0.2, delay_opposite_zero_offset), 175 (0.2, delay_opposite_zero_offset), 112.5 (26.6, delay_opposite_zero_offset), 275 (6.5, delay_opposite_zero_offset), 375 (0.2, delay_same_zero_offset), 325 (0.2, delay_same_zero_offset), 187.5 (23.1, delay_opposite_zero_offset), 262.5 (19.8, delay_opposite_zero_offset), 37.5 (7.6, delay_opposite_zero_offset), 118.75 (7.2, delay_opposite_zero_offset), 362.5 (6.3, delay_opposite_zero_offset), 31.25 (31.0, delay_opposite_zero_offset), 62.5 (29.0, delay_opposite_zero_offset), 193.75 (22.9, delay_opposite_zero_offset), 225 (21.6, delay_opposite_zero_offset), 268.75 (19.6, delay_opposite_zero_offset), 312.5 (18.3, delay_opposite_zero_offset), 387.5 (15.6, delay_opposite_zero_offset), 115.625 (7.2, delay_opposite_zero_offset), 68.75 (28.7, delay_opposite_zero_offset), 87.5 (27.8, delay_opposite_zero_offset), 114.062 (26.4, delay_opposite_zero_offset), 212.5 (22.1, delay_opposite_zero_offset), 71.875 (28.6, delay_opposite_zero_offset), 81.25 (28.1, delay_opposite_zero_offset), 78.125 (28.3, delay_opposite_zero_offset), 93.75 (27.5, delay_opposite_zero_offset) | row, column | 43 (delay_opposite_zero_offset) |
| sky130_fd_sc_hd | global | fall | over_offset | 750 (2.6, delay_same), 350 (2.1, delay_same), 150 (0.3, delay_same), 625 (1.0, delay_same), 875 (0.7, delay_same), 425 (0.6, delay_same), 275 (0.2, delay_same), 562.5 (0.3, delay_same), 687.5 (0.2, delay_same) | 300 (1.5, delay_same), 150 (1.0, delay_same), 75 (0.6, delay_same), 37.5 (0.3, delay_same), 17.5 (0.3, delay_same), 250 (0.5, delay_same), 125 (0.3, delay_same), 350 (0.3, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hd | global | fall | zero_offset | 350 (5.7, delay_same_zero_offset), 150 (2.0, delay_same_zero_offset), 75 (1.6, delay_opposite_zero_offset), 750 (1.1, delay_same_zero_offset), 35 (0.4, delay_same_zero_offset), 275 (3.4, delay_same_zero_offset), 425 (1.9, delay_opposite_zero_offset), 125 (1.4, delay_opposite_zero_offset), 175 (1.0, delay_opposite_zero_offset), 62.5 (0.8, delay_opposite_zero_offset), 625 (0.6, delay_same_zero_offset), 87.5 (0.5, delay_opposite_zero_offset), 237.5 (1.2, delay_same_zero_offset), 312.5 (1.2, delay_opposite_zero_offset), 387.5 (1.1, delay_opposite_zero_offset), 112.5 (0.6, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_opposite_zero_offset), 68.75 (0.3, delay_opposite_zero_offset), 81.25 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 218.75 (0.5, delay_opposite_zero_offset), 256.25 (0.5, delay_opposite_zero_offset), 293.75 (0.4, delay_opposite_zero_offset), 331.25 (0.3, delay_opposite_zero_offset), 368.75 (0.3, delay_opposite_zero_offset), 406.25 (0.2, delay_opposite_zero_offset) | 300 (4.1, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.5, delay_opposite_zero_offset), 37.5 (0.3, delay_same_zero_offset), 350 (1.4, delay_opposite_zero_offset), 250 (1.4, delay_same_zero_offset), 125 (1.1, delay_opposite_zero_offset), 175 (0.7, delay_opposite_zero_offset), 62.5 (0.3, delay_opposite_zero_offset), 87.5 (0.2, delay_same_zero_offset), 43.75 (0.2, delay_opposite_zero_offset), 275 (0.6, delay_opposite_zero_offset), 375 (0.4, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 325 (0.3, delay_same_zero_offset), 137.5 (0.3, delay_opposite_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_opposite_zero_offset), 112.5 (0.4, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hd | local | rise | over_offset | 350 (0.2, delay_opposite) | 300 (0.3, delay_opposite), 75 (0.3, delay_same), 150 (0.3, delay_opposite) | neither | 0 (none) |
| sky130_fd_sc_hd | local | rise | zero_offset | 350 (2.5, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.5, delay_same_zero_offset), 750 (1.1, delay_opposite_zero_offset), 75 (0.8, delay_same_zero_offset), 27.5 (1.0, delay_opposite_zero_offset), 275 (0.9, delay_opposite_zero_offset), 42.5 (0.8, delay_opposite_zero_offset), 625 (0.8, delay_opposite_zero_offset), 125 (0.6, delay_opposite_zero_offset), 62.5 (0.5, delay_opposite_zero_offset), 425 (0.5, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 237.5 (0.7, delay_same_zero_offset), 31.25 (0.6, delay_opposite_zero_offset), 312.5 (0.4, delay_same_zero_offset), 38.75 (0.3, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 462.5 (0.3, delay_opposite_zero_offset), 23.75 (0.3, delay_opposite_zero_offset), 562.5 (0.3, delay_opposite_zero_offset), 387.5 (0.2, delay_same_zero_offset), 112.5 (0.2, delay_same_zero_offset), 46.25 (0.2, delay_opposite_zero_offset), 256.25 (0.2, delay_same_zero_offset), 293.75 (0.2, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 218.75 (0.2, delay_same_zero_offset), 68.75 (0.2, delay_opposite_zero_offset) | 150 (1.2, delay_same_zero_offset), 300 (1.2, delay_same_zero_offset), 37.5 (1.0, delay_opposite_zero_offset), 75 (0.7, delay_opposite_zero_offset), 17.5 (0.5, delay_opposite_zero_offset), 250 (0.9, delay_same_zero_offset), 125 (0.7, delay_opposite_zero_offset), 62.5 (0.5, delay_opposite_zero_offset), 175 (0.5, delay_opposite_zero_offset), 13.75 (0.3, delay_opposite_zero_offset), 21.25 (0.3, delay_opposite_zero_offset), 31.25 (0.3, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 350 (0.2, delay_same_zero_offset), 225 (0.4, delay_same_zero_offset), 43.75 (0.3, delay_opposite_zero_offset), 325 (0.3, delay_same_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 28.125 (0.2, delay_opposite_zero_offset), 112.5 (0.2, delay_opposite_zero_offset), 275 (0.3, delay_opposite_zero_offset), 375 (0.3, delay_same_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hd | local | fall | over_offset | none | 300 (0.6, delay_same), 150 (0.4, delay_same), 75 (0.3, delay_opposite), 37.5 (0.2, delay_opposite) | neither | 0 (none) |
| sky130_fd_sc_hd | local | fall | zero_offset | 350 (6.2, delay_same_zero_offset), 150 (2.7, delay_same_zero_offset), 75 (1.0, delay_same_zero_offset), 35 (0.7, delay_same_zero_offset), 750 (0.4, delay_same_zero_offset), 275 (2.3, delay_same_zero_offset), 125 (0.9, delay_opposite_zero_offset), 425 (0.7, delay_same_zero_offset), 175 (0.5, delay_opposite_zero_offset), 62.5 (0.4, delay_same_zero_offset), 87.5 (0.4, delay_opposite_zero_offset), 625 (0.3, delay_same_zero_offset), 27.5 (0.3, delay_same_zero_offset), 237.5 (1.7, delay_same_zero_offset), 312.5 (1.7, delay_same_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 112.5 (0.3, delay_same_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_same_zero_offset), 462.5 (0.2, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 562.5 (0.2, delay_same_zero_offset), 42.5 (0.2, delay_opposite_zero_offset), 256.25 (0.7, delay_same_zero_offset), 218.75 (0.6, delay_same_zero_offset), 293.75 (0.6, delay_same_zero_offset), 331.25 (0.5, delay_same_zero_offset), 228.125 (0.2, delay_same_zero_offset) | 300 (3.3, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 37.5 (0.5, delay_same_zero_offset), 250 (1.8, delay_same_zero_offset), 350 (0.7, delay_opposite_zero_offset), 125 (0.6, delay_opposite_zero_offset), 175 (0.6, delay_opposite_zero_offset), 62.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_same_zero_offset), 225 (0.7, delay_same_zero_offset), 275 (0.5, delay_opposite_zero_offset), 325 (0.3, delay_opposite_zero_offset), 112.5 (0.2, delay_opposite_zero_offset), 375 (0.2, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 212.5 (0.3, delay_same_zero_offset), 187.5 (0.2, delay_same_zero_offset), 387.5 (0.2, delay_same_zero_offset), 237.5 (0.2, delay_same_zero_offset), 262.5 (0.2, delay_same_zero_offset), 337.5 (0.2, delay_same_zero_offset), 362.5 (0.2, delay_same_zero_offset), 287.5 (0.2, delay_same_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | rise | over_offset | 350 (0.2, delay_same), 750 (0.2, delay_same), 875 (0.3, delay_opposite) | 150 (0.4, delay_same), 300 (0.4, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | rise | zero_offset | 750 (29.2, delay_opposite_zero_offset), 350 (8.7, delay_opposite_zero_offset), 150 (2.9, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 35 (0.2, delay_same_zero_offset), 625 (30.3, delay_opposite_zero_offset), 875 (14.8, delay_opposite_zero_offset), 425 (8.2, delay_opposite_zero_offset), 125 (1.0, delay_same_zero_offset), 275 (0.7, delay_same_zero_offset), 175 (0.5, delay_same_zero_offset), 87.5 (0.3, delay_same_zero_offset), 62.5 (0.2, delay_same_zero_offset), 562.5 (30.6, delay_opposite_zero_offset), 687.5 (20.0, delay_opposite_zero_offset), 812.5 (14.6, delay_opposite_zero_offset), 462.5 (7.9, delay_opposite_zero_offset), 112.5 (0.3, delay_same_zero_offset), 237.5 (0.2, delay_same_zero_offset), 137.5 (0.2, delay_same_zero_offset), 312.5 (0.2, delay_same_zero_offset), 531.25 (30.8, delay_opposite_zero_offset), 593.75 (25.6, delay_opposite_zero_offset), 656.25 (21.2, delay_opposite_zero_offset), 718.75 (18.1, delay_opposite_zero_offset), 781.25 (14.4, delay_opposite_zero_offset), 481.25 (7.7, delay_opposite_zero_offset), 490.625 (32.6, delay_opposite_zero_offset), 515.625 (30.9, delay_opposite_zero_offset), 546.875 (27.3, delay_opposite_zero_offset), 485.938 (32.7, delay_opposite_zero_offset), 483.594 (32.7, delay_opposite_zero_offset) | 37.5 (7.5, delay_opposite_zero_offset), 300 (3.7, delay_same_zero_offset), 150 (0.4, delay_opposite_zero_offset), 31.25 (31.3, delay_opposite_zero_offset), 350 (15.8, delay_opposite_zero_offset), 250 (0.8, delay_same_zero_offset), 34.375 (31.1, delay_opposite_zero_offset), 375 (15.0, delay_opposite_zero_offset), 225 (6.9, delay_opposite_zero_offset), 325 (0.3, delay_same_zero_offset), 275 (0.2, delay_same_zero_offset), 125 (0.2, delay_opposite_zero_offset), 112.5 (26.3, delay_opposite_zero_offset), 287.5 (18.4, delay_opposite_zero_offset), 35.9375 (7.5, delay_opposite_zero_offset), 212.5 (6.8, delay_opposite_zero_offset), 387.5 (6.0, delay_opposite_zero_offset), 175 (0.2, delay_opposite_zero_offset), 35.1562 (30.9, delay_opposite_zero_offset), 75 (28.5, delay_opposite_zero_offset), 118.75 (26.0, delay_opposite_zero_offset), 162.5 (24.0, delay_opposite_zero_offset), 206.25 (21.9, delay_opposite_zero_offset), 262.5 (6.7, delay_opposite_zero_offset), 293.75 (6.4, delay_opposite_zero_offset), 17.5 (32.2, delay_opposite_zero_offset), 35.5469 (30.9, delay_opposite_zero_offset), 121.875 (25.9, delay_opposite_zero_offset), 290.625 (18.1, delay_opposite_zero_offset), 13.75 (32.5, delay_opposite_zero_offset), 21.25 (32.0, delay_opposite_zero_offset), 11.875 (32.6, delay_opposite_zero_offset) | row, column | 29 (delay_opposite_zero_offset) |
| sky130_fd_sc_hdll | global | fall | over_offset | 750 (3.4, delay_same), 350 (1.2, delay_same), 150 (0.3, delay_same), 625 (1.0, delay_same), 875 (0.7, delay_same), 425 (0.6, delay_same), 562.5 (0.3, delay_same), 687.5 (0.2, delay_same), 387.5 (0.2, delay_same), 275 (0.2, delay_same) | 300 (1.6, delay_same), 150 (1.1, delay_same), 75 (0.6, delay_same), 37.5 (0.4, delay_same), 17.5 (0.3, delay_same), 250 (0.5, delay_same), 125 (0.3, delay_same), 350 (0.3, delay_same), 175 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | global | fall | zero_offset | 350 (5.2, delay_same_zero_offset), 150 (2.6, delay_opposite_zero_offset), 75 (1.6, delay_opposite_zero_offset), 750 (1.0, delay_same_zero_offset), 35 (0.3, delay_same_zero_offset), 275 (2.8, delay_same_zero_offset), 425 (2.6, delay_opposite_zero_offset), 125 (1.5, delay_opposite_zero_offset), 175 (1.2, delay_opposite_zero_offset), 62.5 (0.8, delay_opposite_zero_offset), 87.5 (0.8, delay_opposite_zero_offset), 625 (0.6, delay_same_zero_offset), 312.5 (1.3, delay_opposite_zero_offset), 237.5 (1.3, delay_same_zero_offset), 387.5 (1.1, delay_opposite_zero_offset), 112.5 (0.6, delay_opposite_zero_offset), 137.5 (0.4, delay_opposite_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 187.5 (0.3, delay_opposite_zero_offset), 93.75 (0.3, delay_opposite_zero_offset), 162.5 (0.3, delay_opposite_zero_offset), 81.25 (0.2, delay_opposite_zero_offset), 218.75 (0.5, delay_opposite_zero_offset), 256.25 (0.4, delay_opposite_zero_offset), 293.75 (0.4, delay_opposite_zero_offset), 331.25 (0.3, delay_opposite_zero_offset), 368.75 (0.3, delay_opposite_zero_offset), 406.25 (0.3, delay_opposite_zero_offset), 106.25 (0.2, delay_opposite_zero_offset), 562.5 (0.2, delay_same_zero_offset), 68.75 (0.2, delay_opposite_zero_offset) | 300 (3.5, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.4, delay_opposite_zero_offset), 350 (1.6, delay_opposite_zero_offset), 125 (1.2, delay_opposite_zero_offset), 250 (1.1, delay_same_zero_offset), 175 (0.9, delay_opposite_zero_offset), 37.5 (0.8, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 87.5 (0.2, delay_same_zero_offset), 275 (0.5, delay_opposite_zero_offset), 325 (0.4, delay_opposite_zero_offset), 375 (0.3, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 112.5 (0.3, delay_opposite_zero_offset), 17.5 (0.3, delay_opposite_zero_offset), 56.25 (0.2, delay_opposite_zero_offset), 68.75 (0.2, delay_opposite_zero_offset), 187.5 (0.2, delay_opposite_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 137.5 (0.2, delay_opposite_zero_offset), 43.75 (0.2, delay_opposite_zero_offset), 31.25 (0.3, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | rise | over_offset | none | 150 (0.3, delay_same), 300 (0.3, delay_opposite), 75 (0.3, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | rise | zero_offset | 350 (2.3, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.4, delay_same_zero_offset), 750 (1.0, delay_opposite_zero_offset), 75 (0.6, delay_same_zero_offset), 275 (0.8, delay_same_zero_offset), 625 (0.8, delay_opposite_zero_offset), 425 (0.7, delay_opposite_zero_offset), 27.5 (0.7, delay_opposite_zero_offset), 62.5 (0.6, delay_opposite_zero_offset), 42.5 (0.6, delay_opposite_zero_offset), 125 (0.5, delay_opposite_zero_offset), 175 (0.3, delay_opposite_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 237.5 (0.7, delay_same_zero_offset), 312.5 (0.4, delay_same_zero_offset), 23.75 (0.4, delay_opposite_zero_offset), 31.25 (0.4, delay_opposite_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 562.5 (0.3, delay_opposite_zero_offset), 38.75 (0.3, delay_opposite_zero_offset), 462.5 (0.2, delay_opposite_zero_offset), 112.5 (0.2, delay_same_zero_offset), 56.25 (0.3, delay_opposite_zero_offset), 218.75 (0.2, delay_same_zero_offset) | 300 (1.4, delay_same_zero_offset), 150 (1.0, delay_same_zero_offset), 37.5 (0.9, delay_opposite_zero_offset), 75 (0.6, delay_same_zero_offset), 17.5 (0.3, delay_opposite_zero_offset), 250 (0.7, delay_same_zero_offset), 125 (0.5, delay_opposite_zero_offset), 62.5 (0.5, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 350 (0.4, delay_opposite_zero_offset), 21.25 (0.4, delay_opposite_zero_offset), 13.75 (0.3, delay_opposite_zero_offset), 87.5 (0.2, delay_opposite_zero_offset), 31.25 (0.5, delay_opposite_zero_offset), 225 (0.3, delay_same_zero_offset), 375 (0.3, delay_opposite_zero_offset), 325 (0.2, delay_same_zero_offset), 275 (0.3, delay_opposite_zero_offset), 28.125 (0.2, delay_opposite_zero_offset), 43.75 (0.3, delay_opposite_zero_offset) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | fall | over_offset | none | 300 (0.5, delay_same), 150 (0.4, delay_same), 75 (0.3, delay_same), 37.5 (0.2, delay_same) | neither | 0 (none) |
| sky130_fd_sc_hdll | local | fall | zero_offset | 350 (4.5, delay_same_zero_offset), 150 (2.3, delay_same_zero_offset), 75 (1.0, delay_same_zero_offset), 35 (0.6, delay_same_zero_offset), 750 (0.3, delay_same_zero_offset), 275 (2.0, delay_opposite_zero_offset), 125 (0.7, delay_opposite_zero_offset), 425 (0.6, delay_opposite_zero_offset), 175 (0.3, delay_opposite_zero_offset), 62.5 (0.3, delay_same_zero_offset), 27.5 (0.3, delay_same_zero_offset), 87.5 (0.3, delay_opposite_zero_offset), 625 (0.2, delay_same_zero_offset), 237.5 (1.3, delay_same_zero_offset), 312.5 (1.2, delay_same_zero_offset), 112.5 (0.3, delay_opposite_zero_offset), 387.5 (0.3, delay_opposite_zero_offset), 187.5 (0.2, delay_same_zero_offset), 162.5 (0.2, delay_opposite_zero_offset), 42.5 (0.2, delay_opposite_zero_offset), 218.75 (0.5, delay_same_zero_offset), 331.25 (0.4, delay_same_zero_offset), 293.75 (0.2, delay_same_zero_offset), 256.25 (0.5, delay_same_zero_offset), 137.5 (0.3, delay_opposite_zero_offset) | 300 (2.5, delay_opposite_zero_offset), 150 (1.6, delay_same_zero_offset), 75 (0.9, delay_same_zero_offset), 37.5 (0.5, delay_same_zero_offset), 17.5 (0.2, delay_same_zero_offset), 250 (1.4, delay_same_zero_offset), 125 (0.6, delay_opposite_zero_offset), 175 (0.4, delay_opposite_zero_offset), 350 (0.4, delay_opposite_zero_offset), 62.5 (0.3, delay_same_zero_offset), 87.5 (0.2, delay_same_zero_offset), 225 (0.6, delay_same_zero_offset), 275 (0.4, delay_same_zero_offset), 112.5 (0.2, delay_opposite_zero_offset), 375 (0.4, delay_same_zero_offset), 325 (0.3, delay_same_zero_offset), 212.5 (0.2, delay_same_zero_offset), 187.5 (0.2, delay_same_zero_offset) | neither | 0 (none) |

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

- sky130_fd_sc_hdll global, fall: input 10, 17.5, 20, 25, 37.5, 50 ps, the driver's own 20-80 % 67.15 to 67.19 ps against a step's 67.41 to 67.43 ps.

## Dense check of the search

The run named above did not include the dense check (`acxpi verify --dense`).

## Offsets: ngspice's own against the model's

Offsets are the aggressor input start less the victim input start. At a point
between grid points the model's offset comes from its own search there.

| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) | ngspice (ps) | table (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -168.7 | -164.6 | 126.43 | 124.20 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g15_13 | -1126.8 | -1128.8 | 304.13 | 310.24 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -189.7 | -201.3 | 133.39 | 132.75 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -323.3 | -333.2 | 133.00 | 132.47 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -171.9 | -183.7 | 131.43 | 130.62 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b14_12 | -1070.6 | -1071.8 | 294.57 | 300.06 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -128.1 | -130.4 | 10.50 | 10.66 |
| sky130_fd_sc_hd | global | fall | delay_same | g15_13 | -980.4 | -983.1 | -18.09 | -24.60 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -174.0 | -170.5 | 5.65 | 7.80 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -279.8 | -290.8 | 10.49 | 11.54 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -147.9 | -154.6 | 7.26 | 8.72 |
| sky130_fd_sc_hd | global | fall | delay_same | b14_12 | -935.0 | -937.6 | -16.95 | -23.46 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 716.3 | 945.71 | 946.38 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g10_7 | -237.7 | -246.3 | 916.96 | 912.57 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 767.5 | 1000.51 | 1002.82 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 764.5 | 767.5 | 1088.04 | 1095.14 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 751.4 | 980.48 | 982.74 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b9_6 | -111.2 | -117.6 | 922.67 | 922.66 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -93.5 | -97.2 | 69.61 | 68.90 |
| sky130_fd_sc_hd | global | rise | delay_same | g10_7 | -1127.0 | -1116.8 | 163.17 | 164.88 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.3 | -124.8 | 77.25 | 76.34 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -252.4 | -264.5 | 78.03 | 77.04 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -108.0 | -115.5 | 74.71 | 73.92 |
| sky130_fd_sc_hd | global | rise | delay_same | b9_6 | -1017.4 | -1009.1 | 150.83 | 151.04 |
| sky130_fd_sc_hd | global | rise | delay_same | a54.6_v258 | 13.1 | 10.1 | 99.81 | 99.41 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -20.3 | 18.82 | 18.42 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g6_9 | -833.6 | -832.7 | 62.27 | 62.47 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -47.9 | -56.0 | 29.17 | 29.26 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -258.1 | -256.6 | 28.20 | 28.27 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -34.4 | -45.3 | 26.95 | 26.85 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b5_8 | -604.9 | -603.5 | 61.65 | 61.94 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -11.3 | 13.47 | 13.24 |
| sky130_fd_sc_hd | local | fall | delay_same | g6_9 | -581.4 | -582.0 | 42.17 | 40.62 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -32.1 | -35.9 | 21.84 | 21.66 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -179.0 | -186.5 | 23.46 | 23.32 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -20.4 | -22.9 | 20.23 | 20.02 |
| sky130_fd_sc_hd | local | fall | delay_same | b5_8 | -410.8 | -412.4 | 41.37 | 39.37 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | -0.5 | 44.02 | 43.81 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g7_8 | -467.6 | -461.8 | 179.62 | 180.01 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 15.3 | 5.4 | 61.44 | 61.12 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -145.3 | -151.4 | 58.42 | 58.07 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 17.2 | 6.7 | 55.84 | 55.45 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b6_7 | -304.2 | -300.1 | 167.75 | 167.49 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -12.0 | -11.3 | 27.89 | 28.09 |
| sky130_fd_sc_hd | local | rise | delay_same | g7_8 | -713.5 | -711.3 | 149.13 | 149.43 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -30.7 | -29.6 | 44.88 | 44.66 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -218.4 | -215.5 | 46.94 | 46.83 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -24.4 | -21.6 | 39.30 | 39.27 |
| sky130_fd_sc_hd | local | rise | delay_same | b6_7 | -504.0 | -501.3 | 137.02 | 136.15 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -149.0 | -156.4 | 144.54 | 143.85 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g16_14 | -1100.1 | -1092.7 | 329.27 | 337.39 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -182.0 | -193.2 | 151.91 | 153.02 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -319.4 | -325.5 | 151.46 | 152.68 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -168.7 | -179.6 | 150.25 | 150.73 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b15_13 | -1041.4 | -1037.7 | 318.44 | 326.26 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -129.3 | 14.53 | 14.68 |
| sky130_fd_sc_hdll | global | fall | delay_same | g16_14 | -1005.5 | -1011.8 | -1.38 | -9.25 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -166.1 | -169.5 | 13.65 | 14.46 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -291.8 | -293.5 | 16.06 | 16.63 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -149.0 | -152.8 | 13.99 | 14.77 |
| sky130_fd_sc_hdll | global | fall | delay_same | b15_13 | -958.0 | -966.0 | -1.03 | -8.93 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 701.6 | 891.66 | 906.03 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g9_7 | -384.7 | -404.8 | 826.67 | 817.89 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 739.1 | 753.5 | 942.87 | 961.47 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 547.5 | 560.8 | 929.28 | 946.31 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 722.6 | 737.2 | 924.75 | 941.92 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b8_6 | -351.0 | -360.4 | 819.69 | 815.53 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | a275_v75 | 443.2 | 454.4 | 909.12 | 926.57 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -95.1 | -109.1 | 66.11 | 65.52 |
| sky130_fd_sc_hdll | global | rise | delay_same | g9_7 | -1135.1 | -1125.4 | 152.30 | 154.57 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -112.9 | -127.6 | 73.35 | 72.71 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -334.6 | -340.3 | 74.81 | 74.00 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -110.0 | -117.5 | 70.93 | 70.37 |
| sky130_fd_sc_hdll | global | rise | delay_same | b8_6 | -1098.5 | -1092.6 | 145.63 | 146.53 |
| sky130_fd_sc_hdll | global | rise | delay_same | a54.6_v258 | 1.9 | 2.8 | 88.32 | 87.81 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.4 | -20.4 | 20.96 | 20.27 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g6_9 | -808.8 | -812.0 | 79.23 | 79.80 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -47.3 | -53.4 | 31.69 | 31.64 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -255.7 | -254.0 | 30.70 | 30.66 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -34.2 | -30.5 | 29.22 | 29.07 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b5_8 | -586.0 | -588.0 | 76.70 | 77.33 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -11.3 | 15.12 | 14.63 |
| sky130_fd_sc_hdll | local | fall | delay_same | g6_9 | -605.9 | -608.2 | 59.42 | 58.17 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -32.0 | -32.7 | 24.42 | 24.29 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -186.6 | -184.8 | 26.00 | 25.88 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -21.0 | -20.6 | 22.55 | 22.31 |
| sky130_fd_sc_hdll | local | fall | delay_same | b5_8 | -427.2 | -430.8 | 56.74 | 55.04 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | -2.4 | 43.40 | 43.62 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g6_8 | -507.5 | -506.9 | 181.36 | 180.95 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 9.7 | 0.0 | 61.32 | 61.30 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -154.7 | -161.5 | 58.70 | 58.41 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 12.4 | 1.3 | 55.51 | 55.53 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b5_7 | -334.4 | -336.5 | 169.50 | 168.69 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | a750_v17.5 | -679.7 | -738.1 | 39.23 | 39.82 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -13.0 | -11.3 | 28.30 | 28.60 |
| sky130_fd_sc_hdll | local | rise | delay_same | g6_8 | -712.5 | -715.4 | 149.58 | 149.08 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -32.7 | -32.5 | 45.72 | 45.73 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -220.6 | -222.7 | 47.70 | 47.81 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -25.8 | -22.6 | 40.01 | 40.24 |
| sky130_fd_sc_hdll | local | rise | delay_same | b5_7 | -503.8 | -507.3 | 137.89 | 136.45 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. Parallel devices of
a cell are merged into one with `m`, so the hd `inv_8` runs as 2 devices like its
hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 857 | 291.4 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 25 | 8.7 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 25 | 7.3 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 25 | 6.1 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 25 | 5.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 25 | 7.0 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 25 | 6.2 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 25 | 6.4 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 25 | 5.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 7.0 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 4.7 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 5.4 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 6.3 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 4.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 882 | 251.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 26 | 5.8 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 26 | 6.2 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 26 | 5.8 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 26 | 5.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 26 | 7.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 26 | 6.3 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 26 | 8.3 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 26 | 7.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 7.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 5.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 6.6 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 836 | 220.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 27 | 10.5 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 27 | 9.2 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 27 | 9.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 27 | 8.3 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 27 | 7.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 27 | 8.0 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 27 | 9.7 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 27 | 7.6 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-noise | 12 | 9.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 7.3 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 5.7 | yes |
