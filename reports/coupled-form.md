# The form of the crosstalk delay tables

We compare nine forms of the `inv_8` pair model against `pair.sp`, the playback deck with
the kit's transistors on an RC ladder (20 segments local, 50 global). The paper's closed
form drives the net's pi with Thevenin sources and is solved by one of three two-pole
forms: the paper's truncation (`truncated`), four matched moments (`matched`, the `paper`
column of the tables) and the pi's exact poles (`exact`). The current-source form
integrates the fitted driver surfaces on coupled pi sections, on one section (`1`) or on
`N` from the section rule, with the receiver taken as its charge to half swing (`half`),
its full pin capacitance (`full`) or the receiver cell's own surface (`surface`).

Every table kind of both victim edges is judged at six grid points that are not verify's
unseen points, each named `a<aggressor slew>v<victim slew>` in ps: `a20v100`, `a100v25`,
`a500v100`, `a100v200`, `a1000v10`, `a10v400`. The error is |model - ngspice| as a
multiple of max(5 % of ngspice, 2 ps). ngspice searches its own offsets (31 offsets over
the overlap, then up to 8 golden-section steps around each of up to 2 local extremes
within max(5 % of the best, 2 ps)), and each current-source model runs the same search on
64 offsets of its own waveforms.

## Run

- `python -m acxpi.reports.coupled_form --root build --workers 4` at commit c4c381c,
  ngspice-45, 2026-12-21. `inv_8`, tt_025C_1v80, RC `nom`, nets of the `ci` study, driver
  records of the root.
- 36 pair decks, 36 of them from the cache. Their first run took 10.0 min for hdll local,
  7.0 min for hdll global, 9.7 min for hd local, 7.2 min for hd global, one ngspice thread
  each.

## Summary

| form | within, local | within, global | within, all | worst multiple | where |
|---|---|---|---|---|---|
| paper truncated | 3 | 1 | 4 of 40 | 55.54 | hd/global/fall/delay_same a20v100 |
| paper matched | 4 | 2 | 6 of 40 | 47.77 | hdll/global/fall/delay_same a100v200 |
| paper exact | 4 | 3 | 7 of 40 | 47.40 | hd/global/fall/delay_same a20v100 |
| 1 half | 18 | 10 | 28 of 40 | 10.94 | hd/global/fall/delay_same a20v100 |
| 1 full | 0 | 9 | 9 of 40 | 4.49 | hd/global/fall/delay_same a20v100 |
| 1 surface | 8 | 12 | 20 of 40 | 3.23 | hd/global/fall/delay_same a20v100 |
| N half | 18 | 15 | 33 of 40 | 4.20 | hd/global/fall/delay_same a20v100 |
| N full | 0 | 17 | 17 of 40 | 3.60 | hd/local/fall/delay_same a10v400 |
| N surface | 8 | 19 | 27 of 40 | 2.02 | hdll/local/rise/delay_opposite a1000v10 |

## Worst error per table

Each cell holds the worst multiple over the six points and its point.

| kit | net | edge | table | truncated | matched | exact | 1 half | 1 full | 1 surface | N half | N full | N surface |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hdll | local | rise | quiet | 1.08 a1000v10 | 1.08 a1000v10 | 1.08 a1000v10 | 0.92 a1000v10 | 1.34 a1000v10 | 1.98 a1000v10 | 0.92 a1000v10 | 1.34 a1000v10 | 1.98 a1000v10 |
| hdll | local | rise | same | 2.28 a100v200 | 2.27 a100v200 | 2.27 a100v200 | 1.04 a1000v10 | 1.47 a1000v10 | 1.92 a1000v10 | 1.04 a1000v10 | 1.47 a1000v10 | 1.92 a1000v10 |
| hdll | local | rise | opposite | 1.00 a10v400 | 0.97 a10v400 | 0.99 a10v400 | 1.06 a1000v10 | 1.51 a1000v10 | 2.02 a1000v10 | 1.06 a1000v10 | 1.51 a1000v10 | 2.02 a1000v10 |
| hdll | local | rise | same_zero_offset | 1.99 a100v200 | 1.99 a100v200 | 1.99 a100v200 | 0.92 a1000v10 | 1.34 a1000v10 | 1.98 a1000v10 | 0.92 a1000v10 | 1.34 a1000v10 | 1.98 a1000v10 |
| hdll | local | rise | opposite_zero_offset | 1.15 a1000v10 | 1.14 a1000v10 | 1.14 a1000v10 | 0.91 a1000v10 | 1.35 a1000v10 | 2.01 a1000v10 | 0.91 a1000v10 | 1.35 a1000v10 | 2.01 a1000v10 |
| hdll | local | fall | quiet | 0.35 a20v100 | 0.34 a20v100 | 0.33 a20v100 | 0.15 a20v100 | 2.15 a10v400 | 0.68 a1000v10 | 0.15 a20v100 | 2.15 a10v400 | 0.68 a1000v10 |
| hdll | local | fall | same | 5.34 a10v400 | 5.25 a10v400 | 5.29 a10v400 | 0.60 a10v400 | 3.48 a10v400 | 0.75 a1000v10 | 0.60 a10v400 | 3.48 a10v400 | 0.75 a1000v10 |
| hdll | local | fall | opposite | 2.36 a10v400 | 2.36 a10v400 | 2.36 a10v400 | 0.42 a20v100 | 1.80 a500v100 | 0.69 a1000v10 | 0.42 a20v100 | 1.80 a500v100 | 0.69 a1000v10 |
| hdll | local | fall | same_zero_offset | 3.27 a100v200 | 3.27 a100v200 | 3.27 a100v200 | 0.32 a100v200 | 2.15 a10v400 | 0.68 a1000v10 | 0.32 a100v200 | 2.15 a10v400 | 0.68 a1000v10 |
| hdll | local | fall | opposite_zero_offset | 1.92 a100v200 | 1.94 a100v200 | 1.94 a100v200 | 0.23 a100v200 | 2.15 a10v400 | 0.67 a1000v10 | 0.23 a100v200 | 2.15 a10v400 | 0.67 a1000v10 |
| hdll | global | rise | quiet | 1.43 a100v25 | 1.13 a100v25 | 1.08 a100v25 | 0.53 a100v25 | 0.61 a100v25 | 0.77 a100v25 | 0.26 a20v100 | 0.18 a20v100 | 0.13 a100v25 |
| hdll | global | rise | same | 53.40 a10v400 | 46.97 a10v400 | 46.85 a10v400 | 1.70 a10v400 | 1.13 a10v400 | 0.59 a10v400 | 1.65 a10v400 | 1.08 a10v400 | 0.51 a100v200 |
| hdll | global | rise | opposite | 7.21 a100v25 | 4.24 a500v100 | 4.06 a500v100 | 1.49 a500v100 | 1.29 a500v100 | 0.87 a500v100 | 0.93 a500v100 | 0.74 a500v100 | 0.35 a500v100 |
| hdll | global | rise | same_zero_offset | 29.62 a10v400 | 28.11 a10v400 | 27.98 a10v400 | 0.52 a100v200 | 0.62 a100v25 | 1.07 a10v400 | 0.65 a10v400 | 0.48 a10v400 | 0.53 a10v400 |
| hdll | global | rise | opposite_zero_offset | 13.15 a500v100 | 13.53 a500v100 | 13.59 a500v100 | 0.54 a500v100 | 0.58 a100v200 | 0.57 a100v200 | 0.58 a1000v10 | 0.46 a100v200 | 0.49 a100v200 |
| hdll | global | fall | quiet | 6.34 a1000v10 | 1.04 a100v25 | 0.76 a10v400 | 0.70 a100v25 | 1.41 a100v25 | 0.61 a100v25 | 0.23 a1000v10 | 0.74 a100v25 | 0.33 a1000v10 |
| hdll | global | fall | same | 54.03 a100v200 | 47.77 a100v200 | 47.30 a100v200 | 7.20 a20v100 | 2.62 a20v100 | 1.88 a100v200 | 4.09 a20v100 | 0.75 a100v25 | 0.78 a500v100 |
| hdll | global | fall | opposite | 9.32 a100v25 | 8.10 a100v25 | 7.96 a100v25 | 0.62 a100v200 | 1.03 a20v100 | 0.64 a100v200 | 0.39 a10v400 | 0.73 a20v100 | 0.47 a10v400 |
| hdll | global | fall | same_zero_offset | 44.37 a10v400 | 44.37 a10v400 | 44.36 a10v400 | 1.57 a10v400 | 1.48 a100v200 | 1.28 a20v100 | 1.02 a10v400 | 1.71 a100v200 | 0.92 a20v100 |
| hdll | global | fall | opposite_zero_offset | 10.01 a100v25 | 8.73 a100v25 | 8.23 a100v25 | 1.11 a1000v10 | 1.60 a1000v10 | 1.09 a1000v10 | 0.71 a100v25 | 0.68 a10v400 | 0.87 a100v25 |
| hd | local | rise | quiet | 0.91 a1000v10 | 0.91 a1000v10 | 0.91 a1000v10 | 0.77 a1000v10 | 1.16 a1000v10 | 1.91 a1000v10 | 0.77 a1000v10 | 1.16 a1000v10 | 1.91 a1000v10 |
| hd | local | rise | same | 2.17 a100v200 | 2.16 a100v200 | 2.16 a100v200 | 0.93 a1000v10 | 1.31 a1000v10 | 1.86 a1000v10 | 0.93 a1000v10 | 1.31 a1000v10 | 1.86 a1000v10 |
| hd | local | rise | opposite | 1.24 a10v400 | 1.21 a10v400 | 1.23 a10v400 | 0.91 a1000v10 | 1.32 a1000v10 | 1.94 a1000v10 | 0.91 a1000v10 | 1.32 a1000v10 | 1.94 a1000v10 |
| hd | local | rise | same_zero_offset | 1.60 a100v200 | 1.59 a100v200 | 1.59 a100v200 | 0.77 a1000v10 | 1.16 a1000v10 | 1.91 a1000v10 | 0.77 a1000v10 | 1.16 a1000v10 | 1.91 a1000v10 |
| hd | local | rise | opposite_zero_offset | 1.02 a100v25 | 1.01 a100v25 | 1.00 a100v25 | 0.77 a1000v10 | 1.17 a1000v10 | 1.94 a1000v10 | 0.77 a1000v10 | 1.17 a1000v10 | 1.94 a1000v10 |
| hd | local | fall | quiet | 0.22 a20v100 | 0.20 a20v100 | 0.20 a20v100 | 0.17 a10v400 | 2.26 a10v400 | 0.60 a10v400 | 0.17 a10v400 | 2.26 a10v400 | 0.60 a10v400 |
| hd | local | fall | same | 6.66 a10v400 | 6.53 a10v400 | 6.59 a10v400 | 0.91 a10v400 | 3.60 a10v400 | 1.03 a10v400 | 0.91 a10v400 | 3.60 a10v400 | 1.03 a10v400 |
| hd | local | fall | opposite | 3.25 a10v400 | 3.25 a10v400 | 3.25 a10v400 | 0.30 a20v100 | 1.63 a500v100 | 0.58 a1000v10 | 0.30 a20v100 | 1.63 a500v100 | 0.58 a1000v10 |
| hd | local | fall | same_zero_offset | 4.07 a100v200 | 4.06 a100v200 | 4.07 a100v200 | 0.51 a100v200 | 2.25 a10v400 | 1.02 a100v200 | 0.51 a100v200 | 2.25 a10v400 | 1.02 a100v200 |
| hd | local | fall | opposite_zero_offset | 2.72 a100v200 | 2.74 a100v200 | 2.74 a100v200 | 0.17 a10v400 | 2.26 a10v400 | 0.60 a10v400 | 0.17 a10v400 | 2.26 a10v400 | 0.60 a10v400 |
| hd | global | rise | quiet | 0.96 a100v25 | 0.73 a100v25 | 0.69 a100v25 | 0.25 a100v25 | 0.32 a100v25 | 0.80 a100v25 | 0.44 a1000v10 | 0.38 a1000v10 | 0.23 a100v25 |
| hd | global | rise | same | 39.58 a10v400 | 34.30 a10v400 | 34.21 a10v400 | 1.34 a10v400 | 0.95 a10v400 | 0.20 a100v200 | 1.36 a10v400 | 0.98 a10v400 | 0.36 a100v25 |
| hd | global | rise | opposite | 7.34 a100v25 | 5.05 a500v100 | 4.89 a500v100 | 1.04 a500v100 | 0.89 a500v100 | 0.63 a500v100 | 0.50 a500v100 | 0.36 a500v100 | 0.12 a500v100 |
| hd | global | rise | same_zero_offset | 26.80 a10v400 | 25.47 a10v400 | 25.34 a10v400 | 0.58 a100v200 | 0.52 a100v25 | 1.16 a10v400 | 0.77 a10v400 | 0.65 a10v400 | 0.69 a10v400 |
| hd | global | rise | opposite_zero_offset | 13.10 a500v100 | 7.85 a20v100 | 7.86 a20v100 | 0.34 a100v200 | 0.43 a100v200 | 0.61 a1000v10 | 0.70 a1000v10 | 0.57 a1000v10 | 0.53 a100v200 |
| hd | global | fall | quiet | 6.67 a1000v10 | 0.62 a100v25 | 0.58 a10v400 | 0.48 a100v25 | 1.12 a100v25 | 0.41 a10v400 | 0.27 a1000v10 | 0.52 a100v25 | 0.44 a1000v10 |
| hd | global | fall | same | 55.54 a20v100 | 47.66 a20v100 | 47.40 a20v100 | 10.94 a20v100 | 4.49 a20v100 | 3.23 a20v100 | 4.20 a20v100 | 0.38 a100v25 | 0.73 a20v100 |
| hd | global | fall | opposite | 10.75 a100v25 | 9.22 a100v25 | 9.08 a100v25 | 0.50 a100v200 | 0.84 a20v100 | 0.52 a10v400 | 0.46 a1000v10 | 0.55 a100v200 | 0.37 a10v400 |
| hd | global | fall | same_zero_offset | 40.24 a10v400 | 40.27 a10v400 | 40.26 a10v400 | 1.07 a20v100 | 1.16 a100v200 | 1.34 a20v100 | 0.76 a20v100 | 1.33 a100v200 | 1.00 a20v100 |
| hd | global | fall | opposite_zero_offset | 9.34 a100v25 | 7.70 a100v25 | 7.23 a100v25 | 1.22 a1000v10 | 1.65 a1000v10 | 1.15 a1000v10 | 0.67 a100v25 | 0.57 a10v400 | 0.85 a100v25 |

## Sections on the local net

N is the smallest power of two for which doubling it moves the quiet delay of each edge
(10 ps victim) and the noise peak held low and held high (10 ps aggressor) by under 0.5 %.
Figures of each N tried:

| kit | receiver | N tried | quiet rise (ps) | quiet fall (ps) | noise low (VDD) | noise high (VDD) |
|---|---|---|---|---|---|---|
| hdll | half | 1 (N) | 36.40 | 18.49 | 0.0226 | 0.0894 |
| hdll | half | 2 | 36.38 | 18.47 | 0.0226 | 0.0894 |
| hdll | full | 1 (N) | 37.24 | 20.31 | 0.0217 | 0.0795 |
| hdll | full | 2 | 37.22 | 20.30 | 0.0218 | 0.0795 |
| hdll | surface | 1 (N) | 30.60 | 17.29 | 0.0268 | 0.0952 |
| hdll | surface | 2 | 30.57 | 17.27 | 0.0268 | 0.0952 |
| hd | half | 1 (N) | 36.02 | 16.68 | 0.0219 | 0.0968 |
| hd | half | 2 | 36.00 | 16.66 | 0.0220 | 0.0968 |
| hd | full | 1 (N) | 36.78 | 18.14 | 0.0212 | 0.0867 |
| hd | full | 2 | 36.77 | 18.12 | 0.0212 | 0.0867 |
| hd | surface | 1 (N) | 30.66 | 15.63 | 0.0261 | 0.1035 |
| hd | surface | 2 | 30.64 | 15.61 | 0.0261 | 0.1035 |

## Sections on the global net

N is the smallest power of two for which doubling it moves the quiet delay of each edge
(10 ps victim) and the noise peak held low and held high (10 ps aggressor) by under 0.5 %.
Figures of each N tried:

| kit | receiver | N tried | quiet rise (ps) | quiet fall (ps) | noise low (VDD) | noise high (VDD) |
|---|---|---|---|---|---|---|
| hdll | half | 1 | 250.04 | 87.08 | 0.1447 | 0.4610 |
| hdll | half | 2 | 242.75 | 84.87 | 0.1462 | 0.4513 |
| hdll | half | 4 (N) | 240.84 | 84.06 | 0.1464 | 0.4493 |
| hdll | half | 8 | 240.32 | 83.83 | 0.1464 | 0.4489 |
| hdll | full | 1 | 251.02 | 90.30 | 0.1440 | 0.4518 |
| hdll | full | 2 | 243.75 | 88.03 | 0.1454 | 0.4426 |
| hdll | full | 4 (N) | 241.84 | 87.22 | 0.1456 | 0.4407 |
| hdll | full | 8 | 241.32 | 86.99 | 0.1456 | 0.4402 |
| hdll | surface | 1 | 253.13 | 86.68 | 0.1465 | 0.4456 |
| hdll | surface | 2 | 246.58 | 84.47 | 0.1481 | 0.4374 |
| hdll | surface | 4 (N) | 244.94 | 83.66 | 0.1483 | 0.4355 |
| hdll | surface | 8 | 244.49 | 83.43 | 0.1483 | 0.4350 |
| hd | half | 1 | 267.28 | 79.19 | 0.1335 | 0.4894 |
| hd | half | 2 | 260.20 | 77.46 | 0.1350 | 0.4779 |
| hd | half | 4 (N) | 258.37 | 76.77 | 0.1351 | 0.4757 |
| hd | half | 8 | 257.87 | 76.58 | 0.1351 | 0.4752 |
| hd | full | 1 | 268.14 | 81.83 | 0.1329 | 0.4809 |
| hd | full | 2 | 261.08 | 80.06 | 0.1344 | 0.4698 |
| hd | full | 4 (N) | 259.25 | 79.37 | 0.1345 | 0.4677 |
| hd | full | 8 | 258.75 | 79.17 | 0.1345 | 0.4672 |
| hd | surface | 1 | 274.62 | 78.53 | 0.1352 | 0.4765 |
| hd | surface | 2 | 268.47 | 76.83 | 0.1368 | 0.4662 |
| hd | surface | 4 (N) | 266.93 | 76.14 | 0.1369 | 0.4640 |
| hd | surface | 8 | 266.51 | 75.94 | 0.1369 | 0.4634 |

## The form the tables take

The tables take `N half`, which brings 33 of 40 tables within the bound with a worst
multiple of 4.20 (hd/global/fall/delay_same a20v100). The forms are ranked by tables
within the bound, then by the worst multiple. The next is `1 half`, with 28 tables within
and a worst multiple of 10.94.

Taken net by net with the same ranking, the best are 18 on the local net with `N half`, 19
on the global net with `N surface`, 37 of 40 in all.

`N half` misses these tables, each at its worst point:

- hd global fall delay_same: 4.20 at a20v100 (model -40.63 ps, ngspice -32.23 ps); within
  the bound on N full, N surface.
- hd global rise delay_same: 1.36 at a10v400 (model 91.15 ps, ngspice 97.79 ps); within
  the bound on 1 full, 1 surface, N full, N surface.
- hdll global fall delay_same: 4.09 at a20v100 (model -24.59 ps, ngspice -16.41 ps);
  within the bound on N full, N surface.
- hdll global fall delay_same_zero_offset: 1.02 at a10v400 (model -199.09 ps, ngspice
  -189.46 ps); within the bound on N surface.
- hdll global rise delay_same: 1.65 at a10v400 (model 72.95 ps, ngspice 79.49 ps); within
  the bound on 1 surface, N surface.
- hdll local rise delay_opposite: 1.06 at a1000v10 (model 37.87 ps, ngspice 35.75 ps);
  within the bound on matched, exact.
- hdll local rise delay_same: 1.04 at a1000v10 (model 34.19 ps, ngspice 32.10 ps); within
  the bound on no form, so it is left out.

No form brings these tables within the bound, so they are left out and listed with each
form's error:

- hdll local rise delay_same: truncated 2.28, matched 2.27, exact 2.27, 1 half 1.04, 1
  full 1.47, 1 surface 1.92, N half 1.04, N full 1.47, N surface 1.92

## Steps in the closed form's zero-offset tables

The closed form puts the other line behind its driver's R_d while the two ramps overlap
and behind its holding resistance otherwise, so its delay jumps at the two offsets where
the ramps start and stop overlapping. At zero offset each ramp starts at a time that moves
with its own input slew, so a step along a slew axis can carry zero offset across one of
these switches. The table counts the neighbouring grid points of the zero-offset tables
(the `matched` form of the tables' `paper` column) whose ramps overlap at one point and
not at the other. For each such pair, the jump is the delay's change at the switch that
zero offset crosses, taken at the overlapping point, and the step is the table's own
change between the two points, which the slew also moves. Both are signed from the
overlapping point to the other.

| kit | net | pairs | largest jump (ps) | step there (ps) | where |
|---|---|---|---|---|---|
| hdll | local | 74 | +1.86 | +25.52 | rise same_zero_offset, aggressor 20 ps, victim 50 to 100 ps |
| hdll | global | 65 | -100.85 | -94.00 | rise opposite_zero_offset, aggressor 20 ps, victim 50 to 100 ps |
| hd | local | 74 | +2.05 | +25.17 | rise same_zero_offset, aggressor 20 ps, victim 50 to 100 ps |
| hd | global | 63 | -111.51 | -102.40 | rise opposite_zero_offset, aggressor 10 ps, victim 50 to 100 ps |

The largest jump is on hd global, rise `delay_opposite_zero_offset`. At victim 50 ps and
aggressor 10 ps, 201 offsets over the search range hold the switch at -2.32 ps, where
halving the scan interval finds the delay moving from 346.19 to 457.70 ps:

| offset (ps) | delay (ps) | ramps overlap | aggressor in the victim's term (ohm) | victim in the aggressor's term (ohm) |
|---|---|---|---|---|
| -17.78 | 342.75 | no | 187.6 | 187.6 |
| -10.91 | 344.26 | no | 187.6 | 187.6 |
| -4.04 | 345.80 | no | 187.6 | 187.6 |
| 2.84 | 459.78 | yes | 395.1 | 917.9 |
| 9.71 | 462.59 | yes | 395.1 | 917.9 |
| 16.58 | 465.42 | yes | 395.1 | 917.9 |

The same table at zero offset along the victim slew axis, aggressor 10 ps, with each
source's ramp from the victim input's start:

| victim slew (ps) | delay (ps) | victim ramp (ps) | aggressor ramp (ps) | ramps overlap |
|---|---|---|---|---|
| 10 | 462.22 | -22.6 to 181.7 | 31.1 to 31.1 | yes |
| 25 | 460.56 | -3.6 to 200.7 | 31.1 to 31.1 | yes |
| 50 | 458.64 | 28.7 to 232.5 | 31.1 to 31.1 | yes |
| 100 | 356.24 | 93.5 to 296.4 | 31.1 to 31.1 | no |
| 200 | 384.12 | 223.5 to 425.5 | 31.1 to 31.1 | no |
| 400 | 460.96 | 455.1 to 707.1 | 31.1 to 31.1 | no |

A source takes a zero-length ramp where even a step behind R_d Ceff is slower than the
driver's own output 20-80 %, and `Paper.zero_ramps` lists each one. At the table slews
these are:

- hdll global, fall: input 10, 20, 25, 50 ps, the driver's own 20-80 % 67.25 to 67.28 ps
  against the step's 67.68 to 67.70 ps.
- hd global, fall: input 10, 20, 25, 50 ps, the driver's own 20-80 % 60.23 to 60.29 ps
  against the step's 60.31 to 60.33 ps.

## Benchmark

One whole table set of `N half`, the best current-source form: both edges, all five kinds
and all 42 grid points (420 points with the model's own offset search) in one `evaluate`
call, in a process held on one core with one BLAS thread. The build includes the section
rule. The goal is 120 s a set. The sets ran 4 at a time, each on its own core, and the
load average at the start is the machine's, which other jobs shared.

| kit | net | N | build (s) | table set (s) | total (s) | within the goal | load average |
|---|---|---|---|---|---|---|---|
| hdll | local | 1 | 0.8 | 40.7 | 41.5 | yes | 2.6 |
| hdll | global | 4 | 8.4 | 62.6 | 71.0 | yes | 2.6 |
| hd | local | 1 | 0.7 | 40.3 | 41.0 | yes | 2.6 |
| hd | global | 4 | 8.8 | 62.6 | 71.5 | yes | 2.6 |

## What the study does not show

- Six grid points a table, so a miss between them, at verify's unseen points or in a
  refined row or column is not seen here.
- The noise tables, other cells, corners and RC corners.
- The grid refinement: the benchmark takes the 42 base grid points without the
  refinement's rounds or the paper column, which the tables also compute.
- Whether a fit-point set with a coupled point would move the forms' errors.
- The benchmark leaves out the noise tables and the writing of the table file.
