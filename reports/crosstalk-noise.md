# Crosstalk noise tables against playback

Every peak-noise table of `inv_8` at tt_025C_1v80 with the nom RC is judged against ngspice in `pair.sp`
at 6 points on which no table was built: four grid points (two corners, and two
inside points that share an aggressor slew) and two points between grid points, one
of them in the last interval of both axes. The victim is held low under a rising
aggressor or held high under a falling one, and the peak is its far end's largest
excursion off its rest level, as a share of VDD. The judge is |table - ngspice| <=
0.03 VDD, with the table's own bilinear interpolation between grid points.

The noise decks below carry the hashes of the entries in reports/verify-full.json, which `acxpi verify --all` wrote on 2026-12-21 at commit 82b4000 (study default.toml) with ngspice-45 : Circuit level simulation program. This note was made from the results under build/verify by
`python -m acxpi.reports.crosstalk_noise`.

Every setup was played back afresh.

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
| sky130_fd_sc_hd | global | low | +0.0043 | 0.14 | b5_5 | 750 | 5.09678 | 0.1221 | 0.1178 | +0.0065 | +0.0121 | +0.0126 |
| sky130_fd_sc_hd | global | high | +0.0090 | 0.30 | b5_5 | 750 | 5.09678 | 0.3601 | 0.3511 | -0.0556 | -0.0312 | -0.0293 |
| sky130_fd_sc_hd | local | low | -0.0006 | 0.02 | g6_6 | 1000 | 6 | 0.0071 | 0.0076 | -0.0015 | -0.0015 | -0.0015 |
| sky130_fd_sc_hd | local | high | +0.0086 | 0.29 | b5_5 | 750 | 4.87839 | 0.0294 | 0.0208 | +0.0044 | +0.0044 | +0.0044 |
| sky130_fd_sc_hdll | global | low | +0.0036 | 0.12 | b5_5 | 750 | 5.09678 | 0.1317 | 0.1281 | +0.0025 | +0.0089 | +0.0095 |
| sky130_fd_sc_hdll | global | high | +0.0106 | 0.35 | b5_5 | 750 | 5.09678 | 0.3463 | 0.3357 | -0.0403 | -0.0160 | -0.0140 |
| sky130_fd_sc_hdll | local | low | -0.0008 | 0.03 | g6_6 | 1000 | 6 | 0.0074 | 0.0083 | -0.0020 | -0.0020 | -0.0020 |
| sky130_fd_sc_hdll | local | high | +0.0094 | 0.31 | b5_5 | 750 | 4.87839 | 0.0295 | 0.0200 | +0.0056 | +0.0056 | +0.0056 |

## The paper's closed form over the points

Each form's largest |paper - ngspice| over the 6 points, signed, in VDD, with
its point (aggressor slew in ps, Cc/Cg).

| kit | net | victim | truncated | matched | exact |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | global | low | +0.0065 at b5_5 (750, 5.09678) | +0.0121 at b5_5 (750, 5.09678) | +0.0129 at g2_4 (50, 3) |
| sky130_fd_sc_hd | global | high | -0.0977 at g2_4 (50, 3) | -0.0480 at g2_4 (50, 3) | -0.0408 at g2_4 (50, 3) |
| sky130_fd_sc_hd | local | low | -0.0015 at g6_6 (1000, 6) | -0.0015 at g6_6 (1000, 6) | -0.0015 at g6_6 (1000, 6) |
| sky130_fd_sc_hd | local | high | +0.0104 at g2_4 (50, 3) | +0.0110 at g2_4 (50, 3) | +0.0107 at g2_4 (50, 3) |
| sky130_fd_sc_hdll | global | low | -0.0031 at b1_1 (35, 0.65) | +0.0097 at g2_4 (50, 3) | +0.0117 at g2_4 (50, 3) |
| sky130_fd_sc_hdll | global | high | -0.0793 at g2_4 (50, 3) | -0.0314 at g2_4 (50, 3) | -0.0246 at g2_4 (50, 3) |
| sky130_fd_sc_hdll | local | low | -0.0020 at g6_6 (1000, 6) | -0.0020 at g6_6 (1000, 6) | -0.0020 at g6_6 (1000, 6) |
| sky130_fd_sc_hdll | local | high | +0.0111 at g2_4 (50, 3) | +0.0118 at g2_4 (50, 3) | +0.0115 at g2_4 (50, 3) |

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
| sky130_fd_sc_hd | local | hd-inv_8-tt_025C_1v80-nom-local-pair-noise | `27b4d6d794f1bbe71ebdb6fb246b57b62a8b9ddc5a63f8037a31fedb7859cbc5` | played back |
| sky130_fd_sc_hdll | global | hdll-inv_8-tt_025C_1v80-nom-global-pair-noise | `a1e829a7b918bcd24feae8a009ca844f7ea889988285a2a14f54b80c14c6021d` | played back |
| sky130_fd_sc_hdll | local | hdll-inv_8-tt_025C_1v80-nom-local-pair-noise | `3bbb250aea9f251141723224ef5f5169ad92795eed4e2952615916fc5e4a7cef` | played back |
