# Crosstalk delay tables against playback

Every written victim delay table of `inv_8` is played back in `pair.sp` (transistor
drivers and receivers of the kit, RC ladders of 20 segments on the local net and 50 on
the global one) at six points that no table was built on: four grid points and two
between grid points, one of them in the last interval of both axes. The judge is
|table - ngspice| <= max(5 % of ngspice, 2 ps), with the table's own bilinear
interpolation between grid points. ngspice searches its own worst and best offsets:
15 offsets over the whole overlap, then at most 8 golden-section steps.

Made by `acxpi verify ci` (in .ci/run on a clean clone of 2e81b48, 2 cores, 2026-12-20) with ngspice-45, then
`python -m acxpi.reports.crosstalk_delay`.

## Worst error per table

The error is a multiple of the bound; a listed table is left out of what is written
and stands on `signoff/pending`.

| kit | net | victim edge | table | worst | at | table (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite (listed) | 9.993 | g0_0 | 189.25 | 126.20 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset (listed) | 3.704 | g4_2 | 126.65 | 106.86 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.607 | g2_2 | 95.42 | 92.61 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 91.438 | g6_5 | 164.79 | -18.09 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset (listed) | 5.020 | b1_1 | 60.96 | 48.73 |
| sky130_fd_sc_hd | global | rise | delay_opposite (listed) | 5.005 | g4_2 | 815.22 | 1087.29 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 8.944 | b5_4 | 512.78 | 927.59 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.722 | g0_0 | 273.76 | 264.22 |
| sky130_fd_sc_hd | global | rise | delay_same (listed) | 15.906 | g6_5 | 292.94 | 163.17 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset (listed) | 12.960 | g0_0 | 138.85 | 84.25 |
| sky130_fd_sc_hd | local | fall | delay_opposite (listed) | 2.341 | b5_4 | 52.37 | 59.31 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.427 | b5_4 | 51.52 | 52.64 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.364 | b5_4 | 51.48 | 52.43 |
| sky130_fd_sc_hd | local | fall | delay_same (listed) | 5.338 | g6_5 | 53.43 | 42.17 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset (listed) | 1.054 | b1_1 | 25.32 | 23.21 |
| sky130_fd_sc_hd | local | rise | delay_opposite (listed) | 1.457 | b5_4 | 141.45 | 152.56 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset (listed) | 1.861 | b1_1 | 50.18 | 55.33 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.979 | g0_0 | 36.43 | 34.47 |
| sky130_fd_sc_hd | local | rise | delay_same (listed) | 2.268 | g0_0 | 32.43 | 27.89 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset (listed) | 2.372 | b1_1 | 45.30 | 40.50 |
| sky130_fd_sc_hdll | global | fall | delay_opposite (listed) | 8.681 | g0_0 | 207.43 | 144.65 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset (listed) | 8.395 | g0_0 | 161.42 | 113.70 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.880 | b1_1 | 99.74 | 95.54 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 91.585 | g6_5 | 181.79 | -1.38 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset (listed) | 5.331 | b1_1 | 65.92 | 52.05 |
| sky130_fd_sc_hdll | global | rise | delay_opposite (listed) | 3.617 | g4_2 | 761.24 | 929.31 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 11.618 | b5_4 | 504.64 | 319.21 |
| sky130_fd_sc_hdll | global | rise | delay_quiet (listed) | 1.075 | g0_0 | 257.05 | 243.94 |
| sky130_fd_sc_hdll | global | rise | delay_same (listed) | 18.625 | g6_5 | 294.13 | 152.30 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset (listed) | 12.436 | g0_0 | 131.60 | 81.14 |
| sky130_fd_sc_hdll | local | fall | delay_opposite (listed) | 1.821 | b5_4 | 65.85 | 72.45 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.346 | g0_0 | 18.78 | 19.47 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.211 | g2_2 | 33.14 | 32.72 |
| sky130_fd_sc_hdll | local | fall | delay_same (listed) | 3.765 | g6_5 | 70.62 | 59.43 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.999 | b1_1 | 27.72 | 25.72 |
| sky130_fd_sc_hdll | local | rise | delay_opposite (listed) | 1.483 | b5_4 | 142.95 | 154.40 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset (listed) | 1.792 | b1_1 | 50.46 | 55.43 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.980 | g0_0 | 36.51 | 34.55 |
| sky130_fd_sc_hdll | local | rise | delay_same (listed) | 2.315 | b1_1 | 44.64 | 40.01 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset (listed) | 2.283 | b1_1 | 46.01 | 41.30 |

## Invariants and ladder

| kit | net | check | breaks |
|---|---|---|---|
| sky130_fd_sc_hd | global | fall/playback | none |
| sky130_fd_sc_hd | global | fall/table | 1: v200: worst 241.64 ps at aggressor 100 ps > 221.36 ps at 50 ps |
| sky130_fd_sc_hd | global | rise/playback | 1: v50: worst 1087.29 ps at aggressor 200 ps > 1000.51 ps at 50 ps |
| sky130_fd_sc_hd | global | rise/table | none |
| sky130_fd_sc_hd | global | ladder 50 against 100 segments | 0.000 % (624.20 against 624.20 ps) |
| sky130_fd_sc_hd | local | fall/playback | none |
| sky130_fd_sc_hd | local | fall/table | none |
| sky130_fd_sc_hd | local | rise/playback | none |
| sky130_fd_sc_hd | local | rise/table | none |
| sky130_fd_sc_hd | local | ladder 20 against 40 segments | 0.000 % (43.72 against 43.72 ps) |
| sky130_fd_sc_hdll | global | fall/playback | none |
| sky130_fd_sc_hdll | global | fall/table | 1: v100: worst 235.45 ps at aggressor 50 ps > 214.45 ps at 20 ps |
| sky130_fd_sc_hdll | global | rise/playback | none |
| sky130_fd_sc_hdll | global | rise/table | none |
| sky130_fd_sc_hdll | global | ladder 50 against 100 segments | 0.001 % (590.83 against 590.84 ps) |
| sky130_fd_sc_hdll | local | fall/playback | none |
| sky130_fd_sc_hdll | local | fall/table | none |
| sky130_fd_sc_hdll | local | rise/playback | none |
| sky130_fd_sc_hdll | local | rise/table | none |
| sky130_fd_sc_hdll | local | ladder 20 against 40 segments | 0.000 % (43.26 against 43.26 ps) |

## Offsets: ngspice's own against the model's

Offsets are the aggressor input start less the victim input start. At a point
between grid points the model's offset comes from its own search there.

| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) | ngspice (ps) | table (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -153.4 | -150.8 | 126.20 | 189.25 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g6_5 | -1126.8 | -1258.5 | 304.13 | 269.54 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -153.4 | -155.0 | 146.72 | 204.30 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -348.2 | -346.9 | 146.03 | 204.80 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -155.0 | -149.4 | 140.00 | 199.82 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b5_4 | -889.5 | -771.7 | 262.81 | 248.47 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -130.6 | -83.8 | 10.51 | 32.86 |
| sky130_fd_sc_hd | global | fall | delay_same | g6_5 | -980.4 | -784.8 | -18.09 | 164.79 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -159.1 | -84.2 | -3.51 | 48.45 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -337.6 | -270.1 | 7.09 | 50.52 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -143.8 | -81.5 | 2.17 | 43.57 |
| sky130_fd_sc_hd | global | fall | delay_same | b5_4 | -794.6 | -625.6 | -13.57 | 134.65 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 741.0 | 945.71 | 861.02 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g6_5 | -239.0 | -133.5 | 916.93 | 833.03 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 744.0 | 1000.51 | 878.83 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 725.0 | 491.9 | 1087.29 | 815.22 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 745.2 | 980.46 | 873.19 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b5_4 | 18.8 | -80.6 | 929.92 | 785.68 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -89.0 | -167.3 | 69.57 | 95.66 |
| sky130_fd_sc_hd | global | rise | delay_same | g6_5 | -1125.9 | -1018.1 | 163.17 | 292.94 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.5 | -166.4 | 77.24 | 113.49 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -330.9 | -358.6 | 78.62 | 113.45 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -103.4 | -164.0 | 74.73 | 107.84 |
| sky130_fd_sc_hd | global | rise | delay_same | b5_4 | -895.9 | -793.3 | 138.23 | 239.90 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -35.5 | 18.82 | 17.53 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g6_5 | -834.7 | -842.3 | 62.27 | 55.50 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -45.6 | -26.7 | 33.11 | 31.37 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -243.0 | -235.7 | 32.00 | 30.70 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -27.0 | -20.7 | 29.25 | 27.37 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b5_4 | -649.7 | -652.4 | 59.31 | 52.37 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -4.6 | 13.47 | 15.20 |
| sky130_fd_sc_hd | local | fall | delay_same | g6_5 | -582.1 | -581.0 | 42.17 | 53.43 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -20.1 | -9.7 | 24.08 | 28.06 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -168.4 | -171.8 | 25.90 | 29.18 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -15.1 | -4.2 | 21.60 | 24.37 |
| sky130_fd_sc_hd | local | fall | delay_same | b5_4 | -451.3 | -449.8 | 41.84 | 50.21 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | 17.9 | 44.02 | 42.30 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g6_5 | -466.9 | -466.9 | 179.63 | 167.75 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 14.2 | 17.6 | 61.44 | 58.62 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -145.2 | -145.0 | 58.42 | 56.55 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 18.4 | 20.5 | 55.84 | 53.40 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b5_4 | -360.1 | -356.7 | 152.56 | 141.45 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -11.9 | -13.0 | 27.89 | 32.43 |
| sky130_fd_sc_hd | local | rise | delay_same | g6_5 | -713.7 | -733.7 | 149.13 | 160.97 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -30.8 | -13.5 | 44.88 | 49.31 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -218.1 | -216.0 | 46.94 | 50.79 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -24.2 | -9.8 | 39.30 | 43.84 |
| sky130_fd_sc_hd | local | rise | delay_same | b5_4 | -555.2 | -569.7 | 126.09 | 134.22 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -148.7 | -134.5 | 144.65 | 207.43 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g6_5 | -1096.1 | -1000.5 | 329.24 | 293.23 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -154.6 | -136.1 | 166.01 | 223.83 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -351.3 | -331.2 | 165.38 | 224.04 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -146.7 | -132.4 | 159.18 | 218.68 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b5_4 | -864.8 | -745.0 | 285.37 | 271.45 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -88.2 | 14.53 | 37.03 |
| sky130_fd_sc_hdll | global | fall | delay_same | g6_5 | -1004.2 | -815.7 | -1.38 | 181.79 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -153.6 | -87.1 | 7.27 | 53.23 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -338.6 | -277.2 | 13.85 | 55.04 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -139.5 | -83.9 | 10.49 | 48.16 |
| sky130_fd_sc_hdll | global | fall | delay_same | b5_4 | -813.5 | -646.8 | -0.06 | 147.71 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 661.7 | 891.66 | 789.69 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g6_5 | -384.2 | -237.0 | 826.68 | 773.23 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 739.1 | 663.6 | 942.87 | 808.16 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 547.6 | 425.7 | 929.31 | 761.24 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 722.6 | 665.5 | 924.75 | 802.39 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b5_4 | -115.2 | -119.4 | 844.24 | 738.63 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -96.6 | -153.4 | 66.10 | 92.48 |
| sky130_fd_sc_hdll | global | rise | delay_same | g6_5 | -1134.2 | -1015.3 | 152.30 | 294.13 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -112.0 | -155.2 | 73.36 | 110.98 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -338.3 | -350.0 | 74.82 | 110.94 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -108.9 | -150.3 | 70.80 | 105.20 |
| sky130_fd_sc_hdll | global | rise | delay_same | b5_4 | -906.4 | -788.0 | 129.78 | 240.18 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.3 | -35.1 | 20.96 | 19.29 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g6_5 | -811.3 | -820.3 | 79.23 | 72.84 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -34.2 | -24.1 | 36.20 | 34.53 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -241.7 | -234.6 | 35.07 | 33.81 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -27.0 | -18.9 | 31.76 | 29.89 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b5_4 | -631.3 | -638.2 | 72.45 | 65.85 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -4.9 | 15.12 | 16.78 |
| sky130_fd_sc_hdll | local | fall | delay_same | g6_5 | -607.3 | -603.3 | 59.43 | 70.62 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -20.3 | -9.3 | 27.27 | 31.04 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -174.2 | -178.0 | 29.04 | 32.17 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -14.8 | -3.7 | 24.23 | 26.78 |
| sky130_fd_sc_hdll | local | fall | delay_same | b5_4 | -469.7 | -467.0 | 55.26 | 63.53 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | 15.4 | 43.40 | 41.67 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g6_5 | -508.4 | -503.6 | 181.36 | 169.10 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 9.7 | 15.2 | 61.32 | 58.71 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -154.9 | -153.9 | 58.70 | 56.88 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 10.6 | 18.1 | 55.50 | 53.29 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b5_4 | -390.9 | -386.0 | 154.40 | 142.95 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -12.4 | -12.6 | 28.31 | 32.80 |
| sky130_fd_sc_hdll | local | rise | delay_same | g6_5 | -711.0 | -730.4 | 149.58 | 162.77 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -32.6 | -13.0 | 45.72 | 50.26 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -220.4 | -217.3 | 47.70 | 51.64 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -26.0 | -9.2 | 40.01 | 44.64 |
| sky130_fd_sc_hdll | local | rise | delay_same | b5_4 | -553.3 | -565.2 | 127.28 | 136.24 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. The hd netlist gives
`inv_8` as 16 transistors and the hdll CDL as 2 with m=8, which is why an hd deck
runs several times as long as its hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 418 | 326.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 17.9 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 19.1 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 21.1 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 16.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 18.3 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 21.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 20.4 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 18.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 9.9 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 10.8 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-fixed | 418 | 869.1 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step0 | 24 | 51.0 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step1 | 24 | 48.2 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step2 | 24 | 43.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step3 | 24 | 43.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step4 | 24 | 44.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step5 | 24 | 43.1 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step6 | 24 | 43.4 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step7 | 24 | 39.7 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 9.5 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 9.6 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 418 | 105.5 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 11.6 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 11.5 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 12.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 11.2 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 11.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 10.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 11.9 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 11.4 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 10.0 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 10.0 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 418 | 154.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 24 | 14.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 24 | 16.2 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 24 | 14.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 24 | 15.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 24 | 16.3 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 24 | 15.8 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 24 | 13.9 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 24 | 12.7 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 8.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 7.8 | no |
