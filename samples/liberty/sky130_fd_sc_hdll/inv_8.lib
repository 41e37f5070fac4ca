/*
 * Written by `acxpi run` (module acxpi.liberty.build).
 * Tables: predicted by the fitted driver (form phys-caps-timed) on the grid below, not simulated
 * point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.
 * Nothing is read from the kit's Liberty.
 * max_transition: the slew axis end. max_capacitance: the load axis end, a rule and not
 * a measurement: the smaller of 1.5x the study's heaviest net with a predicted
 * receiver and the load at which the drive deck's stage rule puts the output transition
 * at the slew axis end.
 * Fit points of inv_8 (input slew, load): f0 (10 ps, 1 fF), f1 (10 ps, 436 fF), f2 (1500 ps, 1 fF), f3 (1500 ps, 436 fF), f4 (80 ps, 31.2466 fF), f5 (500 ps, 194.701 fF), f6 (1000 ps, 10.8333 fF), f7 (200 ps, 3.38618 fF).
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
  lu_table_template ("delay_template_15x18_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
    index_2 ("0.0005, 0.001545454, 0.002717059, 0.004776856, 0.008398181, 0.01113542, 0.01476482, 0.01957716, 0.025958, 0.03441857, 0.04563671, 0.06051121, 0.0802338, 0.1063846, 0.1410589, 0.1870346, 0.2479953, 0.436");
  }
  cell ("sky130_fd_sc_hdll__inv_8") {
    area : 12.512;
    pin ("A") {
      direction : input;
      capacitance : 0.01803653;
      rise_capacitance : 0.01803822;
      fall_capacitance : 0.01803483;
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
        cell_rise ("delay_template_15x18_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.004776856, 0.008398181, 0.01113542, 0.01476482, 0.01957716, 0.025958, 0.03441857, 0.04563671, 0.06051121, 0.0802338, 0.1063846, 0.1410589, 0.1870346, 0.2479953, 0.436");
          values ("0.01302122, 0.01415642, 0.01541606, 0.0175604, 0.02123032, 0.02394427, 0.02744428, 0.03200673, 0.03791986, 0.04560053, 0.05560939, 0.06871023, 0.08587391, 0.1084962, 0.1383857, 0.1778149, 0.2301391, 0.3908213", \
                  "0.01542772, 0.01649631, 0.0176932, 0.01977899, 0.02336949, 0.02603239, 0.02949925, 0.03403518, 0.03995559, 0.04764022, 0.05768962, 0.07085358, 0.08810234, 0.1107353, 0.1406612, 0.1802306, 0.2325408, 0.3933176", \
                  "0.01919371, 0.02021313, 0.02136782, 0.02336458, 0.02685139, 0.02945805, 0.03288426, 0.03737864, 0.04325415, 0.05095146, 0.06100768, 0.0741956, 0.0915103, 0.1142619, 0.1442118, 0.1837926, 0.2361395, 0.3970475", \
                  "0.02325434, 0.02487633, 0.02649651, 0.02898776, 0.03239322, 0.03493718, 0.03829879, 0.04273033, 0.04855117, 0.05621078, 0.06626444, 0.0794648, 0.09680503, 0.1196046, 0.1496124, 0.1892734, 0.2416311, 0.4027498", \
                  "0.02838822, 0.03046396, 0.03253807, 0.03572743, 0.04041103, 0.04343873, 0.04682759, 0.05117657, 0.0569308, 0.06451999, 0.07451165, 0.08768999, 0.1050256, 0.1278521, 0.1579293, 0.1976344, 0.2500991, 0.4113353", \
                  "0.03488009, 0.03753351, 0.04018618, 0.04426723, 0.05026237, 0.05413747, 0.05868668, 0.06398191, 0.06999205, 0.0774943, 0.08740917, 0.1005064, 0.1178018, 0.1406213, 0.1707424, 0.2104991, 0.26302, 0.4243692", \
                  "0.04302898, 0.04642019, 0.04981366, 0.05503863, 0.06271958, 0.0676857, 0.07351534, 0.08029852, 0.08813307, 0.09712872, 0.1073622, 0.120377, 0.1375888, 0.1603536, 0.1904389, 0.2302034, 0.282756, 0.4442554", \
                  "0.0532731, 0.05758312, 0.06190689, 0.06857959, 0.07841043, 0.08477477, 0.09225009, 0.1009505, 0.1109984, 0.1225291, 0.1356965, 0.1506791, 0.1680392, 0.1907108, 0.2207269, 0.2604459, 0.3129893, 0.4745677", \
                  "0.06635839, 0.07177127, 0.0772264, 0.08568289, 0.09820045, 0.1063292, 0.1158934, 0.1270401, 0.1399246, 0.1547162, 0.171605, 0.1908082, 0.2125795, 0.2371861, 0.2671396, 0.3067712, 0.3592593, 0.5208204", \
                  "0.083464, 0.0901559, 0.09694134, 0.1075288, 0.1233189, 0.1336281, 0.1457979, 0.1600208, 0.1764978, 0.1954446, 0.2170989, 0.2417295, 0.2696453, 0.3012063, 0.3368355, 0.3775368, 0.4299604, 0.5913721", \
                  "0.1063725, 0.1145172, 0.1228273, 0.1358892, 0.1555545, 0.1684906, 0.1838379, 0.2018565, 0.2228125, 0.2469861, 0.2746804, 0.3062323, 0.3420241, 0.3824956, 0.4281588, 0.4796137, 0.537567, 0.6989659", \
                  "0.1207858, 0.1297269, 0.1388747, 0.1533033, 0.1751323, 0.1895523, 0.2067123, 0.2269179, 0.2504799, 0.2777211, 0.3089868, 0.3446566, 0.3851581, 0.4309798, 0.4826877, 0.5409414, 0.6065156, 0.7723139", \
                  "0.137729, 0.1475178, 0.1575578, 0.1734433, 0.1975885, 0.2136062, 0.2327295, 0.2553205, 0.2817453, 0.31238, 0.347621, 0.387899, 0.4336936, 0.4855499, 0.5440949, 0.6100565, 0.6842853, 0.8627392", \
                  "0.1577365, 0.168428, 0.1794184, 0.196857, 0.2234754, 0.2412063, 0.2624441, 0.28762, 0.3171693, 0.3515356, 0.3911789, 0.4365913, 0.4883146, 0.5469586, 0.6132202, 0.687905, 0.7719499, 0.9726967", \
                  "0.1814636, 0.1931152, 0.2051183, 0.2242127, 0.2534701, 0.2730321, 0.2965377, 0.3244989, 0.3574373, 0.3958806, 0.4403705, 0.4914757, 0.5498124, 0.6160662, 0.6910147, 0.7755516, 0.8707119, 1.097932");
        }
        cell_fall ("delay_template_15x18_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.004776856, 0.008398181, 0.01113542, 0.01476482, 0.01957716, 0.025958, 0.03441857, 0.04563671, 0.06051121, 0.0802338, 0.1063846, 0.1410589, 0.1870346, 0.2479953, 0.436");
          values ("0.008623263, 0.009210833, 0.00985323, 0.01094691, 0.01276848, 0.01408635, 0.01578537, 0.01797507, 0.02080894, 0.02451293, 0.0293662, 0.03572493, 0.04413451, 0.05521315, 0.06990679, 0.0893439, 0.1150844, 0.1944445", \
                  "0.009974603, 0.01083577, 0.01169219, 0.01294998, 0.01475321, 0.01607279, 0.01777331, 0.01998147, 0.0228367, 0.02655354, 0.0314105, 0.0378019, 0.04621367, 0.05730543, 0.07200178, 0.09144564, 0.1171993, 0.196537", \
                  "0.01142744, 0.01249682, 0.01356728, 0.01521176, 0.0176133, 0.01915473, 0.02086101, 0.02306455, 0.0259347, 0.02966531, 0.03454551, 0.04095098, 0.04936895, 0.06049205, 0.07518637, 0.09463281, 0.1203964, 0.1997745", \
                  "0.0130659, 0.01438361, 0.01570991, 0.01776161, 0.0207853, 0.02273895, 0.02502851, 0.02768838, 0.0306969, 0.03443612, 0.039332, 0.04575173, 0.05419396, 0.06532918, 0.0800334, 0.09950026, 0.125268, 0.2046422", \
                  "0.01485304, 0.01647642, 0.01811453, 0.02065904, 0.02443559, 0.02689198, 0.0297838, 0.03315518, 0.03705548, 0.0415443, 0.04665592, 0.05308549, 0.06154146, 0.07269264, 0.08741335, 0.1068878, 0.132669, 0.2120761", \
                  "0.01660643, 0.01862415, 0.02066097, 0.02382792, 0.02854064, 0.03161681, 0.03525042, 0.03950169, 0.04443479, 0.05012213, 0.05665029, 0.06412592, 0.07275687, 0.08391109, 0.09864677, 0.1181315, 0.1439184, 0.2233352", \
                  "0.01798988, 0.02051345, 0.02306134, 0.02702405, 0.03292558, 0.03678279, 0.04134607, 0.04669621, 0.05291903, 0.06010828, 0.06837049, 0.07783198, 0.0886457, 0.1009964, 0.1157572, 0.1352416, 0.1610336, 0.2404615", \
                  "0.01851294, 0.02167571, 0.02487061, 0.02984208, 0.0372501, 0.04209474, 0.04782987, 0.05456061, 0.06240013, 0.07147191, 0.08191308, 0.09388002, 0.1075563, 0.1231609, 0.1409557, 0.1613068, 0.18709, 0.2665031", \
                  "0.01742542, 0.02138354, 0.02538607, 0.03162165, 0.04092599, 0.04701636, 0.05423023, 0.06270099, 0.07257364, 0.08400796, 0.09718228, 0.1122972, 0.1295817, 0.1493018, 0.1717715, 0.1973614, 0.2265071, 0.3061276", \
                  "0.01356538, 0.01849936, 0.02349514, 0.03129117, 0.04295093, 0.05059742, 0.05966529, 0.07032381, 0.08275591, 0.09716358, 0.1137735, 0.1328425, 0.1546625, 0.1795672, 0.2079421, 0.2402368, 0.2769779, 0.3664397", \
                  "0.005112347, 0.01123327, 0.01743972, 0.0271421, 0.04169142, 0.0512564, 0.06262066, 0.0760026, 0.09163616, 0.1097763, 0.1307072, 0.1547511, 0.1822761, 0.2137046, 0.2495204, 0.2902799, 0.3366278, 0.4492115", \
                  "-0.001677494, 0.005127078, 0.01203238, 0.02283778, 0.03906242, 0.04974205, 0.0624436, 0.07741687, 0.09492837, 0.1152671, 0.1387524, 0.165744, 0.1966531, 0.2319521, 0.2721836, 0.3179706, 0.3700305, 0.4964274", \
                  "-0.01079889, -0.003244804, 0.004428906, 0.01644927, 0.03452269, 0.0464337, 0.06061392, 0.0773489, 0.09694419, 0.1197293, 0.1460652, 0.1763553, 0.211058, 0.2506999, 0.2958878, 0.3473189, 0.4057946, 0.5477214", \
                  "-0.02286186, -0.01448889, -0.0059727, 0.007383851, 0.02749567, 0.04076606, 0.05657985, 0.07526321, 0.09716611, 0.1226662, 0.1521752, 0.1861481, 0.2250971, 0.2696091, 0.3203595, 0.3781274, 0.4438087, 0.6031905", \
                  "-0.03862035, -0.0293567, -0.01992066, -0.005098838, 0.01725656, 0.0320267, 0.04964441, 0.07048051, 0.09493583, 0.1234435, 0.1564757, 0.1945499, 0.2382429, 0.2882085, 0.3451984, 0.41008, 0.4838534, 0.6628496");
        }
        rise_transition ("delay_template_15x18_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.004776856, 0.008398181, 0.01113542, 0.01476482, 0.01957716, 0.025958, 0.03441857, 0.04563671, 0.06051121, 0.0802338, 0.1063846, 0.1410589, 0.1870346, 0.2479953, 0.436");
          values ("0.007219896, 0.008482273, 0.009896945, 0.01238411, 0.01675676, 0.0200619, 0.0244443, 0.03025508, 0.03795975, 0.04817565, 0.06172122, 0.07968176, 0.1034962, 0.1350726, 0.1769407, 0.232455, 0.3060632, 0.5330735", \
                  "0.007236955, 0.008482292, 0.009896956, 0.01238413, 0.01675673, 0.0200619, 0.02444431, 0.03025507, 0.03795974, 0.04817563, 0.06172123, 0.07968172, 0.1034962, 0.1350725, 0.1769407, 0.232455, 0.3060633, 0.5330734", \
                  "0.008768367, 0.009590423, 0.01064109, 0.01266604, 0.01675673, 0.02006192, 0.02444427, 0.03025508, 0.03795971, 0.04817562, 0.06172123, 0.07968175, 0.1034962, 0.1350726, 0.1769407, 0.2324551, 0.3060633, 0.5330735", \
                  "0.01201247, 0.01244015, 0.01314998, 0.01470443, 0.01798312, 0.02074924, 0.02466896, 0.03025507, 0.03795973, 0.0481756, 0.0617212, 0.07968175, 0.1034962, 0.1350725, 0.1769407, 0.232455, 0.3060632, 0.5330734", \
                  "0.01512153, 0.01627172, 0.01744593, 0.01907172, 0.02145652, 0.02369352, 0.02698744, 0.03176323, 0.03859257, 0.04821924, 0.06172117, 0.07968175, 0.1034962, 0.1350726, 0.1769407, 0.232455, 0.3060634, 0.5330735", \
                  "0.01894874, 0.02043124, 0.02192795, 0.02426564, 0.02779096, 0.02993668, 0.03244407, 0.03634003, 0.04215118, 0.05060394, 0.06269685, 0.0797544, 0.1034962, 0.1350726, 0.1769406, 0.2324549, 0.3060633, 0.5330735", \
                  "0.02396346, 0.02589079, 0.02781844, 0.03079765, 0.03523106, 0.03814609, 0.04162717, 0.04576651, 0.05033355, 0.05736205, 0.06780138, 0.08296912, 0.1046178, 0.1350808, 0.1769407, 0.2324551, 0.3060633, 0.5330736", \
                  "0.03045904, 0.03298777, 0.03549872, 0.039344, 0.04499366, 0.04866813, 0.05302088, 0.05815552, 0.06419629, 0.07125723, 0.07972818, 0.09257964, 0.1115403, 0.1389422, 0.1778849, 0.232455, 0.3060633, 0.5330734", \
                  "0.03871473, 0.04204129, 0.04533765, 0.05036038, 0.05766779, 0.06237207, 0.06789918, 0.07436211, 0.08189921, 0.09068092, 0.1009157, 0.1126706, 0.1284641, 0.1520846, 0.1866744, 0.2363266, 0.306479, 0.5330733", \
                  "0.0491389, 0.05345723, 0.05776051, 0.06433458, 0.07387967, 0.07998871, 0.08711861, 0.0953881, 0.1049447, 0.1159743, 0.1287107, 0.1434443, 0.1605305, 0.1807324, 0.2100875, 0.2535698, 0.3167014, 0.5330733", \
                  "0.06250595, 0.06795556, 0.07345115, 0.08193815, 0.09436963, 0.1023449, 0.1116368, 0.1223649, 0.134675, 0.148758, 0.1648624, 0.1833094, 0.2045027, 0.2289394, 0.2571903, 0.2936772, 0.3481496, 0.543174", \
                  "0.07069475, 0.07673849, 0.08287665, 0.09242781, 0.1065308, 0.1156211, 0.1262305, 0.1384804, 0.1525137, 0.1685162, 0.1867364, 0.2075039, 0.2312427, 0.2584822, 0.2898721, 0.3262126, 0.3760733, 0.558542", \
                  "0.0801992, 0.08684304, 0.09364106, 0.104307, 0.1202089, 0.1305279, 0.1426126, 0.1565939, 0.1726121, 0.1908452, 0.2115342, 0.2350093, 0.261707, 0.2921864, 0.3271418, 0.3674199, 0.4149352, 0.5838715", \
                  "0.09133166, 0.09857252, 0.1060389, 0.1178534, 0.1356558, 0.1473028, 0.1610115, 0.176932, 0.1952092, 0.2160136, 0.2395728, 0.2662065, 0.2963546, 0.3305962, 0.3696676, 0.4144751, 0.4661205, 0.6221612", \
                  "0.1044859, 0.1123106, 0.1204433, 0.1334237, 0.153201, 0.1662584, 0.181722, 0.1997771, 0.2205876, 0.2443227, 0.2711941, 0.3015024, 0.3356752, 0.3743001, 0.4181439, 0.4681712, 0.5255655, 0.6769237");
        }
        fall_transition ("delay_template_15x18_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001545454, 0.002717059, 0.004776856, 0.008398181, 0.01113542, 0.01476482, 0.01957716, 0.025958, 0.03441857, 0.04563671, 0.06051121, 0.0802338, 0.1063846, 0.1410589, 0.1870346, 0.2479953, 0.436");
          values ("0.003681491, 0.004073417, 0.004574436, 0.005607262, 0.007625436, 0.009150936, 0.01117363, 0.01385557, 0.01741164, 0.02212677, 0.02837869, 0.03666833, 0.04765982, 0.06223379, 0.08155796, 0.1071805, 0.1411542, 0.2459302", \
                  "0.00509071, 0.005285368, 0.005620266, 0.006366382, 0.007951035, 0.009283436, 0.01117361, 0.01385557, 0.01741164, 0.02212676, 0.02837869, 0.03666831, 0.04765983, 0.06223382, 0.08155793, 0.1071805, 0.1411541, 0.2459302", \
                  "0.006328813, 0.006866181, 0.00741768, 0.008272417, 0.009407019, 0.01048358, 0.01206986, 0.01435029, 0.0175848, 0.02212673, 0.02837869, 0.0366683, 0.0476598, 0.06223382, 0.08155795, 0.1071804, 0.1411542, 0.2459302", \
                  "0.007941676, 0.008635664, 0.009338743, 0.01044394, 0.01213123, 0.01326704, 0.01446321, 0.01632325, 0.01908836, 0.02308473, 0.02875547, 0.03668341, 0.04765981, 0.0622338, 0.08155794, 0.1071805, 0.1411542, 0.2459302", \
                  "0.01003854, 0.01093983, 0.01184504, 0.0132526, 0.01536827, 0.01677388, 0.01846708, 0.02049907, 0.0227986, 0.02611784, 0.0310368, 0.0381356, 0.048187, 0.06224452, 0.08155794, 0.1071804, 0.1411541, 0.2459302", \
                  "0.01281582, 0.01397863, 0.01514002, 0.01693395, 0.01960433, 0.02136181, 0.02346286, 0.02596476, 0.02893534, 0.03245326, 0.03656754, 0.04258666, 0.0514331, 0.06413734, 0.0820929, 0.1071805, 0.1411542, 0.2459301", \
                  "0.0165693, 0.01806428, 0.01954991, 0.02183162, 0.02520267, 0.0274066, 0.03002721, 0.0331292, 0.03678961, 0.04109962, 0.04616557, 0.05210927, 0.05945713, 0.07042334, 0.08641966, 0.1092855, 0.1414907, 0.2459302", \
                  "0.0216745, 0.0235912, 0.02548983, 0.02839293, 0.0326543, 0.03542432, 0.03870366, 0.04256727, 0.04710334, 0.05241675, 0.05863184, 0.06589429, 0.07437225, 0.08422595, 0.0977497, 0.117793, 0.1468134, 0.2459695", \
                  "0.02865035, 0.03109088, 0.0335085, 0.03719926, 0.04259515, 0.04608629, 0.05020331, 0.05503371, 0.06068089, 0.06726697, 0.07493689, 0.08386193, 0.09424319, 0.1063147, 0.1203463, 0.1373514, 0.1623357, 0.2517289", \
                  "0.03822709, 0.04130951, 0.0443693, 0.04904666, 0.05588166, 0.06029383, 0.06548199, 0.07154708, 0.07860887, 0.08681131, 0.09632527, 0.1073536, 0.1201347, 0.1349487, 0.1521221, 0.1720337, 0.1951095, 0.2722661", \
                  "0.05141663, 0.05528767, 0.05914113, 0.06504652, 0.07369329, 0.07927608, 0.08583375, 0.09348287, 0.1023599, 0.1126297, 0.1244925, 0.138189, 0.1540048, 0.1722752, 0.1933928, 0.2178146, 0.2460728, 0.318231", \
                  "0.05979626, 0.06412585, 0.06844442, 0.07507268, 0.08479073, 0.0910696, 0.09844525, 0.1070452, 0.1170154, 0.1285316, 0.1418075, 0.1571032, 0.1747302, 0.1950571, 0.2185149, 0.2456058, 0.2769144, 0.3550215", \
                  "0.06967581, 0.07450922, 0.07934188, 0.08677429, 0.09769072, 0.1047504, 0.113046, 0.1227181, 0.1339254, 0.1468551, 0.1617346, 0.1788425, 0.1985163, 0.22116, 0.2472473, 0.277331, 0.3120546, 0.3985347", \
                  "0.08136056, 0.08674008, 0.09213662, 0.1004597, 0.1127132, 0.1206475, 0.129976, 0.1408547, 0.1534581, 0.1679886, 0.1846881, 0.2038527, 0.2258454, 0.2511047, 0.2801514, 0.3135955, 0.352145, 0.4479857", \
                  "0.09523584, 0.1011963, 0.1072036, 0.1165046, 0.1302436, 0.1391552, 0.1496411, 0.1618756, 0.176052, 0.1923908, 0.2111526, 0.2326519, 0.2572757, 0.2854962, 0.3178823, 0.3551045, 0.3979457, 0.5042586");
        }
      }
    }
  }
}
