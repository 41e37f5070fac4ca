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
multiple of max(5 % of ngspice, 2 ps). ngspice searches its own offsets (15 offsets over
the overlap, then 8 golden-section steps), and each model runs the same search on its own
waveforms.

## Run

- `python -m acxpi.reports.coupled_form --root /tmp/form-build --workers 4` at commit
  4da4be0 with uncommitted changes, ngspice-45, 2026-12-20. `inv_8`, tt_025C_1v80, RC
  `nom`, nets of the `ci` study, driver records of the root.
- 36 pair decks, 36 of them from the cache. Their first run took 4.2 min for hdll local,
  2.9 min for hdll global, 20.8 min for hd local, 7.8 min for hd global, one ngspice
  thread each.

## Summary

| form | within, local | within, global | within, all | worst multiple | where |
|---|---|---|---|---|---|
| paper truncated | 6 | 1 | 7 of 40 | 55.52 | hd/global/fall/delay_same a20v100 |
| paper matched | 7 | 2 | 9 of 40 | 47.82 | hdll/global/fall/delay_same a100v200 |
| paper exact | 6 | 3 | 9 of 40 | 47.46 | hd/global/fall/delay_same a20v100 |
| 1 half | 20 | 10 | 30 of 40 | 11.77 | hd/global/fall/delay_same a20v100 |
| 1 full | 0 | 9 | 9 of 40 | 5.03 | hd/global/fall/delay_same a20v100 |
| 1 surface | 8 | 12 | 20 of 40 | 3.76 | hd/global/fall/delay_same a20v100 |
| N half | 20 | 15 | 35 of 40 | 4.68 | hd/global/fall/delay_same a20v100 |
| N full | 0 | 17 | 17 of 40 | 3.63 | hd/local/fall/delay_same a10v400 |
| N surface | 8 | 17 | 25 of 40 | 2.21 | hd/local/rise/delay_opposite a1000v10 |

## Worst error per table

Each cell holds the worst multiple over the six points and its point.

| kit | net | edge | table | truncated | matched | exact | 1 half | 1 full | 1 surface | N half | N full | N surface |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hdll | local | rise | quiet | 0.90 a1000v10 | 0.89 a1000v10 | 0.89 a1000v10 | 0.74 a1000v10 | 1.16 a1000v10 | 1.93 a1000v10 | 0.74 a1000v10 | 1.16 a1000v10 | 1.93 a1000v10 |
| hdll | local | rise | same | 2.25 a10v400 | 2.23 a10v400 | 2.24 a10v400 | 0.90 a1000v10 | 1.31 a1000v10 | 1.84 a1000v10 | 0.90 a1000v10 | 1.31 a1000v10 | 1.84 a1000v10 |
| hdll | local | rise | opposite | 1.02 a10v400 | 0.99 a100v25 | 1.01 a100v25 | 0.99 a1000v10 | 1.45 a1000v10 | 2.01 a1000v10 | 0.99 a1000v10 | 1.45 a1000v10 | 2.01 a1000v10 |
| hdll | local | rise | same_zero_offset | 1.95 a100v200 | 1.94 a100v200 | 1.94 a100v200 | 0.74 a1000v10 | 1.16 a1000v10 | 1.93 a1000v10 | 0.74 a1000v10 | 1.16 a1000v10 | 1.93 a1000v10 |
| hdll | local | rise | opposite_zero_offset | 0.97 a100v25 | 0.96 a100v25 | 0.96 a100v25 | 0.73 a1000v10 | 1.17 a1000v10 | 1.95 a1000v10 | 0.73 a1000v10 | 1.17 a1000v10 | 1.95 a1000v10 |
| hdll | local | fall | quiet | 0.24 a20v100 | 0.22 a20v100 | 0.22 a20v100 | 0.16 a1000v10 | 2.09 a10v400 | 0.67 a1000v10 | 0.16 a1000v10 | 2.09 a10v400 | 0.67 a1000v10 |
| hdll | local | fall | same | 5.26 a10v400 | 5.16 a10v400 | 5.21 a10v400 | 0.68 a10v400 | 3.41 a10v400 | 0.73 a1000v10 | 0.68 a10v400 | 3.41 a10v400 | 0.73 a1000v10 |
| hdll | local | fall | opposite | 2.40 a10v400 | 2.39 a10v400 | 2.39 a10v400 | 0.34 a20v100 | 1.71 a500v100 | 0.67 a1000v10 | 0.34 a20v100 | 1.71 a500v100 | 0.67 a1000v10 |
| hdll | local | fall | same_zero_offset | 3.17 a100v200 | 3.16 a100v200 | 3.16 a100v200 | 0.44 a100v200 | 2.09 a10v400 | 0.73 a100v200 | 0.44 a100v200 | 2.09 a10v400 | 0.73 a100v200 |
| hdll | local | fall | opposite_zero_offset | 2.01 a100v200 | 2.02 a100v200 | 2.02 a100v200 | 0.16 a1000v10 | 2.10 a10v400 | 0.65 a1000v10 | 0.16 a1000v10 | 2.10 a10v400 | 0.65 a1000v10 |
| hdll | global | rise | quiet | 1.41 a100v25 | 1.11 a100v25 | 1.06 a100v25 | 0.49 a100v25 | 0.57 a100v25 | 0.74 a100v25 | 0.29 a1000v10 | 0.21 a20v100 | 0.10 a100v25 |
| hdll | global | rise | same | 53.42 a10v400 | 47.00 a10v400 | 46.89 a10v400 | 1.73 a10v400 | 1.16 a10v400 | 0.60 a10v400 | 1.68 a10v400 | 1.12 a10v400 | 0.52 a100v200 |
| hdll | global | rise | opposite | 7.21 a100v25 | 4.21 a500v100 | 4.03 a500v100 | 1.52 a500v100 | 1.33 a500v100 | 0.93 a100v25 | 0.96 a500v100 | 0.77 a500v100 | 0.40 a500v100 |
| hdll | global | rise | same_zero_offset | 29.58 a10v400 | 28.06 a10v400 | 27.92 a10v400 | 0.58 a100v200 | 0.57 a100v25 | 1.16 a10v400 | 0.55 a100v200 | 0.38 a10v400 | 0.62 a10v400 |
| hdll | global | rise | opposite_zero_offset | 13.16 a500v100 | 13.54 a500v100 | 13.60 a500v100 | 0.53 a500v100 | 0.57 a100v200 | 0.57 a100v200 | 0.62 a1000v10 | 0.46 a1000v10 | 0.49 a100v200 |
| hdll | global | fall | quiet | 6.35 a1000v10 | 1.05 a100v25 | 0.72 a10v400 | 0.66 a100v25 | 1.38 a100v25 | 0.56 a100v25 | 0.28 a1000v10 | 0.69 a100v25 | 0.38 a1000v10 |
| hdll | global | fall | same | 54.09 a100v200 | 47.82 a100v200 | 47.36 a100v200 | 7.63 a20v100 | 3.02 a20v100 | 2.34 a20v100 | 4.47 a20v100 | 0.79 a500v100 | 1.07 a500v100 |
| hdll | global | fall | opposite | 9.40 a100v25 | 8.19 a100v25 | 8.05 a100v25 | 0.63 a100v200 | 1.04 a20v100 | 0.65 a100v200 | 0.39 a10v400 | 0.74 a20v100 | 0.46 a10v400 |
| hdll | global | fall | same_zero_offset | 44.30 a10v400 | 44.30 a10v400 | 44.29 a10v400 | 1.65 a10v400 | 1.31 a100v200 | 1.41 a20v100 | 1.11 a10v400 | 1.52 a100v200 | 1.08 a20v100 |
| hdll | global | fall | opposite_zero_offset | 9.98 a100v25 | 8.66 a100v25 | 8.15 a100v25 | 1.10 a1000v10 | 1.58 a1000v10 | 1.07 a1000v10 | 0.71 a100v25 | 0.67 a10v400 | 0.86 a100v25 |
| hd | local | rise | quiet | 0.87 a1000v10 | 0.86 a1000v10 | 0.86 a1000v10 | 0.73 a1000v10 | 1.11 a1000v10 | 1.98 a1000v10 | 0.73 a1000v10 | 1.11 a1000v10 | 1.98 a1000v10 |
| hd | local | rise | same | 2.15 a100v200 | 2.13 a100v200 | 2.14 a100v200 | 0.92 a1000v10 | 1.30 a1000v10 | 1.90 a1000v10 | 0.92 a1000v10 | 1.30 a1000v10 | 1.90 a1000v10 |
| hd | local | rise | opposite | 1.25 a10v400 | 1.21 a10v400 | 1.23 a10v400 | 0.87 a1000v10 | 1.29 a1000v10 | 2.21 a1000v10 | 0.87 a1000v10 | 1.29 a1000v10 | 2.21 a1000v10 |
| hd | local | rise | same_zero_offset | 1.57 a100v200 | 1.57 a100v200 | 1.57 a100v200 | 0.73 a1000v10 | 1.11 a1000v10 | 1.98 a1000v10 | 0.73 a1000v10 | 1.11 a1000v10 | 1.98 a1000v10 |
| hd | local | rise | opposite_zero_offset | 0.98 a100v25 | 0.96 a100v25 | 0.96 a100v25 | 0.73 a1000v10 | 1.12 a1000v10 | 2.01 a1000v10 | 0.73 a1000v10 | 1.12 a1000v10 | 2.01 a1000v10 |
| hd | local | fall | quiet | 0.17 a20v100 | 0.15 a20v100 | 0.15 a20v100 | 0.18 a10v400 | 2.25 a10v400 | 0.63 a100v200 | 0.18 a10v400 | 2.25 a10v400 | 0.63 a100v200 |
| hd | local | fall | same | 6.67 a10v400 | 6.54 a10v400 | 6.60 a10v400 | 0.87 a10v400 | 3.63 a10v400 | 1.05 a10v400 | 0.87 a10v400 | 3.63 a10v400 | 1.05 a10v400 |
| hd | local | fall | opposite | 3.25 a10v400 | 3.25 a10v400 | 3.25 a10v400 | 0.28 a20v100 | 1.60 a10v400 | 0.58 a1000v10 | 0.28 a20v100 | 1.60 a10v400 | 0.58 a1000v10 |
| hd | local | fall | same_zero_offset | 4.02 a100v200 | 4.02 a100v200 | 4.02 a100v200 | 0.61 a100v200 | 2.24 a10v400 | 1.14 a100v200 | 0.61 a100v200 | 2.24 a10v400 | 1.14 a100v200 |
| hd | local | fall | opposite_zero_offset | 2.76 a100v200 | 2.77 a100v200 | 2.77 a100v200 | 0.18 a10v400 | 2.25 a10v400 | 0.62 a10v400 | 0.18 a10v400 | 2.25 a10v400 | 0.62 a10v400 |
| hd | global | rise | quiet | 0.97 a100v25 | 0.74 a100v25 | 0.70 a100v25 | 0.26 a100v25 | 0.33 a100v25 | 0.82 a100v25 | 0.43 a1000v10 | 0.37 a1000v10 | 0.26 a100v25 |
| hd | global | rise | same | 39.53 a10v400 | 34.24 a10v400 | 34.15 a10v400 | 1.25 a10v400 | 0.86 a10v400 | 0.17 a1000v10 | 1.27 a10v400 | 0.89 a10v400 | 0.37 a100v25 |
| hd | global | rise | opposite | 7.31 a100v25 | 4.98 a500v100 | 4.82 a500v100 | 1.14 a500v100 | 0.99 a500v100 | 0.73 a500v100 | 0.59 a500v100 | 0.45 a500v100 | 0.21 a500v100 |
| hd | global | rise | same_zero_offset | 26.76 a10v400 | 25.43 a10v400 | 25.30 a10v400 | 0.58 a100v200 | 0.52 a100v25 | 1.33 a10v400 | 0.65 a10v400 | 0.52 a10v400 | 0.86 a10v400 |
| hd | global | rise | opposite_zero_offset | 13.10 a500v100 | 7.85 a20v100 | 7.86 a20v100 | 0.32 a100v200 | 0.41 a100v200 | 0.64 a1000v10 | 0.70 a1000v10 | 0.57 a1000v10 | 0.52 a100v200 |
| hd | global | fall | quiet | 6.70 a1000v10 | 0.64 a100v25 | 0.53 a10v400 | 0.46 a100v25 | 1.10 a100v25 | 0.36 a10v400 | 0.30 a1000v10 | 0.50 a100v25 | 0.47 a1000v10 |
| hd | global | fall | same | 55.52 a20v100 | 47.70 a20v100 | 47.46 a20v100 | 11.77 a20v100 | 5.03 a20v100 | 3.76 a20v100 | 4.68 a20v100 | 0.36 a100v200 | 0.76 a1000v10 |
| hd | global | fall | opposite | 10.75 a100v25 | 9.19 a100v25 | 9.02 a100v25 | 0.50 a100v200 | 0.86 a20v100 | 0.52 a10v400 | 0.44 a1000v10 | 0.56 a20v100 | 0.36 a10v400 |
| hd | global | fall | same_zero_offset | 40.18 a10v400 | 40.20 a10v400 | 40.19 a10v400 | 1.15 a20v100 | 1.08 a100v200 | 1.43 a20v100 | 0.85 a20v100 | 1.23 a100v200 | 1.10 a20v100 |
| hd | global | fall | opposite_zero_offset | 9.36 a100v25 | 7.72 a100v25 | 7.25 a100v25 | 1.22 a1000v10 | 1.65 a1000v10 | 1.14 a1000v10 | 0.65 a100v25 | 0.56 a10v400 | 0.85 a100v25 |

## Sections on the local net

N is the smallest power of two for which doubling it moves the quiet delay of each edge
(10 ps victim) and the noise peak held low and held high (10 ps aggressor) by under 0.5 %.
Figures of each N tried:

| kit | receiver | N tried | quiet rise (ps) | quiet fall (ps) | noise low (VDD) | noise high (VDD) |
|---|---|---|---|---|---|---|
| hdll | half | 1 (N) | 36.03 | 18.35 | 0.0228 | 0.0908 |
| hdll | half | 2 | 36.02 | 18.33 | 0.0228 | 0.0908 |
| hdll | full | 1 (N) | 36.87 | 20.18 | 0.0219 | 0.0805 |
| hdll | full | 2 | 36.86 | 20.17 | 0.0219 | 0.0805 |
| hdll | surface | 1 (N) | 30.70 | 17.33 | 0.0267 | 0.0959 |
| hdll | surface | 2 | 30.68 | 17.32 | 0.0267 | 0.0959 |
| hd | half | 1 (N) | 35.93 | 16.65 | 0.0221 | 0.0981 |
| hd | half | 2 | 35.92 | 16.64 | 0.0221 | 0.0981 |
| hd | full | 1 (N) | 36.70 | 18.12 | 0.0213 | 0.0878 |
| hd | full | 2 | 36.69 | 18.11 | 0.0213 | 0.0878 |
| hd | surface | 1 (N) | 30.50 | 15.63 | 0.0263 | 0.1048 |
| hd | surface | 2 | 30.49 | 15.62 | 0.0263 | 0.1048 |

## Sections on the global net

N is the smallest power of two for which doubling it moves the quiet delay of each edge
(10 ps victim) and the noise peak held low and held high (10 ps aggressor) by under 0.5 %.
Figures of each N tried:

| kit | receiver | N tried | quiet rise (ps) | quiet fall (ps) | noise low (VDD) | noise high (VDD) |
|---|---|---|---|---|---|---|
| hdll | half | 1 | 249.57 | 86.93 | 0.1448 | 0.4619 |
| hdll | half | 2 | 242.29 | 84.69 | 0.1463 | 0.4522 |
| hdll | half | 4 (N) | 240.40 | 83.88 | 0.1464 | 0.4503 |
| hdll | half | 8 | 239.89 | 83.65 | 0.1464 | 0.4498 |
| hdll | full | 1 | 250.55 | 90.15 | 0.1441 | 0.4527 |
| hdll | full | 2 | 243.29 | 87.86 | 0.1455 | 0.4435 |
| hdll | full | 4 (N) | 241.40 | 87.04 | 0.1456 | 0.4416 |
| hdll | full | 8 | 240.90 | 86.81 | 0.1456 | 0.4411 |
| hdll | surface | 1 | 252.75 | 86.48 | 0.1464 | 0.4470 |
| hdll | surface | 2 | 246.21 | 84.26 | 0.1481 | 0.4387 |
| hdll | surface | 4 (N) | 244.59 | 83.45 | 0.1482 | 0.4368 |
| hdll | surface | 8 | 244.15 | 83.22 | 0.1482 | 0.4363 |
| hd | half | 1 | 267.41 | 79.12 | 0.1334 | 0.4906 |
| hd | half | 2 | 260.34 | 77.38 | 0.1350 | 0.4790 |
| hd | half | 4 (N) | 258.51 | 76.69 | 0.1351 | 0.4768 |
| hd | half | 8 | 258.01 | 76.49 | 0.1351 | 0.4763 |
| hd | full | 1 | 268.27 | 81.76 | 0.1329 | 0.4821 |
| hd | full | 2 | 261.22 | 79.98 | 0.1344 | 0.4709 |
| hd | full | 4 (N) | 259.39 | 79.28 | 0.1345 | 0.4688 |
| hd | full | 8 | 258.90 | 79.08 | 0.1345 | 0.4684 |
| hd | surface | 1 | 274.98 | 78.44 | 0.1352 | 0.4778 |
| hd | surface | 2 | 268.87 | 76.72 | 0.1368 | 0.4674 |
| hd | surface | 4 (N) | 267.34 | 76.03 | 0.1370 | 0.4652 |
| hd | surface | 8 | 266.92 | 75.83 | 0.1370 | 0.4646 |

## The form the tables take

The tables take `N half`, which brings 35 of 40 tables within the bound with a worst
multiple of 4.68 (hd/global/fall/delay_same a20v100). The forms are ranked by tables
within the bound, then by the worst multiple. The next is `1 half`, with 30 tables within
and a worst multiple of 11.77.

Taken net by net with the same ranking, the best are 20 on the local net with `N half`, 17
on the global net with `N surface`, 37 of 40 in all.

`N half` misses these tables, each at its worst point:

- hd global fall delay_same: 4.68 at a20v100 (model -41.60 ps, ngspice -32.24 ps); within
  the bound on N full, N surface.
- hd global rise delay_same: 1.27 at a10v400 (model 91.61 ps, ngspice 97.82 ps); within
  the bound on 1 full, 1 surface, N full, N surface.
- hdll global fall delay_same: 4.47 at a20v100 (model -25.36 ps, ngspice -16.41 ps);
  within the bound on N full.
- hdll global fall delay_same_zero_offset: 1.11 at a10v400 (model -200.01 ps, ngspice
  -189.46 ps); within the bound on no form, so it is left out.
- hdll global rise delay_same: 1.68 at a10v400 (model 72.78 ps, ngspice 79.47 ps); within
  the bound on 1 surface, N surface.

No form brings these tables within the bound, so they are left out and listed with each
form's error:

- hdll global fall delay_same_zero_offset: truncated 44.30, matched 44.30, exact 44.29, 1
  half 1.65, 1 full 1.31, 1 surface 1.41, N half 1.11, N full 1.52, N surface 1.08

## Benchmark

One whole table set of `N half`, the best current-source form: both edges, all five kinds
and all 42 grid points (420 points with the model's own offset search) in one `evaluate`
call, in a process held on one core with one BLAS thread. The build includes the section
rule. The goal is 120 s a set. The sets ran 4 at a time, each on its own core, and the
load average at the start is the machine's, which other jobs shared.

| kit | net | N | build (s) | table set (s) | total (s) | within the goal | load average |
|---|---|---|---|---|---|---|---|
| hdll | local | 1 | 1.9 | 90.7 | 92.6 | yes | 4.1 |
| hdll | global | 4 | 13.4 | 64.6 | 78.0 | yes | 4.1 |
| hd | local | 1 | 1.6 | 96.2 | 97.9 | yes | 4.1 |
| hd | global | 4 | 13.7 | 71.9 | 85.7 | yes | 4.1 |

## What the study does not show

- Six grid points a table, so a miss between them, at verify's unseen points or in a
  refined row or column is not seen here.
- The noise tables, other cells, corners and RC corners.
- An offset search wider than 15 + 8, or refinement of a second extreme, on either side.
- Whether a fit-point set with a coupled point would move the forms' errors.
- The benchmark leaves out the noise tables and the writing of the table file.
