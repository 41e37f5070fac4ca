# Crosstalk delay tables against playback

Every written victim delay table of `inv_8` is played back in `pair.sp` (transistor
drivers and receivers of the kit, RC ladders of 20 segments on the local net and 50 on
the global one) at six points that no table was built on: four grid points and two
between grid points, one of them in the last interval of both axes. The judge is
|table - ngspice| <= max(5 % of ngspice, 2 ps), with the table's own bilinear
interpolation between grid points. ngspice searches its own worst and best offsets:
15 offsets over the whole overlap, then at most 8 golden-section steps.

Made by `acxpi verify ci` (in .ci/run on a clean clone of b9b3d28, 2 cores, empty HOME, 2026-12-20) with ngspice-45, then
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
| sky130_fd_sc_hd | global | fall | delay_opposite | 0.303 | g6_5 | 308.73 | 304.13 | 270.04 | 268.87 |
| sky130_fd_sc_hd | global | fall | delay_opposite_zero_offset | 0.842 | b5_4 | 199.03 | 207.78 | 207.08 | 206.46 |
| sky130_fd_sc_hd | global | fall | delay_quiet | 0.249 | g0_0 | 76.87 | 77.84 | 79.85 | 78.49 |
| sky130_fd_sc_hd | global | fall | delay_same (listed) | 8.807 | b5_4 | -31.18 | -13.57 | 135.09 | 134.81 |
| sky130_fd_sc_hd | global | fall | delay_same_zero_offset (listed) | 1.144 | b5_4 | 159.23 | 168.89 | 187.91 | 187.46 |
| sky130_fd_sc_hd | global | rise | delay_opposite | 0.790 | g4_2 | 1130.25 | 1087.29 | 811.87 | 832.67 |
| sky130_fd_sc_hd | global | rise | delay_opposite_zero_offset (listed) | 7.655 | b5_4 | 572.54 | 927.59 | 512.64 | 511.86 |
| sky130_fd_sc_hd | global | rise | delay_quiet | 0.444 | g0_0 | 258.36 | 264.22 | 273.51 | 273.08 |
| sky130_fd_sc_hd | global | rise | delay_same (listed) | 1.247 | b5_4 | 129.61 | 138.23 | 239.77 | 239.90 |
| sky130_fd_sc_hd | global | rise | delay_same_zero_offset | 0.654 | b5_4 | 313.77 | 324.37 | 383.67 | 383.39 |
| sky130_fd_sc_hd | local | fall | delay_opposite | 0.348 | g2_2 | 33.81 | 33.11 | 31.40 | 31.39 |
| sky130_fd_sc_hd | local | fall | delay_opposite_zero_offset | 0.585 | b5_4 | 51.10 | 52.64 | 51.66 | 51.66 |
| sky130_fd_sc_hd | local | fall | delay_quiet | 0.578 | b5_4 | 50.92 | 52.43 | 51.62 | 51.62 |
| sky130_fd_sc_hd | local | fall | delay_same (listed) | 1.717 | b5_4 | 38.25 | 41.84 | 50.35 | 50.35 |
| sky130_fd_sc_hd | local | fall | delay_same_zero_offset | 0.811 | b5_4 | 50.14 | 52.26 | 51.62 | 51.62 |
| sky130_fd_sc_hd | local | rise | delay_opposite | 0.728 | g0_0 | 45.62 | 44.02 | 42.31 | 42.23 |
| sky130_fd_sc_hd | local | rise | delay_opposite_zero_offset | 0.870 | g0_0 | 45.62 | 43.72 | 40.36 | 40.35 |
| sky130_fd_sc_hd | local | rise | delay_quiet | 0.827 | g0_0 | 36.12 | 34.47 | 36.42 | 36.42 |
| sky130_fd_sc_hd | local | rise | delay_same | 0.815 | g0_0 | 29.52 | 27.89 | 32.39 | 32.40 |
| sky130_fd_sc_hd | local | rise | delay_same_zero_offset (listed) | 1.156 | b1_1 | 42.84 | 40.50 | 45.26 | 45.25 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | 0.383 | g6_5 | 335.55 | 329.24 | 293.60 | 292.06 |
| sky130_fd_sc_hdll | global | fall | delay_opposite_zero_offset | 0.778 | b5_4 | 211.07 | 219.62 | 223.17 | 222.45 |
| sky130_fd_sc_hdll | global | fall | delay_quiet | 0.234 | g0_0 | 84.06 | 85.05 | 88.59 | 86.92 |
| sky130_fd_sc_hdll | global | fall | delay_same (listed) | 10.011 | b5_4 | -20.08 | -0.06 | 148.18 | 147.95 |
| sky130_fd_sc_hdll | global | fall | delay_same_zero_offset | 0.977 | b5_4 | 173.77 | 182.69 | 202.66 | 202.07 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | 0.971 | g4_2 | 974.44 | 929.31 | 760.55 | 780.14 |
| sky130_fd_sc_hdll | global | rise | delay_opposite_zero_offset (listed) | 14.946 | b5_4 | 557.75 | 319.21 | 504.83 | 504.21 |
| sky130_fd_sc_hdll | global | rise | delay_quiet | 0.254 | g0_0 | 240.84 | 243.94 | 257.44 | 256.86 |
| sky130_fd_sc_hdll | global | rise | delay_same (listed) | 1.333 | b5_4 | 121.14 | 129.78 | 240.17 | 240.36 |
| sky130_fd_sc_hdll | global | rise | delay_same_zero_offset | 0.506 | b5_4 | 303.94 | 311.83 | 373.77 | 373.40 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | 0.382 | g2_2 | 36.96 | 36.20 | 34.64 | 34.62 |
| sky130_fd_sc_hdll | local | fall | delay_opposite_zero_offset | 0.366 | b5_4 | 64.49 | 65.70 | 65.08 | 65.08 |
| sky130_fd_sc_hdll | local | fall | delay_quiet | 0.359 | b5_4 | 64.34 | 65.51 | 65.03 | 65.03 |
| sky130_fd_sc_hdll | local | fall | delay_same (listed) | 1.250 | b5_4 | 51.80 | 55.26 | 63.68 | 63.68 |
| sky130_fd_sc_hdll | local | fall | delay_same_zero_offset | 0.528 | b5_4 | 63.62 | 65.35 | 65.04 | 65.03 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | 0.963 | g0_0 | 45.49 | 43.40 | 41.88 | 41.81 |
| sky130_fd_sc_hdll | local | rise | delay_opposite_zero_offset (listed) | 1.008 | g0_0 | 45.44 | 43.26 | 40.55 | 40.53 |
| sky130_fd_sc_hdll | local | rise | delay_quiet | 0.912 | g0_0 | 36.38 | 34.55 | 36.71 | 36.70 |
| sky130_fd_sc_hdll | local | rise | delay_same | 0.873 | g0_0 | 30.05 | 28.31 | 32.97 | 32.98 |
| sky130_fd_sc_hdll | local | rise | delay_same_zero_offset (listed) | 1.126 | b1_1 | 43.63 | 41.30 | 46.05 | 46.04 |

## Invariants and ladder

| kit | net | check | breaks |
|---|---|---|---|
| sky130_fd_sc_hd | global | fall/playback | none |
| sky130_fd_sc_hd | global | fall/table | none |
| sky130_fd_sc_hd | global | rise/playback | 1: v50: worst 1087.29 ps at aggressor 200 ps > 1000.51 ps at 50 ps |
| sky130_fd_sc_hd | global | rise/table | 12: v10: worst 1031.06 ps at aggressor 100 ps > 982.37 ps at 50 ps |
| sky130_fd_sc_hd | global | ladder 50 against 100 segments | 0.000 % (624.20 against 624.20 ps) |
| sky130_fd_sc_hd | local | fall/playback | none |
| sky130_fd_sc_hd | local | fall/table | none |
| sky130_fd_sc_hd | local | rise/playback | none |
| sky130_fd_sc_hd | local | rise/table | none |
| sky130_fd_sc_hd | local | ladder 20 against 40 segments | 0.000 % (43.72 against 43.72 ps) |
| sky130_fd_sc_hdll | global | fall/playback | none |
| sky130_fd_sc_hdll | global | fall/table | none |
| sky130_fd_sc_hdll | global | rise/playback | none |
| sky130_fd_sc_hdll | global | rise/table | 6: v10: worst 987.45 ps at aggressor 100 ps > 943.44 ps at 50 ps |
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
| sky130_fd_sc_hd | global | fall | delay_opposite | g0_0 | -153.4 | -164.4 | 126.20 | 124.77 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g6_5 | -1126.8 | -1129.0 | 304.13 | 308.73 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g2_2 | -153.4 | -165.7 | 146.72 | 147.20 |
| sky130_fd_sc_hd | global | fall | delay_opposite | g4_2 | -348.2 | -367.1 | 146.03 | 146.53 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b1_1 | -155.0 | -154.6 | 140.00 | 140.26 |
| sky130_fd_sc_hd | global | fall | delay_opposite | b5_4 | -889.5 | -885.8 | 262.81 | 265.10 |
| sky130_fd_sc_hd | global | fall | delay_same | g0_0 | -130.6 | -129.2 | 10.51 | 9.19 |
| sky130_fd_sc_hd | global | fall | delay_same | g6_5 | -980.4 | -981.8 | -18.09 | -28.82 |
| sky130_fd_sc_hd | global | fall | delay_same | g2_2 | -159.1 | -162.2 | -3.51 | -8.58 |
| sky130_fd_sc_hd | global | fall | delay_same | g4_2 | -337.6 | -339.3 | 7.09 | 4.04 |
| sky130_fd_sc_hd | global | fall | delay_same | b1_1 | -143.8 | -147.8 | 2.17 | -2.12 |
| sky130_fd_sc_hd | global | fall | delay_same | b5_4 | -794.6 | -798.0 | -13.57 | -31.18 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g0_0 | 713.2 | 713.9 | 945.71 | 942.65 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g6_5 | -239.0 | -221.1 | 916.93 | 929.50 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g2_2 | 764.5 | 765.0 | 1000.51 | 1000.17 |
| sky130_fd_sc_hd | global | rise | delay_opposite | g4_2 | 725.0 | 765.0 | 1087.29 | 1130.25 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b1_1 | 748.1 | 749.0 | 980.46 | 979.67 |
| sky130_fd_sc_hd | global | rise | delay_opposite | b5_4 | 18.8 | 43.1 | 929.92 | 961.81 |
| sky130_fd_sc_hd | global | rise | delay_same | g0_0 | -89.0 | -102.5 | 69.57 | 67.60 |
| sky130_fd_sc_hd | global | rise | delay_same | g6_5 | -1125.9 | -1127.3 | 163.17 | 157.56 |
| sky130_fd_sc_hd | global | rise | delay_same | g2_2 | -113.5 | -127.1 | 77.24 | 74.81 |
| sky130_fd_sc_hd | global | rise | delay_same | g4_2 | -330.9 | -336.1 | 78.62 | 76.07 |
| sky130_fd_sc_hd | global | rise | delay_same | b1_1 | -103.4 | -116.7 | 74.73 | 72.44 |
| sky130_fd_sc_hd | global | rise | delay_same | b5_4 | -895.9 | -903.9 | 138.23 | 129.61 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g0_0 | -20.5 | -28.7 | 18.82 | 18.80 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g6_5 | -834.7 | -815.9 | 62.27 | 62.52 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g2_2 | -45.6 | -41.6 | 33.11 | 33.81 |
| sky130_fd_sc_hd | local | fall | delay_opposite | g4_2 | -243.0 | -234.8 | 32.00 | 32.51 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b1_1 | -27.0 | -33.0 | 29.25 | 29.36 |
| sky130_fd_sc_hd | local | fall | delay_opposite | b5_4 | -649.7 | -633.6 | 59.31 | 58.64 |
| sky130_fd_sc_hd | local | fall | delay_same | g0_0 | -12.7 | -12.3 | 13.47 | 13.46 |
| sky130_fd_sc_hd | local | fall | delay_same | g6_5 | -582.1 | -567.9 | 42.17 | 39.58 |
| sky130_fd_sc_hd | local | fall | delay_same | g2_2 | -20.1 | -22.2 | 24.08 | 23.87 |
| sky130_fd_sc_hd | local | fall | delay_same | g4_2 | -168.4 | -171.0 | 25.90 | 25.67 |
| sky130_fd_sc_hd | local | fall | delay_same | b1_1 | -15.1 | -15.8 | 21.60 | 21.19 |
| sky130_fd_sc_hd | local | fall | delay_same | b5_4 | -451.3 | -439.4 | 41.84 | 38.25 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g0_0 | 14.0 | -0.8 | 44.02 | 45.62 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g6_5 | -466.9 | -453.1 | 179.63 | 180.30 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g2_2 | 14.2 | 10.3 | 61.44 | 62.83 |
| sky130_fd_sc_hd | local | rise | delay_opposite | g4_2 | -145.2 | -145.5 | 58.42 | 60.19 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b1_1 | 18.4 | 12.1 | 55.84 | 57.20 |
| sky130_fd_sc_hd | local | rise | delay_opposite | b5_4 | -360.1 | -348.6 | 152.56 | 151.68 |
| sky130_fd_sc_hd | local | rise | delay_same | g0_0 | -11.9 | -15.4 | 27.89 | 29.52 |
| sky130_fd_sc_hd | local | rise | delay_same | g6_5 | -713.7 | -712.3 | 149.13 | 147.62 |
| sky130_fd_sc_hd | local | rise | delay_same | g2_2 | -30.8 | -28.7 | 44.88 | 45.86 |
| sky130_fd_sc_hd | local | rise | delay_same | g4_2 | -218.1 | -214.6 | 46.94 | 48.00 |
| sky130_fd_sc_hd | local | rise | delay_same | b1_1 | -24.2 | -21.7 | 39.30 | 40.47 |
| sky130_fd_sc_hd | local | rise | delay_same | b5_4 | -555.2 | -551.4 | 126.09 | 122.99 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g0_0 | -148.7 | -146.4 | 144.65 | 143.65 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g6_5 | -1096.1 | -1101.4 | 329.24 | 335.55 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g2_2 | -154.6 | -157.4 | 166.01 | 167.63 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | g4_2 | -351.3 | -359.7 | 165.38 | 166.83 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b1_1 | -146.7 | -150.6 | 159.18 | 160.22 |
| sky130_fd_sc_hdll | global | fall | delay_opposite | b5_4 | -864.8 | -860.7 | 285.37 | 289.62 |
| sky130_fd_sc_hdll | global | fall | delay_same | g0_0 | -128.2 | -131.1 | 14.53 | 13.28 |
| sky130_fd_sc_hdll | global | fall | delay_same | g6_5 | -1004.2 | -1011.2 | -1.38 | -14.63 |
| sky130_fd_sc_hdll | global | fall | delay_same | g2_2 | -153.6 | -156.9 | 7.27 | 2.59 |
| sky130_fd_sc_hdll | global | fall | delay_same | g4_2 | -338.6 | -342.5 | 13.85 | 10.57 |
| sky130_fd_sc_hdll | global | fall | delay_same | b1_1 | -139.5 | -143.8 | 10.49 | 7.19 |
| sky130_fd_sc_hdll | global | fall | delay_same | b5_4 | -813.5 | -819.6 | -0.06 | -20.08 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g0_0 | 687.3 | 696.4 | 891.66 | 904.51 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g6_5 | -384.2 | -366.2 | 826.68 | 839.43 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g2_2 | 739.1 | 748.1 | 942.87 | 961.82 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | g4_2 | 547.6 | 595.1 | 929.31 | 974.44 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b1_1 | 722.6 | 731.9 | 924.75 | 941.49 |
| sky130_fd_sc_hdll | global | rise | delay_opposite | b5_4 | -115.2 | -83.8 | 844.24 | 877.52 |
| sky130_fd_sc_hdll | global | rise | delay_same | g0_0 | -96.6 | -103.1 | 66.10 | 64.38 |
| sky130_fd_sc_hdll | global | rise | delay_same | g6_5 | -1134.2 | -1131.2 | 152.30 | 147.73 |
| sky130_fd_sc_hdll | global | rise | delay_same | g2_2 | -112.0 | -128.4 | 73.36 | 71.40 |
| sky130_fd_sc_hdll | global | rise | delay_same | g4_2 | -338.3 | -340.2 | 74.82 | 72.70 |
| sky130_fd_sc_hdll | global | rise | delay_same | b1_1 | -108.9 | -121.5 | 70.80 | 69.11 |
| sky130_fd_sc_hdll | global | rise | delay_same | b5_4 | -906.4 | -910.6 | 129.78 | 121.14 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g0_0 | -20.3 | -25.0 | 20.96 | 20.80 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g6_5 | -811.3 | -794.2 | 79.23 | 80.06 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g2_2 | -34.2 | -38.4 | 36.20 | 36.96 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | g4_2 | -241.7 | -233.5 | 35.07 | 35.69 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b1_1 | -27.0 | -31.0 | 31.76 | 32.03 |
| sky130_fd_sc_hdll | local | fall | delay_opposite | b5_4 | -631.3 | -617.3 | 72.45 | 72.24 |
| sky130_fd_sc_hdll | local | fall | delay_same | g0_0 | -13.3 | -13.3 | 15.12 | 15.02 |
| sky130_fd_sc_hdll | local | fall | delay_same | g6_5 | -607.3 | -592.1 | 59.43 | 56.93 |
| sky130_fd_sc_hdll | local | fall | delay_same | g2_2 | -20.3 | -21.7 | 27.27 | 27.20 |
| sky130_fd_sc_hdll | local | fall | delay_same | g4_2 | -174.2 | -177.9 | 29.04 | 28.96 |
| sky130_fd_sc_hdll | local | fall | delay_same | b1_1 | -14.8 | -15.9 | 24.23 | 23.88 |
| sky130_fd_sc_hdll | local | fall | delay_same | b5_4 | -469.7 | -458.2 | 55.26 | 51.80 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g0_0 | -4.5 | -1.9 | 43.40 | 45.49 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g6_5 | -508.4 | -491.8 | 181.36 | 182.56 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g2_2 | 9.7 | 4.5 | 61.32 | 62.97 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | g4_2 | -154.9 | -155.2 | 58.70 | 60.56 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b1_1 | 10.6 | 5.4 | 55.50 | 57.24 |
| sky130_fd_sc_hdll | local | rise | delay_opposite | b5_4 | -390.9 | -378.5 | 154.40 | 153.70 |
| sky130_fd_sc_hdll | local | rise | delay_same | g0_0 | -12.4 | -14.4 | 28.31 | 30.05 |
| sky130_fd_sc_hdll | local | rise | delay_same | g6_5 | -711.0 | -707.8 | 149.58 | 148.31 |
| sky130_fd_sc_hdll | local | rise | delay_same | g2_2 | -32.6 | -29.7 | 45.72 | 46.78 |
| sky130_fd_sc_hdll | local | rise | delay_same | g4_2 | -220.4 | -215.7 | 47.70 | 48.84 |
| sky130_fd_sc_hdll | local | rise | delay_same | b1_1 | -26.0 | -21.5 | 40.01 | 41.28 |
| sky130_fd_sc_hdll | local | rise | delay_same | b5_4 | -553.3 | -551.6 | 127.28 | 124.28 |

## Decks

Wall time of each deck when ngspice ran it, on the machine and load of that run; a
deck that the run named above read from the cache is marked. The hd netlist gives
`inv_8` as 16 transistors and the hdll CDL as 2 with m=8, which is why an hd deck
runs several times as long as its hdll twin.

| kit | net | deck | points | wall (s) | from cache |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-fixed | 418 | 319.9 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 21.4 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 17.9 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 17.6 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 16.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 13.5 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 18.1 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 16.7 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 15.8 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 7.5 | no |
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 6.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-fixed | 418 | 752.3 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step0 | 24 | 37.2 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step1 | 24 | 36.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step2 | 24 | 37.9 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step3 | 24 | 39.6 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step4 | 24 | 36.2 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step5 | 24 | 35.9 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step6 | 24 | 46.8 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-step7 | 24 | 41.5 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 8.2 | no |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 8.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-fixed | 418 | 107.4 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step0 | 24 | 12.8 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step1 | 24 | 11.9 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step2 | 24 | 11.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step3 | 24 | 10.6 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step4 | 24 | 10.4 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step5 | 24 | 10.2 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step6 | 24 | 10.7 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-step7 | 24 | 10.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-n | 1 | 9.1 | no |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-ladder-2n | 1 | 9.4 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-fixed | 418 | 146.6 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step0 | 24 | 14.4 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step1 | 24 | 13.7 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step2 | 24 | 13.8 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step3 | 24 | 13.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step4 | 24 | 14.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step5 | 24 | 16.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step6 | 24 | 15.7 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-step7 | 24 | 14.7 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-n | 1 | 10.5 | no |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-ladder-2n | 1 | 9.8 | no |
