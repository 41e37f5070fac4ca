// Written by .venv/bin/python -m acxpi.spef --kit sky130_fd_sc_hdll --cell inv_8 --net global --study ci --rc nom --out samples/spef/sky130_fd_sc_hdll/global.spef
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

// sky130_fd_sc_hdll__inv_8 (sky130_fd_sc_hdll), net global: met4, width 0.3 um, spacing 0.3 um, length 2000 um, parallel 2000 um, RC nom, 50 pi segments

*D_NET victim_line 268.27055

*CONN
*I victim_driver:Y O *D sky130_fd_sc_hdll__inv_8
*I victim_receiver:A I *D sky130_fd_sc_hdll__inv_8

*CAP
1 victim_driver:Y 0.5165455
2 victim_line:1 1.033091
3 victim_line:2 1.033091
4 victim_line:3 1.033091
5 victim_line:4 1.033091
6 victim_line:5 1.033091
7 victim_line:6 1.033091
8 victim_line:7 1.033091
9 victim_line:8 1.033091
10 victim_line:9 1.033091
11 victim_line:10 1.033091
12 victim_line:11 1.033091
13 victim_line:12 1.033091
14 victim_line:13 1.033091
15 victim_line:14 1.033091
16 victim_line:15 1.033091
17 victim_line:16 1.033091
18 victim_line:17 1.033091
19 victim_line:18 1.033091
20 victim_line:19 1.033091
21 victim_line:20 1.033091
22 victim_line:21 1.033091
23 victim_line:22 1.033091
24 victim_line:23 1.033091
25 victim_line:24 1.033091
26 victim_line:25 1.033091
27 victim_line:26 1.033091
28 victim_line:27 1.033091
29 victim_line:28 1.033091
30 victim_line:29 1.033091
31 victim_line:30 1.033091
32 victim_line:31 1.033091
33 victim_line:32 1.033091
34 victim_line:33 1.033091
35 victim_line:34 1.033091
36 victim_line:35 1.033091
37 victim_line:36 1.033091
38 victim_line:37 1.033091
39 victim_line:38 1.033091
40 victim_line:39 1.033091
41 victim_line:40 1.033091
42 victim_line:41 1.033091
43 victim_line:42 1.033091
44 victim_line:43 1.033091
45 victim_line:44 1.033091
46 victim_line:45 1.033091
47 victim_line:46 1.033091
48 victim_line:47 1.033091
49 victim_line:48 1.033091
50 victim_line:49 1.033091
51 victim_receiver:A 0.5165455
52 victim_driver:Y aggressor_driver:Y 2.16616
53 victim_line:1 aggressor_line:1 4.33232
54 victim_line:2 aggressor_line:2 4.33232
55 victim_line:3 aggressor_line:3 4.33232
56 victim_line:4 aggressor_line:4 4.33232
57 victim_line:5 aggressor_line:5 4.33232
58 victim_line:6 aggressor_line:6 4.33232
59 victim_line:7 aggressor_line:7 4.33232
60 victim_line:8 aggressor_line:8 4.33232
61 victim_line:9 aggressor_line:9 4.33232
62 victim_line:10 aggressor_line:10 4.33232
63 victim_line:11 aggressor_line:11 4.33232
64 victim_line:12 aggressor_line:12 4.33232
65 victim_line:13 aggressor_line:13 4.33232
66 victim_line:14 aggressor_line:14 4.33232
67 victim_line:15 aggressor_line:15 4.33232
68 victim_line:16 aggressor_line:16 4.33232
69 victim_line:17 aggressor_line:17 4.33232
70 victim_line:18 aggressor_line:18 4.33232
71 victim_line:19 aggressor_line:19 4.33232
72 victim_line:20 aggressor_line:20 4.33232
73 victim_line:21 aggressor_line:21 4.33232
74 victim_line:22 aggressor_line:22 4.33232
75 victim_line:23 aggressor_line:23 4.33232
76 victim_line:24 aggressor_line:24 4.33232
77 victim_line:25 aggressor_line:25 4.33232
78 victim_line:26 aggressor_line:26 4.33232
79 victim_line:27 aggressor_line:27 4.33232
80 victim_line:28 aggressor_line:28 4.33232
81 victim_line:29 aggressor_line:29 4.33232
82 victim_line:30 aggressor_line:30 4.33232
83 victim_line:31 aggressor_line:31 4.33232
84 victim_line:32 aggressor_line:32 4.33232
85 victim_line:33 aggressor_line:33 4.33232
86 victim_line:34 aggressor_line:34 4.33232
87 victim_line:35 aggressor_line:35 4.33232
88 victim_line:36 aggressor_line:36 4.33232
89 victim_line:37 aggressor_line:37 4.33232
90 victim_line:38 aggressor_line:38 4.33232
91 victim_line:39 aggressor_line:39 4.33232
92 victim_line:40 aggressor_line:40 4.33232
93 victim_line:41 aggressor_line:41 4.33232
94 victim_line:42 aggressor_line:42 4.33232
95 victim_line:43 aggressor_line:43 4.33232
96 victim_line:44 aggressor_line:44 4.33232
97 victim_line:45 aggressor_line:45 4.33232
98 victim_line:46 aggressor_line:46 4.33232
99 victim_line:47 aggressor_line:47 4.33232
100 victim_line:48 aggressor_line:48 4.33232
101 victim_line:49 aggressor_line:49 4.33232
102 victim_receiver:A aggressor_receiver:A 2.16616

*RES
1 victim_driver:Y victim_line:1 6.266666667
2 victim_line:1 victim_line:2 6.266666667
3 victim_line:2 victim_line:3 6.266666667
4 victim_line:3 victim_line:4 6.266666667
5 victim_line:4 victim_line:5 6.266666667
6 victim_line:5 victim_line:6 6.266666667
7 victim_line:6 victim_line:7 6.266666667
8 victim_line:7 victim_line:8 6.266666667
9 victim_line:8 victim_line:9 6.266666667
10 victim_line:9 victim_line:10 6.266666667
11 victim_line:10 victim_line:11 6.266666667
12 victim_line:11 victim_line:12 6.266666667
13 victim_line:12 victim_line:13 6.266666667
14 victim_line:13 victim_line:14 6.266666667
15 victim_line:14 victim_line:15 6.266666667
16 victim_line:15 victim_line:16 6.266666667
17 victim_line:16 victim_line:17 6.266666667
18 victim_line:17 victim_line:18 6.266666667
19 victim_line:18 victim_line:19 6.266666667
20 victim_line:19 victim_line:20 6.266666667
21 victim_line:20 victim_line:21 6.266666667
22 victim_line:21 victim_line:22 6.266666667
23 victim_line:22 victim_line:23 6.266666667
24 victim_line:23 victim_line:24 6.266666667
25 victim_line:24 victim_line:25 6.266666667
26 victim_line:25 victim_line:26 6.266666667
27 victim_line:26 victim_line:27 6.266666667
28 victim_line:27 victim_line:28 6.266666667
29 victim_line:28 victim_line:29 6.266666667
30 victim_line:29 victim_line:30 6.266666667
31 victim_line:30 victim_line:31 6.266666667
32 victim_line:31 victim_line:32 6.266666667
33 victim_line:32 victim_line:33 6.266666667
34 victim_line:33 victim_line:34 6.266666667
35 victim_line:34 victim_line:35 6.266666667
36 victim_line:35 victim_line:36 6.266666667
37 victim_line:36 victim_line:37 6.266666667
38 victim_line:37 victim_line:38 6.266666667
39 victim_line:38 victim_line:39 6.266666667
40 victim_line:39 victim_line:40 6.266666667
41 victim_line:40 victim_line:41 6.266666667
42 victim_line:41 victim_line:42 6.266666667
43 victim_line:42 victim_line:43 6.266666667
44 victim_line:43 victim_line:44 6.266666667
45 victim_line:44 victim_line:45 6.266666667
46 victim_line:45 victim_line:46 6.266666667
47 victim_line:46 victim_line:47 6.266666667
48 victim_line:47 victim_line:48 6.266666667
49 victim_line:48 victim_line:49 6.266666667
50 victim_line:49 victim_receiver:A 6.266666667
*END

*D_NET aggressor_line 268.27055

*CONN
*I aggressor_driver:Y O *D sky130_fd_sc_hdll__inv_8
*I aggressor_receiver:A I *D sky130_fd_sc_hdll__inv_8

*CAP
1 aggressor_driver:Y 0.5165455
2 aggressor_line:1 1.033091
3 aggressor_line:2 1.033091
4 aggressor_line:3 1.033091
5 aggressor_line:4 1.033091
6 aggressor_line:5 1.033091
7 aggressor_line:6 1.033091
8 aggressor_line:7 1.033091
9 aggressor_line:8 1.033091
10 aggressor_line:9 1.033091
11 aggressor_line:10 1.033091
12 aggressor_line:11 1.033091
13 aggressor_line:12 1.033091
14 aggressor_line:13 1.033091
15 aggressor_line:14 1.033091
16 aggressor_line:15 1.033091
17 aggressor_line:16 1.033091
18 aggressor_line:17 1.033091
19 aggressor_line:18 1.033091
20 aggressor_line:19 1.033091
21 aggressor_line:20 1.033091
22 aggressor_line:21 1.033091
23 aggressor_line:22 1.033091
24 aggressor_line:23 1.033091
25 aggressor_line:24 1.033091
26 aggressor_line:25 1.033091
27 aggressor_line:26 1.033091
28 aggressor_line:27 1.033091
29 aggressor_line:28 1.033091
30 aggressor_line:29 1.033091
31 aggressor_line:30 1.033091
32 aggressor_line:31 1.033091
33 aggressor_line:32 1.033091
34 aggressor_line:33 1.033091
35 aggressor_line:34 1.033091
36 aggressor_line:35 1.033091
37 aggressor_line:36 1.033091
38 aggressor_line:37 1.033091
39 aggressor_line:38 1.033091
40 aggressor_line:39 1.033091
41 aggressor_line:40 1.033091
42 aggressor_line:41 1.033091
43 aggressor_line:42 1.033091
44 aggressor_line:43 1.033091
45 aggressor_line:44 1.033091
46 aggressor_line:45 1.033091
47 aggressor_line:46 1.033091
48 aggressor_line:47 1.033091
49 aggressor_line:48 1.033091
50 aggressor_line:49 1.033091
51 aggressor_receiver:A 0.5165455
52 aggressor_driver:Y victim_driver:Y 2.16616
53 aggressor_line:1 victim_line:1 4.33232
54 aggressor_line:2 victim_line:2 4.33232
55 aggressor_line:3 victim_line:3 4.33232
56 aggressor_line:4 victim_line:4 4.33232
57 aggressor_line:5 victim_line:5 4.33232
58 aggressor_line:6 victim_line:6 4.33232
59 aggressor_line:7 victim_line:7 4.33232
60 aggressor_line:8 victim_line:8 4.33232
61 aggressor_line:9 victim_line:9 4.33232
62 aggressor_line:10 victim_line:10 4.33232
63 aggressor_line:11 victim_line:11 4.33232
64 aggressor_line:12 victim_line:12 4.33232
65 aggressor_line:13 victim_line:13 4.33232
66 aggressor_line:14 victim_line:14 4.33232
67 aggressor_line:15 victim_line:15 4.33232
68 aggressor_line:16 victim_line:16 4.33232
69 aggressor_line:17 victim_line:17 4.33232
70 aggressor_line:18 victim_line:18 4.33232
71 aggressor_line:19 victim_line:19 4.33232
72 aggressor_line:20 victim_line:20 4.33232
73 aggressor_line:21 victim_line:21 4.33232
74 aggressor_line:22 victim_line:22 4.33232
75 aggressor_line:23 victim_line:23 4.33232
76 aggressor_line:24 victim_line:24 4.33232
77 aggressor_line:25 victim_line:25 4.33232
78 aggressor_line:26 victim_line:26 4.33232
79 aggressor_line:27 victim_line:27 4.33232
80 aggressor_line:28 victim_line:28 4.33232
81 aggressor_line:29 victim_line:29 4.33232
82 aggressor_line:30 victim_line:30 4.33232
83 aggressor_line:31 victim_line:31 4.33232
84 aggressor_line:32 victim_line:32 4.33232
85 aggressor_line:33 victim_line:33 4.33232
86 aggressor_line:34 victim_line:34 4.33232
87 aggressor_line:35 victim_line:35 4.33232
88 aggressor_line:36 victim_line:36 4.33232
89 aggressor_line:37 victim_line:37 4.33232
90 aggressor_line:38 victim_line:38 4.33232
91 aggressor_line:39 victim_line:39 4.33232
92 aggressor_line:40 victim_line:40 4.33232
93 aggressor_line:41 victim_line:41 4.33232
94 aggressor_line:42 victim_line:42 4.33232
95 aggressor_line:43 victim_line:43 4.33232
96 aggressor_line:44 victim_line:44 4.33232
97 aggressor_line:45 victim_line:45 4.33232
98 aggressor_line:46 victim_line:46 4.33232
99 aggressor_line:47 victim_line:47 4.33232
100 aggressor_line:48 victim_line:48 4.33232
101 aggressor_line:49 victim_line:49 4.33232
102 aggressor_receiver:A victim_receiver:A 2.16616

*RES
1 aggressor_driver:Y aggressor_line:1 6.266666667
2 aggressor_line:1 aggressor_line:2 6.266666667
3 aggressor_line:2 aggressor_line:3 6.266666667
4 aggressor_line:3 aggressor_line:4 6.266666667
5 aggressor_line:4 aggressor_line:5 6.266666667
6 aggressor_line:5 aggressor_line:6 6.266666667
7 aggressor_line:6 aggressor_line:7 6.266666667
8 aggressor_line:7 aggressor_line:8 6.266666667
9 aggressor_line:8 aggressor_line:9 6.266666667
10 aggressor_line:9 aggressor_line:10 6.266666667
11 aggressor_line:10 aggressor_line:11 6.266666667
12 aggressor_line:11 aggressor_line:12 6.266666667
13 aggressor_line:12 aggressor_line:13 6.266666667
14 aggressor_line:13 aggressor_line:14 6.266666667
15 aggressor_line:14 aggressor_line:15 6.266666667
16 aggressor_line:15 aggressor_line:16 6.266666667
17 aggressor_line:16 aggressor_line:17 6.266666667
18 aggressor_line:17 aggressor_line:18 6.266666667
19 aggressor_line:18 aggressor_line:19 6.266666667
20 aggressor_line:19 aggressor_line:20 6.266666667
21 aggressor_line:20 aggressor_line:21 6.266666667
22 aggressor_line:21 aggressor_line:22 6.266666667
23 aggressor_line:22 aggressor_line:23 6.266666667
24 aggressor_line:23 aggressor_line:24 6.266666667
25 aggressor_line:24 aggressor_line:25 6.266666667
26 aggressor_line:25 aggressor_line:26 6.266666667
27 aggressor_line:26 aggressor_line:27 6.266666667
28 aggressor_line:27 aggressor_line:28 6.266666667
29 aggressor_line:28 aggressor_line:29 6.266666667
30 aggressor_line:29 aggressor_line:30 6.266666667
31 aggressor_line:30 aggressor_line:31 6.266666667
32 aggressor_line:31 aggressor_line:32 6.266666667
33 aggressor_line:32 aggressor_line:33 6.266666667
34 aggressor_line:33 aggressor_line:34 6.266666667
35 aggressor_line:34 aggressor_line:35 6.266666667
36 aggressor_line:35 aggressor_line:36 6.266666667
37 aggressor_line:36 aggressor_line:37 6.266666667
38 aggressor_line:37 aggressor_line:38 6.266666667
39 aggressor_line:38 aggressor_line:39 6.266666667
40 aggressor_line:39 aggressor_line:40 6.266666667
41 aggressor_line:40 aggressor_line:41 6.266666667
42 aggressor_line:41 aggressor_line:42 6.266666667
43 aggressor_line:42 aggressor_line:43 6.266666667
44 aggressor_line:43 aggressor_line:44 6.266666667
45 aggressor_line:44 aggressor_line:45 6.266666667
46 aggressor_line:45 aggressor_line:46 6.266666667
47 aggressor_line:46 aggressor_line:47 6.266666667
48 aggressor_line:47 aggressor_line:48 6.266666667
49 aggressor_line:48 aggressor_line:49 6.266666667
50 aggressor_line:49 aggressor_receiver:A 6.266666667
*END
