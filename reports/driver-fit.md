# Driver-form study

Which driver form, fitted from 8 ngspice points, predicts `inv_8 A->Y` delay and output
slew at the other 41 points of a 7 x 7 sweep (input slew 10, 30, 80, 200, 500, 1000,
1500 ps; load 1, 4, 15, 50, 150, 400, 1000 fF), in both sky130 kits at `tt_025C_1v80`
(architecture, section 3.3; design review R1). Errors are multiples of max(5 %, 2 ps),
1.0 being on the bound; delay and slew are judged separately.

## Runs

- The driver pilot ("Pilot: can a driver fitted from 8 points give Liberty tables within
  5 % / 2 ps?", run first, as it says, on 2026-12-19 with ngspice-45): its
  trajectory-sampled current source gave fall 0.83x delay, 1.16x slew
  (1 of 41 out) and rise 1.55x, 17.03x (11 of 41 out), as the pilot reports.
- Sweeps: `python tests/cases/make_sweeps.py` (acxpi's drive deck, measurements only),
  2026-12-19, ngspice-45; committed as `tests/cases/sweeps/<kit>__inv_8.json`.
- Fit points: acxpi's drive decks `hdll-inv_8-tt_025C_1v80` and `hd-inv_8-tt_025C_1v80`
  (8 points, both edges each, whole waveforms), the same decks `acxpi run` uses.
- The tables below: `python -m acxpi.driver.study --root build`, 2026-12-21, ngspice-45,
  on the code of this commit, each fit with one BLAS thread; its full output is
  `build/reports/driver-fit.json` (not committed). The study prints the table rows
  itself (`markdown()` and `flat_markdown()` in `acxpi/driver/study.py`). Every row
  differs from the study's first run of 2026-12-20 (for example hdll `phys-caps` rise
  slew 1.26x against 1.23x), because the surface's softplus changed in the seventh digit
  after that run and the timed forms now refit to their own tolerance.

Fit points (input slew, load): (10 ps, 1 fF), (10 ps, 1 pF), (1.5 ns, 1 fF), (1.5 ns, 1 pF),
(80 ps, 50 fF), (500 ps, 400 fF), (1 ns, 15 fF), (200 ps, 4 fF): the pilot's choice.

## Forms and results

Columns: worst unseen multiple of delay and slew, points of 41 with either over 1.0, and
the worst multiple on the 8 fit points themselves (delay/slew).

| kit | form | rise delay | rise slew | rise out | rise fit pts | fall delay | fall slew | fall out | fall fit pts |
|---|---|---|---|---|---|---|---|---|---|
| hdll | spline | 0.60 | 3.43 | 9 | 0.39/0.43 | 0.99 | 2.41 | 5 | 0.89/0.99 |
| hdll | phys | 0.30 | 1.53 | 4 | 0.18/1.05 | 0.95 | 2.07 | 5 | 1.68/1.27 |
| hdll | phys-caps | 0.58 | 1.26 | 2 | 0.34/1.13 | 0.99 | 0.99 | 0 | 1.12/0.64 |
| hdll | phys-caps-timed-vt | 0.60 | 1.15 | 1 | 0.28/0.93 | 1.01 | 0.75 | 1 | 0.73/0.55 |
| hdll | **phys-caps-timed** | 0.58 | 0.96 | 0 | 0.27/0.76 | 0.85 | 0.78 | 0 | 0.59/0.60 |
| hdll | phys-caps-timed-all | 0.66 | 0.98 | 0 | 0.39/0.80 | 0.81 | 0.74 | 0 | 0.61/0.49 |
| hdll | phys-caps-timed-self | 0.53 | 0.89 | 0 | 0.26/0.68 | 0.84 | 0.70 | 0 | 0.56/0.52 |
| hdll | phys-spline | 0.43 | 2.60 | 7 | 0.29/0.33 | 0.93 | 1.28 | 2 | 0.27/1.09 |
| hdll | phys-caps-sample-weight | 1.26 | 2.51 | 27 | 1.25/2.27 | 7.99 | 2.92 | 21 | 8.18/2.30 |
| hd | spline | 1.13 | 8.42 | 10 | 0.38/0.37 | 0.81 | 1.74 | 7 | 0.58/0.66 |
| hd | phys | 0.24 | 1.21 | 2 | 0.12/0.84 | 0.58 | 1.68 | 4 | 0.64/1.02 |
| hd | phys-caps | 0.51 | 1.04 | 1 | 0.30/0.90 | 0.96 | 0.95 | 0 | 0.60/0.59 |
| hd | phys-caps-timed-vt | 0.54 | 0.97 | 0 | 0.28/0.74 | 0.94 | 0.74 | 0 | 0.72/0.56 |
| hd | **phys-caps-timed** | 0.46 | 0.81 | 0 | 0.24/0.53 | 0.79 | 0.67 | 0 | 0.59/0.50 |
| hd | phys-caps-timed-all | 0.48 | 0.78 | 0 | 0.29/0.50 | 0.67 | 0.70 | 0 | 0.55/0.46 |
| hd | phys-caps-timed-self | 0.40 | 0.73 | 0 | 0.22/0.44 | 0.76 | 0.59 | 0 | 0.56/0.41 |
| hd | phys-spline | 0.54 | 5.94 | 9 | 0.22/0.32 | 0.78 | 1.01 | 1 | 0.34/0.79 |
| hd | phys-caps-sample-weight | 0.97 | 2.06 | 12 | 0.91/1.96 | 7.09 | 2.04 | 18 | 5.29/1.53 |

Where the worst points lie, for the chosen form: hdll rise 80 ps / 1 fF (0.96x), fall
500 ps / 1 fF (0.85x); hd rise 80 ps / 1 fF (0.81x), fall 200 ps / 1 fF (0.79x). For the
forms that miss, the worst points are light loads (1-15 fF) at 80-1500 ps, where the
output follows the inverter's transfer curve and a 2 ps delay is a few millivolts of it.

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
  It fits the 8 points closely and misses between them, worst on hd rise slew (5.94x).
- `phys-caps-sample-weight`: `phys-caps` with each sample weighed by its own load
  current, `1 / |(load + 5 fF) dvout/dt|`, at most 20 times its edge's weight, instead
  of one weight per edge. It is worse than `phys-caps` on every kit and edge.

Stop rule (architecture, section 3.3): the first form at or under 1.0x for `inv_8` in
both kits is taken. `phys-caps-timed` is the first: worst 0.96x (hdll), 0.81x (hd), no
unseen point out. `acxpi run` uses it. `phys-caps-timed-self` comes lower on these sweeps
(0.89x, 0.76x), but it sets all three self capacitances to their bound of zero, where the
first pass measures 2.4 to 2.5 fF (`csn`) and 0.6 to 0.9 fF (`csp`) from the load current,
and its answer is unique only through that bound (section "A unique fit"). It is not
taken.

## Edge weight

Each edge's samples weigh `1 / max |(load + C_REF) dvout/dt|`, so that a light load's
edge counts as much as a heavy one's. `C_REF` was swept on `phys-caps` in the same run
(the 5 fF rows are the `phys-caps` rows above):

| kit | C_REF | rise delay | rise slew | rise out | fall delay | fall slew | fall out |
|---|---|---|---|---|---|---|---|
| hdll | 2 fF | 0.44 | 1.40 | 2 | 0.85 | 0.93 | 0 |
| hdll | **5 fF** | 0.58 | 1.26 | 2 | 0.99 | 0.99 | 0 |
| hdll | 10 fF | 0.59 | 1.20 | 3 | 1.23 | 1.12 | 2 |
| hdll | 20 fF | 0.47 | 1.23 | 3 | 1.64 | 1.33 | 3 |
| hd | 2 fF | 0.37 | 1.14 | 2 | 1.13 | 0.82 | 1 |
| hd | **5 fF** | 0.51 | 1.04 | 1 | 0.96 | 0.95 | 0 |
| hd | 10 fF | 0.52 | 1.04 | 1 | 0.85 | 1.09 | 1 |
| hd | 20 fF | 0.44 | 1.07 | 1 | 0.85 | 1.28 | 2 |

5 fF had the lowest worst multiple over both kits and edges when the study was first
run (1.23x, against 1.56x at 2 fF, 1.25x at 10 fF and 1.63x at 20 fF), and the timed
forms build on it. In this run 10 fF comes out at 1.23x against 1.26x at 5 fF (1.40x at
2 fF, 1.64x at 20 fF). The two are within the rows' change between the runs, the timed
forms were not tried at 10 fF, and the weight stays at 5 fF.

## A unique fit

The refit must give one answer for one set of measurements, whatever the machine and its
core count (design review, G15). The earlier refit stopped on a count of 40 residual
evaluations, which with a finite-difference Jacobian of 12 parameters was about three
steps of its trust region, so it stopped wherever those steps had reached in a valley
that the self capacitances leave nearly flat. Three changes make the fit unique:

- The refit runs to its own tolerance (`ftol`, `xtol` and `gtol` of 1e-10) within 60
  residual evaluations, its Jacobian taken by central differences with every parameter
  step in one batch of lanes. The driver record says how each pass stopped (`fit`). In
  this run the chosen form stopped on `xtol` after 20 evaluations (hdll) and 21 (hd).
- The self capacitances `cs`, `csn` and `csp` keep the values of the first pass, which
  the load current measures. Refitted to the tolerance as well (`phys-caps-timed-self`),
  all three run to their bound of zero in both kits.
- numpy's BLAS runs one thread in both passes (`threadpoolctl`), so that its summation
  order cannot follow the core count.

The smallest singular values of the refit's Jacobian at the chosen driver, for the refit's
9 parameters and for the earlier 12, in multiples of the bound per unit of parameter (fF,
V or none), each with the parameters that carry at least 0.3 of its direction:

| kit | parameters | largest | smallest | second | third |
|---|---|---|---|---|---|
| hdll | refit (9) | 1.01e+03 | 0.0992 (cmn) | 0.343 (cmp) | 0.416 (p_n) |
| hdll | earlier (12) | 1.01e+03 | 0.0296 (cmn, csn) | 0.0682 (cmp, csn, csp) | 0.134 (cmn, csn, csp) |
| hd | refit (9) | 841 | 0.116 (cmn) | 0.285 (cmp) | 0.665 (n_n, p_n) |
| hd | earlier (12) | 841 | 0.0262 (cmn, csn) | 0.0587 (cmp, csn, csp) | 0.152 (cmn, csn, csp) |

At the point where the earlier refit stopped on hd `inv_8`, the two smallest were 0.0025
and 0.0055 per fF, carried by `csn` and `csp` (the earlier code on this machine, a scratch
run not kept). That run gave the same parameters under 1, 2 and 4 BLAS threads, so the
thread dependence that the review saw on its machine was not reproduced here.

`tests/test_fit_unique.py` refits each kit's measurements in fresh processes with 1 and 4
BLAS threads, and once with one measured current moved by 1e-9 of itself, and requires
delay and slew at three Liberty points, Rd and the surface at five (vin, vout) points to
agree within 1e-6 of each value. A scratch run of the same refits before the test was
written gave identical predictions with 1 and 4 threads, and the moved current shifted
no prediction by more than 1.6e-8 (hdll) and 2.0e-9 (hd) of itself.

## A point of a seeded Liberty draw

A seeded draw of off-grid points of the written Liberty named hdll `inv_8` `cell_fall` at
an input of 0.4838 ns and a load of 2.34 fF. `python -m acxpi.verify.liberty_point
sky130_fd_sc_hdll/inv_8/cell_fall/s0.4838_l2.34 --root build` plays it in the project's
drive deck and splits the error into the part the table grid adds (the Liberty's bilinear
value against the driver's own prediction there) and the part the driver adds (its
prediction against ngspice):

| fit | ngspice | Liberty | total | grid part | driver part |
|---|---|---|---|---|---|
| earlier refit (stopped on its count) | 22.02 ps | 20.18 ps | 0.92x | 0.18x | 0.74x |
| refit to its tolerance (2026-12-21) | 22.02 ps | 20.17 ps | 0.93x | 0.18x | 0.74x |

The arc is within the bound, with little to spare. Most of the error is the driver's, at a
light load and a slow input, where the study's worst unseen points also lie (80 to 500 ps
at 1 fF).

## What this study does not show

- The 41 points are not held out from the choices made while building the forms: the
  edge weight was picked by the worst error at these points (section "Edge weight"), and
  the timed forms were added after `phys-caps-timed-vt` missed on hdll. The figures
  above are the best of nine forms on these points, not an independent estimate of the
  error. signoff's `arcs` check, which simulates the written tables afresh at its own
  points, is the independent judge.
- One cell (`inv_8`), one corner, one arc per kit. Multi-stage cells (`buf_2`,
  `mux2_1`) need the internal stage that the architecture names; not built.
- Only the pilot's set of 8 fit points is in this study. Other sets were tried while the
  forms were built, with scripts that are not kept; no figures are given for them.

## The chosen driver's figures

From the same run (`build/reports/driver-fit.json`), per kit: Rd is the delay difference
over the load difference between 400 fF and 1 pF at a 10 ps input (ohm); intrinsic delay
is the predicted delay at zero load and a 10 ps input; holding resistance is
1 / (dI/dvout) at the held rail.

| kit | Rd rise / fall | intrinsic rise / fall | holding low / high |
|---|---|---|---|
| hdll | 859 / 422 ohm | 12.5 / 8.3 ps | 195 / 607 ohm |
| hd | 916 / 395 ohm | 12.4 / 7.7 ps | 188 / 588 ohm |

Rd is compared with a hand calculation from two sweep points in `tests/test_driver.py`,
both for the committed drivers and for the drivers that a fresh `acxpi run ci` fits; the
holding resistance is compared with a DC sweep of the transistors in
`tests/test_second_sim.py`.
