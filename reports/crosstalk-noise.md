# Crosstalk noise tables against playback

Every peak-noise table of `inv_8` at tt_025C_1v80 with the nom RC is judged against ngspice in `pair.sp`
at 6 points on which no table was built: four grid points (two corners, and two
inside points that share an aggressor slew) and two points between grid points, one
of them in the last interval of both axes. The victim is held low under a rising
aggressor or held high under a falling one, and the peak is its far end's largest
excursion off its rest level, as a share of VDD. The judge is |table - ngspice| <=
0.03 VDD, with the table's own bilinear interpolation between grid points.

The noise decks below carry the hashes of the entries in reports/verify-full.json, which `acxpi verify --all` wrote on 2026-12-26 at commit d7aafb0 (study default.toml) with ngspice-45 : Circuit level simulation program. This note was made from the results under build/verify by
`python -m acxpi.reports.crosstalk_noise`.

Played back afresh: sky130_fd_sc_hd global, sky130_fd_sc_hdll global, sky130_fd_sc_hdll local. Judged against the ngspice values of
the committed full-study report: sky130_fd_sc_hd local.

## Worst error per table

The error is table - ngspice, in VDD, at the point where its magnitude is largest,
and the multiple is that magnitude over 0.03 VDD. A listed table is left out of
what is written and stands on `signoff/pending`. The last three columns give the
paper's closed form's error (paper - ngspice) at the same point: with its truncation
at the second moment as written, with the matched two-pole form and with the pi's
exact poles. The paper's columns are there for comparison and never pass or fail a
table.

| kit | net | victim | worst error (VDD) | x bound | at | aggressor (ps) | Cc/Cg | table (VDD) | ngspice (VDD) | truncated (VDD) | matched (VDD) | exact (VDD) |
|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd | global | low | +0.0037 | 0.12 | b5_5 | 750 | 5.09678 | 0.1215 | 0.1178 | +0.0062 | +0.0119 | +0.0123 |
| sky130_fd_sc_hd | global | high | +0.0050 | 0.17 | b5_5 | 750 | 5.09678 | 0.3561 | 0.3511 | -0.0496 | -0.0245 | -0.0225 |
| sky130_fd_sc_hd | local | low | +0.0007 | 0.02 | b5_5 | 750 | 4.87839 | 0.0082 | 0.0075 | -0.0012 | -0.0012 | -0.0012 |
| sky130_fd_sc_hd | local | high | +0.0067 | 0.22 | b5_5 | 750 | 4.87839 | 0.0275 | 0.0208 | +0.0055 | +0.0055 | +0.0055 |
| sky130_fd_sc_hdll | global | low | +0.0023 | 0.08 | b5_5 | 750 | 5.09678 | 0.1304 | 0.1281 | +0.0019 | +0.0083 | +0.0088 |
| sky130_fd_sc_hdll | global | high | +0.0069 | 0.23 | b5_5 | 750 | 5.09678 | 0.3426 | 0.3357 | -0.0350 | -0.0100 | -0.0080 |
| sky130_fd_sc_hdll | local | low | +0.0005 | 0.02 | b5_5 | 750 | 4.87839 | 0.0085 | 0.0081 | -0.0016 | -0.0016 | -0.0016 |
| sky130_fd_sc_hdll | local | high | +0.0065 | 0.22 | b5_5 | 750 | 4.87839 | 0.0265 | 0.0200 | +0.0066 | +0.0066 | +0.0066 |

## The paper's closed form over the points

Each form's largest |paper - ngspice| over the 6 points, signed, in VDD, with
its point (aggressor slew in ps, Cc/Cg).

| kit | net | victim | truncated | matched | exact |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | low | +0.0062 at b5_5 (750, 5.09678) | +0.0119 at b5_5 (750, 5.09678) | +0.0129 at g2_4 (50, 3) |
| sky130_fd_sc_hd | global | high | -0.0927 at g2_4 (50, 3) | -0.0426 at g2_4 (50, 3) | -0.0355 at g2_4 (50, 3) |
| sky130_fd_sc_hd | local | low | -0.0016 at g6_6 (1000, 6) | -0.0016 at g6_6 (1000, 6) | -0.0016 at g6_6 (1000, 6) |
| sky130_fd_sc_hd | local | high | +0.0120 at g2_4 (50, 3) | +0.0127 at g2_4 (50, 3) | +0.0124 at g2_4 (50, 3) |
| sky130_fd_sc_hdll | global | low | -0.0032 at b1_1 (35, 0.65) | +0.0092 at g2_4 (50, 3) | +0.0113 at g2_4 (50, 3) |
| sky130_fd_sc_hdll | global | high | -0.0750 at g2_4 (50, 3) | -0.0267 at g2_4 (50, 3) | -0.0199 at g2_4 (50, 3) |
| sky130_fd_sc_hdll | local | low | -0.0021 at g6_6 (1000, 6) | -0.0021 at g6_6 (1000, 6) | -0.0021 at g6_6 (1000, 6) |
| sky130_fd_sc_hdll | local | high | +0.0125 at g2_4 (50, 3) | +0.0132 at g2_4 (50, 3) | +0.0129 at g2_4 (50, 3) |

## Invariant

Peak noise must not fall by more than 0.03 VDD from one Cc/Cg to the next, on
the written table at every aggressor slew and on the played-back grid points that
share an aggressor slew.

| kit | net | victim | table breaks | playback breaks |
|---|---|---|---|---|
| sky130_fd_sc_hd | global | low | none | none |
| sky130_fd_sc_hd | global | high | none | none |
| sky130_fd_sc_hd | local | low | none | none |
| sky130_fd_sc_hd | local | high | none | none |
| sky130_fd_sc_hdll | global | low | none | none |
| sky130_fd_sc_hdll | global | high | none | none |
| sky130_fd_sc_hdll | local | low | none | none |
| sky130_fd_sc_hdll | local | high | none | none |

## Decks

| kit | net | deck | hash | ngspice values |
|---|---|---|---|---|
| sky130_fd_sc_hd | global | hd-inv_8-tt_025C_1v80-nom-global-pair-noise | `b8ac8e90f0803f3f68d2706d92902bbfe63caa1846af370690f71bcfd191b2dd` | played back |
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-noise | `27b4d6d794f1bbe71ebdb6fb246b57b62a8b9ddc5a63f8037a31fedb7859cbc5` | committed report |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-noise | `a1e829a7b918bcd24feae8a009ca844f7ea889988285a2a14f54b80c14c6021d` | played back |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-noise | `3bbb250aea9f251141723224ef5f5169ad92795eed4e2952615916fc5e4a7cef` | played back |
