# Table build time

Made by `python -m acxpi.reports.table_build` on 2026-12-21, before at 837f3d5, after at 0940bd6. Each table set of `inv_8` (both victim edges, the five delay kinds with their grid refinement, the paper column, both noise tables and the plots) is built in a fresh process on one core with one BLAS thread, from the same driver record, by the code before and after the change, the two at once on two cores of this 8-core machine, which other work shared. Times are wall seconds.

| set | code | grid | Thevenin | matched | exact | noise | written | total | values |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| hdll local | before | 149 | 6 | 40 | 86 | 12 | 4 | 297 | - |
| hdll local | after | 127 | 5 | 41 | 85 | 13 | 4 | 275 | equal within the sample tolerance |
| hdll global | before | 322 | 5 | 41 | 60 | 14 | 2 | 444 | - |
| hdll global | after | 281 | 6 | 45 | 59 | 16 | 3 | 410 | equal within the sample tolerance |
| hd local | before | 144 | 5 | 32 | 68 | 11 | 2 | 262 | - |
| hd local | after | 124 | 5 | 33 | 66 | 11 | 4 | 243 | equal within the sample tolerance |
| hd global | before | 282 | 5 | 41 | 65 | 14 | 2 | 410 | - |
| hd global | after | 240 | 6 | 43 | 64 | 17 | 2 | 372 | equal within the sample tolerance |

The goal is under 120 s a set on one core (architecture, section 6). 0 of 4 sets meet it after the change; the fastest takes 243 s.

## Profile, before

The hdll global set built again under cProfile, on one core beside the other profile, 434 s in all. Cumulative seconds include the functions called, own seconds do not.

| function | covers | cumulative (s) | own (s) |
|---|---|---:|---:|
| `integrate.py:run` | the tables' form: every integration of the coupled network | 278.6 | 19.7 |
| `integrate.py:_newton_drivers` | its Newton iterations on the near ends | 211.6 | 43.5 |
| `form.py:terms` | the driver surface, current and capacitances | 144.5 | 17.3 |
| `model.py:evaluate` | the delay points with their offset searches | 264.4 | 0.3 |
| `paper.py:point` | the paper column's points with their offset searches | 114.0 | 0.0 |
| `pair.py:crossings` | the closed form's far-end crossings | 100.7 | 1.2 |
| `paper.py:thevenin` | the paper column's Thevenin sources | 36.5 | 0.2 |
| `noise.py:compute` | both noise tables and their paper column | 37.2 | 0.0 |
| `tables.py:plot` | the delay plot | 3.9 | 0.0 |
| `tables.py:plot_noise` | the noise plot | 1.2 | 0.0 |

## Profile, after

The hdll global set built again under cProfile, on one core beside the other profile, 377 s in all. Cumulative seconds include the functions called, own seconds do not.

| function | covers | cumulative (s) | own (s) |
|---|---|---:|---:|
| `integrate.py:run` | the tables' form: every integration of the coupled network | 231.9 | 16.6 |
| `integrate.py:_newton_drivers` | its Newton iterations on the near ends | 175.8 | 36.2 |
| `form.py:terms` | the driver surface, current and capacitances | 119.5 | 14.3 |
| `model.py:evaluate` | the delay points with their offset searches | 221.3 | 0.3 |
| `paper.py:point` | the paper column's points with their offset searches | 113.0 | 0.0 |
| `pair.py:crossings` | the closed form's far-end crossings | 99.2 | 1.2 |
| `paper.py:thevenin` | the paper column's Thevenin sources | 28.9 | 0.2 |
| `noise.py:compute` | both noise tables and their paper column | 25.6 | 0.0 |
| `tables.py:plot` | the delay plot | 4.0 | 0.0 |
| `tables.py:plot_noise` | the noise plot | 1.1 | 0.0 |
