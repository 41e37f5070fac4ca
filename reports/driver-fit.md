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
- The tables below: `python -m acxpi.driver.study --root build`, 2026-12-20, ngspice-45,
  on the code of this commit; its full output is `build/reports/driver-fit.json` (not
  committed). The study prints the table rows itself (`markdown()` in
  `acxpi/driver/study.py`).

Fit points (input slew, load): (10 ps, 1 fF), (10 ps, 1 pF), (1.5 ns, 1 fF), (1.5 ns, 1 pF),
(80 ps, 50 fF), (500 ps, 400 fF), (1 ns, 15 fF), (200 ps, 4 fF): the pilot's choice.

## Forms and results

Columns: worst unseen multiple of delay and slew, points of 41 with either over 1.0, and
the worst multiple on the 8 fit points themselves (delay/slew).

| kit | form | rise delay | rise slew | rise out | rise fit pts | fall delay | fall slew | fall out | fall fit pts |
|---|---|---|---|---|---|---|---|---|---|
| hdll | spline | 0.60 | 3.43 | 9 | 0.39/0.43 | 0.99 | 2.41 | 5 | 0.89/0.99 |
| hdll | phys | 0.32 | 1.47 | 4 | 0.28/1.00 | 1.03 | 2.00 | 5 | 1.62/1.23 |
| hdll | phys-caps | 0.69 | 1.23 | 2 | 0.42/1.11 | 1.05 | 0.89 | 1 | 1.04/0.56 |
| hdll | phys-caps-timed-vt | 0.69 | 0.96 | 0 | 0.36/0.84 | 1.09 | 0.63 | 2 | 0.80/0.39 |
| hdll | **phys-caps-timed** | 0.63 | 0.79 | 0 | 0.32/0.65 | 0.94 | 0.57 | 0 | 0.66/0.38 |
| hdll | phys-caps-timed-all | 0.73 | 0.79 | 0 | 0.43/0.57 | 1.03 | 0.58 | 1 | 0.71/0.41 |
| hdll | phys-spline | 1.20 | 1.81 | 6 | 0.25/0.33 | 0.98 | 1.23 | 3 | 0.39/1.06 |
| hdll | phys-caps-sample-weight | 1.60 | 2.20 | 29 | 1.61/2.03 | 6.56 | 2.17 | 19 | 6.71/1.77 |
| hd | spline | 1.13 | 8.42 | 10 | 0.38/0.37 | 0.81 | 1.74 | 7 | 0.58/0.66 |
| hd | phys | 0.26 | 1.16 | 2 | 0.29/0.78 | 0.57 | 1.62 | 3 | 0.62/1.00 |
| hd | phys-caps | 0.62 | 1.02 | 1 | 0.36/0.88 | 1.23 | 0.86 | 1 | 0.64/0.52 |
| hd | phys-caps-timed-vt | 0.60 | 0.79 | 0 | 0.33/0.60 | 1.00 | 0.71 | 0 | 0.76/0.41 |
| hd | **phys-caps-timed** | 0.49 | 0.60 | 0 | 0.23/0.40 | 0.87 | 0.54 | 0 | 0.65/0.33 |
| hd | phys-caps-timed-all | 0.59 | 0.66 | 0 | 0.37/0.43 | 0.80 | 0.63 | 0 | 0.63/0.32 |
| hd | phys-spline | 1.05 | 14.17 | 10 | 0.18/0.33 | 0.85 | 0.97 | 0 | 0.20/0.77 |
| hd | phys-caps-sample-weight | 1.21 | 1.75 | 22 | 1.23/1.71 | 5.73 | 1.55 | 18 | 4.05/1.23 |

Where the worst points lie, for the chosen form: hdll rise 200 ps / 1 fF (0.79x), fall
200 ps / 1 fF (0.94x); hd rise 80 ps / 1 fF (0.60x), fall 200 ps / 1 fF (0.87x). For the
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
  second lmfit pass over the capacitances and thresholds (8 parameters), plus slope
  factors and DIBL (12), plus the current scales and saturation voltages (18), against
  the 8 fit points' own measured delays and slews.
- `phys-spline`: `phys`, plus a tensor B-spline correction of the current (the
  `spline` form's knots and penalty) fitted to what `phys` leaves of the load current.
  It fits the 8 points closely and misses between them, worst on hd rise slew (14.2x).
- `phys-caps-sample-weight`: `phys-caps` with each sample weighed by its own load
  current, `1 / |(load + 5 fF) dvout/dt|`, at most 20 times its edge's weight, instead
  of one weight per edge. It is worse than `phys-caps` on every kit and edge.

Stop rule (architecture, section 3.3): the first form at or under 1.0x for `inv_8` in
both kits is taken. `phys-caps-timed` is the first: worst 0.94x (hdll), 0.87x (hd), no
unseen point out. `acxpi run` uses it.

## Edge weight

Each edge's samples weigh `1 / max |(load + C_REF) dvout/dt|`, so that a light load's
edge counts as much as a heavy one's. `C_REF` was swept on `phys-caps` in the same run
(the 5 fF rows are the `phys-caps` rows above):

| kit | C_REF | rise delay | rise slew | rise out | fall delay | fall slew | fall out |
|---|---|---|---|---|---|---|---|
| hdll | 2 fF | 0.60 | 1.34 | 2 | 1.15 | 0.83 | 1 |
| hdll | **5 fF** | 0.69 | 1.23 | 2 | 1.05 | 0.89 | 1 |
| hdll | 10 fF | 0.67 | 1.18 | 2 | 1.25 | 1.02 | 2 |
| hdll | 20 fF | 0.51 | 1.21 | 3 | 1.63 | 1.24 | 3 |
| hd | 2 fF | 0.52 | 1.07 | 2 | 1.56 | 0.74 | 2 |
| hd | **5 fF** | 0.62 | 1.02 | 1 | 1.23 | 0.86 | 1 |
| hd | 10 fF | 0.60 | 1.03 | 1 | 1.00 | 1.00 | 1 |
| hd | 20 fF | 0.49 | 1.05 | 1 | 0.93 | 1.20 | 2 |

5 fF has the lowest worst multiple over both kits and edges (1.23x, against 1.56x at
2 fF, 1.25x at 10 fF and 1.63x at 20 fF), and the timed forms build on it.

## What this study does not show

- The 41 points are not held out from the choices made while building the forms: the
  edge weight was picked by the worst error at these points (section "Edge weight"), and
  the timed forms were added after `phys-caps-timed-vt` missed on hdll. The figures
  above are the best of eight forms on these points, not an independent estimate of the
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
| hdll | 860 / 423 ohm | 13.3 / 8.6 ps | 196 / 607 ohm |
| hd | 918 / 396 ohm | 13.1 / 8.1 ps | 189 / 591 ohm |

Rd is compared with a hand calculation from two sweep points in `tests/test_driver.py`,
both for the committed drivers and for the drivers that a fresh `acxpi run ci` fits; the
holding resistance is compared with a DC sweep of the transistors in
`tests/test_second_sim.py`.
