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

Made by `acxpi verify --dense` on 2026-12-21 at 204d424 on the development machine (8 cores shared with other runs), after `acxpi run ci` with ngspice-45, then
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
| sky130_fd_sc_hd | global | fall | delay_opposite | 0.321 | g10_9 | 309.01 | 304.13 | 270.37 | 269.18 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset | 0.636 | g4_2 | 98.75 | 101.99 | 126.70 | 125.08 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.286 | g0_0 | 76.73 | 77.84 | 79.61 | 78.29 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 5.739 | b9_8 | -35.58 | -24.11 | 156.92 | 156.50 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset | 0.315 | g0_0 | 40.02 | 40.66 | 49.49 | 50.26 |
| sky130_fd_sc_hd | global | rise | delay_opposite | 0.226 | b9_8 | 933.09 | 922.67 | 804.87 | 807.66 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 16.130 | b9_8 | 637.05 | 352.65 | 487.13 | 485.78 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.586 | g0_0 | 256.48 | 264.22 | 271.61 | 271.19 |
| sky130_fd_sc_hd | global | rise | delay_same | 0.903 | b9_8 | 144.02 | 150.83 | 266.56 | 266.72 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset | 0.283 | g0_0 | 83.06 | 84.25 | 137.25 | 137.67 |
| sky130_fd_sc_hd | local | fall | delay_opposite | 0.300 | b9_8 | 63.57 | 62.63 | 55.66 | 55.66 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.132 | b1_1 | 27.48 | 27.22 | 26.82 | 26.82 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.174 | b1_1 | 26.07 | 26.41 | 26.25 | 26.25 |
| sky130_fd_sc_hd | local | fall | delay_same (listed) | 1.282 | b9_8 | 38.32 | 40.95 | 53.11 | 53.11 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset | 0.341 | b9_8 | 52.82 | 53.74 | 54.59 | 54.60 |
| sky130_fd_sc_hd | local | rise | delay_opposite | 0.400 | g0_0 | 44.90 | 44.02 | 41.58 | 41.50 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset | 0.540 | g0_0 | 44.90 | 43.72 | 39.72 | 39.70 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.484 | g0_0 | 35.44 | 34.47 | 35.70 | 35.70 |
| sky130_fd_sc_hd | local | rise | delay_same | 0.509 | g0_0 | 28.91 | 27.89 | 31.67 | 31.68 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset | 0.758 | b1_1 | 39.03 | 37.52 | 41.28 | 41.28 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | 0.393 | g10_9 | 335.74 | 329.27 | 293.53 | 291.98 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset | 0.643 | g0_0 | 110.04 | 113.70 | 158.81 | 144.54 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.255 | g0_0 | 83.97 | 85.05 | 88.54 | 86.85 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 7.567 | b9_8 | -22.94 | -7.81 | 172.60 | 172.20 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset | 0.498 | g0_0 | 43.18 | 44.29 | 53.85 | 54.56 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | 0.963 | g4_2 | 960.49 | 916.37 | 751.54 | 771.36 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 7.173 | b9_8 | 484.96 | 356.94 | 489.94 | 488.85 |
| sky130_fd_sc_hdll | global | rise | delay_quiet | 0.373 | g0_0 | 239.39 | 243.94 | 255.85 | 255.27 |
| sky130_fd_sc_hdll | global | rise | delay_same | 0.747 | b9_8 | 136.86 | 142.17 | 278.21 | 278.32 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset | 0.110 | b9_8 | 346.56 | 348.47 | 430.39 | 429.82 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | 0.349 | g2_2 | 36.90 | 36.20 | 34.58 | 34.56 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.150 | g0_0 | 19.18 | 19.47 | 18.94 | 18.94 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.125 | b1_1 | 28.64 | 28.89 | 28.79 | 28.79 |
| sky130_fd_sc_hdll | local | fall | delay_same | 0.897 | b9_8 | 54.73 | 57.30 | 69.20 | 69.20 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.168 | b9_8 | 69.11 | 69.70 | 70.79 | 70.79 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | 0.727 | g0_0 | 44.97 | 43.40 | 41.40 | 41.33 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset | 0.774 | g0_0 | 44.93 | 43.26 | 40.12 | 40.10 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.691 | g0_0 | 35.94 | 34.55 | 36.26 | 36.25 |
| sky130_fd_sc_hdll | local | rise | delay_same | 0.692 | g0_0 | 29.69 | 28.30 | 32.51 | 32.52 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset | 0.878 | g0_0 | 31.18 | 29.42 | 33.19 | 33.18 |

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
| sky130_fd_sc_hd | global | rise/table | 19: v10: worst 1029.45 ps at aggressor 100 ps > 980.73 ps at 50 ps |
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
| sky130_fd_sc_hdll | global | rise/table | 10: v10: worst 987.08 ps at aggressor 100 ps > 943.44 ps at 50 ps |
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

Each victim edge's tables share axes that gain a row or column at an interval's
middle where the model there differs from the tables' bilinear value by more than
0.2 of the bound, the worst first, at most 4 each way; the unseen points follow the
refined axes. Each entry gives the added slew in ps, the ratio of the difference to
the bound, and the table that called for it. Once a way's count is spent its later
intervals are not checked; the last column counts the intervals that were over the
share when the count ran out.

| kit | net | victim edge | rows added | columns added | count spent | left over |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | rise | 750 (32.5, delay_opposite_zero_offset), 150 (2.5, delay_same_zero_offset), 625 (33.0, delay_opposite_zero_offset), 562.5 (33.3, delay_opposite_zero_offset) | 300 (3.0, delay_same_zero_offset), 150 (0.4, delay_opposite_zero_offset), 250 (21.2, delay_opposite_zero_offset), 125 (7.4, delay_opposite_zero_offset) | row, column | 10 |
| sky130_fd_sc_hd | global | fall | 350 (5.8, delay_same_zero_offset), 750 (2.6, delay_same), 275 (3.4, delay_same_zero_offset), 150 (2.0, delay_same_zero_offset) | 300 (4.1, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 75 (1.5, delay_opposite_zero_offset), 350 (1.5, delay_opposite_zero_offset) | row, column | 14 |
| sky130_fd_sc_hd | local | rise | 350 (2.6, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.6, delay_same_zero_offset), 75 (1.5, delay_opposite_zero_offset) | 300 (1.4, delay_same_zero_offset), 150 (1.3, delay_same_zero_offset), 37.5 (1.2, delay_opposite_zero_offset), 250 (0.9, delay_same_zero_offset) | row, column | 12 |
| sky130_fd_sc_hd | local | fall | 350 (7.2, delay_same_zero_offset), 150 (2.9, delay_same_zero_offset), 275 (2.4, delay_opposite_zero_offset), 237.5 (1.9, delay_same_zero_offset) | 300 (3.3, delay_same_zero_offset), 150 (1.9, delay_same_zero_offset), 250 (2.3, delay_same_zero_offset), 350 (2.1, delay_same_zero_offset) | row, column | 13 |
| sky130_fd_sc_hdll | global | rise | 750 (32.1, delay_opposite_zero_offset), 350 (8.8, delay_opposite_zero_offset), 625 (32.6, delay_opposite_zero_offset), 562.5 (32.9, delay_opposite_zero_offset) | 17.5 (33.7, delay_opposite_zero_offset), 300 (3.9, delay_same_zero_offset), 350 (16.3, delay_opposite_zero_offset), 150 (24.9, delay_opposite_zero_offset) | row, column | 11 |
| sky130_fd_sc_hdll | global | fall | 350 (5.2, delay_same_zero_offset), 750 (3.0, delay_same), 275 (2.8, delay_same_zero_offset), 150 (2.7, delay_opposite_zero_offset) | 300 (3.6, delay_same_zero_offset), 150 (1.8, delay_same_zero_offset), 350 (1.6, delay_opposite_zero_offset), 250 (1.9, delay_opposite_zero_offset) | row, column | 14 |
| sky130_fd_sc_hdll | local | rise | 350 (2.5, delay_same_zero_offset), 35 (1.6, delay_opposite_zero_offset), 150 (1.4, delay_same_zero_offset), 75 (1.4, delay_opposite_zero_offset) | 300 (1.5, delay_same_zero_offset), 150 (1.0, delay_same_zero_offset), 37.5 (0.9, delay_opposite_zero_offset), 250 (0.7, delay_same_zero_offset) | row, column | 11 |
| sky130_fd_sc_hdll | local | fall | 350 (5.5, delay_same_zero_offset), 150 (2.6, delay_same_zero_offset), 275 (2.0, delay_opposite_zero_offset), 237.5 (1.5, delay_same_zero_offset) | 300 (2.5, delay_opposite_zero_offset), 150 (1.7, delay_same_zero_offset), 250 (1.9, delay_same_zero_offset), 350 (1.6, delay_same_zero_offset) | row, column | 13 |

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

- sky130_fd_sc_hdll global, fall: input 10, 17.5, 20, 25, 50 ps, the driver's own 20-80 % 67.41 to 67.45 ps against a step's 67.70 to 67.72 ps.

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
| sky130_fd_sc_hdll | global | rise | delay_same | b9_8 | 142.17 at -1003.6 | 142.17 at -1003.7 | 0.00 | 1.42 | ok |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_8 | 846.83 at -219.6 | 846.67 at -222.6 | -0.16 | 8.47 | ok |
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
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -168.7 | -158.3 | 126.43 | 124.80 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g10_9 | -1126.8 | -1130.5 | 304.13 | 309.01 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -162.8 | -165.8 | 146.65 | 147.23 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -299.3 | -299.8 | 146.30 | 146.89 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -152.7 | -160.7 | 140.01 | 140.28 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b9_8 | -984.5 | -978.1 | 296.10 | 300.39 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -128.1 | -129.2 | 10.50 | 9.31 |
| sky130_fd_sc_hd | global | fall | delay_same | g10_9 | -980.4 | -983.3 | -18.09 | -28.72 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -158.9 | -161.2 | -3.51 | -8.09 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -280.3 | -279.7 | 3.05 | -0.75 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -142.1 | -147.0 | 2.11 | -1.73 |
| sky130_fd_sc_hd | global | fall | delay_same | b9_8 | -877.6 | -879.6 | -24.11 | -35.58 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 713.4 | 945.71 | 940.95 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g10_9 | -237.7 | -227.4 | 916.96 | 923.33 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 764.8 | 1000.51 | 998.71 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 764.5 | 764.8 | 1088.04 | 1093.49 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 748.7 | 980.48 | 978.14 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b9_8 | -111.2 | -99.8 | 922.67 | 933.09 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -93.5 | -103.0 | 69.61 | 66.80 |
| sky130_fd_sc_hd | global | rise | delay_same | g10_9 | -1127.0 | -1125.7 | 163.17 | 157.16 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.3 | -126.7 | 77.25 | 74.28 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -252.4 | -262.7 | 78.03 | 74.96 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -108.0 | -115.2 | 74.71 | 71.86 |
| sky130_fd_sc_hd | global | rise | delay_same | b9_8 | -1017.4 | -1016.7 | 150.83 | 144.02 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -28.2 | 18.82 | 18.69 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g10_9 | -833.6 | -815.9 | 62.27 | 62.80 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -45.4 | -40.6 | 33.11 | 33.70 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -179.1 | -173.6 | 32.34 | 32.79 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -28.8 | -33.0 | 29.25 | 29.27 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b9_8 | -583.0 | -569.9 | 62.63 | 63.57 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -13.3 | 13.47 | 13.35 |
| sky130_fd_sc_hd | local | fall | delay_same | g10_9 | -581.4 | -568.1 | 42.17 | 39.70 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -21.0 | -21.9 | 24.08 | 23.76 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -121.0 | -124.2 | 25.45 | 25.10 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -15.0 | -16.5 | 21.60 | 21.08 |
| sky130_fd_sc_hd | local | fall | delay_same | b9_8 | -390.5 | -380.2 | 40.95 | 38.32 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | -0.2 | 44.02 | 44.90 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g10_9 | -467.6 | -453.3 | 179.62 | 179.77 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 17.2 | 11.5 | 55.84 | 56.76 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -30.6 | -32.8 | 55.24 | 56.25 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 19.2 | 12.0 | 53.03 | 53.94 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b9_8 | -304.2 | -292.5 | 167.75 | 167.63 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -12.0 | -13.3 | 27.89 | 28.91 |
| sky130_fd_sc_hd | local | rise | delay_same | g10_9 | -713.5 | -710.7 | 149.13 | 147.20 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -24.4 | -21.5 | 39.30 | 39.99 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -76.6 | -73.5 | 39.91 | 40.62 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -14.9 | -17.9 | 36.59 | 37.33 |
| sky130_fd_sc_hd | local | rise | delay_same | b9_8 | -504.0 | -500.3 | 137.02 | 134.57 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -149.0 | -152.5 | 144.54 | 144.10 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g10_9 | -1100.1 | -1099.5 | 329.27 | 335.74 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -153.4 | -157.7 | 166.18 | 168.07 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -280.6 | -291.6 | 165.75 | 167.67 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -148.3 | -150.6 | 159.19 | 160.66 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b9_8 | -950.7 | -951.9 | 320.17 | 326.21 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -131.2 | 14.53 | 13.32 |
| sky130_fd_sc_hdll | global | fall | delay_same | g10_9 | -1005.5 | -1011.7 | -1.38 | -15.12 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -153.7 | -157.2 | 6.87 | 2.69 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -277.6 | -280.6 | 10.76 | 7.12 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -139.7 | -143.5 | 10.49 | 7.27 |
| sky130_fd_sc_hdll | global | fall | delay_same | b9_8 | -898.8 | -905.3 | -7.81 | -22.94 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 697.4 | 891.66 | 904.49 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g10_9 | -384.7 | -368.8 | 826.67 | 834.07 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 706.2 | 716.8 | 930.85 | 950.31 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 513.7 | 560.6 | 916.37 | 960.49 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 700.8 | 712.0 | 916.71 | 934.06 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b9_8 | -219.6 | -199.6 | 846.83 | 862.73 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -95.1 | -109.1 | 66.11 | 63.93 |
| sky130_fd_sc_hdll | global | rise | delay_same | g10_9 | -1135.1 | -1132.7 | 152.30 | 147.89 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -133.7 | -150.5 | 68.48 | 66.48 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -351.2 | -354.2 | 69.39 | 67.64 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -113.3 | -132.3 | 67.79 | 65.81 |
| sky130_fd_sc_hdll | global | rise | delay_same | b9_8 | -1003.6 | -1001.9 | 142.17 | 136.86 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.4 | -26.3 | 20.96 | 20.77 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g10_9 | -808.8 | -794.7 | 79.23 | 80.13 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -34.6 | -39.4 | 36.20 | 36.90 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -178.1 | -172.3 | 35.41 | 36.00 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -27.4 | -32.7 | 31.76 | 31.98 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b9_8 | -563.9 | -549.8 | 78.62 | 79.90 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -13.3 | 15.12 | 14.97 |
| sky130_fd_sc_hdll | local | fall | delay_same | g10_9 | -605.9 | -590.7 | 59.42 | 56.96 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -20.2 | -22.2 | 27.27 | 27.14 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -125.3 | -128.6 | 28.59 | 28.46 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -14.7 | -15.9 | 24.23 | 23.82 |
| sky130_fd_sc_hdll | local | fall | delay_same | b9_8 | -406.8 | -395.3 | 57.30 | 54.73 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | -2.2 | 43.40 | 44.97 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g10_9 | -507.5 | -492.4 | 181.36 | 182.37 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 12.4 | 4.9 | 55.51 | 56.91 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -35.9 | -38.7 | 55.13 | 56.43 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 12.9 | 4.8 | 52.60 | 54.07 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b9_8 | -334.4 | -324.0 | 169.50 | 170.07 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -13.0 | -13.3 | 28.30 | 29.69 |
| sky130_fd_sc_hdll | local | rise | delay_same | g10_9 | -712.5 | -707.6 | 149.58 | 148.24 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -25.8 | -21.5 | 40.01 | 40.95 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -78.6 | -73.5 | 40.60 | 41.56 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -16.6 | -17.9 | 37.21 | 38.26 |
| sky130_fd_sc_hdll | local | rise | delay_same | b9_8 | -503.8 | -500.9 | 137.89 | 136.01 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. Parallel devices of
a cell are merged into one with `m`, so the hd `inv_8` runs as 2 devices like its
hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 802 | 299.5 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 8.9 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 7.1 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 10.2 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 9.7 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 7.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 9.0 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 11.5 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 8.4 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 8.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 8.6 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 8.8 | yes |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-sweep | 488 | 116.8 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step0 | 4 | 6.5 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step1 | 4 | 6.4 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step2 | 4 | 9.2 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step3 | 4 | 7.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step4 | 4 | 6.8 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step5 | 4 | 6.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step6 | 4 | 6.8 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-dense-step7 | 4 | 6.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-fixed | 802 | 302.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step0 | 26 | 11.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step1 | 26 | 14.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step2 | 26 | 10.9 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step3 | 26 | 10.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step4 | 26 | 10.8 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step5 | 26 | 12.2 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step6 | 26 | 15.8 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step7 | 26 | 14.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-noise | 12 | 8.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 10.6 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 9.4 | yes |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-sweep | 488 | 203.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step0 | 4 | 8.5 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step1 | 4 | 8.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step2 | 4 | 8.1 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step3 | 4 | 8.2 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step4 | 4 | 9.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step5 | 4 | 7.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step6 | 4 | 9.0 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-dense-step7 | 4 | 9.3 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 802 | 222.1 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 6.4 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 6.7 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 6.8 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 6.2 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 6.3 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 6.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 6.4 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 6.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-noise | 12 | 9.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 8.6 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 7.0 | yes |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-sweep | 488 | 129.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step0 | 4 | 9.6 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step1 | 4 | 7.0 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step2 | 4 | 6.3 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step3 | 4 | 8.9 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step4 | 4 | 9.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step5 | 4 | 8.2 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step6 | 4 | 7.3 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-dense-step7 | 4 | 7.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 802 | 325.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 24 | 13.8 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 24 | 15.3 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 24 | 10.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 24 | 13.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 24 | 9.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 24 | 12.2 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 24 | 11.7 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 24 | 11.0 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-noise | 12 | 12.1 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 10.0 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 8.9 | yes |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-sweep | 488 | 215.2 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step0 | 4 | 11.4 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step1 | 4 | 11.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step2 | 4 | 9.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step3 | 4 | 8.7 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step4 | 4 | 12.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step5 | 4 | 8.4 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step6 | 4 | 8.0 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-dense-step7 | 4 | 10.3 | no |
