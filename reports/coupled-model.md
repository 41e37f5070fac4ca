# Coupled model against the exact pi

The closed form of the coupled pi (derived in the method note) is run beside the same
4-node pi with ideal ramp sources in ngspice (`pi.sp`). Both see one fixed circuit per
point, so the difference is the two-pole reduction alone. The matched form is held to
0.01 VDD for peak noise and to 2.5 % of the ngspice delay or 1 ps, whichever
is larger. The paper's own truncation is shown beside it, measured and judged by
nothing.

Delays are victim far-end 50 % crossings less the victim ramp's own time to 50 %, at
zero offset (the paper's setup). The best delay (alpha +1) takes the first crossing
and the worst (alpha -1) the last. Noise is the quiet victim's peak as a share of VDD.

## Run

- `python -m acxpi.reports.coupled_model`, 2026-12-20, ngspice-45 : Circuit level simulation program, pi deck sha256 `0bb3b6bc0b3acbae`.
- Nets of the default study at nominal RC, read from the kit's files:
  local R 44.6 ohm, Cg 1.40 fF, Cc 5.27 fF (Cc/Cg 3.757).
  global R 313.3 ohm, Cg 51.65 fF, Cc 216.62 fF (Cc/Cg 4.194).
- Assumed drivers, hd `inv_8` as `acxpi run ci` fitted it at tt_025C_1v80, rounded:
  Rd 918 ohm (rise) and 396 ohm (fall), hold 189 ohm (low) and 591 ohm (high), CL 16.45 fF at each far end.
- Grid: aggressor slew 10, 30, 100, 300 and 1000 ps; victim slew 10 and 400 ps, both
  victim edges; Cc/Cg 0, 1, 2, the drawn ratio and 1.5 times it (cc scaled at fixed r
  and cg). A 20-80 % slew s is a ramp of s/0.6.
- Partial parallel runs: the lines side by side over 0.1, 0.2, 0.3, 0.5, 0.7 of their length (Cc scaled
  by that share at the drawn r and cg), victim delay with a 10 ps victim and, where it
  moves, a 10 ps aggressor. 600 points in all.

## Worst error per net and quantity

Errors are multiples of the bound; a point is over when the multiple exceeds 1.

| net | quantity | points | matched worst | where | model - ngspice | over | truncated worst |
|---|---|---|---|---|---|---|---|
| local | delay_quiet | 20 | 0.02 | `local_r5.635_drise10_a0` | +0.02 ps | 0 | 0.06 |
| local | delay_same | 100 | 0.04 | `local_r5.635_drise10_ap1000` | +0.04 ps | 0 | 0.14 |
| local | delay_opposite | 100 | 0.08 | `local_r3.757_drise10_am10` | +0.08 ps | 0 | 0.12 |
| local | noise_low | 25 | 0.03 | `local_r5.635_nlow10` | +0.0003 VDD | 0 | 0.05 |
| local | noise_high | 25 | 0.12 | `local_r5.635_nhigh10` | +0.0012 VDD | 0 | 0.16 |
| local | partial_delay_quiet | 10 | 0.02 | `local_p0.7_drise10_a0` | +0.02 ps | 0 | 0.03 |
| local | partial_delay_same | 10 | 0.02 | `local_p0.3_dfall10_ap10` | -0.02 ps | 0 | 0.07 |
| local | partial_delay_opposite | 10 | 0.07 | `local_p0.7_drise10_am10` | +0.07 ps | 0 | 0.05 |
| global | delay_quiet | 20 | 1.39 | `global_r6.290_dfall10_a0` | +2.43 ps | 3 | 22.69 |
| global | delay_same | 100 | 2.71 | `global_r4.194_dfall400_ap100` | +5.21 ps | 15 | 36.25 |
| global | delay_opposite | 100 | 3.47 | `global_r6.290_dfall10_am100` | +7.22 ps | 13 | 43.93 |
| global | noise_low | 25 | 0.33 | `global_r2.000_nlow10` | -0.0033 VDD | 0 | 1.95 |
| global | noise_high | 25 | 0.73 | `global_r4.194_nhigh10` | -0.0073 VDD | 0 | 7.58 |
| global | partial_delay_quiet | 10 | 2.25 | `global_p0.1_dfall10_a0` | -2.25 ps | 3 | 10.20 |
| global | partial_delay_same | 10 | 1.90 | `global_p0.1_dfall10_ap10` | -1.90 ps | 2 | 11.52 |
| global | partial_delay_opposite | 10 | 1.40 | `global_p0.3_dfall10_am10` | +2.28 ps | 4 | 5.23 |

Point names read `<net>_r<Cc/Cg>_d<victim edge><victim slew ps>_a<0, p or m><aggressor slew ps>` for delay and `<net>_r<Cc/Cg>_n<held state><aggressor slew ps>` for noise; a partial run has `_p<share>` for `_r<Cc/Cg>`.

## local: the drawn ratio

Peak noise (VDD) against aggressor slew: ngspice, matched, truncated.

| aggressor slew (ps) | held low | | | held high | | |
|---|---|---|---|---|---|---|
| 10 | 0.0297 | 0.0300 | 0.0295 | 0.0915 | 0.0925 | 0.0905 |
| 30 | 0.0193 | 0.0193 | 0.0193 | 0.0592 | 0.0592 | 0.0590 |
| 100 | 0.0067 | 0.0067 | 0.0067 | 0.0194 | 0.0194 | 0.0194 |
| 300 | 0.0022 | 0.0022 | 0.0022 | 0.0065 | 0.0065 | 0.0065 |
| 1000 | 0.0007 | 0.0007 | 0.0007 | 0.0019 | 0.0019 | 0.0019 |

Victim rising, 10 ps slew: delay (ps) against aggressor slew, ngspice and matched.

| aggressor slew (ps) | quiet | | same | | opposite | |
|---|---|---|---|---|---|---|
| 10 | 15.76 | 15.78 | 12.57 | 12.57 | 20.88 | 20.95 |
| 30 | 15.76 | 15.78 | 14.24 | 14.26 | 18.01 | 18.06 |
| 100 | 15.76 | 15.78 | 15.04 | 15.07 | 16.26 | 16.30 |
| 300 | 15.76 | 15.78 | 15.30 | 15.32 | 15.83 | 15.86 |
| 1000 | 15.76 | 15.78 | 15.39 | 15.42 | 15.68 | 15.71 |

## global: the drawn ratio

Peak noise (VDD) against aggressor slew: ngspice, matched, truncated.

| aggressor slew (ps) | held low | | | held high | | |
|---|---|---|---|---|---|---|
| 10 | 0.1640 | 0.1615 | 0.1454 | 0.3994 | 0.3920 | 0.3348 |
| 30 | 0.1629 | 0.1605 | 0.1449 | 0.3963 | 0.3893 | 0.3335 |
| 100 | 0.1528 | 0.1511 | 0.1392 | 0.3671 | 0.3626 | 0.3203 |
| 300 | 0.1111 | 0.1108 | 0.1080 | 0.2554 | 0.2548 | 0.2455 |
| 1000 | 0.0445 | 0.0445 | 0.0445 | 0.0968 | 0.0968 | 0.0967 |

Victim rising, 10 ps slew: delay (ps) against aggressor slew, ngspice and matched.

| aggressor slew (ps) | quiet | | same | | opposite | |
|---|---|---|---|---|---|---|
| 10 | 197.62 | 197.90 | 54.17 | 53.39 | 411.62 | 411.61 |
| 30 | 197.62 | 197.90 | 62.11 | 61.23 | 419.68 | 419.69 |
| 100 | 197.62 | 197.90 | 87.39 | 87.51 | 450.26 | 450.30 |
| 300 | 197.62 | 197.90 | 108.62 | 110.22 | 548.08 | 546.53 |
| 1000 | 197.62 | 197.90 | 122.35 | 125.00 | 209.76 | 211.09 |

## Invariants on the grid

Peak noise must grow with Cc/Cg, and at zero offset the delays must keep the order worst
(alpha -1) >= quiet >= best (alpha +1). On the matched form they are checked to rounding
only. The quiet aggressor sits behind its holding resistance and a switching one behind
its edge resistance, so at zero offset the three delays see different circuits and the
order can break where the aggressor is much slower than the victim.

16 breaks on the matched form, each a row of `signoff/pending`:

- `global_r1.000_dfall10_a1000`: worst 44.08 ps < quiet 45.20 ps; quiet 45.20 ps < best 45.92 ps
- `global_r1.000_dfall10_a300`: worst 44.77 ps < quiet 45.20 ps
- `global_r2.000_dfall10_a1000`: worst 51.82 ps < quiet 54.34 ps; quiet 54.34 ps < best 56.29 ps
- `global_r2.000_dfall10_a300`: worst 53.26 ps < quiet 54.34 ps
- `global_r4.194_dfall10_a1000`: worst 60.45 ps < quiet 65.94 ps; quiet 65.94 ps < best 70.98 ps
- `global_r4.194_dfall10_a300`: worst 63.30 ps < quiet 65.94 ps
- `global_r6.290_dfall10_a1000`: worst 64.19 ps < quiet 72.11 ps; quiet 72.11 ps < best 80.36 ps
- `global_r6.290_dfall10_a300`: worst 67.97 ps < quiet 72.11 ps
- `local_r1.000_dfall10_a1000`: worst 7.07 ps < quiet 7.07 ps
- `local_r2.000_dfall10_a1000`: worst 7.40 ps < quiet 7.42 ps; quiet 7.42 ps < best 7.42 ps
- `local_r3.757_dfall10_a1000`: worst 7.91 ps < quiet 7.94 ps; quiet 7.94 ps < best 7.97 ps
- `local_r3.757_dfall10_a300`: worst 7.93 ps < quiet 7.94 ps
- `local_r3.757_drise10_a1000`: worst 15.71 ps < quiet 15.78 ps
- `local_r5.635_dfall10_a1000`: worst 8.35 ps < quiet 8.41 ps; quiet 8.41 ps < best 8.47 ps
- `local_r5.635_dfall10_a300`: worst 8.38 ps < quiet 8.41 ps; quiet 8.41 ps < best 8.42 ps
- `local_r5.635_drise10_a1000`: worst 17.15 ps < quiet 17.32 ps

On the ngspice values, checked the same way, 18 points break.

## Misses

Each stands as a row of `signoff/pending` with its numbers:

- `acxpi:coupled:pi-check/global/delay_opposite`: 13 points over, worst 3.47x at `global_r6.290_dfall10_am100`.
- `acxpi:coupled:pi-check/global/delay_quiet`: 3 points over, worst 1.39x at `global_r6.290_dfall10_a0`.
- `acxpi:coupled:pi-check/global/delay_same`: 15 points over, worst 2.71x at `global_r4.194_dfall400_ap100`.
- `acxpi:coupled:pi-check/global/partial_delay_opposite`: 4 points over, worst 1.40x at `global_p0.3_dfall10_am10`.
- `acxpi:coupled:pi-check/global/partial_delay_quiet`: 3 points over, worst 2.25x at `global_p0.1_dfall10_a0`.
- `acxpi:coupled:pi-check/global/partial_delay_same`: 2 points over, worst 1.90x at `global_p0.1_dfall10_ap10`.

## What this does not show

- Nonzero offsets, where the closed form switches each driver between its edge and holding
  resistances, are not in this check, because no single fixed circuit stands for them. The
  transistor playback judges them.
- The drivers here are ideal ramps behind fixed resistances, not the fitted drivers'
  Thevenin views.
- The four-moment form is taken wherever it is stable. Its accuracy is known only at the
  points of this grid.
