// Written by .venv/bin/python -m acxpi.spef --kit sky130_fd_sc_hdll --cell inv_8 --net local --study ci --rc nom --out samples/spef/sky130_fd_sc_hdll/local.spef
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE "not recorded"
*VENDOR "acxpi"
*PROGRAM "acxpi.spef"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// sky130_fd_sc_hdll__inv_8 (sky130_fd_sc_hdll), net local: met1, width 0.14 um, spacing 0.14 um, length 50 um, parallel 50 um, RC nom, 20 pi segments

*D_NET victim_line 6.67856175

*CONN
*I victim_driver:Y O *D sky130_fd_sc_hdll__inv_8
*I victim_receiver:A I *D sky130_fd_sc_hdll__inv_8

*CAP
1 victim_driver:Y 0.03510029375
2 victim_line:1 0.0702005875
3 victim_line:2 0.0702005875
4 victim_line:3 0.0702005875
5 victim_line:4 0.0702005875
6 victim_line:5 0.0702005875
7 victim_line:6 0.0702005875
8 victim_line:7 0.0702005875
9 victim_line:8 0.0702005875
10 victim_line:9 0.0702005875
11 victim_line:10 0.0702005875
12 victim_line:11 0.0702005875
13 victim_line:12 0.0702005875
14 victim_line:13 0.0702005875
15 victim_line:14 0.0702005875
16 victim_line:15 0.0702005875
17 victim_line:16 0.0702005875
18 victim_line:17 0.0702005875
19 victim_line:18 0.0702005875
20 victim_line:19 0.0702005875
21 victim_receiver:A 0.03510029375
22 victim_driver:Y aggressor_driver:Y 0.13186375
23 victim_line:1 aggressor_line:1 0.2637275
24 victim_line:2 aggressor_line:2 0.2637275
25 victim_line:3 aggressor_line:3 0.2637275
26 victim_line:4 aggressor_line:4 0.2637275
27 victim_line:5 aggressor_line:5 0.2637275
28 victim_line:6 aggressor_line:6 0.2637275
29 victim_line:7 aggressor_line:7 0.2637275
30 victim_line:8 aggressor_line:8 0.2637275
31 victim_line:9 aggressor_line:9 0.2637275
32 victim_line:10 aggressor_line:10 0.2637275
33 victim_line:11 aggressor_line:11 0.2637275
34 victim_line:12 aggressor_line:12 0.2637275
35 victim_line:13 aggressor_line:13 0.2637275
36 victim_line:14 aggressor_line:14 0.2637275
37 victim_line:15 aggressor_line:15 0.2637275
38 victim_line:16 aggressor_line:16 0.2637275
39 victim_line:17 aggressor_line:17 0.2637275
40 victim_line:18 aggressor_line:18 0.2637275
41 victim_line:19 aggressor_line:19 0.2637275
42 victim_receiver:A aggressor_receiver:A 0.13186375

*RES
1 victim_driver:Y victim_line:1 2.232142857
2 victim_line:1 victim_line:2 2.232142857
3 victim_line:2 victim_line:3 2.232142857
4 victim_line:3 victim_line:4 2.232142857
5 victim_line:4 victim_line:5 2.232142857
6 victim_line:5 victim_line:6 2.232142857
7 victim_line:6 victim_line:7 2.232142857
8 victim_line:7 victim_line:8 2.232142857
9 victim_line:8 victim_line:9 2.232142857
10 victim_line:9 victim_line:10 2.232142857
11 victim_line:10 victim_line:11 2.232142857
12 victim_line:11 victim_line:12 2.232142857
13 victim_line:12 victim_line:13 2.232142857
14 victim_line:13 victim_line:14 2.232142857
15 victim_line:14 victim_line:15 2.232142857
16 victim_line:15 victim_line:16 2.232142857
17 victim_line:16 victim_line:17 2.232142857
18 victim_line:17 victim_line:18 2.232142857
19 victim_line:18 victim_line:19 2.232142857
20 victim_line:19 victim_receiver:A 2.232142857
*END

*D_NET aggressor_line 6.67856175

*CONN
*I aggressor_driver:Y O *D sky130_fd_sc_hdll__inv_8
*I aggressor_receiver:A I *D sky130_fd_sc_hdll__inv_8

*CAP
1 aggressor_driver:Y 0.03510029375
2 aggressor_line:1 0.0702005875
3 aggressor_line:2 0.0702005875
4 aggressor_line:3 0.0702005875
5 aggressor_line:4 0.0702005875
6 aggressor_line:5 0.0702005875
7 aggressor_line:6 0.0702005875
8 aggressor_line:7 0.0702005875
9 aggressor_line:8 0.0702005875
10 aggressor_line:9 0.0702005875
11 aggressor_line:10 0.0702005875
12 aggressor_line:11 0.0702005875
13 aggressor_line:12 0.0702005875
14 aggressor_line:13 0.0702005875
15 aggressor_line:14 0.0702005875
16 aggressor_line:15 0.0702005875
17 aggressor_line:16 0.0702005875
18 aggressor_line:17 0.0702005875
19 aggressor_line:18 0.0702005875
20 aggressor_line:19 0.0702005875
21 aggressor_receiver:A 0.03510029375
22 aggressor_driver:Y victim_driver:Y 0.13186375
23 aggressor_line:1 victim_line:1 0.2637275
24 aggressor_line:2 victim_line:2 0.2637275
25 aggressor_line:3 victim_line:3 0.2637275
26 aggressor_line:4 victim_line:4 0.2637275
27 aggressor_line:5 victim_line:5 0.2637275
28 aggressor_line:6 victim_line:6 0.2637275
29 aggressor_line:7 victim_line:7 0.2637275
30 aggressor_line:8 victim_line:8 0.2637275
31 aggressor_line:9 victim_line:9 0.2637275
32 aggressor_line:10 victim_line:10 0.2637275
33 aggressor_line:11 victim_line:11 0.2637275
34 aggressor_line:12 victim_line:12 0.2637275
35 aggressor_line:13 victim_line:13 0.2637275
36 aggressor_line:14 victim_line:14 0.2637275
37 aggressor_line:15 victim_line:15 0.2637275
38 aggressor_line:16 victim_line:16 0.2637275
39 aggressor_line:17 victim_line:17 0.2637275
40 aggressor_line:18 victim_line:18 0.2637275
41 aggressor_line:19 victim_line:19 0.2637275
42 aggressor_receiver:A victim_receiver:A 0.13186375

*RES
1 aggressor_driver:Y aggressor_line:1 2.232142857
2 aggressor_line:1 aggressor_line:2 2.232142857
3 aggressor_line:2 aggressor_line:3 2.232142857
4 aggressor_line:3 aggressor_line:4 2.232142857
5 aggressor_line:4 aggressor_line:5 2.232142857
6 aggressor_line:5 aggressor_line:6 2.232142857
7 aggressor_line:6 aggressor_line:7 2.232142857
8 aggressor_line:7 aggressor_line:8 2.232142857
9 aggressor_line:8 aggressor_line:9 2.232142857
10 aggressor_line:9 aggressor_line:10 2.232142857
11 aggressor_line:10 aggressor_line:11 2.232142857
12 aggressor_line:11 aggressor_line:12 2.232142857
13 aggressor_line:12 aggressor_line:13 2.232142857
14 aggressor_line:13 aggressor_line:14 2.232142857
15 aggressor_line:14 aggressor_line:15 2.232142857
16 aggressor_line:15 aggressor_line:16 2.232142857
17 aggressor_line:16 aggressor_line:17 2.232142857
18 aggressor_line:17 aggressor_line:18 2.232142857
19 aggressor_line:18 aggressor_line:19 2.232142857
20 aggressor_line:19 aggressor_receiver:A 2.232142857
*END
