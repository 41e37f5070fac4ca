# OpenSTA and the planted faults

Made by `python -m acxpi.reports.sta` on 2026-12-21 at commit ea6b94b, OpenSTA 3.1.0, ngspice-45. The Liberty is the kit's merged library from `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's own segments and values), the input transition 100 ps, the aggressor quiet and held in ngspice.

## Victim path

OpenSTA's arrival at the victim receiver's output with the SPEF, and in a fresh session from the SDF it wrote, against ngspice of the same path in the pair deck. The comparison is not a gate yet: the global net is more than 10 % late because OpenSTA grounds the coupling to the quiet aggressor, whose line moves with the victim in ngspice.

| kit | net | input edge | OpenSTA, SPEF (ps) | OpenSTA, SDF (ps) | ngspice (ps) | error |
|---|---|---|---:|---:|---:|---:|
| sky130_fd_sc_hdll | local | rise | 69.2 | 69.3 | 65.0 | +6.4 % |
| sky130_fd_sc_hdll | local | fall | 91.0 | 91.0 | 90.8 | +0.2 % |
| sky130_fd_sc_hdll | global | rise | 236.8 | 236.8 | 197.6 | +19.8 % |
| sky130_fd_sc_hdll | global | fall | 340.8 | 340.8 | 300.7 | +13.3 % |
| sky130_fd_sc_hd | local | rise | 62.7 | 62.7 | 59.2 | +5.9 % |
| sky130_fd_sc_hd | local | fall | 87.6 | 87.6 | 87.5 | +0.1 % |
| sky130_fd_sc_hd | global | rise | 225.8 | 225.8 | 188.1 | +20.1 % |
| sky130_fd_sc_hd | global | fall | 339.3 | 339.3 | 302.4 | +12.2 % |

## Planted faults

Each fault's named points, computed by the clean code and by the patched copy from the same driver records, against ngspice of the committed full-study report. The multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper columns give the closed form's matched-pole value (`matched`) clean and faulted at the same point; they are there to show that the fault moves both forms, and never pass or fail an item.

| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean | paper faulted |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 64.38 | 189.20 | 0.52 | 37.24 | 92.64 | 220.77 |
| alpha-sign | hdll global rise/delay_opposite g0_0 | 891.66 | 904.51 | 246.61 | 0.29 | 14.47 | 789.89 | 258.46 |
| alpha-sign | hdll global fall/delay_same g0_0 | 14.53 | 13.27 | 94.02 | 0.63 | 39.74 | 37.21 | 107.66 |
| alpha-sign | hdll global fall/delay_opposite g0_0 | 144.54 | 143.66 | 84.43 | 0.12 | 8.32 | 207.00 | 92.56 |
| coupling-lumped | hdll global low/noise_peak g6_6 | 0.1285 | 0.1321 | 0.0000 | 0.12 | 4.28 | 0.1339 | 0.0000 |
| coupling-lumped | hdll global high/noise_peak g6_6 | 0.3305 | 0.3352 | 0.0000 | 0.16 | 11.02 | 0.3105 | -0.0000 |
| ramp-not-subtracted | hdll local rise/delay_quiet g10_9 | 165.70 | 165.06 | 498.40 | 0.08 | 40.16 | 165.68 | 499.01 |
| ramp-not-subtracted | hdll local fall/delay_quiet g10_9 | 71.18 | 71.25 | 404.58 | 0.02 | 93.67 | 72.04 | 405.37 |
| ramp-not-subtracted | hdll global rise/delay_quiet g10_9 | 430.05 | 426.85 | 760.19 | 0.15 | 15.35 | 442.38 | 775.71 |
| ramp-not-subtracted | hdll global fall/delay_quiet g10_9 | 234.73 | 236.56 | 569.90 | 0.16 | 28.56 | 243.99 | 577.32 |
| alpha-sign | hd global rise/delay_same g0_0 | 69.61 | 67.50 | 203.38 | 0.61 | 38.43 | 95.63 | 236.24 |
| alpha-sign | hd global rise/delay_opposite g0_0 | 945.71 | 942.07 | 264.13 | 0.08 | 14.41 | 857.98 | 274.39 |
| alpha-sign | hd global fall/delay_same g0_0 | 10.50 | 9.09 | 85.81 | 0.71 | 37.65 | 32.95 | 87.79 |
| alpha-sign | hd global fall/delay_opposite g0_0 | 126.43 | 124.65 | 76.97 | 0.28 | 7.82 | 188.67 | 85.52 |
| coupling-lumped | hd global low/noise_peak g6_6 | 0.1196 | 0.1230 | 0.0000 | 0.11 | 3.99 | 0.1274 | 0.0000 |
| coupling-lumped | hd global high/noise_peak g6_6 | 0.3458 | 0.3497 | 0.0000 | 0.13 | 11.53 | 0.3089 | -0.0000 |
| ramp-not-subtracted | hd local rise/delay_quiet g10_9 | 164.58 | 163.48 | 496.81 | 0.13 | 40.37 | 164.01 | 497.34 |
| ramp-not-subtracted | hd local fall/delay_quiet g10_9 | 54.29 | 53.82 | 387.15 | 0.17 | 122.63 | 54.61 | 387.94 |
| ramp-not-subtracted | hd global rise/delay_quiet g10_9 | 445.04 | 439.33 | 772.66 | 0.26 | 14.72 | 453.84 | 787.17 |
| ramp-not-subtracted | hd global fall/delay_quiet g10_9 | 216.30 | 217.21 | 550.54 | 0.08 | 30.91 | 222.85 | 556.18 |

Values are in ps for delay and in VDD for noise. `alpha-sign` fails 8 of its 8 named points. `coupling-lumped` fails 4 of its 4 named points. `ramp-not-subtracted` fails 8 of its 8 named points.
