# Table build time

Made by `python -m acxpi.reports.table_build` on 2026-12-21, before at 76aaf6f, after at 6ca6b35. Each table set of `inv_8` (both victim edges, the five delay kinds with their grid refinement, the paper column, both noise tables and the plots) is built in a fresh process on one core with one BLAS thread, from the same driver record, by the code before and after the change, the two at once on two cores of this 8-core machine, which other work shared. Times are wall seconds.

| set | code | grid | Thevenin | matched | exact | noise | written | total | values |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| hdll local | before | 150 | 6 | 54 | 82 | 9 | 3 | 304 | - |
| hdll local | after | 136 | 7 | 24 | 29 | 14 | 4 | 214 | 107 differ |
| hdll global | before | 298 | 5 | 45 | 62 | 13 | 2 | 426 | - |
| hdll global | after | 256 | 6 | 27 | 24 | 18 | 3 | 334 | 126 differ |
| hd local | before | 149 | 6 | 49 | 85 | 10 | 2 | 302 | - |
| hd local | after | 127 | 5 | 21 | 26 | 13 | 6 | 198 | 84 differ |
| hd global | before | 297 | 5 | 39 | 59 | 15 | 2 | 417 | - |
| hd global | after | 255 | 5 | 27 | 22 | 19 | 4 | 332 | 130 differ |

Numbers of each set past the sample tolerance, after against before, by column and kind, with the largest move:

| set | numbers | count | largest move |
|---|---|---:|---:|
| hdll local | paper, exact, offsets (ps) | 29 | 0.706 |
| hdll local | paper, matched, offsets (ps) | 37 | 0.679 |
| hdll local | tables' form, offsets (ps) | 39 | 1.968 |
| hdll local | tables' form, values (ps) | 1 | 0.015 |
| hdll global | paper, exact, offsets (ps) | 45 | 1.308 |
| hdll global | paper, exact, values (ps) | 19 | 0.665 |
| hdll global | paper, matched, offsets (ps) | 28 | 1.266 |
| hdll global | paper, matched, values (ps) | 11 | 0.610 |
| hdll global | tables' form, offsets (ps) | 22 | 1.751 |
| hd local | paper, exact, offsets (ps) | 19 | 0.706 |
| hd local | paper, matched, offsets (ps) | 30 | 0.679 |
| hd local | tables' form, offsets (ps) | 31 | 9.867 |
| hd local | tables' form, values (ps) | 3 | 0.016 |
| hd global | paper, exact, offsets (ps) | 36 | 1.349 |
| hd global | paper, exact, values (ps) | 18 | 0.668 |
| hd global | paper, matched, offsets (ps) | 32 | 1.364 |
| hd global | paper, matched, values (ps) | 17 | 0.641 |
| hd global | tables' form, offsets (ps) | 26 | 0.572 |

Other differences:

- hdll local: (top): key 'drive_limit' only in the rebuild
- hdll global: (top): key 'drive_limit' only in the rebuild
- hd local: (top): key 'drive_limit' only in the rebuild
- hd global: (top): key 'drive_limit' only in the rebuild

The goal is under 120 s a set on one core (architecture, section 6). 0 of 4 sets meet it after the change; the fastest takes 198 s.

## Profile, before

The hdll global set built again under cProfile, on one core beside the other profile, 415 s in all. Cumulative seconds include the functions called, own seconds do not.

| function | covers | cumulative (s) | own (s) |
|---|---|---:|---:|
| `integrate.py:run` | the tables' form: every integration of the coupled network | 260.9 | 18.6 |
| `integrate.py:_newton_drivers` | its Newton iterations on the near ends | 195.3 | 41.1 |
| `form.py:terms` | the driver surface, current and capacitances | 131.5 | 15.6 |
| `model.py:evaluate` | the delay points with their offset searches | 251.2 | 0.4 |
| `paper.py:point` | the paper column's points with their offset searches | 121.7 | 0.0 |
| `pair.py:crossings` | the closed form's far-end crossings | 106.2 | 1.3 |
| `paper.py:thevenin` | the paper column's Thevenin sources | 29.8 | 0.2 |
| `noise.py:compute` | both noise tables and their paper column | 25.4 | 0.0 |
| `tables.py:plot` | the delay plot | 3.1 | 0.0 |
| `tables.py:plot_noise` | the noise plot | 1.0 | 0.0 |

## Profile, after

The hdll global set built again under cProfile, on one core beside the other profile, 313 s in all. Cumulative seconds include the functions called, own seconds do not.

| function | covers | cumulative (s) | own (s) |
|---|---|---:|---:|
| `integrate.py:run` | the tables' form: every integration of the coupled network | 208.4 | 21.6 |
| `integrate.py:_newton_drivers` | its Newton iterations on the near ends | 152.5 | 49.0 |
| `form.py:terms` | the driver surface, current and capacitances | 81.5 | 9.0 |
| `model.py:evaluate` | the delay points with their offset searches | 197.8 | 0.3 |
| `paper.py:point` | the paper column's points with their offset searches | 69.7 | 0.0 |
| `pair.py:crossings` | the closed form's far-end crossings | 52.0 | 1.3 |
| `paper.py:thevenin` | the paper column's Thevenin sources | 33.5 | 0.2 |
| `noise.py:compute` | both noise tables and their paper column | 27.8 | 0.0 |
| `tables.py:plot` | the delay plot | 4.0 | 0.0 |
| `tables.py:plot_noise` | the noise plot | 0.9 | 0.0 |

## CI cost per cell

`inv_8` alone per kit, built from an empty root as CI builds it, pinned to 2 cores, each stage timed once; signoff's arcs ran on the project's build with `signoff run signoff/NAME.toml --only arcs`. Wall seconds.

| kit | drive decks and fit | Liberty | table sets | signoff arcs | total | arcs verdict |
|---|---:|---:|---:|---:|---:|---|
| hdll | 29 | 11 | 220 | 1 | 262 | SIGNOFF PARTIAL hdll (not signed off): 1 passed; not run: lock, logic, liberty, reference, spec, rebuilt, goals, faults |
| hd | 30 | 10 | 202 | 1 | 244 | SIGNOFF PARTIAL hd (not signed off): 1 passed; not run: lock, logic, liberty, reference, spec, rebuilt, goals, faults |

The projection takes each cell's table sets and Liberty as `inv_8`'s and scales its drive decks and signoff's arcs by its timing groups (one per related pin, side state and sense). Both kits, seconds on these cores:

| cell | timing groups | projected |
|---|---:|---:|
| inv_8 | 1 | 505 |
| buf_2 | 1 | 505 |
| nor2_4 | 2 | 568 |
| a21oi_2 | 5 | 754 |
| mux2_1 | 4 | 692 |
| einvp_2 | 3 | 630 |

The five cells and `buf_2` beside `inv_8` add about 3150 s (52 minutes) to a CI run on 2 cores.
