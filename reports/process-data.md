# Process data

Every study net is a pair of parallel lines on one layer. Its resistance per micron is
`RPERSQ / width` from the technology LEF of the RC corner. Its capacitances per micron
come from the kit's OpenRCX rule table of the same corner, the layer's `OVER 0` table
(architecture, section 3.1; design review, rows R2 and R5). The coupling `cc` is the
table's coupling column at the drawn spacing. The ground capacitance `cg` of a line with
one neighbour is the mean of the ground column at the drawn spacing and at the table's
widest spacing, where the coupling is zero. A spacing between two rows is interpolated
linearly.

As a second source we draw the two lines of each net in Magic with the kit's Magic tech
file and extract them in its nominal `ngspice()` style. The extraction gives each line's
capacitance to substrate (`cg`), the coupling between the lines (`cc`) and Magic's lumped
resistance. Magic's style is nominal, so it is compared with the `nom` RC corner only.

A quantity passes when Magic over OpenRCX lies within 1.5 either way (from 0.667 to 1.5).
Only `cc`, `cg` and the total C per line are held to the bound. The absolute values follow
from them, and `r`, `R` and `Cc/Cg` are shown for reading.

## Run

- `python -m acxpi.reports.process_data --root build`, 2026-12-20, Magic 8.3.629,
  on the default study (`default.toml`).
- Files read for `sky130_fd_sc_hdll`, `sky130_fd_sc_hd`:
  `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`,
  `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre` and
  `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`.
- Magic runs in `build/magic/<net>`, which keeps its Tcl script, log and `.ext` file.

## Net `local`

met1, width 0.14 um, spacing 0.14 um, length 50 um, parallel run 50 um.

| quantity | OpenRCX and LEF | Magic | Magic / OpenRCX | within the bound |
|---|---|---|---|---|
| r (ohm/um) | 0.893 | 0.900 | 1.008 | not judged |
| R (ohm) | 44.6 | 45.0 | 1.008 | not judged |
| cc (aF/um) | 105.49 | 112.82 | 1.069 | pass |
| cg (aF/um) | 28.08 | 46.27 | 1.648 | **miss** (pending) |
| total C per line (aF/um) | 133.57 | 159.09 | 1.191 | pass |
| Cc (fF) | 5.27 | 5.64 | 1.069 | as cc |
| Cg (fF) | 1.40 | 2.31 | 1.648 | as cg |
| total C per line (fF) | 6.68 | 7.95 | 1.191 | as total |
| Cc/Cg | 3.76 | 2.44 | 0.649 | not judged |

The OpenRCX ground column reads 9.52 aF/um at the drawn spacing and 46.64 aF/um at the
widest spacing. Magic gives 46.27 aF/um for a line with one neighbour.

## Net `global`

met4, width 0.3 um, spacing 0.3 um, length 2000 um, parallel run 2000 um.

| quantity | OpenRCX and LEF | Magic | Magic / OpenRCX | within the bound |
|---|---|---|---|---|
| r (ohm/um) | 0.157 | 0.157 | 0.999 | not judged |
| R (ohm) | 313.3 | 313.0 | 0.999 | not judged |
| cc (aF/um) | 108.31 | 108.05 | 0.998 | pass |
| cg (aF/um) | 25.83 | 40.40 | 1.564 | **miss** (pending) |
| total C per line (aF/um) | 134.14 | 148.44 | 1.107 | pass |
| Cc (fF) | 216.62 | 216.09 | 0.998 | as cc |
| Cg (fF) | 51.65 | 80.79 | 1.564 | as cg |
| total C per line (fF) | 268.27 | 296.88 | 1.107 | as total |
| Cc/Cg | 4.19 | 2.67 | 0.638 | not judged |

The OpenRCX ground column reads 8.20 aF/um at the drawn spacing and 43.46 aF/um at the
widest spacing. Magic gives 40.40 aF/um for a line with one neighbour.

## Misses

Each miss stands as a row of `signoff/pending` with its measured values. The test of the
second source expects such a quantity to miss and fails once it passes.

- `acxpi:process-data:magic/local/cg`
- `acxpi:process-data:magic/global/cg`

Magic's tech file builds a line's capacitance to substrate from an area term and a
perimeter term on every edge that faces open space. For met1 and met4 its perimeter value
is the technology LEF's `EDGECAPACITANCE` of the layer, to the rounding of the tech file,
which is the isolated-wire value that design review R2 set aside. The outer edge of each
line faces open space, so Magic's `cg` stays near the OpenRCX value of an isolated line,
while the coupling agrees.

## What this does not show

- Magic is run at its nominal style only. The `min` and `max` RC corners are read
  from their own tables but have no second source.
- The OpenRCX tables hold one width per layer, the layer's minimum. A net of
  another width is refused, so no other width is compared.
- Magic's ground value includes the fringe at both ends of each line, which the
  per-micron table values leave out.
- Magic's lumped resistance comes in whole ohms in these runs, so its `r` is rounded.
