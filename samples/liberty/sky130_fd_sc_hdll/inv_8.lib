/*
 * Written by `acxpi run` (module acxpi.liberty.build).
 * Tables: predicted by the fitted driver (form phys-caps-timed) on the grid below, not simulated
 * point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.
 * Nothing is read from the kit's Liberty.
 * max_transition: the slew axis end. max_capacitance: the load axis end, a rule and not
 * a measurement: the smaller of 1.5x the study's heaviest net with a predicted
 * receiver and the load at which the drive deck's stage rule puts the output transition
 * at the slew axis end.
 * Fit points of inv_8 (input slew, load): f0 (10 ps, 0.5 fF), f1 (10 ps, 436 fF), f2 (1500 ps, 0.5 fF), f3 (1500 ps, 436 fF), f4 (80 ps, 5.24719 fF), f5 (500 ps, 192.755 fF), f6 (1000 ps, 16.3076 fF), f7 (150 ps, 0.927094 fF).
 * Simulator: ngspice-45 : Circuit level simulation program.
 * Drive decks: hdll-inv_8-tt_025C_1v80.
 */
library ("sky130_fd_sc_hdll__tt_025C_1v80__inv_8") {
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
  lu_table_template ("delay_template_25x33_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
    index_2 ("0.0005, 0.001545454, 0.002717059, 0.003602638, 0.004776856, 0.00633379, 0.007293306, 0.008398181, 0.009670434, 0.01113542, 0.01282235, 0.01476482, 0.01700157, 0.01957716, 0.02254294, 0.025958, 0.02989042, 0.03441857, 0.03963269, 0.04563671, 0.05255029, 0.06051121, 0.06967815, 0.0802338, 0.09238855, 0.1063846, 0.122501, 0.1410589, 0.1624281, 0.1870346, 0.2479953, 0.3288251, 0.436");
  }
  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512;
    pin ("A") {
      direction : input;
      capacitance : 0.01803583;
      rise_capacitance : 0.01803694;
      fall_capacitance : 0.01803472;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.436;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_25x33_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.003602638, 0.004776856, 0.00633379, 0.007293306, 0.008398181, 0.009670434, 0.01113542, 0.01282235, 0.01476482, 0.01700157, 0.01957716, 0.02254294, 0.025958, 0.02989042, 0.03441857, 0.03963269, 0.04563671, 0.05255029, 0.06051121, 0.06967815, 0.0802338, 0.09238855, 0.1063846, 0.122501, 0.1410589, 0.1624281, 0.1870346, 0.2479953, 0.3288251, 0.436");
          values ("0.01305515, 0.01419531, 0.01546063, 0.0163998, 0.0176145, 0.01921808, 0.02020675, 0.02132547, 0.02259182, 0.02402489, 0.02567433, 0.02753754, 0.02967265, 0.03211434, 0.03486608, 0.03804268, 0.04162055, 0.04569322, 0.05037688, 0.05570688, 0.06183202, 0.06880656, 0.07682253, 0.08595895, 0.09655672, 0.1085585, 0.1224863, 0.1384107, 0.1567677, 0.17778, 0.2300234, 0.2989704, 0.3904237", \
                  "0.01547002, 0.01654226, 0.01774327, 0.01864478, 0.01983641, 0.02139591, 0.02233171, 0.02342187, 0.0246685, 0.0260926, 0.02771748, 0.02958991, 0.03171968, 0.03413939, 0.03688474, 0.04004894, 0.04365994, 0.04774597, 0.05246646, 0.05780644, 0.06392421, 0.07097754, 0.07896587, 0.08817399, 0.09873502, 0.1108546, 0.1247711, 0.1407609, 0.1590498, 0.1801903, 0.2324203, 0.3014139, 0.3931544", \
                  "0.01924208, 0.02026433, 0.02140967, 0.02227387, 0.02341092, 0.02492748, 0.02584568, 0.0269054, 0.02812651, 0.02951776, 0.03111675, 0.03295129, 0.03505236, 0.0374547, 0.04019709, 0.04334103, 0.04693888, 0.05105015, 0.05574272, 0.0611185, 0.06727284, 0.07428646, 0.08234336, 0.09160042, 0.10216, 0.1142975, 0.1282581, 0.1442697, 0.1626444, 0.1837394, 0.2360081, 0.3051582, 0.3968047", \
                  "0.02337203, 0.02497657, 0.02658164, 0.02769101, 0.02905299, 0.03052079, 0.03142316, 0.03244965, 0.03364015, 0.03499667, 0.03656474, 0.03836233, 0.04042091, 0.04278752, 0.0455032, 0.04861406, 0.05218607, 0.05628035, 0.06096646, 0.06634069, 0.07247889, 0.07952573, 0.08761164, 0.09686315, 0.1074754, 0.1196511, 0.1335916, 0.1496349, 0.1680667, 0.1892538, 0.2415493, 0.3107862, 0.4023384", \
                  "0.02582111, 0.02763677, 0.02945318, 0.03070856, 0.03224961, 0.03411938, 0.03519135, 0.03630992, 0.03747691, 0.03882246, 0.04037169, 0.04215308, 0.04419886, 0.04654536, 0.049244, 0.05233106, 0.05588168, 0.05995818, 0.0646312, 0.06999551, 0.07613045, 0.0831749, 0.09125804, 0.1005089, 0.1111393, 0.1233061, 0.1372887, 0.1533331, 0.1717873, 0.1929842, 0.245305, 0.314536, 0.4062393", \
                  "0.02857662, 0.03062988, 0.03268461, 0.03410492, 0.03584854, 0.03796402, 0.03917675, 0.04050127, 0.04194405, 0.04351173, 0.04512799, 0.04689327, 0.04891665, 0.05124355, 0.05391567, 0.05698993, 0.06052085, 0.0645702, 0.06923111, 0.07457501, 0.08070828, 0.08774041, 0.09581222, 0.1050721, 0.1156912, 0.1278881, 0.1418757, 0.157945, 0.1763836, 0.1975811, 0.2499802, 0.3192318, 0.4109138", \
                  "0.03167693, 0.03399803, 0.03632153, 0.037928, 0.03990044, 0.04229382, 0.0436659, 0.04516444, 0.04679668, 0.04857004, 0.05049214, 0.05257083, 0.05479053, 0.05710629, 0.05975327, 0.06281315, 0.06631528, 0.07034867, 0.07498631, 0.08030077, 0.08641863, 0.0934402, 0.1014918, 0.1107474, 0.1213651, 0.1335594, 0.147563, 0.1636453, 0.1820946, 0.2033189, 0.2557362, 0.3250678, 0.416767", \
                  "0.03515893, 0.03778316, 0.04041083, 0.04222793, 0.04445934, 0.04716731, 0.04871985, 0.05041554, 0.05226254, 0.05426917, 0.05644393, 0.0587956, 0.06133331, 0.06406664, 0.06700568, 0.07005693, 0.07353937, 0.07755507, 0.08216067, 0.08746553, 0.09354806, 0.1005473, 0.108593, 0.1178338, 0.1284407, 0.1406248, 0.1546335, 0.1707202, 0.1891947, 0.2104147, 0.2628686, 0.3322133, 0.4239835", \
                  "0.03905994, 0.04202745, 0.04499982, 0.04705575, 0.04958081, 0.05264558, 0.05440285, 0.05632221, 0.0584129, 0.06068429, 0.06314592, 0.06580764, 0.06867962, 0.07177247, 0.07509742, 0.07866636, 0.08249204, 0.08649968, 0.09109016, 0.09636548, 0.102431, 0.1094075, 0.1174337, 0.1266491, 0.1372458, 0.1494236, 0.1634132, 0.1794951, 0.1979806, 0.2192124, 0.27169, 0.3410713, 0.4328854", \
                  "0.04342507, 0.04677949, 0.05014133, 0.05246748, 0.05532513, 0.05879437, 0.06078385, 0.06295701, 0.06532429, 0.06789628, 0.07068374, 0.07369772, 0.07694962, 0.08045125, 0.08421508, 0.08825431, 0.09258296, 0.09721612, 0.102165, 0.1074209, 0.1134682, 0.1204207, 0.1284168, 0.1376152, 0.1481891, 0.1603479, 0.174322, 0.1903898, 0.2088749, 0.2301085, 0.2825957, 0.3519988, 0.4438373", \
                  "0.04831441, 0.05210159, 0.05590073, 0.05853104, 0.06176374, 0.06568989, 0.067942, 0.07040245, 0.07308306, 0.07599582, 0.07915285, 0.08256665, 0.08624994, 0.09021603, 0.09447879, 0.09905285, 0.1039538, 0.1091982, 0.114804, 0.1207905, 0.1271351, 0.1340728, 0.1420472, 0.1512177, 0.1617667, 0.1739039, 0.1878612, 0.2039158, 0.2223769, 0.2436145, 0.2960972, 0.3655338, 0.4573945", \
                  "0.05380807, 0.05807494, 0.06236129, 0.06533167, 0.06898479, 0.07342446, 0.0759723, 0.07875657, 0.08179079, 0.08508855, 0.08866357, 0.09252996, 0.09670208, 0.1011949, 0.1060239, 0.1112054, 0.1167566, 0.122696, 0.1290434, 0.1358199, 0.1430487, 0.1507546, 0.1589221, 0.1680749, 0.1785989, 0.1907123, 0.2046493, 0.2206781, 0.2391165, 0.2603326, 0.3128169, 0.3822516, 0.4741457", \
                  "0.06000959, 0.06480297, 0.06962757, 0.07297536, 0.07709659, 0.08210997, 0.08498899, 0.08813657, 0.09156809, 0.09529901, 0.09934501, 0.103722, 0.1084463, 0.1135347, 0.1190047, 0.1248745, 0.1311635, 0.1378919, 0.1450818, 0.1527564, 0.1609412, 0.1696635, 0.1789531, 0.1888424, 0.1994246, 0.2115162, 0.2254308, 0.2414396, 0.2598535, 0.2810475, 0.3334946, 0.402922, 0.4948308", \
                  "0.06704932, 0.07241517, 0.07782923, 0.08159247, 0.08623113, 0.0918813, 0.0951291, 0.09868201, 0.1025576, 0.1067737, 0.1113481, 0.1162989, 0.1216448, 0.1274046, 0.1335982, 0.1402459, 0.1473696, 0.1549918, 0.1631369, 0.1718309, 0.1811016, 0.1909793, 0.2014965, 0.2126887, 0.2245945, 0.2372297, 0.2511293, 0.2671189, 0.2855139, 0.3066827, 0.3590783, 0.4284733, 0.520376", \
                  "0.07508944, 0.08107223, 0.0871262, 0.09134299, 0.09654907, 0.1029011, 0.1065567, 0.1105591, 0.1149284, 0.119685, 0.1248494, 0.1304424, 0.1364851, 0.1429991, 0.1500067, 0.1575312, 0.1655968, 0.174229, 0.1834549, 0.1933034, 0.2038055, 0.2149944, 0.226906, 0.2395791, 0.2530562, 0.267383, 0.2826093, 0.2988385, 0.3172204, 0.3383717, 0.390719, 0.4600768, 0.5519388", \
                  "0.08432999, 0.09097287, 0.09771589, 0.1024237, 0.1082472, 0.1153668, 0.1194705, 0.1239679, 0.1288825, 0.1342378, 0.1400575, 0.1463655, 0.1531859, 0.1605435, 0.1684637, 0.1769729, 0.1860982, 0.1958686, 0.2063142, 0.2174676, 0.2293629, 0.2420372, 0.25553, 0.2698842, 0.2851462, 0.3013663, 0.318599, 0.3369038, 0.3563454, 0.3775099, 0.4298215, 0.4991154, 0.5909421", \
                  "0.09501584, 0.1023614, 0.1098417, 0.1150776, 0.1215677, 0.1295206, 0.1341127, 0.1391515, 0.1446642, 0.1506784, 0.1572214, 0.1643209, 0.1720049, 0.1803018, 0.1892405, 0.1988512, 0.2091647, 0.2202136, 0.232032, 0.2446561, 0.2581243, 0.2724777, 0.2877602, 0.3040193, 0.321306, 0.3396757, 0.359188, 0.3799082, 0.4019068, 0.4252608, 0.4780932, 0.5473425, 0.6391138", \
                  "0.1074452, 0.1155373, 0.1238033, 0.1296037, 0.1368091, 0.1456604, 0.1507812, 0.1564077, 0.1625719, 0.1693061, 0.1766422, 0.1846126, 0.1932497, 0.2025866, 0.2126564, 0.2234937, 0.2351338, 0.2476136, 0.2609717, 0.2752487, 0.2904878, 0.3067347, 0.3240386, 0.3424518, 0.3620311, 0.3828373, 0.4049364, 0.4283996, 0.4533044, 0.4797348, 0.5375459, 0.6068822, 0.6985983", \
                  "0.121981, 0.1308659, 0.1399676, 0.1463695, 0.1543392, 0.1641534, 0.1698427, 0.1761032, 0.1829722, 0.1904876, 0.1986873, 0.2076093, 0.2172917, 0.2277729, 0.2390916, 0.2512879, 0.264402, 0.2784763, 0.2935545, 0.3096826, 0.326909, 0.3452852, 0.364866, 0.3857098, 0.4078795, 0.4314426, 0.4564719, 0.4830458, 0.5112493, 0.5411745, 0.6065988, 0.6802925, 0.7720091", \
                  "0.1301734, 0.1394731, 0.1490124, 0.1557293, 0.1640997, 0.1744198, 0.1804084, 0.187003, 0.1942443, 0.2021733, 0.2108313, 0.2202594, 0.2304993, 0.2415926, 0.2535813, 0.2665082, 0.2804171, 0.2953531, 0.3113629, 0.3284956, 0.3468026, 0.3663386, 0.3871613, 0.4093329, 0.4329193, 0.457992, 0.4846271, 0.5129075, 0.5429222, 0.5747678, 0.6443791, 0.7226908, 0.8149073", \
                  "0.1390653, 0.1487928, 0.158783, 0.1658251, 0.174609, 0.1854515, 0.1917495, 0.1986897, 0.2063166, 0.2146745, 0.2238082, 0.2337629, 0.2445836, 0.2563158, 0.269005, 0.2826976, 0.2974407, 0.3132827, 0.3302738, 0.348466, 0.3679146, 0.3886771, 0.4108151, 0.4343939, 0.4594836, 0.4861591, 0.514501, 0.5445961, 0.5765382, 0.6104284, 0.6845008, 0.7678068, 0.8625345", \
                  "0.1487272, 0.1588959, 0.1693516, 0.1767288, 0.1859393, 0.197321, 0.2039386, 0.2112362, 0.2192619, 0.2280638, 0.2376909, 0.2481924, 0.2596174, 0.2720153, 0.2854359, 0.2999293, 0.3155466, 0.33234, 0.3503631, 0.3696718, 0.3903246, 0.4123831, 0.4359124, 0.4609818, 0.4876652, 0.5160417, 0.5461963, 0.5782203, 0.6122123, 0.6482784, 0.7271025, 0.8157324, 0.9153892", \
                  "0.1592375, 0.1698611, 0.1807967, 0.18852, 0.1981706, 0.2101089, 0.2170565, 0.2247231, 0.2331609, 0.2424224, 0.2525606, 0.2636291, 0.2756816, 0.2887721, 0.302955, 0.3182847, 0.3348167, 0.3526072, 0.3717142, 0.3921975, 0.4141195, 0.4375459, 0.4625456, 0.4891922, 0.5175639, 0.5477441, 0.5798227, 0.6138958, 0.6500668, 0.6884476, 0.7723306, 0.8666343, 0.9726394", \
                  "0.1706824, 0.1817753, 0.1932061, 0.2012863, 0.2113911, 0.2239038, 0.2311919, 0.2392397, 0.2481034, 0.2578398, 0.2685067, 0.2801626, 0.292866, 0.306676, 0.3216521, 0.3378538, 0.355341, 0.3741753, 0.3944188, 0.4161361, 0.4393939, 0.464262, 0.490814, 0.519128, 0.5492865, 0.5813781, 0.6154972, 0.6517455, 0.6902318, 0.7310735, 0.8203405, 0.9206886, 1.033458", \
                  "0.1831584, 0.1947345, 0.2066762, 0.2151248, 0.2256985, 0.238804, 0.2464435, 0.2548849, 0.2641884, 0.2744155, 0.285629, 0.2978926, 0.3112702, 0.3258267, 0.3416268, 0.3587359, 0.3772196, 0.3971443, 0.4185779, 0.4415894, 0.4662509, 0.4926369, 0.5208258, 0.5509004, 0.5829486, 0.6170637, 0.6533454, 0.6919014, 0.7328458, 0.7763027, 0.8712969, 0.9780819, 1.098061");
        }
        cell_fall ("delay_template_25x33_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.003602638, 0.004776856, 0.00633379, 0.007293306, 0.008398181, 0.009670434, 0.01113542, 0.01282235, 0.01476482, 0.01700157, 0.01957716, 0.02254294, 0.025958, 0.02989042, 0.03441857, 0.03963269, 0.04563671, 0.05255029, 0.06051121, 0.06967815, 0.0802338, 0.09238855, 0.1063846, 0.122501, 0.1410589, 0.1624281, 0.1870346, 0.2479953, 0.3288251, 0.436");
          values ("0.008678361, 0.00925933, 0.009893772, 0.01036158, 0.010973, 0.0117564, 0.01223059, 0.0127696, 0.01337465, 0.01407005, 0.01485187, 0.01574013, 0.01675798, 0.01790519, 0.01921861, 0.02072167, 0.02243045, 0.02438518, 0.02663363, 0.0291916, 0.0321468, 0.03552701, 0.03941125, 0.04387466, 0.04902601, 0.0549236, 0.06170202, 0.06952619, 0.07852576, 0.08887997, 0.1145131, 0.1485042, 0.193553", \
                  "0.01004819, 0.01089789, 0.01174345, 0.01232441, 0.01297824, 0.01375478, 0.01422269, 0.01475906, 0.01536718, 0.01606231, 0.01684999, 0.01774259, 0.01876045, 0.01992047, 0.02124208, 0.02274763, 0.02447038, 0.02643302, 0.02868672, 0.03126451, 0.03421296, 0.03760771, 0.04149136, 0.04597513, 0.0511073, 0.05701467, 0.06381589, 0.07164777, 0.08064642, 0.09098693, 0.1166333, 0.1506468, 0.1957055", \
                  "0.01150484, 0.01256237, 0.0136216, 0.01435316, 0.01524956, 0.01633368, 0.01695319, 0.01762806, 0.01836119, 0.01915554, 0.01994406, 0.02084018, 0.02186175, 0.02302538, 0.02435021, 0.02586338, 0.02759086, 0.02956254, 0.03181896, 0.0344075, 0.03736924, 0.04076581, 0.04466946, 0.04914662, 0.05429204, 0.06020607, 0.06700432, 0.07483476, 0.08384036, 0.09419982, 0.1198599, 0.1538434, 0.1988934", \
                  "0.01314235, 0.01444891, 0.01576453, 0.0166773, 0.01780025, 0.01916451, 0.01994679, 0.02080094, 0.02173077, 0.0227401, 0.0238329, 0.02501332, 0.02628587, 0.02765552, 0.02912779, 0.03064438, 0.03237377, 0.03435269, 0.03661581, 0.03920812, 0.04218188, 0.04558677, 0.0494973, 0.05398182, 0.05913171, 0.06505404, 0.07186538, 0.07970013, 0.08870288, 0.09907359, 0.1247354, 0.1587402, 0.2037965", \
                  "0.01402022, 0.01547119, 0.01693466, 0.01795166, 0.01920484, 0.02073035, 0.02160655, 0.0225644, 0.02360834, 0.02474285, 0.02597247, 0.02730188, 0.02873606, 0.03028038, 0.03194078, 0.03372389, 0.03563715, 0.03763403, 0.0399012, 0.04249603, 0.04546956, 0.04887619, 0.05278887, 0.05727646, 0.06243561, 0.06836003, 0.07517834, 0.08301026, 0.09202512, 0.1023938, 0.1280584, 0.1620512, 0.2071345", \
                  "0.01491847, 0.01653214, 0.01816104, 0.01929407, 0.0206917, 0.02239551, 0.02337543, 0.02444773, 0.0256177, 0.02689058, 0.02827168, 0.0297664, 0.03138038, 0.03311953, 0.03499035, 0.03699993, 0.03915622, 0.04146813, 0.04394557, 0.04655901, 0.04953138, 0.05294355, 0.05685908, 0.06135153, 0.06651065, 0.07244079, 0.07925719, 0.08709279, 0.09610832, 0.1064828, 0.1321477, 0.1661547, 0.2112197", \
                  "0.01580894, 0.01760753, 0.01942363, 0.02068741, 0.02224718, 0.02415025, 0.0252457, 0.02644531, 0.02775522, 0.02918164, 0.03073081, 0.03240905, 0.03422284, 0.03617892, 0.03828452, 0.04054741, 0.04297615, 0.04558029, 0.04837044, 0.05135843, 0.05455667, 0.05796776, 0.06188456, 0.06638054, 0.07154064, 0.07747225, 0.08429025, 0.09213298, 0.1011484, 0.1115267, 0.1372004, 0.1712074, 0.2162839", \
                  "0.01665463, 0.01866318, 0.02069154, 0.02210331, 0.02384618, 0.0259736, 0.02719881, 0.02854108, 0.03000758, 0.0316055, 0.03334213, 0.03522489, 0.03726132, 0.03945921, 0.04182676, 0.0443727, 0.04710641, 0.05003827, 0.05317971, 0.05654345, 0.06014359, 0.0639957, 0.06809642, 0.07258988, 0.07775369, 0.08368666, 0.09050729, 0.09835283, 0.1073719, 0.1177462, 0.1434244, 0.1774391, 0.2225111", \
                  "0.01741124, 0.01965721, 0.02192556, 0.02350455, 0.02545415, 0.02783456, 0.02920585, 0.03070857, 0.03235091, 0.03414117, 0.0360878, 0.03819937, 0.04048468, 0.04295279, 0.04561309, 0.04847549, 0.05155054, 0.05484967, 0.05838537, 0.0621714, 0.06622298, 0.07055696, 0.07519185, 0.08014796, 0.08542768, 0.09136021, 0.09818206, 0.1060257, 0.1150438, 0.1254223, 0.1511009, 0.1851197, 0.2301972", \
                  "0.01802552, 0.02053902, 0.0230779, 0.02484539, 0.027028, 0.02969333, 0.03122906, 0.03291225, 0.03475222, 0.03675845, 0.03894062, 0.04130863, 0.04387265, 0.04664314, 0.04963097, 0.05284747, 0.05630463, 0.06001526, 0.06399313, 0.06825338, 0.07281254, 0.07768885, 0.0829024, 0.08847521, 0.09443139, 0.1007972, 0.107653, 0.1154934, 0.1245139, 0.1348913, 0.1605739, 0.1945928, 0.2396732", \
                  "0.0184317, 0.02124561, 0.02408864, 0.02606821, 0.02851301, 0.03149899, 0.03321968, 0.03510584, 0.03716796, 0.0394168, 0.04186338, 0.04451901, 0.04739538, 0.05050453, 0.05385898, 0.05747179, 0.06135663, 0.06552802, 0.07000146, 0.07479366, 0.07992284, 0.08540889, 0.09127363, 0.09754103, 0.1042373, 0.1113911, 0.1190335, 0.1271823, 0.1362029, 0.1465779, 0.1722537, 0.20627, 0.2513539", \
                  "0.01854749, 0.02169762, 0.02488158, 0.02709911, 0.02983834, 0.03318464, 0.03511327, 0.03722756, 0.0395394, 0.04206085, 0.04480444, 0.04778298, 0.05100975, 0.05449856, 0.05826372, 0.06232024, 0.06668382, 0.07137102, 0.07639941, 0.08178775, 0.08755626, 0.09372688, 0.1003235, 0.1073722, 0.1149018, 0.1229432, 0.1315307, 0.140701, 0.150494, 0.1609977, 0.1866717, 0.2206811, 0.265755", \
                  "0.01827045, 0.02179527, 0.02535985, 0.02784346, 0.03091235, 0.03466255, 0.03682446, 0.03919489, 0.04178711, 0.04461477, 0.04769198, 0.05103318, 0.05465337, 0.05856822, 0.06279405, 0.0673479, 0.07224778, 0.07751261, 0.08316239, 0.08921839, 0.09570331, 0.1026416, 0.1100597, 0.1179863, 0.1264528, 0.1354932, 0.1451447, 0.1554477, 0.1664461, 0.1781872, 0.2044585, 0.2384607, 0.2835253", \
                  "0.01747289, 0.02141369, 0.02540151, 0.02818152, 0.03161809, 0.03581952, 0.03824239, 0.04089953, 0.04380589, 0.04697692, 0.05042837, 0.05417656, 0.05823841, 0.06263154, 0.06737433, 0.07248618, 0.07798748, 0.08389969, 0.09024569, 0.09704961, 0.1043372, 0.1121358, 0.1204752, 0.129387, 0.1389058, 0.149069, 0.1599174, 0.1714954, 0.1838509, 0.1970361, 0.2261246, 0.2603928, 0.3054426", \
                  "0.01599539, 0.02039655, 0.02485346, 0.02796233, 0.03180746, 0.0365111, 0.03922484, 0.04220188, 0.04545914, 0.04901403, 0.05288438, 0.0570885, 0.06164542, 0.06657493, 0.07189778, 0.07763569, 0.08381172, 0.09045018, 0.09757681, 0.1052191, 0.1134062, 0.1221691, 0.1315411, 0.1415578, 0.1522576, 0.1636818, 0.1758754, 0.1888871, 0.2027696, 0.2175801, 0.2502381, 0.2874166, 0.3324821", \
                  "0.01363812, 0.01854769, 0.02352316, 0.0269959, 0.0312936, 0.03655429, 0.03959105, 0.04292373, 0.04657155, 0.0505542, 0.05489186, 0.05960523, 0.06471579, 0.0702458, 0.07621853, 0.08265842, 0.08959121, 0.09704431, 0.1050468, 0.1136294, 0.1228252, 0.1326693, 0.1431991, 0.1544548, 0.1664793, 0.1793187, 0.1930229, 0.2076455, 0.2232447, 0.2398837, 0.2765588, 0.3182837, 0.365831", \
                  "0.0101499, 0.01562008, 0.02116776, 0.02504241, 0.0298402, 0.03571724, 0.03911178, 0.04283869, 0.04691982, 0.05137762, 0.05623502, 0.06151546, 0.06724335, 0.07344384, 0.08014301, 0.08736847, 0.09514902, 0.1035153, 0.1124999, 0.1221374, 0.1324648, 0.1435216, 0.1553502, 0.1679955, 0.1815059, 0.1959332, 0.2113328, 0.2277644, 0.2452926, 0.263987, 0.3051807, 0.3520222, 0.4052976", \
                  "0.005214775, 0.01130221, 0.0174809, 0.02179899, 0.02714891, 0.03370684, 0.03749688, 0.04165986, 0.04622072, 0.05120491, 0.05663861, 0.06254872, 0.0689629, 0.07590973, 0.08341883, 0.09152127, 0.1002494, 0.1096376, 0.1197223, 0.1305423, 0.1421388, 0.1545561, 0.1678416, 0.182046, 0.1972236, 0.2134325, 0.2307348, 0.2491973, 0.2688918, 0.2898955, 0.3361695, 0.3887671, 0.4485572", \
                  "-0.0015633, 0.005203109, 0.01207691, 0.01688388, 0.02284301, 0.03015262, 0.03437943, 0.03902422, 0.04411521, 0.04968165, 0.05575316, 0.06236077, 0.06953594, 0.07731127, 0.08572075, 0.09479938, 0.1045841, 0.1151133, 0.1264279, 0.1385712, 0.1515895, 0.1655321, 0.1804519, 0.1964056, 0.2134539, 0.2316621, 0.2510999, 0.2718421, 0.2939688, 0.3175662, 0.3695494, 0.4286203, 0.4957399", \
                  "-0.005793391, 0.001337147, 0.008584109, 0.01365395, 0.0199408, 0.02765481, 0.0321168, 0.03702096, 0.04239754, 0.04827748, 0.05469294, 0.06167646, 0.06926209, 0.07748475, 0.0863806, 0.09598729, 0.1063438, 0.1174915, 0.1294735, 0.1423357, 0.1561269, 0.1708995, 0.186709, 0.2036155, 0.2216832, 0.240981, 0.2615826, 0.2835673, 0.3070199, 0.3320312, 0.3871283, 0.4497313, 0.5208519", \
                  "-0.01067831, -0.003166666, 0.004471683, 0.00981725, 0.01644806, 0.02458685, 0.02929585, 0.03447267, 0.04014923, 0.04635891, 0.05313551, 0.06051441, 0.06853178, 0.07722503, 0.08663289, 0.09679549, 0.1077548, 0.1195546, 0.1322408, 0.1458623, 0.1604706, 0.1761208, 0.192872, 0.2107873, 0.2299344, 0.2503863, 0.272221, 0.2955222, 0.3203797, 0.3468895, 0.4052866, 0.4716343, 0.546998", \
                  "-0.01629851, -0.008388152, -0.0003399695, 0.005294831, 0.01228643, 0.02087135, 0.02583976, 0.03130291, 0.03729472, 0.04385078, 0.05100718, 0.05880168, 0.06727294, 0.07646114, 0.08640755, 0.09715538, 0.1087494, 0.1212366, 0.1346656, 0.1490884, 0.1645597, 0.1811379, 0.1988849, 0.2178678, 0.2381579, 0.2598323, 0.2829731, 0.3076691, 0.3340151, 0.3621128, 0.4240075, 0.4943251, 0.5741879", \
                  "-0.02274382, -0.01441692, -0.005939416, -1.732535e-06, 0.007368439, 0.01642144, 0.02166241, 0.02742613, 0.03374937, 0.04066928, 0.04822478, 0.05645608, 0.06540456, 0.07511307, 0.08562602, 0.09698964, 0.1092519, 0.1224628, 0.1366748, 0.1519429, 0.1683251, 0.1858834, 0.2046836, 0.2247958, 0.2462958, 0.2692643, 0.2937888, 0.3199624, 0.3478857, 0.377666, 0.4432675, 0.5177932, 0.6024267", \
                  "-0.03011359, -0.02135208, -0.01242576, -0.006170662, 0.00159638, 0.0111403, 0.01666721, 0.02274675, 0.02941773, 0.03672006, 0.04469505, 0.0533855, 0.06283542, 0.07309097, 0.08419964, 0.09621101, 0.1091764, 0.1231493, 0.138186, 0.1543451, 0.1716884, 0.1902816, 0.2101942, 0.2315006, 0.2542805, 0.2786193, 0.3046088, 0.3323478, 0.3619421, 0.3935053, 0.4630352, 0.5420215, 0.631713", \
                  "-0.03851838, -0.02930403, -0.01990897, -0.01332189, -0.005139265, 0.004919576, 0.01074654, 0.0171575, 0.02419382, 0.03189782, 0.04031325, 0.04948613, 0.05946322, 0.07029378, 0.08202877, 0.09472119, 0.1084262, 0.1232012, 0.139106, 0.1562038, 0.1745604, 0.1942454, 0.2153328, 0.2379011, 0.2620346, 0.2878232, 0.3153637, 0.3447604, 0.376125, 0.4095774, 0.4832703, 0.5669847, 0.6620387");
        }
        rise_transition ("delay_template_25x33_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.003602638, 0.004776856, 0.00633379, 0.007293306, 0.008398181, 0.009670434, 0.01113542, 0.01282235, 0.01476482, 0.01700157, 0.01957716, 0.02254294, 0.025958, 0.02989042, 0.03441857, 0.03963269, 0.04563671, 0.05255029, 0.06051121, 0.06967815, 0.0802338, 0.09238855, 0.1063846, 0.122501, 0.1410589, 0.1624281, 0.1870346, 0.2479953, 0.3288251, 0.436");
          values ("0.007053831, 0.008313336, 0.009724867, 0.01079174, 0.01220636, 0.01408206, 0.01523805, 0.01656915, 0.01810189, 0.01986683, 0.02189913, 0.02423929, 0.026934, 0.03003693, 0.03360995, 0.03772418, 0.04246174, 0.04791701, 0.05419869, 0.06143199, 0.06976107, 0.07935193, 0.0903957, 0.1031126, 0.1177558, 0.1346176, 0.1540337, 0.1763911, 0.2021355, 0.2317799, 0.3052218, 0.402601, 0.531719", \
                  "0.007053859, 0.008313369, 0.009724843, 0.01079172, 0.01220638, 0.01408206, 0.01523806, 0.01656915, 0.01810186, 0.01986683, 0.02189914, 0.02423932, 0.026934, 0.03003692, 0.03360995, 0.03772422, 0.04246173, 0.04791701, 0.0541987, 0.06143199, 0.06976102, 0.07935193, 0.09039571, 0.1031125, 0.1177559, 0.1346176, 0.1540336, 0.176391, 0.2021355, 0.23178, 0.3052219, 0.4026008, 0.5317191", \
                  "0.008540121, 0.009371049, 0.0104168, 0.01126722, 0.01245066, 0.01411904, 0.01523804, 0.01656911, 0.01810187, 0.01986683, 0.02189913, 0.02423932, 0.02693401, 0.03003691, 0.03360995, 0.0377242, 0.04246172, 0.04791698, 0.05419869, 0.06143197, 0.06976102, 0.07935193, 0.09039568, 0.1031126, 0.1177559, 0.1346176, 0.1540336, 0.1763911, 0.2021355, 0.23178, 0.3052219, 0.402601, 0.5317189", \
                  "0.01173994, 0.01218093, 0.01289001, 0.01353103, 0.01445717, 0.01580262, 0.01669263, 0.01774642, 0.01901581, 0.0205172, 0.02231303, 0.02444137, 0.02695716, 0.03003694, 0.03360991, 0.03772418, 0.04246174, 0.04791696, 0.05419868, 0.06143199, 0.06976101, 0.07935193, 0.09039573, 0.1031125, 0.1177559, 0.1346176, 0.1540336, 0.1763911, 0.2021355, 0.23178, 0.3052219, 0.402601, 0.5317189", \
                  "0.0132377, 0.01425465, 0.01499299, 0.01547733, 0.01624334, 0.01740785, 0.01819078, 0.01913247, 0.0202734, 0.02164966, 0.0233027, 0.02528053, 0.02763831, 0.03043919, 0.03376624, 0.03772421, 0.04246173, 0.047917, 0.05419868, 0.06143195, 0.06976106, 0.0793519, 0.0903957, 0.1031126, 0.1177559, 0.1346176, 0.1540336, 0.176391, 0.2021355, 0.2317799, 0.3052218, 0.4026008, 0.531719", \
                  "0.01480504, 0.01595028, 0.0171209, 0.01794502, 0.01877999, 0.01970795, 0.0203643, 0.02118681, 0.02219404, 0.02342058, 0.0249159, 0.02672663, 0.02889879, 0.03150404, 0.03461477, 0.0383239, 0.04272797, 0.04793756, 0.05419869, 0.06143198, 0.06976107, 0.0793519, 0.09039572, 0.1031125, 0.1177559, 0.1346175, 0.1540336, 0.1763911, 0.2021354, 0.23178, 0.3052218, 0.4026008, 0.5317189", \
                  "0.0166044, 0.01789954, 0.01921607, 0.02013902, 0.02128746, 0.02270452, 0.02342687, 0.02409339, 0.02493746, 0.02600096, 0.02731902, 0.02894363, 0.03091042, 0.03330647, 0.03617878, 0.03964411, 0.04377285, 0.04870216, 0.05456062, 0.06148594, 0.069761, 0.07935192, 0.09039571, 0.1031125, 0.1177559, 0.1346176, 0.1540336, 0.176391, 0.2021355, 0.23178, 0.3052219, 0.4026009, 0.531719", \
                  "0.01866591, 0.02013511, 0.02162078, 0.02265839, 0.02394528, 0.02552769, 0.02644571, 0.02745798, 0.02857219, 0.02961904, 0.03073056, 0.03214207, 0.03389654, 0.03604255, 0.03866684, 0.04185092, 0.04568278, 0.05029693, 0.05580485, 0.06237951, 0.07017376, 0.07941229, 0.09039572, 0.1031125, 0.1177559, 0.1346175, 0.1540336, 0.1763911, 0.2021354, 0.23178, 0.3052219, 0.4026009, 0.5317191", \
                  "0.02102793, 0.02269853, 0.02437975, 0.02554963, 0.02699632, 0.02876905, 0.02979504, 0.03092393, 0.03216439, 0.03352506, 0.03501575, 0.03660934, 0.03809568, 0.03998527, 0.04232452, 0.04519816, 0.04870691, 0.05296049, 0.05809425, 0.06425537, 0.0716221, 0.08039992, 0.09082588, 0.1031535, 0.1177559, 0.1346175, 0.1540336, 0.1763911, 0.2021355, 0.23178, 0.3052218, 0.4026009, 0.5317189", \
                  "0.02373124, 0.0256356, 0.02754359, 0.02886653, 0.03049777, 0.03249008, 0.03364013, 0.03490334, 0.03628852, 0.03780514, 0.03946354, 0.04127479, 0.04325123, 0.04540634, 0.04745956, 0.0500043, 0.05315722, 0.0570286, 0.06173709, 0.06744495, 0.07433018, 0.08258963, 0.09245856, 0.1042078, 0.1181414, 0.1346196, 0.1540336, 0.176391, 0.2021355, 0.2317799, 0.3052219, 0.4026009, 0.5317191", \
                  "0.02681429, 0.0289912, 0.03116334, 0.03266455, 0.03451009, 0.03675695, 0.03805035, 0.03946855, 0.04102062, 0.04271678, 0.0445677, 0.0465853, 0.04878246, 0.05117349, 0.05377382, 0.05660083, 0.05939309, 0.06284823, 0.06710823, 0.07233045, 0.07867092, 0.0863564, 0.09560785, 0.1066949, 0.1199287, 0.1356679, 0.1543178, 0.176391, 0.2021354, 0.2317799, 0.3052219, 0.4026009, 0.5317191", \
                  "0.03031185, 0.03280673, 0.03528775, 0.03699719, 0.03909305, 0.04163666, 0.04309715, 0.04469544, 0.04644113, 0.04834501, 0.0504183, 0.05267358, 0.05512454, 0.05778617, 0.06067507, 0.0638093, 0.06720918, 0.07087047, 0.07464878, 0.07935046, 0.08512093, 0.09217189, 0.1007405, 0.1110921, 0.1235372, 0.1384411, 0.1562088, 0.1773066, 0.202282, 0.23178, 0.3052218, 0.402601, 0.5317191", \
                  "0.03425827, 0.03712183, 0.03996302, 0.04191606, 0.04430524, 0.04719639, 0.04885224, 0.05066078, 0.05263254, 0.05477835, 0.05711009, 0.05964113, 0.06238573, 0.06535959, 0.06858033, 0.07206735, 0.07584184, 0.07992779, 0.08435099, 0.08902659, 0.09420256, 0.1005932, 0.1084189, 0.1179692, 0.1295391, 0.1435024, 0.1602717, 0.1803137, 0.204166, 0.2324672, 0.3052219, 0.4026009, 0.5317191", \
                  "0.03869396, 0.04197933, 0.04523709, 0.04747374, 0.05020542, 0.05350325, 0.05538802, 0.05744312, 0.05967938, 0.0621084, 0.06474231, 0.06759496, 0.07068112, 0.07401757, 0.07762262, 0.08151662, 0.08572248, 0.09026512, 0.09517252, 0.1004755, 0.1062079, 0.1122331, 0.1193109, 0.128009, 0.1386363, 0.1515684, 0.1672175, 0.1860669, 0.208656, 0.2356129, 0.3056204, 0.402601, 0.531719", \
                  "0.04367281, 0.04743199, 0.05116469, 0.05372757, 0.05685578, 0.06062761, 0.06277982, 0.0651235, 0.0676697, 0.07043048, 0.07341833, 0.07664741, 0.08013305, 0.08389252, 0.08794488, 0.0923117, 0.0970168, 0.1020868, 0.1075512, 0.113443, 0.1197984, 0.1266576, 0.1340648, 0.1419836, 0.1516512, 0.1634788, 0.1779178, 0.1954369, 0.2166031, 0.2420476, 0.3087453, 0.4027271, 0.5317191", \
                  "0.04927096, 0.05355056, 0.0578145, 0.06074692, 0.06432847, 0.06864629, 0.07110869, 0.07378799, 0.07669597, 0.0798445, 0.08324673, 0.08691681, 0.09087038, 0.09512481, 0.09970031, 0.1046184, 0.1099046, 0.1155864, 0.1216954, 0.1282663, 0.135338, 0.1429532, 0.1511593, 0.1600092, 0.1694586, 0.1802084, 0.1933865, 0.2094888, 0.2290955, 0.2528454, 0.3158097, 0.4055835, 0.5317189", \
                  "0.05559459, 0.0604331, 0.06527866, 0.06862135, 0.07271182, 0.07764987, 0.08046716, 0.08353288, 0.08685874, 0.09045774, 0.09434258, 0.09852756, 0.1030286, 0.1078629, 0.1130505, 0.1186141, 0.124579, 0.1309745, 0.1378329, 0.1451912, 0.1530906, 0.1615767, 0.1707002, 0.1805175, 0.1910901, 0.2024864, 0.2147472, 0.229435, 0.2473943, 0.2693085, 0.3281119, 0.4131404, 0.5339454", \
                  "0.06278882, 0.06821459, 0.07368259, 0.07747124, 0.08212144, 0.08775104, 0.09096819, 0.09447168, 0.09827464, 0.1023903, 0.106832, 0.1116141, 0.116752, 0.1222632, 0.128167, 0.1344857, 0.1412452, 0.1484749, 0.1562083, 0.1644843, 0.1733455, 0.1828402, 0.1930226, 0.2039526, 0.2156968, 0.2283281, 0.2419272, 0.2565521, 0.2729341, 0.2929817, 0.347281, 0.4269976, 0.5417767", \
                  "0.07104431, 0.07707456, 0.08319546, 0.08745854, 0.09271208, 0.09909718, 0.1027561, 0.1067473, 0.1110856, 0.1157854, 0.1208612, 0.1263276, 0.1321998, 0.1384949, 0.1452317, 0.1524317, 0.1601201, 0.1683259, 0.1770834, 0.1864311, 0.1964141, 0.2070825, 0.2184935, 0.2307109, 0.2438055, 0.2578553, 0.2729475, 0.289177, 0.3066491, 0.3254946, 0.3752367, 0.4491375, 0.5571446", \
                  "0.0756444, 0.0819805, 0.08843554, 0.09294397, 0.09851228, 0.1052959, 0.1091903, 0.1134423, 0.118069, 0.1230855, 0.1285071, 0.1343489, 0.1406261, 0.1473558, 0.154556, 0.1622483, 0.1704573, 0.1792111, 0.1885437, 0.1984941, 0.209107, 0.2204341, 0.2325331, 0.2454698, 0.2593175, 0.2741566, 0.2900773, 0.3071776, 0.3255675, 0.3453653, 0.3931709, 0.4640558, 0.5683979", \
                  "0.08060699, 0.08724923, 0.09404184, 0.09879992, 0.1046902, 0.1118847, 0.1160221, 0.1205456, 0.1254733, 0.130822, 0.1366079, 0.1428471, 0.1495549, 0.1567478, 0.1644448, 0.172666, 0.1814347, 0.1907798, 0.2007339, 0.2113355, 0.22263, 0.234669, 0.2475119, 0.2612251, 0.2758841, 0.2915723, 0.3083829, 0.3264174, 0.3457892, 0.366622, 0.4141021, 0.4819828, 0.5825011", \
                  "0.08597208, 0.09292051, 0.1000532, 0.1050638, 0.1112822, 0.1188971, 0.1232857, 0.1280903, 0.1333309, 0.1390262, 0.1451943, 0.1518516, 0.159015, 0.1667008, 0.1749273, 0.1837143, 0.1930852, 0.2030665, 0.2136911, 0.2249968, 0.237028, 0.2498372, 0.2634835, 0.2780358, 0.2935704, 0.3101733, 0.3279406, 0.3469778, 0.3674024, 0.3893422, 0.4382968, 0.5032626, 0.5998486", \
                  "0.09178762, 0.09903927, 0.1065131, 0.1117785, 0.1183294, 0.1263739, 0.1310197, 0.1361133, 0.1416777, 0.1477331, 0.1543001, 0.1613963, 0.1690389, 0.1772464, 0.186036, 0.1954272, 0.2054425, 0.2161081, 0.2274547, 0.23952, 0.2523474, 0.2659889, 0.2805044, 0.2959631, 0.312443, 0.3300327, 0.3488306, 0.368946, 0.3905004, 0.4136264, 0.4651954, 0.5282503, 0.6208565", \
                  "0.09810291, 0.105656, 0.1134699, 0.1189921, 0.1258785, 0.1343596, 0.1392682, 0.1446585, 0.1505559, 0.1569837, 0.1639648, 0.1715188, 0.1796651, 0.1884219, 0.1978073, 0.207841, 0.2185444, 0.2299425, 0.2420657, 0.2549489, 0.2686359, 0.2831768, 0.2986319, 0.3150709, 0.3325722, 0.3512269, 0.3711361, 0.3924119, 0.4151803, 0.4395791, 0.493891, 0.557296, 0.6459822", \
                  "0.1049786, 0.1128272, 0.1209802, 0.1267581, 0.1339835, 0.1429058, 0.1480818, 0.1537746, 0.1600134, 0.166825, 0.1742342, 0.1822638, 0.190935, 0.2002682, 0.2102818, 0.2209956, 0.2324312, 0.2446119, 0.2575668, 0.2713303, 0.2859432, 0.3014554, 0.317926, 0.3354241, 0.3540299, 0.373835, 0.3949431, 0.4174702, 0.4415449, 0.4673105, 0.5245612, 0.5906781, 0.6756861");
        }
        fall_transition ("delay_template_25x33_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.04312144, 0.05313293, 0.06546878, 0.08066863, 0.09939743, 0.1224745, 0.1509093, 0.1859459, 0.2291169, 0.2823108, 0.3478548, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.8900514, 0.9879849, 1.096694, 1.217365, 1.351313, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.003602638, 0.004776856, 0.00633379, 0.007293306, 0.008398181, 0.009670434, 0.01113542, 0.01282235, 0.01476482, 0.01700157, 0.01957716, 0.02254294, 0.025958, 0.02989042, 0.03441857, 0.03963269, 0.04563671, 0.05255029, 0.06051121, 0.06967815, 0.0802338, 0.09238855, 0.1063846, 0.122501, 0.1410589, 0.1624281, 0.1870346, 0.2479953, 0.3288251, 0.436");
          values ("0.00372013, 0.00411351, 0.004614488, 0.005022638, 0.005645456, 0.006509315, 0.007041671, 0.00765466, 0.008360555, 0.009173377, 0.0101093, 0.01118705, 0.01242806, 0.01385706, 0.01550254, 0.01739729, 0.0195791, 0.02209142, 0.02498433, 0.02831552, 0.03215133, 0.03656825, 0.04165429, 0.04751082, 0.05425456, 0.0620199, 0.07096166, 0.08125803, 0.09311419, 0.1067665, 0.1405889, 0.1854352, 0.2448984", \
                  "0.005127108, 0.00532711, 0.005663881, 0.005962483, 0.006409619, 0.007058503, 0.007480166, 0.007988321, 0.008592137, 0.009313564, 0.01016572, 0.01118704, 0.01242805, 0.01385704, 0.01550254, 0.0173973, 0.0195791, 0.02209142, 0.02498435, 0.0283155, 0.03215131, 0.03656824, 0.04165427, 0.04751082, 0.05425456, 0.06201991, 0.07096167, 0.08125799, 0.09311418, 0.1067665, 0.1405889, 0.1854352, 0.2448984", \
                  "0.006416126, 0.006947094, 0.007493744, 0.007881215, 0.00833049, 0.008762395, 0.009069657, 0.009461187, 0.009940457, 0.01053287, 0.01124307, 0.01210602, 0.01314144, 0.01437702, 0.01584446, 0.01758525, 0.0196416, 0.02209143, 0.02498435, 0.02831552, 0.03215134, 0.03656825, 0.04165426, 0.04751082, 0.05425456, 0.06201988, 0.07096164, 0.08125803, 0.09311419, 0.1067664, 0.1405889, 0.1854352, 0.2448984", \
                  "0.00805332, 0.00873702, 0.009432064, 0.00991998, 0.01052826, 0.01128119, 0.01172063, 0.01220726, 0.0127454, 0.0133397, 0.01386179, 0.01452298, 0.01534984, 0.01637165, 0.01761464, 0.01911885, 0.02092595, 0.02308827, 0.0256617, 0.02871589, 0.03233149, 0.03659157, 0.04165427, 0.04751078, 0.05425453, 0.06201992, 0.07096165, 0.08125802, 0.09311417, 0.1067664, 0.1405889, 0.1854352, 0.2448984", \
                  "0.009049249, 0.009827458, 0.01061479, 0.01116525, 0.01184904, 0.01269196, 0.01318229, 0.01372404, 0.0143218, 0.01498048, 0.01570547, 0.01650248, 0.01729087, 0.01817506, 0.01927604, 0.02063517, 0.02228827, 0.02429089, 0.02669838, 0.02957523, 0.03300052, 0.03706139, 0.04186892, 0.0475368, 0.05425455, 0.06201991, 0.07096163, 0.08125801, 0.09311416, 0.1067664, 0.1405889, 0.1854352, 0.2448984", \
                  "0.01018848, 0.01107371, 0.01196599, 0.01258791, 0.0133583, 0.01430474, 0.01485365, 0.01545889, 0.0161252, 0.01685782, 0.01766246, 0.01854521, 0.01951265, 0.02057187, 0.02167166, 0.02285632, 0.02433402, 0.02615189, 0.02836724, 0.03104, 0.03424814, 0.03808598, 0.04265461, 0.0480714, 0.05447739, 0.06203719, 0.07096167, 0.081258, 0.09311417, 0.1067664, 0.1405889, 0.1854352, 0.2448984", \
                  "0.01149973, 0.01250474, 0.01351492, 0.01421738, 0.01508569, 0.0161496, 0.01676527, 0.01744285, 0.01818751, 0.01900468, 0.0199003, 0.0208809, 0.02195355, 0.02312576, 0.02440569, 0.02580199, 0.0272645, 0.02886939, 0.03086306, 0.03330507, 0.03626828, 0.03984572, 0.0441411, 0.04927078, 0.05536992, 0.06260488, 0.07115955, 0.08125802, 0.09311418, 0.1067664, 0.1405889, 0.1854352, 0.2448984", \
                  "0.01301749, 0.01415683, 0.01529911, 0.0160918, 0.01706997, 0.018266, 0.01895689, 0.01971624, 0.02054948, 0.02146238, 0.02246125, 0.02355298, 0.02474501, 0.0260454, 0.02746294, 0.02900697, 0.03068755, 0.03251527, 0.03443089, 0.03660663, 0.03929691, 0.04258048, 0.04656344, 0.05136088, 0.05711454, 0.06398084, 0.0721459, 0.08182597, 0.09326253, 0.1067665, 0.1405889, 0.1854352, 0.2448984", \
                  "0.01478, 0.01607079, 0.0173616, 0.01825568, 0.01935722, 0.02070159, 0.02147695, 0.02232826, 0.02326119, 0.02428198, 0.02539732, 0.02661451, 0.02794142, 0.02938668, 0.0309596, 0.03267038, 0.03452986, 0.03654963, 0.03874214, 0.04112053, 0.0436172, 0.04657442, 0.05020574, 0.05463235, 0.0599912, 0.06643756, 0.07415911, 0.08336576, 0.09430104, 0.1072571, 0.1405889, 0.1854351, 0.2448983", \
                  "0.0168297, 0.01829148, 0.01974993, 0.02075835, 0.02199882, 0.02351007, 0.02438056, 0.02533523, 0.02638032, 0.02752256, 0.02876906, 0.03012759, 0.0316066, 0.03321522, 0.03496348, 0.03686217, 0.03892303, 0.04115877, 0.04358295, 0.0462101, 0.04905558, 0.0521359, 0.05542028, 0.05943247, 0.06434723, 0.07031951, 0.07753613, 0.0862054, 0.09657641, 0.1089302, 0.1409519, 0.1854352, 0.2448984", \
                  "0.01921523, 0.02086982, 0.02251758, 0.023655, 0.02505219, 0.02675164, 0.02772921, 0.02880039, 0.02997182, 0.03125074, 0.03264498, 0.03416276, 0.03581313, 0.0376059, 0.03955172, 0.04166226, 0.04395007, 0.04642881, 0.04911337, 0.05201958, 0.05516443, 0.0585661, 0.062244, 0.06618702, 0.07060873, 0.0760562, 0.08270544, 0.09077258, 0.1005021, 0.1121731, 0.1426995, 0.1856317, 0.2448984", \
                  "0.02199422, 0.02386515, 0.02572609, 0.02700906, 0.02858319, 0.03049501, 0.03159343, 0.03279583, 0.03410966, 0.03554264, 0.03710319, 0.03880029, 0.04064379, 0.04264405, 0.04481256, 0.04716179, 0.0497053, 0.05245781, 0.05543537, 0.05865518, 0.06213594, 0.06589767, 0.06996177, 0.07435116, 0.07909034, 0.08416614, 0.09019587, 0.09759105, 0.1065959, 0.1174969, 0.1463382, 0.1873665, 0.2449447", \
                  "0.02523549, 0.02734786, 0.02944789, 0.03089472, 0.03266827, 0.03481984, 0.03605455, 0.03740518, 0.03887963, 0.04048634, 0.04223441, 0.04413366, 0.04619452, 0.04842846, 0.05084781, 0.05346595, 0.05629759, 0.05935844, 0.06266591, 0.06623864, 0.07009695, 0.07426283, 0.07875974, 0.08361304, 0.0888497, 0.09449907, 0.1005922, 0.1072952, 0.1155054, 0.1255493, 0.1524851, 0.1913634, 0.2465151", \
                  "0.02902086, 0.0314014, 0.03376866, 0.03539914, 0.03739699, 0.03981879, 0.04120749, 0.04272551, 0.04438137, 0.04618428, 0.04814409, 0.05027128, 0.05257739, 0.05507465, 0.05777651, 0.06069758, 0.06385363, 0.0672618, 0.07094066, 0.0749107, 0.07919372, 0.08381384, 0.08879667, 0.09417004, 0.09996385, 0.1062102, 0.1129435, 0.120201, 0.1279918, 0.1371103, 0.161928, 0.1983802, 0.2507894", \
                  "0.03344689, 0.03612459, 0.03878943, 0.04062531, 0.04287483, 0.04560069, 0.04716292, 0.04886981, 0.05073068, 0.05275543, 0.05495458, 0.05733954, 0.0599226, 0.06271719, 0.06573787, 0.06900034, 0.07252182, 0.0763211, 0.08041827, 0.08483539, 0.08959641, 0.09472731, 0.1002561, 0.1062134, 0.1126318, 0.1195467, 0.1269961, 0.135021, 0.1436653, 0.152977, 0.1756394, 0.2093818, 0.2586977", \
                  "0.03862726, 0.04163452, 0.0446302, 0.04669528, 0.04922627, 0.0522934, 0.05405106, 0.05597082, 0.05806315, 0.06033856, 0.06280835, 0.06548504, 0.06838153, 0.07151252, 0.07489349, 0.07854151, 0.08247554, 0.08671561, 0.09128391, 0.09620449, 0.1015034, 0.1072088, 0.1133515, 0.1199648, 0.1270842, 0.1347488, 0.1430004, 0.1518838, 0.1614476, 0.1717442, 0.1947475, 0.2255583, 0.2714101", \
                  "0.04469604, 0.048069, 0.05143317, 0.05375404, 0.05659969, 0.06004922, 0.06202617, 0.0641856, 0.06653861, 0.06909674, 0.0718725, 0.07487897, 0.07813036, 0.08164219, 0.08543116, 0.08951564, 0.09391592, 0.098654, 0.1037539, 0.109242, 0.1151466, 0.1214987, 0.1283317, 0.1356822, 0.1435892, 0.1520951, 0.1612458, 0.1710911, 0.1816839, 0.1930818, 0.218547, 0.2483366, 0.2904022", \
                  "0.05181385, 0.0555936, 0.05936821, 0.06197426, 0.06517136, 0.06904896, 0.07127193, 0.07370015, 0.07634612, 0.07922276, 0.0823435, 0.08572262, 0.08937539, 0.09331826, 0.09756935, 0.1021484, 0.1070769, 0.1123786, 0.1180796, 0.1242085, 0.1307963, 0.1378771, 0.1454873, 0.1536669, 0.1624587, 0.1719095, 0.1820695, 0.1929928, 0.2047382, 0.217369, 0.2455641, 0.2781934, 0.3174426", \
                  "0.06017648, 0.0644064, 0.06863773, 0.07156194, 0.07515176, 0.07950807, 0.08200645, 0.08473617, 0.087711, 0.09094548, 0.09445441, 0.09825349, 0.1023593, 0.1067898, 0.111564, 0.1167031, 0.1222303, 0.1281709, 0.1345529, 0.141407, 0.1487673, 0.1566704, 0.1651568, 0.1742701, 0.1840575, 0.1945699, 0.205863, 0.217996, 0.2310336, 0.2450449, 0.276295, 0.3124205, 0.35421", \
                  "0.06489793, 0.06936975, 0.07384764, 0.07694395, 0.08074708, 0.08536372, 0.08801164, 0.09090547, 0.09405931, 0.09748894, 0.1012097, 0.1052379, 0.1095915, 0.1142887, 0.1193495, 0.1247958, 0.1306516, 0.1369429, 0.1436988, 0.150951, 0.158735, 0.167089, 0.1760551, 0.1856791, 0.1960102, 0.2071025, 0.2190135, 0.2318061, 0.2455474, 0.2603106, 0.2932223, 0.3312477, 0.3752121", \
                  "0.07002497, 0.07474996, 0.07948707, 0.08276487, 0.08679274, 0.09168443, 0.09449083, 0.09755822, 0.1009017, 0.1045377, 0.1084828, 0.1127544, 0.1173705, 0.1223508, 0.127716, 0.1334891, 0.1396944, 0.146359, 0.153513, 0.1611892, 0.1694242, 0.178258, 0.1877344, 0.1979011, 0.2088099, 0.2205171, 0.2330838, 0.2465752, 0.2610623, 0.2766216, 0.3112922, 0.351327, 0.3975899", \
                  "0.07559834, 0.08058662, 0.08559508, 0.08906417, 0.09332897, 0.09851078, 0.1014845, 0.1047357, 0.1082799, 0.1121346, 0.1163172, 0.1208463, 0.1257409, 0.1310216, 0.1367103, 0.1428304, 0.1494071, 0.1564691, 0.164047, 0.1721749, 0.1808902, 0.1902346, 0.2002538, 0.2109975, 0.2225203, 0.2348807, 0.2481427, 0.2623753, 0.2776526, 0.294055, 0.3305873, 0.3727476, 0.4214412", \
                  "0.08166132, 0.08692349, 0.09221572, 0.09588486, 0.1003991, 0.1058872, 0.109038, 0.112483, 0.1162393, 0.1203253, 0.1247597, 0.1295618, 0.1347518, 0.1403512, 0.1463827, 0.1528713, 0.1598432, 0.1673277, 0.1753565, 0.1839651, 0.193192, 0.2030804, 0.2136775, 0.2250351, 0.2372104, 0.2502646, 0.264265, 0.2792837, 0.2953988, 0.3126947, 0.3511977, 0.3956071, 0.4468705", \
                  "0.08826527, 0.09380932, 0.0993975, 0.1032766, 0.1080524, 0.1138627, 0.1172001, 0.1208501, 0.1248308, 0.1291617, 0.1338625, 0.1389536, 0.1444563, 0.1503932, 0.1567887, 0.1636685, 0.1710601, 0.1789937, 0.1875023, 0.1966222, 0.2063939, 0.2168615, 0.2280738, 0.2400851, 0.2529544, 0.2667465, 0.2815308, 0.297384, 0.3143876, 0.3326302, 0.3732207, 0.4200095, 0.4739907", \
                  "0.09546558, 0.1013004, 0.1071947, 0.1112925, 0.1163423, 0.1224914, 0.1260256, 0.1298912, 0.1341093, 0.1386991, 0.1436815, 0.1490783, 0.1549126, 0.1612076, 0.1679887, 0.1752835, 0.1831203, 0.1915312, 0.2005499, 0.210214, 0.2205652, 0.2316494, 0.2435175, 0.2562247, 0.2698328, 0.2844093, 0.300027, 0.3167663, 0.3347127, 0.3539592, 0.396761, 0.4460683, 0.5029241");
        }
      }
    }
  }
}
