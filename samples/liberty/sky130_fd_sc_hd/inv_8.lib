/*
 * Written by `acxpi run` (module acxpi.liberty.build).
 * Tables: predicted by the fitted driver (form phys-caps-timed) on the grid below, not simulated
 * point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.
 * Nothing is read from the kit's Liberty.
 * max_transition: the slew axis end. max_capacitance: the load axis end, a rule and not
 * a measurement: the smaller of 1.5x the study's heaviest net with a predicted
 * receiver and the load at which the drive deck's stage rule puts the output transition
 * at the slew axis end.
 * Fit points of inv_8 (input slew, load): f0 (10 ps, 0.5 fF), f1 (10 ps, 433 fF), f2 (1500 ps, 0.5 fF), f3 (1500 ps, 433 fF), f4 (80 ps, 5.23462 fF), f5 (500 ps, 191.588 fF), f6 (1000 ps, 16.2498 fF), f7 (150 ps, 0.92651 fF).
 * Simulator: ngspice-45 : Circuit level simulation program.
 * Drive decks: hd-inv_8-tt_025C_1v80.
 */
library ("sky130_fd_sc_hd__tt_025C_1v80__inv_8") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_template_26x29_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.7223449, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
    index_2 ("0.0005, 0.001543677, 0.002712373, 0.00359539, 0.004765875, 0.006317412, 0.007273401, 0.008374055, 0.009641266, 0.01110024, 0.01277999, 0.01471394, 0.01694054, 0.01950408, 0.02245556, 0.02585366, 0.02976599, 0.03427036, 0.03945636, 0.04542713, 0.05230143, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.01645067;
      rise_capacitance : 0.01645017;
      fall_capacitance : 0.01645117;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.433;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_26x29_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.7223449, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.00359539, 0.004765875, 0.006317412, 0.007273401, 0.008374055, 0.009641266, 0.01110024, 0.01277999, 0.01471394, 0.01694054, 0.01950408, 0.02245556, 0.02585366, 0.02976599, 0.03427036, 0.03945636, 0.04542713, 0.05230143, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.01303256, 0.01419295, 0.01550592, 0.01646437, 0.0177288, 0.01939599, 0.02041045, 0.02158653, 0.02288749, 0.02439043, 0.02612161, 0.0280771, 0.03032003, 0.03285053, 0.0357434, 0.03904635, 0.04281372, 0.04715849, 0.05205526, 0.0576925, 0.06418138, 0.07157883, 0.08971994, 0.113778, 0.145345, 0.1871713, 0.2427309, 0.316116, 0.4131494", \
                  "0.01538661, 0.01650998, 0.01775236, 0.01867408, 0.01991185, 0.02152924, 0.02250771, 0.02364785, 0.02495104, 0.02641857, 0.0281162, 0.03007415, 0.03227783, 0.0348345, 0.03773682, 0.04102831, 0.04482026, 0.04914816, 0.05408393, 0.05975031, 0.06620866, 0.07361754, 0.09187392, 0.1159402, 0.1476371, 0.1894605, 0.2449116, 0.3183962, 0.4154366", \
                  "0.01908574, 0.02016801, 0.02134848, 0.02224501, 0.023423, 0.02499447, 0.02595216, 0.02705735, 0.02831636, 0.02978141, 0.03144908, 0.03336322, 0.0355566, 0.03806588, 0.04095113, 0.04424152, 0.04803264, 0.05234584, 0.05729891, 0.06298065, 0.06946397, 0.07689152, 0.09518592, 0.1192578, 0.151044, 0.1930262, 0.2484938, 0.3219064, 0.419057", \
                  "0.0231144, 0.02474962, 0.02639657, 0.02754123, 0.02895331, 0.03049441, 0.03142314, 0.03250242, 0.03373148, 0.03515557, 0.03679018, 0.0386649, 0.04082513, 0.04330955, 0.04614817, 0.04941655, 0.05317236, 0.05748093, 0.06241661, 0.06808293, 0.07456063, 0.08200567, 0.100352, 0.1244793, 0.1563135, 0.1982818, 0.2538425, 0.3272897, 0.4246499", \
                  "0.02555153, 0.02738014, 0.0292224, 0.03050303, 0.03208299, 0.03401112, 0.03512181, 0.03629462, 0.03750858, 0.03890941, 0.04052362, 0.0423812, 0.04452677, 0.04697743, 0.04980981, 0.05306337, 0.05679496, 0.06108247, 0.06600131, 0.071653, 0.07813902, 0.08557583, 0.1039015, 0.1280452, 0.1598962, 0.2019243, 0.2575305, 0.3310343, 0.4283421", \
                  "0.02832572, 0.03037117, 0.03243232, 0.03386535, 0.03563356, 0.03779163, 0.03903483, 0.04039746, 0.04188731, 0.04351244, 0.04519213, 0.04703188, 0.04915222, 0.05159212, 0.05439577, 0.05762349, 0.06133318, 0.06560212, 0.07049444, 0.07613488, 0.08259939, 0.09003294, 0.1083422, 0.1325073, 0.1643615, 0.2064543, 0.2620276, 0.3355677, 0.432898", \
                  "0.031481, 0.03377078, 0.03607826, 0.03768268, 0.03966248, 0.04207897, 0.04347107, 0.04499694, 0.04666525, 0.048485, 0.05046554, 0.05261662, 0.05491362, 0.05733081, 0.06011511, 0.06331734, 0.06700492, 0.07124468, 0.07612334, 0.08174071, 0.08818759, 0.09559226, 0.1138963, 0.1380415, 0.1699312, 0.2120041, 0.2676423, 0.3412374, 0.4386147", \
                  "0.03506601, 0.03763138, 0.04021665, 0.04201425, 0.04423248, 0.04694001, 0.04849981, 0.05020946, 0.05207868, 0.05411753, 0.0563364, 0.05874617, 0.06135822, 0.06418457, 0.06723783, 0.07041377, 0.07407791, 0.07829788, 0.08315112, 0.0887357, 0.09515377, 0.1025447, 0.1208048, 0.1449445, 0.176807, 0.2189241, 0.2745743, 0.3481906, 0.4456089", \
                  "0.03914082, 0.0420159, 0.04491369, 0.04692875, 0.04941543, 0.05245075, 0.05419941, 0.05611607, 0.05821162, 0.06049728, 0.06298464, 0.06568585, 0.06861355, 0.07178109, 0.07520256, 0.07889304, 0.08286349, 0.08706094, 0.09188672, 0.09743831, 0.1038363, 0.1112006, 0.1294195, 0.1535157, 0.1853704, 0.2274885, 0.2831383, 0.3567897, 0.4542223", \
                  "0.04378231, 0.04700338, 0.05025112, 0.05251003, 0.05529806, 0.05870167, 0.06066264, 0.06281209, 0.06516222, 0.06772558, 0.07051518, 0.07354451, 0.07682767, 0.08037951, 0.08421569, 0.08835287, 0.0928088, 0.09760255, 0.1027272, 0.1082607, 0.1146271, 0.1219625, 0.1401252, 0.1641683, 0.1959907, 0.23809, 0.2937693, 0.3674169, 0.4648823", \
                  "0.04908731, 0.05269241, 0.05632996, 0.05886109, 0.06198606, 0.06580197, 0.0680009, 0.07041144, 0.07304729, 0.07592248, 0.07905158, 0.08244971, 0.08613262, 0.09011681, 0.09441972, 0.09905983, 0.1040568, 0.1094317, 0.1152071, 0.1214074, 0.1280049, 0.135309, 0.1534085, 0.1773937, 0.2091711, 0.2512455, 0.3068959, 0.3805702, 0.4780555", \
                  "0.05517585, 0.05920429, 0.06327347, 0.06610698, 0.06960693, 0.07388281, 0.07634758, 0.07905003, 0.08200558, 0.08523004, 0.08873971, 0.09255151, 0.09668308, 0.1011529, 0.1059803, 0.1111859, 0.1167915, 0.1228204, 0.1292977, 0.1362501, 0.1437067, 0.1516988, 0.1698796, 0.1937991, 0.2255145, 0.2675372, 0.3231707, 0.396815, 0.4943242", \
                  "0.0621959, 0.06668737, 0.07123146, 0.0743989, 0.07831427, 0.08310107, 0.08586168, 0.08888948, 0.09220173, 0.09581628, 0.09975143, 0.1040262, 0.1086603, 0.1136744, 0.1190902, 0.1249307, 0.13122, 0.1379841, 0.1452507, 0.1530495, 0.1614123, 0.1703738, 0.1902449, 0.2141231, 0.2457667, 0.2877206, 0.3433079, 0.416937, 0.5144154", \
                  "0.07032956, 0.07532379, 0.08038676, 0.08392074, 0.08829367, 0.09364518, 0.09673365, 0.1001226, 0.1038314, 0.1078802, 0.1122898, 0.1170813, 0.122277, 0.1279, 0.1339747, 0.1405266, 0.1475828, 0.1551721, 0.1633253, 0.1720753, 0.1814573, 0.1915096, 0.2137921, 0.2392592, 0.2708297, 0.3127025, 0.3682217, 0.4418038, 0.5392667", \
                  "0.07980135, 0.08533756, 0.09096345, 0.09489708, 0.09977077, 0.1057431, 0.109193, 0.1129809, 0.1171288, 0.1216593, 0.1265958, 0.1319623, 0.1377839, 0.1440865, 0.1508973, 0.1582449, 0.1661597, 0.1746739, 0.1838215, 0.1936392, 0.204166, 0.2154443, 0.2404398, 0.2690335, 0.3018251, 0.3436141, 0.399051, 0.4725533, 0.5699682", \
                  "0.09088746, 0.09700446, 0.1032372, 0.1076035, 0.1130218, 0.1196722, 0.1235184, 0.1277447, 0.1323762, 0.1374385, 0.1429581, 0.1489622, 0.1554789, 0.1625375, 0.1701686, 0.1784043, 0.1872785, 0.196827, 0.2070881, 0.2181025, 0.2299136, 0.2425682, 0.2706127, 0.3026857, 0.3393126, 0.3818346, 0.4371741, 0.5105809, 0.6079137", \
                  "0.1039271, 0.1106638, 0.1175468, 0.1223791, 0.1283859, 0.1357723, 0.1400503, 0.1447556, 0.1499166, 0.155563, 0.1617246, 0.1684324, 0.1757182, 0.183615, 0.1921573, 0.2013812, 0.2113246, 0.2220277, 0.2335331, 0.2458864, 0.2591358, 0.2733335, 0.3048001, 0.3407841, 0.3818645, 0.4287177, 0.4842765, 0.5575759, 0.6548053", \
                  "0.1193367, 0.1267326, 0.1343099, 0.1396411, 0.1462801, 0.1544608, 0.1592064, 0.1644316, 0.1701693, 0.1764533, 0.1833179, 0.1907983, 0.1989309, 0.2077531, 0.2173037, 0.2276234, 0.2387549, 0.2507433, 0.2636361, 0.2774842, 0.2923415, 0.308266, 0.3435685, 0.3839437, 0.4300311, 0.4825758, 0.5424457, 0.6156426, 0.7127451", \
                  "0.1280858, 0.1358263, 0.1437673, 0.1493605, 0.1563323, 0.1649319, 0.1699247, 0.1754253, 0.1814691, 0.1880922, 0.1953316, 0.2032248, 0.2118109, 0.2211296, 0.2312225, 0.2421327, 0.2539055, 0.2665887, 0.2802326, 0.294891, 0.3106209, 0.3274834, 0.3648722, 0.4076391, 0.4564572, 0.5121086, 0.5755068, 0.6496066, 0.7466434", \
                  "0.1376277, 0.1457229, 0.1540391, 0.1599027, 0.1672183, 0.1762514, 0.1815004, 0.1872867, 0.1936485, 0.2006245, 0.2082542, 0.2165781, 0.2256381, 0.2354765, 0.2461377, 0.2576678, 0.2701147, 0.2835291, 0.2979643, 0.3134772, 0.3301281, 0.3479815, 0.3875762, 0.4328749, 0.4845858, 0.5435311, 0.610669, 0.6873333, 0.7843123", \
                  "0.1480449, 0.1565051, 0.1652078, 0.1713503, 0.1790208, 0.1885022, 0.1940163, 0.2000988, 0.2067905, 0.2141329, 0.2221686, 0.2309414, 0.2404957, 0.2508773, 0.2621335, 0.2743133, 0.2874679, 0.3016511, 0.3169192, 0.3333325, 0.3509549, 0.3698542, 0.4117802, 0.4597577, 0.5145326, 0.5769691, 0.6480733, 0.7290203, 0.8261608", \
                  "0.1594287, 0.1682642, 0.1773649, 0.183795, 0.1918318, 0.2017762, 0.2075647, 0.2139536, 0.220987, 0.2287096, 0.2371672, 0.2464067, 0.2564761, 0.2674245, 0.2793026, 0.2921627, 0.3060593, 0.3210497, 0.3371938, 0.354555, 0.3732011, 0.3932039, 0.4375923, 0.4884028, 0.5464214, 0.6125575, 0.6878675, 0.7735838, 0.8726617", \
                  "0.1718809, 0.1811019, 0.1906121, 0.1973384, 0.2057529, 0.2161754, 0.2222473, 0.2289533, 0.2363404, 0.2444568, 0.2533521, 0.2630765, 0.2736817, 0.2852207, 0.2977478, 0.3113191, 0.3259929, 0.3418298, 0.3588937, 0.3772521, 0.3969762, 0.4181421, 0.4651297, 0.518935, 0.5803866, 0.6504415, 0.7302101, 0.8209855, 0.9243044", \
                  "0.1855144, 0.1951306, 0.205062, 0.2120933, 0.2208972, 0.2318129, 0.2381774, 0.2452108, 0.2529638, 0.261488, 0.2708367, 0.2810641, 0.2922261, 0.3043796, 0.3175831, 0.3318968, 0.3473831, 0.3641067, 0.3821357, 0.4015415, 0.4223996, 0.4447906, 0.4945199, 0.5514894, 0.6165725, 0.6907773, 0.7752712, 0.8714119, 0.9807838", \
                  "0.2004546, 0.2104757, 0.2208396, 0.2281848, 0.2373895, 0.2488139, 0.2554803, 0.262852, 0.2709829, 0.2799287, 0.2897467, 0.3004954, 0.3122352, 0.3250272, 0.3389346, 0.3540221, 0.3703568, 0.3880079, 0.4070479, 0.4275527, 0.4496026, 0.4732826, 0.5259016, 0.5862122, 0.6551353, 0.733733, 0.8232334, 0.9250627, 1.040883", \
                  "0.2168414, 0.2272762, 0.2380837, 0.2457515, 0.2553689, 0.2673172, 0.274295, 0.2820157, 0.290537, 0.2999186, 0.3102219, 0.3215103, 0.3338486, 0.3473031, 0.3619421, 0.3778352, 0.3950545, 0.4136742, 0.433772, 0.4554286, 0.4787292, 0.5037642, 0.5594263, 0.6232625, 0.6962439, 0.7794899, 0.8742931, 0.9821523, 1.104812");
        }
        cell_fall ("delay_template_26x29_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.7223449, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.00359539, 0.004765875, 0.006317412, 0.007273401, 0.008374055, 0.009641266, 0.01110024, 0.01277999, 0.01471394, 0.01694054, 0.01950408, 0.02245556, 0.02585366, 0.02976599, 0.03427036, 0.03945636, 0.04542713, 0.05230143, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.008140121, 0.008705026, 0.009275442, 0.009696332, 0.01024118, 0.01094819, 0.01137079, 0.01185903, 0.01240835, 0.01303423, 0.01374017, 0.01455215, 0.01547719, 0.01653116, 0.01773219, 0.01910086, 0.02068, 0.02247953, 0.02455244, 0.02691472, 0.02964589, 0.03277306, 0.04050233, 0.05073753, 0.0642928, 0.08222284, 0.1060003, 0.1375156, 0.1792624", \
                  "0.009203467, 0.01002815, 0.01084815, 0.01141157, 0.01209943, 0.01288956, 0.01331746, 0.01379835, 0.01435, 0.01497675, 0.01568891, 0.01650362, 0.01742933, 0.01848725, 0.01969577, 0.021076, 0.02265887, 0.02446608, 0.02653697, 0.02891772, 0.0316445, 0.03477684, 0.04251704, 0.05276615, 0.06632039, 0.08425368, 0.108026, 0.1395374, 0.1813052", \
                  "0.01034362, 0.01137369, 0.0124042, 0.01311564, 0.01398744, 0.01504231, 0.01564553, 0.01630314, 0.01701818, 0.01779383, 0.01863351, 0.01951219, 0.02044118, 0.02150209, 0.02271299, 0.02409936, 0.02568565, 0.02750009, 0.02957497, 0.03195904, 0.03469718, 0.03783416, 0.04559219, 0.05583113, 0.06939146, 0.08734271, 0.1111227, 0.1426271, 0.1844062", \
                  "0.01149965, 0.01277963, 0.01406581, 0.01495718, 0.01605321, 0.01738443, 0.01814785, 0.0189816, 0.0198896, 0.02087584, 0.02194449, 0.02309997, 0.02434708, 0.02569108, 0.0271378, 0.02869372, 0.0303164, 0.03213182, 0.03421613, 0.03660315, 0.03934547, 0.04248959, 0.0502535, 0.06050727, 0.0740795, 0.09203689, 0.1158198, 0.1473407, 0.1891109", \
                  "0.0120467, 0.0134732, 0.01490844, 0.01590442, 0.01713063, 0.01862232, 0.0194789, 0.02041526, 0.02143593, 0.0225455, 0.02374869, 0.02505042, 0.02645597, 0.02797099, 0.02960178, 0.03135525, 0.03323911, 0.03526186, 0.03738635, 0.03977883, 0.0425203, 0.0456695, 0.05343753, 0.06369626, 0.07726688, 0.09522748, 0.1190173, 0.150534, 0.1923003", \
                  "0.01253856, 0.01412971, 0.01573177, 0.01684442, 0.01821548, 0.01988537, 0.02084528, 0.02189546, 0.02304116, 0.02428769, 0.02564048, 0.02710512, 0.02868748, 0.03039382, 0.03223094, 0.0342063, 0.03632816, 0.03860563, 0.04104884, 0.04366887, 0.04644378, 0.04959315, 0.05736179, 0.06762381, 0.08120163, 0.09916383, 0.1229576, 0.1544804, 0.196255", \
                  "0.01293701, 0.01471389, 0.01650359, 0.01774711, 0.01928025, 0.02114902, 0.02222406, 0.02340092, 0.0246857, 0.02608456, 0.02760378, 0.02924978, 0.03102925, 0.03294919, 0.03501712, 0.03724115, 0.03963022, 0.04219414, 0.04494379, 0.04789114, 0.05104937, 0.05443284, 0.0622093, 0.07247625, 0.08605053, 0.1040228, 0.1278189, 0.1593358, 0.2011116", \
                  "0.01319286, 0.0151793, 0.01718041, 0.01857116, 0.02028632, 0.02237793, 0.02358176, 0.02490016, 0.02634015, 0.02790887, 0.02961359, 0.03146173, 0.03346097, 0.03561928, 0.03794506, 0.04044736, 0.04313591, 0.0460214, 0.04911555, 0.0524313, 0.05598287, 0.0597859, 0.06819556, 0.07846584, 0.09203997, 0.1100107, 0.1338051, 0.1653312, 0.2071074", \
                  "0.01324411, 0.01546664, 0.01770587, 0.01926231, 0.02118217, 0.02352404, 0.02487231, 0.02634927, 0.02796296, 0.0297216, 0.03163354, 0.03370736, 0.03595189, 0.03837627, 0.04099009, 0.04380346, 0.04682725, 0.05007317, 0.05355402, 0.05728382, 0.061278, 0.06555347, 0.07502402, 0.0858517, 0.09943176, 0.1173992, 0.1411988, 0.1727238, 0.2144909", \
                  "0.01301279, 0.01550074, 0.01800778, 0.01975063, 0.02190066, 0.0245238, 0.02603427, 0.02768919, 0.02949767, 0.03146907, 0.03361295, 0.03593917, 0.03845786, 0.04117953, 0.04411517, 0.04727628, 0.05067504, 0.05432454, 0.05823887, 0.0624334, 0.06692489, 0.07173176, 0.08237401, 0.09454395, 0.1085497, 0.1265171, 0.1503134, 0.1818322, 0.2236024", \
                  "0.01240092, 0.0151865, 0.01799417, 0.01994637, 0.02235502, 0.02529416, 0.02698685, 0.02884162, 0.03086877, 0.0330789, 0.03548283, 0.03809182, 0.04091741, 0.0439717, 0.04726722, 0.0508171, 0.05463525, 0.05873632, 0.06313613, 0.06785162, 0.07290122, 0.07830506, 0.09026522, 0.1039329, 0.1195449, 0.1377672, 0.1615558, 0.1930711, 0.234839", \
                  "0.01128547, 0.01440382, 0.0175481, 0.01973496, 0.0224337, 0.02572754, 0.02762481, 0.02970397, 0.03197664, 0.03445475, 0.03715052, 0.04007667, 0.04324634, 0.04667326, 0.05037171, 0.05435672, 0.05864408, 0.0632505, 0.06819369, 0.07349271, 0.07916798, 0.08524165, 0.09868265, 0.1140353, 0.1315593, 0.1515591, 0.1754269, 0.2069377, 0.2486954", \
                  "0.009512378, 0.01300152, 0.01652169, 0.01897094, 0.02199437, 0.0256856, 0.02781223, 0.0301431, 0.03269123, 0.03547006, 0.03849337, 0.04177546, 0.04533115, 0.04917597, 0.05332612, 0.05779866, 0.06261151, 0.06778368, 0.07333529, 0.07928773, 0.08566395, 0.09248859, 0.1075918, 0.1248386, 0.1445139, 0.1669523, 0.1925344, 0.2240391, 0.2657855", \
                  "0.006889303, 0.01079029, 0.01472886, 0.01747063, 0.02085652, 0.02499202, 0.02737525, 0.02998792, 0.03284462, 0.0359605, 0.03935111, 0.04303244, 0.04702124, 0.05133495, 0.0559918, 0.06101104, 0.06641302, 0.07221918, 0.07845236, 0.08513681, 0.09229828, 0.09996448, 0.116932, 0.1363064, 0.1584007, 0.183583, 0.2122831, 0.2451339, 0.2868675", \
                  "0.003176547, 0.007533384, 0.01193625, 0.01500314, 0.01879254, 0.02342326, 0.02609299, 0.02902044, 0.03222216, 0.03571515, 0.03951696, 0.04364557, 0.04811986, 0.05295931, 0.05818454, 0.06381708, 0.06987987, 0.07639705, 0.08339439, 0.09089929, 0.09894087, 0.1075503, 0.1266083, 0.1483705, 0.173183, 0.2014512, 0.2336487, 0.2703268, 0.3128675", \
                  "-0.00192419, 0.002935512, 0.007851871, 0.01127916, 0.0155164, 0.02069775, 0.02368641, 0.0269646, 0.03055112, 0.03446514, 0.03872639, 0.04335521, 0.04837282, 0.05380121, 0.05966334, 0.06598355, 0.07278748, 0.08010221, 0.08795676, 0.09638184, 0.1054104, 0.1150774, 0.1364793, 0.1609206, 0.1887859, 0.2205227, 0.2566537, 0.2977876, 0.3446302", \
                  "-0.008784167, -0.003371362, 0.002111266, 0.005936779, 0.01066973, 0.01646165, 0.01980446, 0.02347251, 0.02748715, 0.03186997, 0.03664346, 0.04183052, 0.04745503, 0.05354181, 0.06011673, 0.06720706, 0.07484149, 0.08305047, 0.09186641, 0.1013238, 0.1114594, 0.1223128, 0.146344, 0.1737908, 0.2050828, 0.2407167, 0.2812701, 0.3274154, 0.379933", \
                  "-0.01786434, -0.01184541, -0.005740015, -0.001475633, 0.003804535, 0.01027166, 0.01400665, 0.01810697, 0.02259666, 0.02750048, 0.03284367, 0.03865226, 0.04495328, 0.05177471, 0.05914573, 0.06709706, 0.0756609, 0.08487139, 0.09476474, 0.1053796, 0.1167571, 0.1289414, 0.1559225, 0.1867418, 0.2218799, 0.2618905, 0.3074141, 0.3591942, 0.4180941", \
                  "-0.02341049, -0.0170678, -0.01062882, -0.006129028, -0.0005547653, 0.006275821, 0.01022209, 0.0145555, 0.01930161, 0.02448675, 0.03013784, 0.03628268, 0.04295002, 0.05016959, 0.05797245, 0.06639106, 0.07545977, 0.08521469, 0.09569421, 0.106939, 0.1189928, 0.1319021, 0.1604905, 0.1931475, 0.2303818, 0.2727785, 0.3210127, 0.3758675, 0.4382507", \
                  "-0.02973573, -0.0230551, -0.01626736, -0.01152089, -0.005638353, 0.001573763, 0.005741925, 0.01032029, 0.01533608, 0.02081721, 0.0267925, 0.0332916, 0.04034489, 0.04798437, 0.05624278, 0.06515489, 0.07475706, 0.08508737, 0.09618661, 0.108098, 0.1208675, 0.1345445, 0.1648353, 0.1994392, 0.2388943, 0.2838192, 0.3349266, 0.3930409, 0.4591175", \
                  "-0.03693258, -0.02989986, -0.02274764, -0.01774315, -0.01153765, -0.003925545, 0.0004758113, 0.005311406, 0.01061059, 0.01640299, 0.02271942, 0.02959127, 0.03705138, 0.04513324, 0.05387222, 0.06330516, 0.07347037, 0.08440866, 0.09616312, 0.1087795, 0.1223064, 0.1367958, 0.1688894, 0.2055557, 0.2473638, 0.2949677, 0.34912, 0.4106896, 0.4806826", \
                  "-0.04510369, -0.03770469, -0.03017232, -0.02489801, -0.0183545, -0.01032318, -0.005677461, -0.0005717802, 0.005024986, 0.01114455, 0.01781963, 0.02508395, 0.03297205, 0.04152016, 0.05076568, 0.06074773, 0.07150741, 0.08308768, 0.09553437, 0.1088959, 0.1232238, 0.1385731, 0.1725755, 0.2114264, 0.2557273, 0.3061699, 0.3635492, 0.4287818, 0.5029269", \
                  "-0.05436322, -0.04658362, -0.03865511, -0.0330993, -0.0262024, -0.01773199, -0.01283011, -0.007441274, -0.001532153, 0.004931001, 0.01198302, 0.01965983, 0.02799847, 0.0370374, 0.04681653, 0.05737755, 0.06876404, 0.0810219, 0.09419969, 0.1083488, 0.1235235, 0.1397823, 0.175805, 0.2169697, 0.2639117, 0.3173623, 0.3781614, 0.4472764, 0.5258237", \
                  "-0.06483715, -0.05666336, -0.04832284, -0.04247346, -0.03520749, -0.02627797, -0.02110788, -0.01542208, -0.009185362, -0.002361712, 0.005086181, 0.01319666, 0.02200897, 0.03156437, 0.04190542, 0.05307627, 0.06512364, 0.07809633, 0.09204573, 0.1070264, 0.1230962, 0.1403167, 0.1784771, 0.2220918, 0.2718319, 0.3284696, 0.392893, 0.4661231, 0.5493374", \
                  "-0.07666587, -0.06808409, -0.05931591, -0.05316091, -0.04551009, -0.03610098, -0.03065012, -0.02465358, -0.01807355, -0.01087177, -0.003008377, 0.005557315, 0.01486764, 0.02496615, 0.0358983, 0.04771166, 0.06045524, 0.07418164, 0.08894506, 0.1048038, 0.1218189, 0.1400556, 0.1804774, 0.2266857, 0.2793895, 0.3394044, 0.4076684, 0.4852603, 0.5734218", \
                  "-0.09000382, -0.0810013, -0.07179012, -0.0653176, -0.05726593, -0.04735641, -0.04161232, -0.03529064, -0.02835121, -0.02075308, -0.01245422, -0.003410586, 0.006422544, 0.01709191, 0.02864587, 0.04113511, 0.05461211, 0.0691324, 0.08475446, 0.1015393, 0.1195525, 0.138863, 0.1816754, 0.2306287, 0.2864714, 0.3500641, 0.4223983, 0.5046132, 0.5980191");
        }
        rise_transition ("delay_template_26x29_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.7223449, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.00359539, 0.004765875, 0.006317412, 0.007273401, 0.008374055, 0.009641266, 0.01110024, 0.01277999, 0.01471394, 0.01694054, 0.01950408, 0.02245556, 0.02585366, 0.02976599, 0.03427036, 0.03945636, 0.04542713, 0.05230143, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.007009833, 0.00835637, 0.009864174, 0.01100339, 0.01251351, 0.01451522, 0.01574862, 0.01716864, 0.01880354, 0.02068583, 0.02285299, 0.02534806, 0.02822074, 0.03152808, 0.03533596, 0.03972007, 0.04476756, 0.05057888, 0.05726966, 0.06497285, 0.07384178, 0.08405279, 0.1093443, 0.1428694, 0.1873086, 0.2462151, 0.3242987, 0.4278025, 0.5650022", \
                  "0.007058415, 0.008356336, 0.009864141, 0.0110034, 0.01251347, 0.01451519, 0.01574857, 0.01716862, 0.01880352, 0.02068581, 0.02285299, 0.02534808, 0.02822073, 0.03152811, 0.03533597, 0.03972003, 0.04476758, 0.05057892, 0.05726963, 0.06497289, 0.07384176, 0.08405282, 0.1093443, 0.1428693, 0.1873086, 0.2462151, 0.3242986, 0.4278026, 0.5650023", \
                  "0.0086682, 0.009567546, 0.01068776, 0.01159755, 0.01285487, 0.01461851, 0.01574862, 0.01716859, 0.01880353, 0.02068582, 0.02285294, 0.02534806, 0.02822074, 0.03152811, 0.03533595, 0.03972006, 0.04476757, 0.05057892, 0.05726966, 0.06497287, 0.0738418, 0.08405281, 0.1093443, 0.1428693, 0.1873086, 0.2462151, 0.3242988, 0.4278025, 0.5650023", \
                  "0.01186673, 0.0124031, 0.01320662, 0.01391865, 0.01493236, 0.01639893, 0.01735011, 0.01849428, 0.0198431, 0.02145635, 0.023367, 0.02562485, 0.02829954, 0.0315281, 0.03533597, 0.03972004, 0.04476756, 0.0505789, 0.05726964, 0.06497282, 0.07384179, 0.08405282, 0.1093443, 0.1428694, 0.1873086, 0.2462151, 0.3242987, 0.4278025, 0.5650021", \
                  "0.01323496, 0.01434898, 0.0152916, 0.01584618, 0.01671229, 0.01800961, 0.01885988, 0.01989751, 0.02113498, 0.02261971, 0.02439507, 0.0265108, 0.02903502, 0.03201221, 0.03555133, 0.0397293, 0.04476758, 0.05057888, 0.05726962, 0.06497288, 0.07384173, 0.08405282, 0.1093443, 0.1428694, 0.1873086, 0.2462151, 0.3242988, 0.4278026, 0.5650021", \
                  "0.01480359, 0.01604686, 0.01731939, 0.01821619, 0.01919025, 0.02027389, 0.02101624, 0.02192327, 0.02303531, 0.02438821, 0.02601468, 0.02797336, 0.03032106, 0.03312347, 0.03645609, 0.04041626, 0.04510465, 0.05064875, 0.05726962, 0.06497285, 0.07384178, 0.08405278, 0.1093442, 0.1428693, 0.1873086, 0.2462151, 0.3242986, 0.4278026, 0.5650021", \
                  "0.01660196, 0.01799235, 0.01941021, 0.02040679, 0.02164903, 0.02318491, 0.02400674, 0.02477009, 0.02573156, 0.02692268, 0.02839109, 0.03016504, 0.03231815, 0.03491475, 0.03802989, 0.04175038, 0.04618545, 0.05145111, 0.05769129, 0.0650724, 0.07384176, 0.08405281, 0.1093442, 0.1428693, 0.1873086, 0.2462151, 0.3242987, 0.4278026, 0.5650023", \
                  "0.01866689, 0.02022441, 0.02180722, 0.02291683, 0.02429717, 0.02599975, 0.02698985, 0.02808311, 0.02928819, 0.03045818, 0.03172542, 0.0333064, 0.03524111, 0.03760826, 0.04048043, 0.04393492, 0.04808819, 0.05305564, 0.05897069, 0.0659968, 0.07431216, 0.08414463, 0.1093442, 0.1428694, 0.1873086, 0.246215, 0.3242988, 0.4278026, 0.5650023", \
                  "0.02103786, 0.02278636, 0.02455713, 0.02579524, 0.02733225, 0.02922366, 0.03032164, 0.03153243, 0.03286539, 0.03433062, 0.03593876, 0.03764329, 0.03933714, 0.04145225, 0.04405204, 0.04721811, 0.05104843, 0.05568111, 0.06123316, 0.06786564, 0.07577388, 0.08516451, 0.1094056, 0.1428693, 0.1873086, 0.2462151, 0.3242987, 0.4278026, 0.5650023", \
                  "0.023754, 0.02572237, 0.02770883, 0.02909399, 0.03080987, 0.0329163, 0.03413677, 0.03548096, 0.03695879, 0.03858099, 0.04035921, 0.04230589, 0.04443467, 0.04674322, 0.04903657, 0.05187908, 0.05537543, 0.05962706, 0.06478124, 0.0709909, 0.07843342, 0.08732994, 0.110483, 0.1428748, 0.1873086, 0.246215, 0.3242987, 0.4278026, 0.5650023", \
                  "0.02685452, 0.02907729, 0.03131277, 0.03286735, 0.03478861, 0.03714142, 0.03850189, 0.03999814, 0.04164103, 0.04344178, 0.04541275, 0.0475675, 0.04992056, 0.05248775, 0.05528651, 0.05831343, 0.06142296, 0.06527027, 0.0699837, 0.07572062, 0.08265046, 0.0909933, 0.1129259, 0.1439366, 0.1873086, 0.2462151, 0.3242987, 0.4278025, 0.5650022", \
                  "0.03038148, 0.03289796, 0.03542147, 0.03717198, 0.03933065, 0.04196726, 0.04348883, 0.04515972, 0.04699143, 0.0489961, 0.05118715, 0.0535786, 0.05618622, 0.05902706, 0.06211959, 0.06548412, 0.06914309, 0.07304115, 0.07727883, 0.082499, 0.08887006, 0.09661158, 0.1171847, 0.1466449, 0.1882219, 0.2462151, 0.3242986, 0.4278024, 0.5650021", \
                  "0.03438402, 0.037237, 0.04009276, 0.04206976, 0.04450294, 0.04746768, 0.04917507, 0.05104734, 0.05309652, 0.05533564, 0.05777877, 0.06044119, 0.06333945, 0.0664917, 0.06991781, 0.07363974, 0.07768119, 0.0820685, 0.08683057, 0.09185801, 0.09764331, 0.104722, 0.1238011, 0.1515367, 0.1911416, 0.2468926, 0.3242986, 0.4278026, 0.5650022", \
                  "0.03892374, 0.04215737, 0.04539235, 0.04762968, 0.05037927, 0.05372319, 0.05564543, 0.05775037, 0.06005075, 0.06256032, 0.06529399, 0.06826774, 0.07149931, 0.07500794, 0.07881493, 0.08294365, 0.08741945, 0.0922707, 0.09752825, 0.1032262, 0.109402, 0.1159722, 0.1334613, 0.1592779, 0.1966747, 0.2499173, 0.324675, 0.4278024, 0.5650023", \
                  "0.04408143, 0.04773723, 0.05139958, 0.05393272, 0.05704431, 0.06082392, 0.06299386, 0.06536742, 0.06795788, 0.07077998, 0.0738489, 0.07718201, 0.08079743, 0.08471584, 0.08895964, 0.09355359, 0.09852486, 0.1039041, 0.1097241, 0.1160215, 0.1228364, 0.1302134, 0.1469337, 0.1707044, 0.2056553, 0.2560863, 0.3276654, 0.4279037, 0.5650022", \
                  "0.04996461, 0.0540794, 0.05821429, 0.06107826, 0.06459852, 0.06887428, 0.07132762, 0.07400944, 0.07693382, 0.08011606, 0.08357227, 0.08731994, 0.09137862, 0.09576943, 0.100516, 0.1056447, 0.1111841, 0.1171667, 0.1236278, 0.1306069, 0.1381468, 0.1462954, 0.1646318, 0.1867982, 0.2191108, 0.2664153, 0.3344159, 0.4306139, 0.5650022", \
                  "0.05671638, 0.06131872, 0.06596542, 0.06919296, 0.07316694, 0.07799962, 0.08077373, 0.08380597, 0.08711145, 0.09070639, 0.09460739, 0.09883282, 0.1034024, 0.1083383, 0.113665, 0.1194098, 0.1256029, 0.1322784, 0.1394739, 0.1472315, 0.1555973, 0.1646224, 0.1848807, 0.2085261, 0.2382507, 0.2821532, 0.3461535, 0.437806, 0.5670498", \
                  "0.0645247, 0.06963296, 0.07482225, 0.07844138, 0.0829097, 0.08835696, 0.09148836, 0.09491359, 0.09864891, 0.1027118, 0.1071198, 0.1118917, 0.1170481, 0.1226115, 0.128607, 0.1350622, 0.1420089, 0.1494822, 0.1575221, 0.1661727, 0.1754832, 0.1855084, 0.2079502, 0.2340576, 0.2644406, 0.3048248, 0.3644458, 0.4510048, 0.5744689", \
                  "0.06889837, 0.07426328, 0.079732, 0.0835553, 0.08828399, 0.09405826, 0.09738125, 0.1010183, 0.1049866, 0.1093045, 0.1139898, 0.1190623, 0.1245423, 0.1304529, 0.1368191, 0.1436689, 0.1510344, 0.1589517, 0.1674606, 0.1766068, 0.1864409, 0.1970194, 0.2206652, 0.2481242, 0.2800968, 0.3192923, 0.3766282, 0.4604329, 0.5807446", \
                  "0.0736322, 0.07925408, 0.08500616, 0.08903779, 0.09403406, 0.1001467, 0.1036693, 0.1075279, 0.1117411, 0.1163274, 0.1213062, 0.1266974, 0.132522, 0.138803, 0.1455659, 0.1528386, 0.1606535, 0.1690469, 0.1780596, 0.1877376, 0.1981334, 0.2093045, 0.2342377, 0.2631384, 0.2967334, 0.3361591, 0.3911775, 0.4721045, 0.5890852", \
                  "0.07876717, 0.08464516, 0.09068238, 0.09492563, 0.1001956, 0.1066573, 0.1103868, 0.1144757, 0.1189444, 0.1238126, 0.1291005, 0.1348287, 0.1410189, 0.1476943, 0.1548803, 0.1626055, 0.1709021, 0.1798062, 0.1893593, 0.1996087, 0.2106072, 0.2224138, 0.2487253, 0.2791648, 0.314487, 0.3555998, 0.4083856, 0.486336, 0.5997908", \
                  "0.08434998, 0.09048085, 0.09680371, 0.101261, 0.1068091, 0.1136287, 0.1175716, 0.1218992, 0.1266337, 0.1317963, 0.1374085, 0.1434915, 0.1500683, 0.157162, 0.1647988, 0.1730067, 0.1818186, 0.1912702, 0.2014034, 0.2122657, 0.2239109, 0.2363996, 0.264188, 0.2962722, 0.3334344, 0.3766182, 0.4285342, 0.5034575, 0.6132225", \
                  "0.09043269, 0.09681192, 0.1034194, 0.1080914, 0.1139216, 0.1211056, 0.1252676, 0.1298413, 0.1348509, 0.1403196, 0.1462702, 0.1527256, 0.1597095, 0.167246, 0.1753608, 0.1840832, 0.1934448, 0.2034822, 0.214237, 0.225757, 0.2380964, 0.2513172, 0.2806888, 0.3145325, 0.3536578, 0.3990452, 0.4519285, 0.5238246, 0.6297456", \
                  "0.09707447, 0.1036955, 0.1105843, 0.1154713, 0.1215847, 0.1291392, 0.1335243, 0.1383503, 0.1436433, 0.149429, 0.1557315, 0.1625758, 0.1699868, 0.1779895, 0.1866101, 0.1958783, 0.2058255, 0.2164884, 0.2279085, 0.2401335, 0.2532176, 0.267224, 0.2982945, 0.3340221, 0.3752441, 0.4229778, 0.4784464, 0.5478232, 0.6497819", \
                  "0.1043417, 0.111196, 0.1183609, 0.1234609, 0.1298585, 0.1377864, 0.1423986, 0.1474822, 0.1530657, 0.1591771, 0.165844, 0.1730928, 0.1809496, 0.1894413, 0.1985953, 0.2084409, 0.2190103, 0.2303397, 0.2424701, 0.2554494, 0.2693325, 0.2841816, 0.3170749, 0.3548216, 0.3982852, 0.4485201, 0.5067978, 0.5758334, 0.673787", \
                  "0.1123107, 0.1193852, 0.126819, 0.1321296, 0.1388096, 0.1471127, 0.1519543, 0.1572991, 0.1631786, 0.1696245, 0.1766664, 0.1843334, 0.1926543, 0.201657, 0.2113705, 0.2218249, 0.2330525, 0.2450901, 0.2579782, 0.2717637, 0.2865017, 0.3022542, 0.3371038, 0.3770159, 0.4228783, 0.4757823, 0.5370485, 0.6082303, 0.7022448");
        }
        fall_transition ("delay_template_26x29_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.7223449, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.00359539, 0.004765875, 0.006317412, 0.007273401, 0.008374055, 0.009641266, 0.01110024, 0.01277999, 0.01471394, 0.01694054, 0.01950408, 0.02245556, 0.02585366, 0.02976599, 0.03427036, 0.03945636, 0.04542713, 0.05230143, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.003632466, 0.003973078, 0.004414156, 0.004776586, 0.005284083, 0.005995954, 0.006487559, 0.007061056, 0.007721354, 0.008481559, 0.009356798, 0.01036448, 0.01152465, 0.01286038, 0.01439826, 0.01616885, 0.01820737, 0.02055436, 0.02325655, 0.02636761, 0.02994947, 0.03407339, 0.04428775, 0.05782742, 0.07577499, 0.09956533, 0.1311007, 0.1729025, 0.2283129", \
                  "0.004985723, 0.005378419, 0.005642967, 0.005897252, 0.006281664, 0.006849121, 0.007228217, 0.007676289, 0.00821629, 0.008858474, 0.00961989, 0.01052537, 0.01159204, 0.01286038, 0.01439824, 0.01616884, 0.01820738, 0.02055436, 0.02325655, 0.02636763, 0.02994949, 0.03407338, 0.04428774, 0.0578274, 0.07577498, 0.09956536, 0.1311007, 0.1729025, 0.2283128", \
                  "0.006267337, 0.006799094, 0.007347638, 0.007736894, 0.008226419, 0.008818978, 0.009076341, 0.009413587, 0.009831565, 0.01034468, 0.01097782, 0.01174173, 0.01266282, 0.01376667, 0.01508261, 0.01664901, 0.01850527, 0.02069681, 0.02327607, 0.0263676, 0.02994947, 0.03407337, 0.04428776, 0.05782744, 0.07577494, 0.09956537, 0.1311008, 0.1729025, 0.2283129", \
                  "0.007962358, 0.00863702, 0.00932595, 0.009811052, 0.01041703, 0.01116844, 0.01160735, 0.0120936, 0.01263141, 0.01322534, 0.01388013, 0.01453063, 0.01524649, 0.01614223, 0.01724363, 0.01857949, 0.020192, 0.02212571, 0.02444047, 0.02719267, 0.03046125, 0.03432376, 0.04428775, 0.05782744, 0.07577496, 0.09956536, 0.1311008, 0.1729025, 0.2283129", \
                  "0.00900234, 0.009763791, 0.01053838, 0.01108202, 0.01175928, 0.01259626, 0.01308392, 0.01362318, 0.01421863, 0.01487503, 0.01559762, 0.01639194, 0.01726382, 0.01818006, 0.01914163, 0.02033624, 0.02180263, 0.02358075, 0.02572891, 0.0283109, 0.03139263, 0.03506311, 0.04456491, 0.05782743, 0.07577498, 0.09956531, 0.1311007, 0.1729025, 0.2283129", \
                  "0.01019889, 0.01105802, 0.01192946, 0.01253955, 0.01329777, 0.0142323, 0.01477552, 0.01537523, 0.01603623, 0.01676374, 0.01756326, 0.0184408, 0.01940268, 0.02045568, 0.02160697, 0.02283499, 0.02413021, 0.02573271, 0.02769421, 0.03007669, 0.03294935, 0.03639616, 0.0454099, 0.05809157, 0.07577496, 0.09956535, 0.1311008, 0.1729025, 0.2283129", \
                  "0.01157981, 0.01254835, 0.01352847, 0.0142133, 0.01506294, 0.01610781, 0.01671402, 0.01738232, 0.01811783, 0.018926, 0.01981279, 0.0207846, 0.02184824, 0.02301106, 0.02428093, 0.02566608, 0.02717541, 0.0287799, 0.03053055, 0.03268637, 0.0353206, 0.03851622, 0.04697902, 0.05904207, 0.07599627, 0.0995653, 0.1311007, 0.1729025, 0.2283129", \
                  "0.01317826, 0.01426909, 0.01537083, 0.01613944, 0.01709166, 0.01826066, 0.01893788, 0.01968363, 0.02050328, 0.02140274, 0.0223883, 0.02346676, 0.0246454, 0.02593225, 0.0273357, 0.02886487, 0.03052944, 0.03233967, 0.03430651, 0.03638472, 0.0387535, 0.04166512, 0.04950545, 0.06086547, 0.07702394, 0.09971587, 0.1311007, 0.1729025, 0.2283129", \
                  "0.01503288, 0.01626049, 0.01749821, 0.01836056, 0.01942763, 0.02073583, 0.02149279, 0.02232556, 0.02323998, 0.02424227, 0.02533925, 0.02653809, 0.02784663, 0.02927336, 0.03082746, 0.0325187, 0.03435771, 0.03635573, 0.03852488, 0.04087791, 0.04342852, 0.04613101, 0.0532766, 0.06383953, 0.07910366, 0.1007771, 0.1311662, 0.1729025, 0.2283129", \
                  "0.01718882, 0.01856942, 0.01995931, 0.02092646, 0.02212208, 0.02358609, 0.02443238, 0.02536269, 0.02638343, 0.02750132, 0.02872357, 0.03005796, 0.03151281, 0.03309726, 0.03482104, 0.03669481, 0.03872995, 0.04093894, 0.04333487, 0.04593195, 0.0487453, 0.05179098, 0.05864744, 0.06832985, 0.08257772, 0.1031039, 0.1321947, 0.1729025, 0.2283129", \
                  "0.01969917, 0.02125089, 0.02281108, 0.02389554, 0.02523498, 0.02687337, 0.02781962, 0.02885921, 0.02999898, 0.03124645, 0.03260923, 0.0340958, 0.03571512, 0.03747696, 0.03939177, 0.04147094, 0.04372689, 0.04617296, 0.04882352, 0.05169414, 0.0548014, 0.0581632, 0.065728, 0.0747616, 0.08788388, 0.1071169, 0.134738, 0.1737854, 0.2283129", \
                  "0.02262696, 0.02436999, 0.02612071, 0.02733657, 0.028837, 0.03067054, 0.03172872, 0.03289059, 0.0341637, 0.03555614, 0.03707634, 0.0387335, 0.04053728, 0.04249828, 0.04462767, 0.04693776, 0.04944193, 0.05215446, 0.05509113, 0.05826873, 0.06170554, 0.06542112, 0.07377438, 0.08351676, 0.09555338, 0.1133427, 0.1393126, 0.1764925, 0.2289187", \
                  "0.0260474, 0.02800389, 0.02996779, 0.03133072, 0.03301149, 0.03506369, 0.03624722, 0.03754598, 0.03896838, 0.04052312, 0.04221962, 0.04406772, 0.04607815, 0.04826223, 0.05063229, 0.05320157, 0.05598439, 0.05899636, 0.06225425, 0.06577656, 0.06958311, 0.0736952, 0.08293059, 0.09368974, 0.1062029, 0.1224417, 0.1465649, 0.1816374, 0.2316789", \
                  "0.03005015, 0.03224448, 0.03444656, 0.03597417, 0.03785705, 0.04015438, 0.04147835, 0.04293066, 0.04452032, 0.04625697, 0.04815083, 0.05021287, 0.05245468, 0.05488863, 0.05752824, 0.06038786, 0.06348317, 0.06683092, 0.07044944, 0.07435862, 0.07857994, 0.08313679, 0.09336007, 0.1052556, 0.1190874, 0.1351819, 0.1573023, 0.1900167, 0.2373702", \
                  "0.03474222, 0.0372012, 0.03966937, 0.04138124, 0.04349048, 0.04606277, 0.04754441, 0.04916886, 0.05094625, 0.05288698, 0.05500232, 0.05730402, 0.05980509, 0.06251892, 0.06546038, 0.06864521, 0.07209043, 0.07581445, 0.07983712, 0.08418001, 0.08886655, 0.09392204, 0.1052524, 0.1184193, 0.1337127, 0.1514708, 0.1724915, 0.202615, 0.2469552", \
                  "0.04025254, 0.04300524, 0.04576995, 0.04768779, 0.05005069, 0.05293114, 0.05458978, 0.05640775, 0.05839589, 0.06056579, 0.06292967, 0.06550064, 0.0682925, 0.07132025, 0.07460006, 0.07814921, 0.08198632, 0.08613161, 0.09060692, 0.09543565, 0.1006434, 0.1062577, 0.1188284, 0.1334187, 0.150346, 0.1699809, 0.1927582, 0.2206416, 0.2616511", \
                  "0.04673807, 0.04981491, 0.05290916, 0.05505671, 0.05770306, 0.06092919, 0.06278641, 0.06482141, 0.06704644, 0.06947387, 0.07211729, 0.07499071, 0.07810934, 0.08148974, 0.08514926, 0.08910695, 0.0933835, 0.09800083, 0.102983, 0.1083557, 0.114147, 0.120387, 0.1343468, 0.1505305, 0.1692853, 0.1910172, 0.2162015, 0.2453972, 0.2829501", \
                  "0.05439169, 0.0578235, 0.06128179, 0.06368452, 0.06664703, 0.0702595, 0.07233911, 0.07461791, 0.0771088, 0.07982571, 0.08278327, 0.08599692, 0.08948306, 0.09325983, 0.09734623, 0.1017631, 0.1065327, 0.1116795, 0.1172298, 0.123212, 0.1296566, 0.1365972, 0.1521117, 0.1700791, 0.1908785, 0.2149542, 0.2428262, 0.2751055, 0.3125803", \
                  "0.05872978, 0.06234976, 0.06600305, 0.06854324, 0.07167679, 0.07549884, 0.07769942, 0.0801107, 0.0827465, 0.08562119, 0.08874998, 0.09214924, 0.0958362, 0.09982924, 0.1041487, 0.108816, 0.1138548, 0.1192904, 0.1251501, 0.1314642, 0.1382646, 0.1455862, 0.1619463, 0.1808835, 0.2027944, 0.2281438, 0.2574758, 0.2914287, 0.3307543", \
                  "0.06345454, 0.06726957, 0.0711262, 0.07381062, 0.07712358, 0.08116649, 0.08349486, 0.08604621, 0.0888351, 0.09187698, 0.09518753, 0.09878348, 0.1026832, 0.1069059, 0.1114726, 0.1164057, 0.1217298, 0.1274714, 0.1336594, 0.1403251, 0.1475021, 0.155227, 0.1724818, 0.1924447, 0.2155313, 0.2422273, 0.2731025, 0.3088242, 0.3501771", \
                  "0.06860587, 0.07262183, 0.07668976, 0.07952469, 0.08302611, 0.08730144, 0.08976443, 0.09246383, 0.09541482, 0.09863331, 0.1021362, 0.1059407, 0.1100662, 0.1145324, 0.1193613, 0.1245762, 0.1302032, 0.1362695, 0.1428053, 0.1498436, 0.1574196, 0.1655716, 0.1837732, 0.2048212, 0.2291507, 0.257271, 0.2897774, 0.3273681, 0.3708629", \
                  "0.07422882, 0.0784502, 0.08273726, 0.0857288, 0.08942714, 0.09394653, 0.09655119, 0.09940666, 0.1025287, 0.1059342, 0.1096405, 0.1136662, 0.1180304, 0.1227551, 0.1278621, 0.1333763, 0.1393241, 0.1457349, 0.1526398, 0.1600731, 0.1680719, 0.1766763, 0.1958801, 0.2180758, 0.2437203, 0.2733461, 0.307577, 0.3471428, 0.3929009", \
                  "0.08037382, 0.08480439, 0.08931637, 0.0924703, 0.09637418, 0.1011492, 0.1039029, 0.1069225, 0.1102248, 0.1138278, 0.1177492, 0.1220085, 0.1266265, 0.1316247, 0.1370266, 0.1428582, 0.1491469, 0.1559231, 0.1632192, 0.1710716, 0.1795186, 0.1886025, 0.2088677, 0.2322779, 0.2593124, 0.2905303, 0.3265842, 0.3682376, 0.4163867", \
                  "0.08709779, 0.0917397, 0.09648209, 0.0998038, 0.1039205, 0.1089625, 0.1118723, 0.1150644, 0.1185565, 0.1223675, 0.1265159, 0.1310226, 0.1359087, 0.1411968, 0.1469117, 0.1530796, 0.1597299, 0.1668937, 0.1746053, 0.182902, 0.1918244, 0.2014167, 0.2228057, 0.2475012, 0.2760067, 0.3089077, 0.3468884, 0.3907484, 0.4414241", \
                  "0.09446536, 0.09931797, 0.1042945, 0.1077884, 0.1121259, 0.117445, 0.1205177, 0.1238905, 0.1275821, 0.1316121, 0.1360003, 0.1407679, 0.1459373, 0.1515324, 0.1575786, 0.1641034, 0.1711373, 0.1787122, 0.1868646, 0.1956328, 0.2050595, 0.2151907, 0.2377712, 0.2638276, 0.2938884, 0.3285694, 0.3685871, 0.4147788, 0.468125", \
                  "0.1025492, 0.1076099, 0.1128223, 0.1164922, 0.1210558, 0.1266627, 0.129905, 0.1334665, 0.1373666, 0.1416268, 0.1462669, 0.1513097, 0.1567786, 0.1626985, 0.1690956, 0.1759987, 0.183439, 0.1914503, 0.2000702, 0.2093388, 0.2193005, 0.2300034, 0.2538465, 0.281344, 0.313051, 0.3496141, 0.3917852, 0.440442, 0.4966095");
        }
      }
    }
  }
}
