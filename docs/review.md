# Review table

One line for each finding R1-R14 of the design review ("Design review of the
architecture", 2026-12-19), naming the test or run that now covers it, or the row of
the pending list (`signoff/pending`) under which it is still open. The second review's
cases are in "Second review of the plan: cases that held".

| row | finding | covered by | still open under |
|---|---|---|---|
| R1 | driver form: a ramp behind a resistor cannot serve both nets | the current-source driver (`acxpi/driver/form.py`), fitted on the whole edges of 8 points; the form study `python -m acxpi.driver.study` and its report, "Driver-form study" (`phys-caps-timed` at 0.94x hdll and 0.87x hd, worst unseen); its judge in `tests/test_driver_study.py`; Rd against a hand calculation in `tests/test_driver.py` | `acxpi:driver:thevenin` (effective-capacitance iteration not built); cells other than `inv_8` under their `liberty:...present` rows |
| R2 | ground capacitance of an isolated wire | not built | `acxpi:process-data:rc`, `acxpi:process-data:magic` |
| R3 | worst and best over the aggressor offset; invariants on playback values | not built | `acxpi:table:*`, `acxpi:verify:invariants`, `acxpi:verify:offset-search` |
| R4 | complex, repeated and real pole pairs; `Cc = 0` | not built | `acxpi:coupled:model`, `acxpi:coupled:pi-check` |
| R5 | hdll has no technology LEF | `acxpi/data/catalogue.toml` points both kits at the sky130A technology LEF; `tests/test_study.py` checks an hdll study's layer widths and spacings against it | `acxpi:process-data:rc` (the RC values themselves) |
| R6 | only committed rows leave items out | `acxpi run` never writes `signoff/pending`; no item is left out for a measured miss in this version (signoff's arcs pass for both kits' `inv_8`) | `acxpi:verify:playback` (verify's check of a miss without a row and of a row whose item passes) |
| R7 | planted faults too small to see | not built | `acxpi:fault:alpha-sign`, `acxpi:fault:coupling-lumped`, `acxpi:fault:ramp-not-subtracted` |
| R8 | one failed `.meas` loses a cell | errors name deck, point and arc and are never cached: `tests/test_spice.py`; stop time per point (`acxpi/driver/measure.py`, the window rule) | three-state disable measure under `acxpi:liberty:three-state` |
| R9 | CI outgrows 60 minutes | the CI sample `acxpi/data/studies/ci.toml`; the drive deck's step rule against a 10x finer step in `tests/test_drive_step.py`; window rule in `acxpi/driver/measure.py` | the pair decks' step rule (2 ps local, 20 ps global) under `acxpi:table:*` |
| R10 | einvp_2 three-state arcs; per-cell load axis | not built; the load axis is 0.5 fF-1 pF for `inv_8` until process data sets it | `acxpi:liberty:three-state`, `hdll:liberty:sky130_fd_sc_hdll__einvp_2/...`, `acxpi:process-data:rc` |
| R11 | Yosys mapping needs a buffer and a merged library | the merged library per kit and corner is written (`build/lib/<kit>/<corner>.lib`) | `hdll:liberty:sky130_fd_sc_hdll__buf_2/...`, `hd:liberty:sky130_fd_sc_hd__buf_2/...`, `acxpi:synth:yosys` |
| R12 | CharLib peer too large for CI | not built | `acxpi:report:charlib-peer` |
| R13 | the stored paper has no equations | not built | `acxpi:docs:method`, `acxpi:coupled:pi-check` |
| R14 | work items too large | this version is step 1 of the architecture's order of work; every later step stands in `signoff/pending` | the rows of `signoff/pending` |
