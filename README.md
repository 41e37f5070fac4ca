# acxpi

acxpi predicts crosstalk on a pair of coupled RC wires driven by kit cells, starting from
the closed-form model of "Noise and Delay Uncertainty Studies for Coupled RC
Interconnects" (Kahng, Muddu, Vidhani). Its first product is Liberty of
`sky130_fd_sc_hdll` drivers beside their `sky130_fd_sc_hd` twins: from a handful of
ngspice runs per cell (one deck: the fit points, a pin-capacitance run and pin-charge
runs at five input slews) it fits a
current-source driver and writes the cell's delay and slew tables from it. Nothing is
copied from the kits' Liberty. Each cell's load axis, and its fit loads, run from 0.5 fF
to its own `max_capacitance`: 1.5x the heaviest load of the study's nets, or less where
the drive deck's stage rule puts the output transition past the 1.5 ns slew axis end,
which every output's `max_transition` holds. The wire resistance and capacitances are read from the
kit's technology LEF and OpenRCX rule tables, with a Magic extraction as a second source,
and the paper's coupled-pi closed form is coded and checked against the same pi in
ngspice. acxpi writes victim delay tables of `inv_8` pairs on the study's nets: quiet,
best and worst over the aggressor offset, and at zero offset. These tables integrate the
fitted driver surfaces on the coupled network, each line as N pi sections solved through
its exact modes, instead of the paper's ramp behind a resistance, with the receiver cell's
own surface at each far end fitted to the input's measured charge, and the paper's closed
form stands beside every value in the table record (both derived in `doc/method.md`).
`acxpi verify` plays the tables back in ngspice with the kit's transistors and RC
ladders, with ngspice searching its own worst offset by the same rule as the tables; a
table that misses is left out and stands on `signoff/pending` with its error. A table's
grid gains rows and columns wherever the model at an interval's middle strays from the
bilinear value by more than 0.2 of the bound, and a table whose grid spends its count
first is left out like a miss. Parallel devices of a cell netlist are merged into one with `m` for every
deck. Two noise tables per net hold the quiet victim's peak, held low under a rising
aggressor and held high under a falling one, against aggressor slew and `Cc/Cg` (the
drawn ratio among the columns), from the same surfaces on the same network, and are
played back in the same pair deck with its coupling scaled to each ratio.

The tables leave the paper's driver, a ramp behind a resistance, because a linear source
cannot hold a switching victim: with it the written tables met playback on 10 of 40
`inv_8` tables (`acxpi verify ci` in the clean-clone CI run of 4da4be0), and with the
fitted surfaces on the coupled network they meet 31 of 40 (`acxpi verify --all` on
2026-12-26 with the receiver's two-level ground part, report "The full study's playback",
at the unseen points of the refined grids and the tables' named points). The report "The
form of the crosstalk delay tables" compares every form at points of its own. All eight
noise tables of `inv_8` come within 0.23 of their 0.03 VDD bound at the unseen points
(the same run, report "Crosstalk noise tables against playback"), where the paper's
truncated form misses by up to 0.093 VDD.

## Commands

    make run     # .venv with acxpi, then `acxpi run`: Liberty of the default study
    make test    # .venv with acxpi, then pytest

The tests include a fresh build of the CI sample into `build/` (through the cache), so
that a change of the driver fit shows as a failed test. Its tables and Liberty must agree
with the committed samples under `samples/` within 1e-4 of each value or a floor of its
unit (0.01 ps, 1e-4 VDD), not to the byte, because floating-point results differ between
processors. The driver fit runs one BLAS thread and stops on its own tolerance, so that
the same measurements give the same driver on any core count. While the tables build,
`acxpi run` prints a line per stage of each setup, with its points and the time so far.

Eight reports are made by their own commands, outside CI:

    .venv/bin/python -m acxpi.driver.study             # the tables of reports/driver-fit.md, printed
    .venv/bin/python -m acxpi.reports.process_data     # reports/process-data.md
    .venv/bin/python -m acxpi.reports.coupled_model    # reports/coupled-model.md
    .venv/bin/python -m acxpi.reports.coupled_form     # reports/coupled-form.md, after acxpi run ci
    .venv/bin/python -m acxpi.reports.crosstalk_delay  # reports/crosstalk-delay.md, after acxpi verify ci
    .venv/bin/python -m acxpi.reports.crosstalk_noise  # reports/crosstalk-noise.md, after acxpi verify --all
    .venv/bin/python -m acxpi.reports.sta              # reports/sta.md, after acxpi run ci
    .venv/bin/python -m acxpi.reports.table_build --before COMMIT  # reports/table-build.md

`acxpi run ci` builds the CI sample (every cell of the default study that is built in
this version, today `inv_8`, in both kits at `tt_025C_1v80`);
`acxpi run STUDY.toml` any study file. `acxpi verify ci` judges every table that
`acxpi run ci` wrote at its fixed unseen points and at the table's named points of
`acxpi/data/points.toml`, points between grid lines where a written table has missed
before, and plays the file's named Liberty points in the drive deck against the written
Liberty, each judged at max(5 %, 2 ps). It plays back afresh the setups that the study's `[verify]` section names
(`inv_8` on both nets in hdll and on the global net in hd) and judges the others against the ngspice values of the committed full-study report
`reports/verify-full.json`. Each entry of that report carries the hash of the pair deck
that made it, and an entry whose hash is not the rebuilt deck's is stale and fails. It
also fails on a miss that no `signoff/pending` row names, or on a row whose item passes.
`acxpi verify --all` plays back every table of the default study and writes
`reports/verify-full.md` and `.json`; it must be run again and committed whenever a pair
deck changes. `acxpi verify --dense` adds, in the full study only, a check of the offset
search against a 121-offset sweep at one point per searched table. `acxpi verify --draw
SEED [--count K]` plays back K seeded random off-grid points per victim edge and noise
state of every written table and prints a score, which gates nothing. `--workers N` sets
how many ngspice decks run at once, `--root DIR` where outputs go. A cell of the study
that is not built in this version is printed as such and skipped; `signoff/pending`
lists it.

`.venv/bin/python -m acxpi.spef --kit KIT --net NET --out FILE` writes the pair as SPEF,
with the same segments and values as the playback ladder, beside a Verilog wrapper and an
SDC; the tests read them in OpenSTA with the kit's merged Liberty, write SDF and read it
back in a fresh session, and fail on any `Warning` or `Error` line.
`.venv/bin/python -m acxpi.sta --root DIR` writes the crosstalk SDF of the pair and
times the victim path in OpenSTA from it and from the SPEF. Its min and typ are the
written best and quiet delay tables at the path's input slew. Its max is the model's
greatest delay to the receiver's output over the aggressor offset, with the aggressor
switching against the victim as in the worst table, because a far-end dip late in the
edge can set the table's worst where the receiver does not follow it. Each arrival is
judged against ngspice of the same path within 10 %: typ against the aggressor held
quiet, min against the aggressor at the table's best offset, max against ngspice's own
greatest receiver-output delay over the tables' offset range, searched as playback
searches a table's worst, and the SPEF against every coupling capacitor grounded, which
is what OpenSTA times without crosstalk analysis. `--sdf DIR` keeps each SDF as
`KIT/NET.sdf`. The tests run the same gate and fail on a check that misses. A check
whose table stands on `signoff/pending` has no triple and stands there too. Its place
in the SDF is left empty, and OpenSTA fills an empty place with its own delay with the
coupling grounded, so such a path is timed without crosstalk and may be optimistic. The
method note "Coupled-RC closed form", section "The crosstalk SDF", gives the split of
each delay.

The three planted faults of the specification (the alpha sign inverted, the coupling
lumped into ground, the ramp's delay not subtracted) are patches under `tests/faults/`,
each in the one function of `acxpi/coupled/circuit.py` that both forms share. `signoff
run` plants each in a copy and runs its build, `acxpi run ci --items ...`, which computes
only the table points the fault names, and its command, `acxpi verify ci --items ...`,
which judges them against `reports/verify-full.json`. Nothing in the product switches a
fault on.

## What the machine needs

- Python 3.11 or later, with `venv`
- ngspice (`ngspice`), OpenSTA (`sta`), Yosys (`yosys`), Magic (`magic`). acxpi runs
  ngspice with no init file (`ngspice -n`), so in ngspice's own mode, not in the HSPICE
  compatibility mode (`ngbehavior=hsa`) that the kit's init file
  `libs.tech/combined/spinit` selects; the documented figures hold in ngspice's own mode
- the sky130 kits under `$PDK_ROOT`: `sky130A` (device models, `sky130_fd_sc_hd`, the
  OpenRCX rule tables and Magic tech file under `libs.tech`) and `sky130_fd_sc_hdll`
- `signoff`, the project's sign-off tool:

      signoff run signoff/hdll.toml
      signoff run signoff/hd.toml

  Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that
  failed stands on `signoff/pending`.

CI runs `.ci/run`: the tests, `acxpi run ci`, `acxpi verify ci` (playback of its sample
and the committed report for the other tables), both signoff runs, then prints
`signoff/pending`.

## Outputs

| path | what |
|---|---|
| `build/lib/<kit>/<corner>/<cell>.lib` | one cell, a whole library |
| `build/lib/<kit>/<corner>.lib` | all built cells of that kit and corner, merged |
| `build/drivers/<kit>/<corner>/<cell>.json` | the fitted driver, how each of its lmfit passes stopped, and its report: Rd, intrinsic delay, holding resistance, pin capacitance, the input's charge to its 50 % point at five slews, simulator |
| `build/tables/<kit>/<corner>/<rc>/<cell>/<net>.json` | victim delay tables per victim edge (ps), each with its axes, offsets, the grid refinement of each edge and group of tables, the network and its number of sections, and the paper's closed-form values with the pi, Thevenin sources and zero-length ramps they used; the noise tables per victim state (share of VDD over aggressor slew and `Cc/Cg`) with the paper's truncated, matched and exact-pole values; plots beside it (`<net>.png`, `<net>.noise.png`) |
| `build/verify/<kit>/<corner>/<rc>/<cell>/<net>.json` | playback: table and ngspice values at the unseen points, offsets, invariants, ladder check, deck hashes and wall times, and whether the values were played back or taken from the committed report |
| `build/verify-draw/<seed>.json` | the drawn points of `acxpi verify --draw` with their table and ngspice values |
| `reports/verify-full.json` | committed: per table of the full study, its unseen points, the ngspice values there and the pair deck's hash |
| `build/cache/` | ngspice measurements, keyed by deck, included files and ngspice's version |
| `build/signoff/<kit>/` | signoff's report.json and tool logs |
