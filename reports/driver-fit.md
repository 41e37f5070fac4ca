# Driver-form study

Which driver form, fitted from 8 ngspice points, predicts `inv_8 A->Y` delay and output
slew at points it has not seen, in both sky130 kits at `tt_025C_1v80` (architecture,
section 3.3; design review R1). Every form is fitted on the shipped fit points, the set
that `acxpi run` fits its drivers on, mapped onto each kit's own load axis. It is judged
on two sweeps of the drive deck, a 7 x 7 sweep and a dense grid. Errors are multiples of
max(5 %, 2 ps), 1.0 being on the bound, and delay and slew are judged separately.

## Runs

- The driver pilot ("Pilot: can a driver fitted from 8 points give Liberty tables within
  5 % / 2 ps?", run first, as it says, on 2026-12-19 with ngspice-45): its
  trajectory-sampled current source gave fall 0.83x delay, 1.16x slew
  (1 of 41 out) and rise 1.55x, 17.03x (11 of 41 out), as the pilot reports.
- The 7 x 7 sweep: `python tests/cases/make_sweeps.py` (acxpi's drive deck, measurements
  only), 2026-12-19, ngspice-45, committed as `tests/cases/sweeps/<kit>__inv_8.json`.
  Input slews 10, 30, 80, 200, 500, 1000 and 1500 ps, loads 1, 4, 15, 50, 150, 400 and
  1000 fF. It was not run again.
- The grid sweep: `python tests/cases/make_sweeps.py --sweep grid --root /tmp/sweep-build`,
  2026-12-22, ngspice-45, four decks a kit, committed as
  `tests/cases/sweeps/<kit>__inv_8_grid.json`. It holds 15 input slews geometric from
  10 ps to 1.5 ns by 18 loads geometric from 0.5 fF to 433 fF, and the geometric middles
  of its 14 x 17 cells, 508 points in all.
- Fit points: acxpi's drive decks `hdll-inv_8-tt_025C_1v80` and `hd-inv_8-tt_025C_1v80`
  (8 points, both edges each, whole waveforms), the same decks `acxpi run` uses.
- The tables below: `python -m acxpi.driver.study --root /tmp/study-build`, 2026-12-22,
  ngspice-45, on the code of this commit, each fit with one BLAS thread. Its full output
  is `/tmp/study-build/reports/driver-fit.json` (not committed). The study prints the
  table rows itself (`markdown()`, `weight_markdown()`, `points_markdown()` and
  `flat_markdown()` in `acxpi/driver/study.py`).

Every table is of the shipped fit points unless its section says otherwise. We compared
the chosen form's fit in this run with the driver records in `build/` that the shipped
Liberty was written from, and its parameters are the same to the last digit in both kits.

The shipped set of fit points is given on an axis of 0.5 fF to 1 pF. The driver stage
moves each load geometrically onto 0.5 fF to the cell's load axis end, which is 436 fF
for hdll `inv_8` and 433 fF for hd `inv_8` in the default study.

| input slew | load on the given axis | hdll load | hd load |
|---|---|---|---|
| 10 ps | 0.5 fF | 0.5 fF | 0.5 fF |
| 10 ps | 1 pF | 436 fF | 433 fF |
| 1.5 ns | 0.5 fF | 0.5 fF | 0.5 fF |
| 1.5 ns | 1 pF | 436 fF | 433 fF |
| 80 ps | 7 fF | 5.25 fF | 5.23 fF |
| 500 ps | 400 fF | 193 fF | 192 fF |
| 1 ns | 25 fF | 16.3 fF | 16.2 fF |
| 150 ps | 1 fF | 0.927 fF | 0.927 fF |

The earlier set, the pilot's choice, was (10 ps, 1 fF), (10 ps, 1 pF), (1.5 ns, 1 fF),
(1.5 ns, 1 pF), (80 ps, 50 fF), (500 ps, 400 fF), (1 ns, 15 fF) and (200 ps, 4 fF), moved
the same way onto 1 fF to the axis end. We changed it because the hdll Liberty written
from it had `cell_fall` about 2 ps fast, just past the bound, at slow inputs and light
loads. The shipped set
was chosen among candidate sets for `phys-caps-timed` by their worst error on the grid
sweep, with scripts that are not kept. The grid sweep is therefore not an independent
estimate of the chosen driver's error (section "What this study does not show"). The
section "Fit points" compares the two sets.

## Forms and results

Both tables count only unseen points. On the 7 x 7 sweep these are the 42 points with
loads up to 400 fF. The 1 pF column lies past both load axes, and no other point is a fit
point. On the grid sweep they are 506 points on hdll and 504 on hd, because the grid's
corners at 0.5 fF, and on hd also those at 433 fF, are fit points.

On the 7 x 7 sweep, the columns are the worst unseen multiple of delay and slew, the
points of 42 with either over 1.0, and the worst multiple at the 8 fit points themselves
(delay/slew), against the drive deck's own measurement there:

| kit | form | rise delay | rise slew | rise out | rise fit pts | fall delay | fall slew | fall out | fall fit pts |
|---|---|---|---|---|---|---|---|---|---|
| hdll | spline | 0.77 | 0.82 | 0 | 0.85/0.74 | 2.79 | 1.97 | 16 | 1.25/1.11 |
| hdll | phys | 0.45 | 1.54 | 5 | 0.31/1.09 | 1.87 | 1.87 | 8 | 2.04/1.32 |
| hdll | phys-caps | 0.59 | 1.21 | 3 | 0.54/1.22 | 1.38 | 0.89 | 3 | 1.38/0.63 |
| hdll | phys-caps-timed-vt | 0.44 | 1.02 | 1 | 0.36/0.96 | 0.95 | 0.80 | 0 | 0.88/0.72 |
| hdll | **phys-caps-timed** | 0.45 | 0.84 | 0 | 0.32/0.86 | 0.79 | 0.86 | 0 | 0.75/0.82 |
| hdll | phys-caps-timed-all | 0.48 | 1.06 | 1 | 0.42/1.08 | 0.87 | 0.68 | 0 | 0.82/0.65 |
| hdll | phys-caps-timed-self | 0.41 | 0.79 | 0 | 0.29/0.80 | 0.75 | 0.77 | 0 | 0.71/0.73 |
| hdll | phys-spline | 0.98 | 0.82 | 0 | 0.22/0.42 | 3.18 | 1.59 | 12 | 0.34/1.29 |
| hdll | phys-caps-sample-weight | 1.66 | 2.71 | 25 | 1.63/2.33 | 10.34 | 4.05 | 25 | 10.45/3.49 |
| hd | spline | 0.66 | 0.75 | 0 | 0.47/0.80 | 2.01 | 1.48 | 11 | 1.93/0.83 |
| hd | phys | 0.32 | 1.22 | 2 | 0.22/0.90 | 0.73 | 1.49 | 3 | 0.75/1.04 |
| hd | phys-caps | 0.52 | 0.99 | 0 | 0.46/0.98 | 1.59 | 0.88 | 1 | 0.81/0.63 |
| hd | phys-caps-timed-vt | 0.38 | 0.83 | 0 | 0.32/0.73 | 0.86 | 0.96 | 0 | 0.81/0.80 |
| hd | **phys-caps-timed** | 0.35 | 0.65 | 0 | 0.34/0.61 | 0.70 | 0.80 | 0 | 0.68/0.79 |
| hd | phys-caps-timed-all | 0.31 | 0.65 | 0 | 0.28/0.66 | 0.65 | 0.81 | 0 | 0.63/0.78 |
| hd | phys-caps-timed-self | 0.32 | 0.59 | 0 | 0.30/0.54 | 0.67 | 0.70 | 0 | 0.64/0.68 |
| hd | phys-spline | 0.54 | 0.50 | 0 | 0.20/0.36 | 0.94 | 1.30 | 3 | 0.39/1.00 |
| hd | phys-caps-sample-weight | 1.12 | 1.98 | 29 | 1.13/1.88 | 9.43 | 2.44 | 24 | 7.12/1.75 |

On the grid sweep, with the same columns but for the fit points, which are those above:

| kit | form | rise delay | rise slew | rise out | fall delay | fall slew | fall out |
|---|---|---|---|---|---|---|---|
| hdll | spline | 0.81 | 0.83 | 0 | 6.46 | 2.33 | 199 |
| hdll | phys | 0.49 | 1.76 | 64 | 1.95 | 2.08 | 90 |
| hdll | phys-caps | 0.65 | 1.25 | 52 | 1.42 | 0.96 | 8 |
| hdll | phys-caps-timed-vt | 0.48 | 1.06 | 11 | 1.06 | 0.85 | 7 |
| hdll | **phys-caps-timed** | 0.47 | 0.90 | 0 | 0.88 | 0.89 | 0 |
| hdll | phys-caps-timed-all | 0.53 | 1.10 | 26 | 0.95 | 0.77 | 0 |
| hdll | phys-caps-timed-self | 0.44 | 0.85 | 0 | 0.85 | 0.80 | 0 |
| hdll | phys-spline | 1.11 | 1.02 | 3 | 4.20 | 1.67 | 117 |
| hdll | phys-caps-sample-weight | 1.79 | 3.14 | 351 | 10.39 | 4.27 | 271 |
| hd | spline | 0.76 | 0.78 | 0 | 2.56 | 1.51 | 110 |
| hd | phys | 0.36 | 1.39 | 36 | 0.76 | 1.69 | 51 |
| hd | phys-caps | 0.57 | 1.03 | 7 | 1.68 | 0.98 | 7 |
| hd | phys-caps-timed-vt | 0.41 | 0.85 | 0 | 0.92 | 1.08 | 5 |
| hd | **phys-caps-timed** | 0.36 | 0.68 | 0 | 0.74 | 0.89 | 0 |
| hd | phys-caps-timed-all | 0.32 | 0.69 | 0 | 0.68 | 0.93 | 0 |
| hd | phys-caps-timed-self | 0.32 | 0.62 | 0 | 0.72 | 0.81 | 0 |
| hd | phys-spline | 0.57 | 0.59 | 0 | 1.49 | 1.31 | 64 |
| hd | phys-caps-sample-weight | 1.13 | 2.11 | 377 | 10.10 | 2.52 | 274 |

Where the worst points lie for the chosen form:

| kit | edge | 7 x 7 sweep | grid sweep |
|---|---|---|---|
| hdll | rise | slew 0.84x at 80 ps / 1 fF | slew 0.90x at 122 ps / 0.5 fF |
| hdll | fall | slew 0.86x at 80 ps / 1 fF | slew 0.89x at 50 ps / 0.61 fF |
| hd | rise | slew 0.65x at 80 ps / 1 fF | slew 0.68x at 86 ps / 0.5 fF |
| hd | fall | slew 0.80x at 200 ps / 1 fF | slew 0.89x at 358 ps / 0.5 fF |

For the forms that miss, the worst points are mostly light loads (0.5 to 27 fF) at 30 to
1500 ps, where the output follows the inverter's transfer curve and a 2 ps delay is a few
millivolts of it.

The forms (`acxpi/driver/form.py` says each in full):

- `spline`: the pilot's form, a tensor B-spline current over the (vin, vout) plane with
  constant output and Miller capacitance, with the output axis widened to the rails
  +-0.5 V (the output overshoots the rails under the Miller step).
- `phys`: output current as pull-up minus pull-down transistor currents, each with a
  smooth overdrive, alpha-power saturation current, a saturation voltage, channel-length
  modulation and DIBL, so signs and monotonicity in vin and vout hold between the paths;
  constant capacitances; 18 parameters fitted with lmfit to the load current at every
  sample, each edge's samples weighted by 1 / max |(load + 5 fF) dvout/dt|.
- `phys-caps`: `phys` with each capacitance a constant plus a part per transistor that is
  present while it is on and in its linear region (22 parameters).
- `phys-caps-timed-vt`, `phys-caps-timed`, `phys-caps-timed-all`: `phys-caps`, then a
  second lmfit pass over the Miller capacitances and thresholds (5 parameters), plus
  slope factors and DIBL (9), plus the current scales and saturation voltages (15),
  against the 8 fit points' own measured delays and slews, run to its own tolerance.
  The self capacitances keep the values of the first pass (section "A unique fit").
- `phys-caps-timed-self`: `phys-caps-timed` with the three self capacitances refitted
  too (12 parameters), the refit's set before this change.
- `phys-spline`: `phys`, plus a tensor B-spline correction of the current (the
  `spline` form's knots and penalty) fitted to what `phys` leaves of the load current.
  It fits the 8 points closely and misses between them, worst on hdll fall delay (3.18x
  on the 7 x 7 sweep, 4.20x on the grid).
- `phys-caps-sample-weight`: `phys-caps` with each sample weighed by its own load
  current, `1 / |(load + 5 fF) dvout/dt|`, at most 20 times its edge's weight, instead
  of one weight per edge. It is worse than `phys-caps` on every kit and edge.

Stop rule (architecture, section 3.3): the first form at or under 1.0x for `inv_8` in
both kits is taken. `phys-caps-timed` is the first on either sweep and on both together,
with no unseen point out. Its worst is 0.86x (hdll) and 0.80x (hd) on the 7 x 7 sweep,
and 0.90x and 0.89x on the grid. `acxpi run` uses it. `phys-caps-timed-vt` misses on
hdll rise slew (1.02x on the 7 x 7 sweep, 1.06x on the grid), and on the grid also on
hdll fall delay (1.06x) and hd fall slew (1.08x). `phys-caps-timed-all`, which passed in
the run of 2026-12-21 on the earlier fit points, misses on hdll rise slew (1.06x, 1.10x).
`phys-caps-timed-self` comes lower (0.79x and 0.70x on the 7 x 7 sweep, 0.85x and 0.81x
on the grid), but it sets all three self capacitances to their bound of zero, where the
first pass measures 2.2 to 2.4 fF (`csn`) and 0.67 to 0.95 fF (`csp`) from the load
current. Its answer is unique only through that bound (section "A unique fit"), and it
is not taken.

## Edge weight

Each edge's samples weigh `1 / max |(load + C_REF) dvout/dt|`, so that a light load's
edge counts as much as a heavy one's. `C_REF` was swept on `phys-caps` in the same run
(the 5 fF rows are the `phys-caps` rows above):

| kit | C_REF | sweep | rise delay | rise slew | rise out | fall delay | fall slew | fall out |
|---|---|---|---|---|---|---|---|---|
| hdll | 2 fF | 7x7 | 0.49 | 1.30 | 3 | 1.53 | 0.87 | 3 |
| hdll | 2 fF | grid | 0.56 | 1.34 | 55 | 1.75 | 0.93 | 13 |
| hdll | **5 fF** | 7x7 | 0.59 | 1.21 | 3 | 1.38 | 0.89 | 3 |
| hdll | **5 fF** | grid | 0.65 | 1.25 | 52 | 1.42 | 0.96 | 8 |
| hdll | 10 fF | 7x7 | 0.60 | 1.18 | 3 | 1.56 | 0.99 | 2 |
| hdll | 10 fF | grid | 0.66 | 1.26 | 55 | 1.58 | 1.08 | 16 |
| hdll | 20 fF | 7x7 | 0.50 | 1.22 | 4 | 1.87 | 1.17 | 4 |
| hdll | 20 fF | grid | 0.55 | 1.31 | 58 | 1.92 | 1.27 | 33 |
| hd | 2 fF | 7x7 | 0.42 | 1.06 | 1 | 2.04 | 0.77 | 3 |
| hd | 2 fF | grid | 0.47 | 1.09 | 27 | 2.45 | 0.87 | 18 |
| hd | **5 fF** | 7x7 | 0.52 | 0.99 | 0 | 1.59 | 0.88 | 1 |
| hd | **5 fF** | grid | 0.57 | 1.03 | 7 | 1.68 | 0.98 | 7 |
| hd | 10 fF | 7x7 | 0.53 | 1.02 | 1 | 1.22 | 1.03 | 2 |
| hd | 10 fF | grid | 0.57 | 1.05 | 12 | 1.22 | 1.12 | 13 |
| hd | 20 fF | 7x7 | 0.46 | 1.06 | 1 | 0.92 | 1.22 | 2 |
| hd | 20 fF | grid | 0.49 | 1.09 | 23 | 1.11 | 1.31 | 29 |

5 fF had the lowest worst multiple over both kits and edges when the study was first
run, on the earlier fit points as given up to 1 pF (1.23x, against 1.56x at 2 fF, 1.25x
at 10 fF and 1.63x at 20 fF), and the timed forms build on it. In this run the worst
over both kits and edges is 1.59x at 5 fF against 1.56x at 10 fF on the 7 x 7 sweep, and
1.68x against 1.58x on the grid (2 fF 2.04x and 2.45x, 20 fF 1.87x and 1.92x). The run of
2026-12-21 on the earlier fit points also put 10 fF ahead, at 1.23x against 1.26x. The
timed forms were not tried at 10 fF, and the weight stays at 5 fF.

## Fit points

`phys-caps-timed` fitted on the earlier fit points (moved onto 1 fF to each kit's axis
end, as they were shipped) and on the shipped ones, judged on the grid sweep in the same
run. The columns are the worst unseen multiple, where it lies and the points over 1.0 of
the unseen ones. None of the earlier points is a grid point on hdll, and two are on hd
(the 433 fF corners), so they leave 508 and 506 points unseen:

| kit | table | earlier worst | earlier at | earlier over | shipped worst | shipped at | shipped over |
|---|---|---|---|---|---|---|---|
| hdll | cell_rise | 0.62 | 85.6 ps / 0.5 fF | 0/508 | 0.47 | 85.6 ps / 0.5 fF | 0/506 |
| hdll | rise_transition | 1.03 | 85.6 ps / 0.5 fF | 7/508 | 0.90 | 122 ps / 0.5 fF | 0/506 |
| hdll | cell_fall | 0.91 | 358 ps / 0.5 fF | 0/508 | 0.88 | 358 ps / 0.5 fF | 0/506 |
| hdll | fall_transition | 0.82 | 41.9 ps / 0.5 fF | 0/508 | 0.89 | 50.1 ps / 0.61 fF | 0/506 |
| hd | cell_rise | 0.50 | 102 ps / 0.61 fF | 0/506 | 0.36 | 1500 ps / 5.44 fF | 0/504 |
| hd | rise_transition | 0.86 | 71.6 ps / 0.61 fF | 0/506 | 0.68 | 85.6 ps / 0.5 fF | 0/504 |
| hd | cell_fall | 0.95 | 1500 ps / 26.7 fF | 0/506 | 0.74 | 251 ps / 0.5 fF | 0/504 |
| hd | fall_transition | 0.71 | 358 ps / 0.5 fF | 0/506 | 0.89 | 358 ps / 0.5 fF | 0/504 |

The shipped points lower the worst table from 1.03x to 0.90x on hdll and from 0.95x to
0.89x on hd. They give back some of `fall_transition` to do so (0.82x to 0.89x on hdll,
0.71x to 0.89x on hd). On the 7 x 7 sweep, where two of the earlier points are sweep
points and 40 points are left, the earlier points' worst was 0.99x (hdll) and 0.83x (hd)
against the shipped 0.86x and 0.80x. These figures are of the driver alone, and the
Liberty adds its grid part on top.

## A unique fit

The refit must give one answer for one set of measurements, whatever the machine and its
core count (design review, G15). The earlier refit stopped on a count of 40 residual
evaluations, which with a finite-difference Jacobian of 12 parameters was about three
steps of its trust region, so it stopped wherever those steps had reached in a valley
that the self capacitances leave nearly flat. Three changes make the fit unique:

- The refit runs to its own tolerance (`ftol`, `xtol` and `gtol` of 1e-10) within 60
  residual evaluations, its Jacobian taken by central differences with every parameter
  step in one batch of lanes. The driver record says how each pass stopped (`fit`). In
  this run the chosen form stopped on `xtol` after 29 evaluations (hdll) and 20 (hd).
- The self capacitances `cs`, `csn` and `csp` keep the values of the first pass, which
  the load current measures. Refitted to the tolerance as well (`phys-caps-timed-self`),
  all three run to their bound of zero in both kits.
- numpy's BLAS runs one thread in both passes (`threadpoolctl`), so that its summation
  order cannot follow the core count.

The smallest singular values of the refit's Jacobian at the chosen driver, on the shipped
fit points, for the refit's 9 parameters and for the earlier 12, in multiples of the
bound per unit of parameter (fF, V or none), each with the parameters that carry at least
0.3 of its direction:

| kit | parameters | largest | smallest | second | third |
|---|---|---|---|---|---|
| hdll | refit (9) | 984 | 0.1 (cmn) | 0.411 (cmp, p_n) | 0.449 (cmp, p_n) |
| hdll | earlier (12) | 984 | 0.0281 (cmn, csn) | 0.0727 (cmp, csn, csp) | 0.135 (cmn, csn) |
| hd | refit (9) | 836 | 0.117 (cmn) | 0.367 (cmp) | 0.696 (n_n, p_n) |
| hd | earlier (12) | 836 | 0.0264 (cmn, csn) | 0.0601 (cmp, csn, csp) | 0.154 (cmn, csn, csp) |

At the point where the earlier refit stopped on hd `inv_8`, the two smallest were 0.0025
and 0.0055 per fF, carried by `csn` and `csp` (the earlier code on the earlier fit points
on this machine, a scratch run not kept). That run gave the same parameters under 1, 2
and 4 BLAS threads, so the thread dependence that the review saw on its machine was not
reproduced here.

`tests/test_fit_unique.py` refits each kit's measurements in fresh processes with 1 and 4
BLAS threads, and once with one measured current moved by 1e-9 of itself, and requires
delay and slew at three Liberty points, Rd and the surface at five (vin, vout) points to
agree within 1e-6 of each value. A scratch run of the same refits on the earlier fit
points, before the test was written, gave identical predictions with 1 and 4 threads, and
the moved current shifted no prediction by more than 1.6e-8 (hdll) and 2.0e-9 (hd) of
itself.

## A point of a seeded Liberty draw

A seeded draw of off-grid points of the written Liberty named hdll `inv_8` `cell_fall` at
an input of 0.4838 ns and a load of 2.34 fF. `python -m acxpi.verify.liberty_point
sky130_fd_sc_hdll/tt_025C_1v80/inv_8/cell_fall/s0.4838_l2.34 --root build --runs
/tmp/lp-runs` plays it in the project's drive deck and splits the error into the part the
table grid adds (the Liberty's bilinear value against the driver's own prediction there)
and the part the driver adds (its prediction against ngspice). The last row is the
shipped Liberty in `build/`, written from the shipped fit points, played on 2026-12-22
with ngspice-45. The first two are the same point in the Liberty of the earlier fit
points, as this report gave them before.

| fit | ngspice | Liberty | total | grid part | driver part |
|---|---|---|---|---|---|
| earlier refit (stopped on its count) | 22.02 ps | 20.18 ps | 0.92x | 0.18x | 0.74x |
| refit to its tolerance (2026-12-21) | 22.02 ps | 20.17 ps | 0.93x | 0.18x | 0.74x |
| shipped fit points (2026-12-22) | 22.02 ps | 20.51 ps | 0.75x | 0.07x | 0.69x |

The arc is within the bound, with more to spare than before. The Liberty's grid now
also checks every cell's middle, at 0.15 of the bound, which leaves a smaller grid part.
Most of the error is still the driver's, at a light load and a slow input, where the
study's worst unseen points of `cell_fall` also lie (200 to 360 ps at 0.5 to 1 fF).

## What this study does not show

- The grid sweep is not an independent estimate for `phys-caps-timed`. The shipped fit
  points were chosen by the chosen form's worst error on it, so its figures above are the
  best of the sets tried there. The other forms' figures on it played no part in that
  choice.
- The 7 x 7 sweep's 42 points are not held out from the choices made while building the
  forms either. The edge weight was picked by the worst error at these points (section
  "Edge weight"), and the timed forms were added after `phys-caps-timed-vt` missed on
  hdll. signoff's `arcs` check, which simulates the written tables afresh at its own
  points, is the independent judge.
- One cell (`inv_8`), one corner, one arc per kit. Multi-stage cells (`buf_2`,
  `mux2_1`) need the internal stage that the architecture names; not built.
- Two sets of fit points are in this study, the shipped and the earlier. The other
  candidate sets tried while choosing the shipped one, about a hundred, were judged with
  scripts that are not kept, on a sweep of the same kind as the grid sweep, and no
  figures are given for them.
- The crosstalk tables. The fit points move them too: on the shipped points the worst
  delay of hdll's global rising `delay_opposite` table misses its playback bound at one
  unseen point (1.11x, `acxpi verify --all` on 2026-12-22), where the earlier points
  gave 0.96x, and the table stands on `signoff/pending`. Every candidate set that met
  the Liberty bound on the grid missed that table in a scratch run of the model.

## The chosen driver's figures

From the same run, per kit: Rd is the delay difference over the load difference between
400 fF and 1 pF at a 10 ps input (ohm); intrinsic delay is the predicted delay at zero
load and a 10 ps input; holding resistance is 1 / (dI/dvout) at the held rail.

| kit | Rd rise / fall | intrinsic rise / fall | holding low / high |
|---|---|---|---|
| hdll | 854 / 420 ohm | 12.5 / 8.4 ps | 192 / 627 ohm |
| hd | 913 / 393 ohm | 12.4 / 7.8 ps | 185 / 611 ohm |

Rd is compared with a hand calculation from two sweep points in `tests/test_driver.py`,
both for the committed drivers and for the drivers that a fresh `acxpi run ci` fits; the
holding resistance is compared with a DC sweep of the transistors in
`tests/test_second_sim.py`.
