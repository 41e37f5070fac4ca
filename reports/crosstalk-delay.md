# Crosstalk delay tables against playback

Every written victim delay table of `inv_8` is played back in `pair.sp` (transistor
drivers and receivers of the kit, RC ladders of 20 segments on the local net and 50 on
the global one) at six points that no table was built on: four grid points and two
between grid points, one of them in the last interval of both axes. The judge is
|table - ngspice| <= max(5 % of ngspice, 2 ps), with the table's own bilinear
interpolation between grid points. ngspice searches its own worst and best offsets:
31 offsets over the whole overlap, then at most 8 golden-section steps
around each of up to 2 local extremes within max(5 % of the best, 2 ps) of the
best. The tables' form runs the same search on 64 offsets.

Made by `acxpi verify --dense` on 2026-12-20 on the development machine (8 cores shared with other runs), after `acxpi run ci`, with ngspice-45, then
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
| sky130_fd_sc_hd | global | fall | delay_opposite | 0.307 | g10_9 | 308.80 | 304.13 | 270.05 | 269.01 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset | 0.696 | g0_0 | 95.99 | 99.45 | 110.45 | 105.41 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.274 | g0_0 | 76.78 | 77.84 | 79.76 | 78.40 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 5.751 | b9_8 | -35.61 | -24.11 | 156.82 | 156.40 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset | 0.287 | g0_0 | 40.07 | 40.66 | 49.51 | 50.21 |
| sky130_fd_sc_hd | global | rise | delay_opposite | 0.352 | b9_8 | 938.91 | 922.67 | 807.95 | 810.35 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 16.245 | b9_8 | 639.09 | 352.65 | 489.00 | 487.63 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.443 | g0_0 | 258.37 | 264.22 | 273.67 | 273.25 |
| sky130_fd_sc_hd | global | rise | delay_same | 0.869 | b9_8 | 144.28 | 150.83 | 267.36 | 267.54 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset | 0.181 | b9_8 | 351.17 | 354.37 | 431.16 | 430.74 |
| sky130_fd_sc_hd | local | fall | delay_opposite | 0.302 | g2_2 | 33.72 | 33.11 | 31.31 | 31.30 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.201 | b9_8 | 53.65 | 54.19 | 54.29 | 54.29 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.190 | b9_8 | 53.49 | 54.01 | 54.27 | 54.27 |
| sky130_fd_sc_hd | local | fall | delay_same (listed) | 1.403 | b9_8 | 38.07 | 40.95 | 52.79 | 52.79 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset | 0.464 | b9_8 | 52.49 | 53.74 | 54.28 | 54.28 |
| sky130_fd_sc_hd | local | rise | delay_opposite | 0.681 | g0_0 | 45.52 | 44.02 | 42.18 | 42.09 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset | 0.821 | g0_0 | 45.51 | 43.72 | 40.23 | 40.22 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.773 | g0_0 | 36.02 | 34.47 | 36.29 | 36.28 |
| sky130_fd_sc_hd | local | rise | delay_same | 0.742 | g0_0 | 29.37 | 27.89 | 32.26 | 32.27 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset | 0.961 | g0_0 | 30.89 | 28.97 | 33.00 | 33.00 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | 0.382 | g10_9 | 335.55 | 329.27 | 293.61 | 292.06 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset | 0.709 | g0_0 | 109.66 | 113.70 | 155.77 | 142.25 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.234 | g0_0 | 84.06 | 85.05 | 88.59 | 86.92 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 7.339 | b9_8 | -22.49 | -7.81 | 172.87 | 172.48 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset | 0.467 | g0_0 | 43.25 | 44.29 | 53.97 | 54.68 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | 0.987 | g4_2 | 958.54 | 913.45 | 744.60 | 764.19 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 7.513 | b9_8 | 474.34 | 344.81 | 479.02 | 477.83 |
| sky130_fd_sc_hdll | global | rise | delay_quiet | 0.293 | b1_1 | 242.95 | 246.57 | 259.57 | 258.98 |
| sky130_fd_sc_hdll | global | rise | delay_same | 0.813 | b9_8 | 135.46 | 141.20 | 268.01 | 268.22 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset | 0.204 | b1_1 | 95.32 | 94.36 | 144.03 | 144.52 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | 0.381 | g2_2 | 36.96 | 36.20 | 34.64 | 34.62 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.182 | g2_2 | 33.74 | 33.37 | 33.95 | 33.93 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.147 | g2_2 | 33.01 | 32.72 | 33.25 | 33.24 |
| sky130_fd_sc_hdll | local | fall | delay_same | 0.911 | b9_8 | 54.69 | 57.30 | 69.17 | 69.17 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.178 | b9_8 | 69.08 | 69.70 | 70.76 | 70.76 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | 0.969 | g0_0 | 45.50 | 43.40 | 41.88 | 41.81 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset (listed) | 1.013 | g0_0 | 45.45 | 43.26 | 40.55 | 40.53 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.921 | g0_0 | 36.40 | 34.55 | 36.71 | 36.70 |
| sky130_fd_sc_hdll | local | rise | delay_same | 0.865 | g0_0 | 30.03 | 28.30 | 32.97 | 32.98 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset (listed) | 1.076 | g0_0 | 31.57 | 29.42 | 33.64 | 33.64 |

## Invariants and ladder

| kit | net | check | breaks |
|---|---|---|---|
| sky130_fd_sc_hd | global | fall/playback | none |
| sky130_fd_sc_hd | global | fall/table | none |
| sky130_fd_sc_hd | global | rise/playback | 1: v50: worst 1088.04 ps at aggressor 150 ps > 1000.51 ps at 50 ps |
| sky130_fd_sc_hd | global | rise/table | 19: v10: worst 1030.42 ps at aggressor 100 ps > 981.77 ps at 50 ps |
| sky130_fd_sc_hd | global | ladder 50 against 100 segments | 0.000 % (624.20 against 624.20 ps) |
| sky130_fd_sc_hd | local | fall/playback | none |
| sky130_fd_sc_hd | local | fall/table | none |
| sky130_fd_sc_hd | local | rise/playback | none |
| sky130_fd_sc_hd | local | rise/table | none |
| sky130_fd_sc_hd | local | ladder 20 against 40 segments | 0.000 % (43.72 against 43.72 ps) |
| sky130_fd_sc_hdll | global | fall/playback | none |
| sky130_fd_sc_hdll | global | fall/table | none |
| sky130_fd_sc_hdll | global | rise/playback | none |
| sky130_fd_sc_hdll | global | rise/table | 10: v10: worst 987.45 ps at aggressor 100 ps > 943.44 ps at 50 ps |
| sky130_fd_sc_hdll | global | ladder 50 against 100 segments | 0.001 % (590.83 against 590.84 ps) |
| sky130_fd_sc_hdll | local | fall/playback | none |
| sky130_fd_sc_hdll | local | fall/table | none |
| sky130_fd_sc_hdll | local | rise/playback | none |
| sky130_fd_sc_hdll | local | rise/table | none |
| sky130_fd_sc_hdll | local | ladder 20 against 40 segments | 0.000 % (43.26 against 43.26 ps) |

## Grid

Each victim edge's tables share axes that gain a row or column at an interval's
middle where the model there differs from the tables' bilinear value by more than
0.2 of the bound, the worst first, at most 4 each way; the unseen points follow the
refined axes. Each entry gives the added slew in ps, the ratio of the difference to
the bound, and the table that called for it. Once a way's count is spent its later
intervals are not checked; the last column counts the intervals that were over the
share when the count ran out.

| kit | net | victim edge | rows added | columns added | count spent | left over |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | rise | 750 (32.3, delay_opposite_zero_offset), 150 (2.4, delay_same_zero_offset), 625 (32.8, delay_opposite_zero_offset), 562.5 (33.1, delay_opposite_zero_offset) | 300 (3.0, delay_same_zero_offset), 150 (0.4, delay_opposite_zero_offset), 250 (21.2, delay_opposite_zero_offset), 75 (29.5, delay_opposite_zero_offset) | row, column | 10 |
| sky130_fd_sc_hd | global | fall | 350 (5.8, delay_same_zero_offset), 750 (2.6, delay_same), 275 (3.4, delay_same_zero_offset), 150 (2.1, delay_same_zero_offset) | 300 (4.1, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.5, delay_opposite_zero_offset), 350 (1.4, delay_opposite_zero_offset) | row, column | 14 |
| sky130_fd_sc_hd | local | rise | 350 (2.6, delay_same_zero_offset), 150 (1.6, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 75 (1.5, delay_opposite_zero_offset) | 300 (1.4, delay_same_zero_offset), 150 (1.3, delay_same_zero_offset), 37.5 (1.2, delay_opposite_zero_offset), 250 (0.9, delay_same_zero_offset) | row, column | 12 |
| sky130_fd_sc_hd | local | fall | 350 (7.3, delay_same_zero_offset), 150 (2.9, delay_same_zero_offset), 275 (2.4, delay_opposite_zero_offset), 237.5 (1.9, delay_same_zero_offset) | 300 (3.3, delay_same_zero_offset), 150 (1.9, delay_same_zero_offset), 250 (2.3, delay_same_zero_offset), 350 (2.1, delay_same_zero_offset) | row, column | 13 |
| sky130_fd_sc_hdll | global | rise | 750 (32.0, delay_opposite_zero_offset), 350 (8.7, delay_opposite_zero_offset), 625 (32.7, delay_opposite_zero_offset), 562.5 (33.0, delay_opposite_zero_offset) | 17.5 (7.7, delay_opposite_zero_offset), 300 (3.9, delay_same_zero_offset), 13.75 (33.6, delay_opposite_zero_offset), 15.625 (33.5, delay_opposite_zero_offset) | row, column | 10 |
| sky130_fd_sc_hdll | global | fall | 350 (5.2, delay_same_zero_offset), 750 (3.0, delay_same), 275 (2.8, delay_same_zero_offset), 150 (2.6, delay_opposite_zero_offset) | 300 (3.6, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 350 (1.6, delay_opposite_zero_offset), 250 (1.9, delay_opposite_zero_offset) | row, column | 14 |
| sky130_fd_sc_hdll | local | rise | 350 (2.5, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.4, delay_same_zero_offset), 75 (1.4, delay_opposite_zero_offset) | 300 (1.5, delay_same_zero_offset), 150 (1.0, delay_same_zero_offset), 37.5 (1.0, delay_opposite_zero_offset), 250 (0.7, delay_same_zero_offset) | row, column | 11 |
| sky130_fd_sc_hdll | local | fall | 350 (5.5, delay_same_zero_offset), 150 (2.6, delay_same_zero_offset), 275 (2.1, delay_opposite_zero_offset), 237.5 (1.5, delay_same_zero_offset) | 300 (2.5, delay_opposite_zero_offset), 150 (1.7, delay_same_zero_offset), 250 (1.9, delay_same_zero_offset), 350 (1.6, delay_same_zero_offset) | row, column | 14 |

## The closed form's zero-length ramps

Where even a step behind R_d Ceff is slower than the driver's own output 20-80 %,
the paper's Thevenin source takes a step; each table document lists these under
`paper.zero_length_ramps`.

- sky130_fd_sc_hd global, fall: input 10, 20, 25, 50 ps, the driver's own 20-80 % 60.23 to 60.29 ps against a step's 60.31 to 60.33 ps.
- sky130_fd_sc_hdll global, fall: input 10, 13.75, 15.625, 17.5, 20, 25, 50 ps, the driver's own 20-80 % 67.25 to 67.28 ps against a step's 67.68 to 67.71 ps.

## Dense check of the search

At one point per victim edge and searched table (the between point in the last
interval of both axes), 121 offsets in ngspice, refined the same way, against
the search's extreme there. A miss is a dense extreme better than the search's
by more than max(1 % of it, 1 ps); a worse one never is.

| kit | net | victim edge | table | point | search (ps at ps) | dense (ps at ps) | gain (ps) | margin (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | rise | delay_same | b9_8 | 150.83 at -1017.4 | 150.82 at -1016.0 | 0.01 | 1.51 | ok |
| sky130_fd_sc_hd | global | rise | delay_opposite | b9_8 | 922.67 at -111.2 | 922.67 at -111.2 | 0.00 | 9.23 | ok |
| sky130_fd_sc_hd | global | fall | delay_same | b9_8 | -24.11 at -877.6 | -24.11 at -878.1 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hd | global | fall | delay_opposite | b9_8 | 296.10 at -984.5 | 296.10 at -984.3 | 0.00 | 2.96 | ok |
| sky130_fd_sc_hd | local | rise | delay_same | b9_8 | 137.02 at -504.0 | 137.02 at -503.3 | 0.00 | 1.37 | ok |
| sky130_fd_sc_hd | local | rise | delay_opposite | b9_8 | 167.75 at -304.2 | 167.75 at -303.6 | 0.00 | 1.68 | ok |
| sky130_fd_sc_hd | local | fall | delay_same | b9_8 | 40.95 at -390.5 | 40.95 at -390.7 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hd | local | fall | delay_opposite | b9_8 | 62.63 at -583.0 | 62.63 at -583.3 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hdll | global | rise | delay_same | b9_8 | 141.20 at -1024.5 | 141.20 at -1025.1 | 0.00 | 1.41 | ok |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_8 | 835.04 at -253.0 | 835.04 at -252.8 | -0.00 | 8.35 | ok |
| sky130_fd_sc_hdll | global | fall | delay_same | b9_8 | -7.81 at -898.8 | -8.04 at -900.0 | 0.23 | 1.00 | ok |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b9_8 | 320.17 at -950.7 | 320.17 at -949.9 | 0.00 | 3.20 | ok |
| sky130_fd_sc_hdll | local | rise | delay_same | b9_8 | 137.89 at -503.8 | 137.89 at -503.2 | 0.00 | 1.38 | ok |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b9_8 | 169.50 at -334.4 | 169.50 at -335.0 | 0.00 | 1.70 | ok |
| sky130_fd_sc_hdll | local | fall | delay_same | b9_8 | 57.30 at -406.8 | 57.30 at -406.7 | 0.00 | 1.00 | ok |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b9_8 | 78.62 at -563.9 | 78.62 at -563.8 | 0.00 | 1.00 | ok |

## Offsets: ngspice's own against the model's

Offsets are the aggressor input start less the victim input start. At a point
between grid points the model's offset comes from its own search there.

| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) | ngspice (ps) | table (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -168.7 | -156.4 | 126.43 | 124.65 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g10_9 | -1126.8 | -1132.6 | 304.13 | 308.80 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -162.8 | -164.0 | 146.65 | 147.08 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -299.3 | -299.3 | 146.30 | 146.74 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -152.7 | -158.5 | 140.01 | 140.13 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b9_8 | -984.5 | -980.0 | 296.10 | 300.17 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -128.1 | -129.5 | 10.50 | 9.09 |
| sky130_fd_sc_hd | global | fall | delay_same | g10_9 | -980.4 | -983.0 | -18.09 | -28.69 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -158.9 | -162.7 | -3.51 | -8.70 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -280.3 | -280.9 | 3.05 | -1.15 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -142.1 | -147.3 | 2.11 | -2.25 |
| sky130_fd_sc_hd | global | fall | delay_same | b9_8 | -877.6 | -879.6 | -24.11 | -35.61 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 713.4 | 945.71 | 942.07 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g10_9 | -237.7 | -219.7 | 916.96 | 929.23 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 764.6 | 1000.51 | 999.58 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 764.5 | 764.6 | 1088.04 | 1094.31 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 748.5 | 980.48 | 979.09 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b9_8 | -111.2 | -92.2 | 922.67 | 938.91 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -93.5 | -108.8 | 69.61 | 67.50 |
| sky130_fd_sc_hd | global | rise | delay_same | g10_9 | -1127.0 | -1128.6 | 163.17 | 157.44 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.3 | -126.7 | 77.25 | 74.74 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -252.4 | -266.5 | 78.03 | 75.41 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -108.0 | -115.3 | 74.71 | 72.36 |
| sky130_fd_sc_hd | global | rise | delay_same | b9_8 | -1017.4 | -1019.4 | 150.83 | 144.28 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -28.2 | 18.82 | 18.73 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g10_9 | -833.6 | -816.3 | 62.27 | 62.40 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -45.4 | -40.6 | 33.11 | 33.72 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -179.1 | -173.5 | 32.34 | 32.79 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -28.8 | -35.0 | 29.25 | 29.29 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b9_8 | -583.0 | -570.3 | 62.63 | 63.20 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -13.3 | 13.47 | 13.36 |
| sky130_fd_sc_hd | local | fall | delay_same | g10_9 | -581.4 | -567.7 | 42.17 | 39.45 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -21.0 | -21.9 | 24.08 | 23.75 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -121.0 | -124.1 | 25.45 | 25.12 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -15.0 | -16.3 | 21.60 | 21.08 |
| sky130_fd_sc_hd | local | fall | delay_same | b9_8 | -390.5 | -379.9 | 40.95 | 38.07 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | -0.3 | 44.02 | 45.52 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g10_9 | -467.6 | -452.4 | 179.62 | 180.25 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 17.2 | 12.0 | 55.84 | 57.12 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -30.6 | -32.6 | 55.24 | 56.57 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 19.2 | 12.4 | 53.03 | 54.33 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b9_8 | -304.2 | -292.1 | 167.75 | 168.06 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -12.0 | -13.4 | 27.89 | 29.37 |
| sky130_fd_sc_hd | local | rise | delay_same | g10_9 | -713.5 | -711.9 | 149.13 | 147.51 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -24.4 | -21.5 | 39.30 | 40.24 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -76.6 | -73.5 | 39.91 | 40.87 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -14.9 | -17.9 | 36.59 | 37.61 |
| sky130_fd_sc_hd | local | rise | delay_same | b9_8 | -504.0 | -501.8 | 137.02 | 134.86 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -149.0 | -152.6 | 144.54 | 143.66 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g10_9 | -1100.1 | -1100.5 | 329.27 | 335.55 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -153.4 | -155.9 | 166.18 | 167.63 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -280.6 | -293.5 | 165.75 | 167.22 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -148.3 | -152.6 | 159.19 | 160.22 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b9_8 | -950.7 | -950.5 | 320.17 | 325.99 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -129.4 | 14.53 | 13.27 |
| sky130_fd_sc_hdll | global | fall | delay_same | g10_9 | -1005.5 | -1011.4 | -1.38 | -14.63 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -153.7 | -158.7 | 6.87 | 2.58 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -277.6 | -280.8 | 10.76 | 7.07 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -139.7 | -145.4 | 10.49 | 7.19 |
| sky130_fd_sc_hdll | global | fall | delay_same | b9_8 | -898.8 | -904.6 | -7.81 | -22.49 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 696.4 | 891.66 | 904.51 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g10_9 | -384.7 | -363.7 | 826.67 | 839.55 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 694.7 | 703.6 | 927.14 | 945.94 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 503.5 | 550.7 | 913.45 | 958.54 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 693.8 | 702.4 | 914.86 | 931.00 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_8 | -253.0 | -227.5 | 835.04 | 855.77 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -95.1 | -109.4 | 66.11 | 64.36 |
| sky130_fd_sc_hdll | global | rise | delay_same | g10_9 | -1135.1 | -1133.2 | 152.30 | 147.72 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -134.2 | -152.1 | 66.56 | 65.25 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -353.4 | -362.0 | 68.18 | 66.35 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -127.3 | -135.3 | 66.78 | 65.09 |
| sky130_fd_sc_hdll | global | rise | delay_same | b9_8 | -1024.5 | -1022.3 | 141.20 | 135.46 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.4 | -26.3 | 20.96 | 20.82 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g10_9 | -808.8 | -794.7 | 79.23 | 80.06 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -34.6 | -39.4 | 36.20 | 36.96 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -178.1 | -174.2 | 35.41 | 36.06 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -27.4 | -30.9 | 31.76 | 32.03 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b9_8 | -563.9 | -549.9 | 78.62 | 79.85 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -13.3 | 15.12 | 15.00 |
| sky130_fd_sc_hdll | local | fall | delay_same | g10_9 | -605.9 | -590.9 | 59.42 | 56.92 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -20.2 | -22.0 | 27.27 | 27.19 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -125.3 | -128.6 | 28.59 | 28.54 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -14.7 | -15.7 | 24.23 | 23.86 |
| sky130_fd_sc_hdll | local | fall | delay_same | b9_8 | -406.8 | -395.6 | 57.30 | 54.69 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | -2.3 | 43.40 | 45.50 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g10_9 | -507.5 | -492.1 | 181.36 | 182.56 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 12.4 | 5.4 | 55.51 | 57.25 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -35.9 | -38.6 | 55.13 | 56.77 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 12.9 | 5.1 | 52.60 | 54.43 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b9_8 | -334.4 | -323.8 | 169.50 | 170.24 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -13.0 | -13.3 | 28.30 | 30.03 |
| sky130_fd_sc_hdll | local | rise | delay_same | g10_9 | -712.5 | -709.2 | 149.58 | 148.31 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -25.8 | -21.5 | 40.01 | 41.14 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -78.6 | -73.5 | 40.60 | 41.76 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -16.6 | -17.9 | 37.21 | 38.46 |
| sky130_fd_sc_hdll | local | rise | delay_same | b9_8 | -503.8 | -502.2 | 137.89 | 136.08 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. Parallel devices of
a cell are merged into one with `m`, so the hd `inv_8` runs as 2 devices like its
hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 802 | 323.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 11.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 11.1 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 9.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 10.2 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 9.2 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 9.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 9.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 8.3 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 9.1 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 8.5 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-sweep | 488 | 147.9 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step0 | 4 | 9.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step1 | 4 | 9.4 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step2 | 4 | 9.0 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step3 | 4 | 9.0 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step4 | 4 | 10.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step5 | 4 | 10.1 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step6 | 4 | 11.5 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step7 | 4 | 11.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-fixed | 802 | 385.3 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step0 | 26 | 13.1 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step1 | 26 | 12.9 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step2 | 26 | 12.2 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step3 | 26 | 11.3 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step4 | 26 | 10.9 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step5 | 26 | 11.3 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step6 | 26 | 15.9 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step7 | 26 | 16.3 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 9.2 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 8.5 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-sweep | 488 | 300.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step0 | 4 | 10.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step1 | 4 | 10.8 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step2 | 4 | 11.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step3 | 4 | 11.0 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step4 | 4 | 11.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step5 | 4 | 12.5 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step6 | 4 | 11.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step7 | 4 | 11.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 802 | 310.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 12.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 12.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 11.2 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 10.8 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 12.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 12.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 9.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 8.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 9.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 11.9 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-sweep | 488 | 142.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step0 | 4 | 9.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step1 | 4 | 9.6 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step2 | 4 | 8.9 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step3 | 4 | 9.3 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step4 | 4 | 10.7 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step5 | 4 | 10.5 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step6 | 4 | 10.6 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step7 | 4 | 11.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 802 | 374.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 24 | 12.4 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 24 | 12.6 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 24 | 15.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 24 | 13.0 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 24 | 10.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 24 | 11.2 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 24 | 14.7 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 24 | 12.2 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 13.6 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 17.7 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-sweep | 488 | 297.4 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step0 | 4 | 11.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step1 | 4 | 11.2 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step2 | 4 | 11.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step3 | 4 | 11.0 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step4 | 4 | 10.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step5 | 4 | 10.8 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step6 | 4 | 11.2 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step7 | 4 | 11.5 | no |
