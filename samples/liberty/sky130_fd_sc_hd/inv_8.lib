/*
 * Written by `acxpi run` (module acxpi.liberty.build).
 * Tables: predicted by the fitted driver (form phys-caps-timed) on the grid below, not simulated
 * point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.
 * Nothing is read from the kit's Liberty.
 * max_transition: the slew axis end. max_capacitance: the load axis end, a rule and not
 * a measurement: the smaller of 1.5x the study's heaviest net with a predicted
 * receiver and the load at which the drive deck's stage rule puts the output transition
 * at the slew axis end.
 * Fit points of inv_8 (input slew, load): f0 (10 ps, 1 fF), f1 (10 ps, 433 fF), f2 (1500 ps, 1 fF), f3 (1500 ps, 433 fF), f4 (80 ps, 31.1247 fF), f5 (500 ps, 193.538 fF), f6 (1000 ps, 10.804 fF), f7 (200 ps, 3.38149 fF).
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
  lu_table_template ("delay_template_16x19_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
    index_2 ("0.0005, 0.001543677, 0.002712373, 0.004765875, 0.008374055, 0.01110024, 0.01471394, 0.01950408, 0.02585366, 0.03427036, 0.04542713, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.01645156;
      rise_capacitance : 0.01645228;
      fall_capacitance : 0.01645083;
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
        cell_rise ("delay_template_16x19_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.004765875, 0.008374055, 0.01110024, 0.01471394, 0.01950408, 0.02585366, 0.03427036, 0.04542713, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.01297715, 0.01412428, 0.01542201, 0.01764331, 0.0214318, 0.02423518, 0.02785448, 0.03258464, 0.03877511, 0.04679219, 0.05733249, 0.07110468, 0.08928279, 0.113199, 0.1448552, 0.1866666, 0.2419824, 0.3155971, 0.4126404", \
                  "0.01534166, 0.01645521, 0.01768625, 0.01982547, 0.02352654, 0.02627213, 0.02989643, 0.03461905, 0.04079818, 0.04884015, 0.05939052, 0.07325456, 0.09147046, 0.1154275, 0.1471707, 0.1889767, 0.2444151, 0.3178922, 0.4149417", \
                  "0.01902261, 0.02010942, 0.02128137, 0.02335414, 0.02694838, 0.02965234, 0.0332245, 0.03789634, 0.04403463, 0.05209554, 0.06268237, 0.07657552, 0.09482677, 0.1188603, 0.1506128, 0.1924913, 0.2480196, 0.3214245, 0.4185794", \
                  "0.02299191, 0.0246414, 0.0262999, 0.02887043, 0.03241553, 0.03505459, 0.03855728, 0.04316584, 0.04925656, 0.05728513, 0.0678454, 0.08172182, 0.1000197, 0.1240985, 0.1558874, 0.1978676, 0.2534038, 0.3268395, 0.4240778", \
                  "0.02812864, 0.0301953, 0.03227405, 0.03549701, 0.04028443, 0.04341093, 0.04693584, 0.05147026, 0.0574904, 0.06544168, 0.07594007, 0.08979711, 0.1080788, 0.1321981, 0.1640351, 0.2060572, 0.2616374, 0.3351576, 0.4324789", \
                  "0.03477564, 0.03736982, 0.03997951, 0.04402631, 0.05003822, 0.05396403, 0.05860998, 0.06406491, 0.07030703, 0.07816561, 0.08859021, 0.10237, 0.1206078, 0.1447082, 0.176529, 0.2186041, 0.2742148, 0.3477973, 0.4451888", \
                  "0.04338504, 0.04664205, 0.04992067, 0.05500756, 0.06256806, 0.06750592, 0.07334916, 0.08020797, 0.08820428, 0.09747594, 0.1081392, 0.121825, 0.1399747, 0.1639887, 0.1957899, 0.2378525, 0.2934946, 0.3671075, 0.4645425", \
                  "0.05465941, 0.05873006, 0.06283585, 0.06921731, 0.07871773, 0.0849286, 0.09228159, 0.1009145, 0.1109785, 0.1226433, 0.1361023, 0.1515795, 0.1697618, 0.1936772, 0.2253731, 0.2673693, 0.3229856, 0.3965995, 0.4940799", \
                  "0.0696771, 0.07471914, 0.07982351, 0.08778501, 0.09968028, 0.1074746, 0.1167139, 0.127572, 0.1402384, 0.1549236, 0.1718659, 0.1913387, 0.2136592, 0.2391596, 0.2707396, 0.3126065, 0.3681114, 0.4416728, 0.5391272", \
                  "0.09007446, 0.09624536, 0.1025242, 0.1123691, 0.1271649, 0.1368992, 0.1484661, 0.1620871, 0.1780017, 0.1964736, 0.2177993, 0.2423158, 0.2704108, 0.3025346, 0.3392125, 0.3817689, 0.4371218, 0.5105408, 0.6078805", \
                  "0.1030204, 0.1098149, 0.1167472, 0.1276496, 0.1440949, 0.1549441, 0.1678581, 0.1830883, 0.2009052, 0.221605, 0.2455193, 0.2730235, 0.3045481, 0.3405907, 0.3817304, 0.4286437, 0.4842476, 0.5575691, 0.6548099", \
                  "0.1183242, 0.1257825, 0.1334127, 0.1454506, 0.1636807, 0.1757452, 0.1901356, 0.2071389, 0.2270616, 0.2502379, 0.2770391, 0.3078842, 0.3432523, 0.3836946, 0.4298507, 0.4824654, 0.5424062, 0.6156471, 0.7127894", \
                  "0.1364939, 0.144657, 0.1530309, 0.166283, 0.1864347, 0.1998164, 0.215816, 0.234763, 0.257007, 0.2829262, 0.3129377, 0.3475107, 0.3871785, 0.4325535, 0.4843432, 0.5433697, 0.610591, 0.6873354, 0.784373", \
                  "0.1581543, 0.1670641, 0.1762281, 0.1907749, 0.2129865, 0.2277885, 0.2455325, 0.2665986, 0.2913888, 0.3203332, 0.3539031, 0.3926243, 0.4370922, 0.487988, 0.5460965, 0.6123261, 0.6877331, 0.7735498, 0.8727222", \
                  "0.1840761, 0.1937732, 0.2037743, 0.2196981, 0.2441107, 0.2604374, 0.2800623, 0.3034264, 0.3309942, 0.3632596, 0.4007577, 0.4440801, 0.4938932, 0.5509559, 0.61614, 0.6904518, 0.7750579, 0.8713155, 0.9808091", \
                  "0.2152112, 0.2257332, 0.2366172, 0.2540011, 0.2807589, 0.2987167, 0.3203613, 0.3462046, 0.3767862, 0.412678, 0.4544922, 0.5028989, 0.558646, 0.6225807, 0.6956732, 0.77904, 0.8739719, 0.9819666, 1.104768");
        }
        cell_fall ("delay_template_16x19_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.004765875, 0.008374055, 0.01110024, 0.01471394, 0.01950408, 0.02585366, 0.03427036, 0.04542713, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.008061243, 0.008652837, 0.009233232, 0.01021679, 0.01186416, 0.01305921, 0.01460735, 0.01660473, 0.0192112, 0.02262074, 0.02708967, 0.03298528, 0.04077475, 0.05104405, 0.06466277, 0.08270661, 0.1065967, 0.1382588, 0.1802003", \
                  "0.00912766, 0.009965929, 0.01079863, 0.01206806, 0.01379953, 0.01499674, 0.01654617, 0.01855574, 0.02117327, 0.0245947, 0.02908049, 0.03498726, 0.04277266, 0.0530752, 0.06669554, 0.08473456, 0.1086208, 0.1402798, 0.182241", \
                  "0.01027045, 0.01131571, 0.01236026, 0.01396345, 0.01630533, 0.01781083, 0.01954262, 0.02155777, 0.0241838, 0.02761654, 0.03211662, 0.03803188, 0.04583573, 0.05613872, 0.06976728, 0.08780442, 0.1116943, 0.1433672, 0.1853078", \
                  "0.01143057, 0.01272715, 0.0140286, 0.01603765, 0.01899466, 0.02090553, 0.02314718, 0.02575576, 0.02877464, 0.03223907, 0.03675132, 0.0426797, 0.05049179, 0.06080243, 0.0744436, 0.09248694, 0.1163928, 0.1480594, 0.1900202", \
                  "0.01248027, 0.01408882, 0.0157068, 0.01821299, 0.02192295, 0.02433299, 0.02716976, 0.03047866, 0.03431115, 0.03872905, 0.04380842, 0.04976505, 0.05758666, 0.06791185, 0.08155523, 0.09961219, 0.1235275, 0.1551982, 0.1971659", \
                  "0.01315021, 0.01515628, 0.01717488, 0.02030482, 0.02494993, 0.02797713, 0.03155036, 0.03572985, 0.04058083, 0.04617765, 0.05260902, 0.05998283, 0.06840721, 0.07873652, 0.0923868, 0.1104475, 0.1343625, 0.1660367, 0.2080058", \
                  "0.01297943, 0.01549214, 0.01802076, 0.02194239, 0.02776675, 0.03156718, 0.03605955, 0.04132389, 0.04744611, 0.05452088, 0.06265636, 0.07198041, 0.08264659, 0.09483862, 0.1088847, 0.1269464, 0.1508586, 0.1825322, 0.2244977", \
                  "0.0112458, 0.01439757, 0.01757081, 0.02249434, 0.02981025, 0.03458619, 0.04023468, 0.04685925, 0.05457214, 0.0634968, 0.07377108, 0.08555267, 0.09902608, 0.1144103, 0.131965, 0.1519955, 0.175962, 0.2076257, 0.2495788", \
                  "0.006819844, 0.0107666, 0.01474525, 0.02092573, 0.03012015, 0.0361268, 0.04323374, 0.05157206, 0.06128481, 0.07253058, 0.08548716, 0.1003553, 0.1173646, 0.1367815, 0.1589189, 0.1841449, 0.2128904, 0.245817, 0.2877465", \
                  "-0.002052402, 0.002867255, 0.007837249, 0.01557437, 0.02711166, 0.03466088, 0.04360103, 0.05409752, 0.06633025, 0.08049908, 0.0968291, 0.1155759, 0.1370308, 0.1615271, 0.1894496, 0.2212461, 0.2574395, 0.2986397, 0.3455543", \
                  "-0.00895227, -0.003472616, 0.002070488, 0.01071212, 0.02361914, 0.03207473, 0.04209559, 0.05386804, 0.06759419, 0.08349765, 0.1018303, 0.1228787, 0.1469702, 0.1744795, 0.2058369, 0.2415394, 0.2821651, 0.3283872, 0.380988", \
                  "-0.01807767, -0.01198574, -0.005813512, 0.00382426, 0.01824666, 0.02770848, 0.03893225, 0.05212868, 0.06752519, 0.08537261, 0.1059523, 0.1295845, 0.1566358, 0.1875267, 0.2227394, 0.2628284, 0.3084351, 0.3603039, 0.4192998", \
                  "-0.02999764, -0.02323882, -0.0163787, -0.005647352, 0.01044612, 0.02102165, 0.03358062, 0.04836184, 0.06562251, 0.08564455, 0.1087427, 0.1352743, 0.1656486, 0.2003361, 0.239877, 0.2848915, 0.336094, 0.3943101, 0.460497", \
                  "-0.04541467, -0.03793375, -0.03032479, -0.01839716, -0.0004663725, 0.01133848, 0.02537502, 0.04191518, 0.06125087, 0.08370008, 0.1096161, 0.1393981, 0.173502, 0.2124525, 0.2568536, 0.3073995, 0.3648877, 0.4302367, 0.5045078", \
                  "-0.06519423, -0.05693655, -0.04851695, -0.03528635, -0.01534219, -0.002184704, 0.01348261, 0.03196969, 0.0536088, 0.07876065, 0.1078231, 0.1412428, 0.1795287, 0.2232647, 0.2731242, 0.3298827, 0.3944315, 0.467795, 0.551153", \
                  "-0.09039895, -0.08131328, -0.07202218, -0.05738064, -0.03523915, -0.02059775, -0.003136165, 0.01749987, 0.04168932, 0.06984248, 0.1024096, 0.1398931, 0.1828614, 0.2319651, 0.287953, 0.3516897, 0.4241704, 0.5065387, 0.600109");
        }
        rise_transition ("delay_template_16x19_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.004765875, 0.008374055, 0.01110024, 0.01471394, 0.01950408, 0.02585366, 0.03427036, 0.04542713, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.007234286, 0.008583344, 0.01009395, 0.01274831, 0.01741229, 0.02093614, 0.02560717, 0.03179894, 0.04000635, 0.05088578, 0.06530695, 0.08442305, 0.1097623, 0.1433509, 0.1878742, 0.2468922, 0.3251236, 0.4288234, 0.5662825", \
                  "0.007325448, 0.0085833, 0.01009399, 0.01274832, 0.01741226, 0.02093612, 0.02560717, 0.03179894, 0.04000638, 0.05088578, 0.065307, 0.08442305, 0.1097624, 0.1433509, 0.1878742, 0.2468922, 0.3251236, 0.4288234, 0.5662827", \
                  "0.008967326, 0.009858667, 0.01097224, 0.01314325, 0.01741228, 0.02093612, 0.02560721, 0.03179892, 0.04000638, 0.05088576, 0.06530699, 0.08442303, 0.1097623, 0.1433509, 0.1878742, 0.2468923, 0.3251236, 0.4288232, 0.5662827", \
                  "0.01223214, 0.01274945, 0.01353987, 0.01525385, 0.01880491, 0.02176065, 0.02593334, 0.0317989, 0.04000639, 0.05088578, 0.06530698, 0.08442301, 0.1097623, 0.1433509, 0.1878742, 0.2468923, 0.3251236, 0.4288233, 0.5662826", \
                  "0.0152053, 0.01645479, 0.01773301, 0.01957264, 0.02227935, 0.02473754, 0.02831794, 0.03345403, 0.0407519, 0.05097815, 0.06530699, 0.08442301, 0.1097623, 0.1433509, 0.1878742, 0.2468922, 0.3251236, 0.4288233, 0.5662824", \
                  "0.01903039, 0.02060038, 0.02219457, 0.02469973, 0.02850378, 0.0308528, 0.0336855, 0.03799058, 0.04431694, 0.0534306, 0.06638375, 0.08453498, 0.1097623, 0.1433508, 0.1878742, 0.2468923, 0.3251235, 0.4288233, 0.5662826", \
                  "0.02405144, 0.02603953, 0.0280442, 0.03117046, 0.03587319, 0.03899051, 0.0427323, 0.04716799, 0.05229645, 0.06004655, 0.0714139, 0.08776814, 0.1109497, 0.1433657, 0.1878741, 0.2468922, 0.3251236, 0.4288234, 0.5662827", \
                  "0.03057414, 0.03311607, 0.03566374, 0.03960815, 0.04548432, 0.04934811, 0.05395955, 0.05943714, 0.06592163, 0.07348688, 0.08294155, 0.09707753, 0.1176851, 0.1471961, 0.1888248, 0.2468922, 0.3251235, 0.4288232, 0.5662825", \
                  "0.0389785, 0.04223756, 0.04549809, 0.05052473, 0.05795384, 0.06280042, 0.06854918, 0.07533433, 0.08331639, 0.09268898, 0.1036854, 0.1164343, 0.133963, 0.1598395, 0.1973194, 0.2506526, 0.3255199, 0.4288232, 0.5662825", \
                  "0.0498652, 0.05399658, 0.05814983, 0.06456647, 0.07403256, 0.0801786, 0.08743084, 0.0959376, 0.1058778, 0.11747, 0.1309818, 0.146738, 0.1651312, 0.1873276, 0.219729, 0.2671551, 0.3352993, 0.4316783, 0.5662825", \
                  "0.05654128, 0.06115181, 0.06580958, 0.07303394, 0.08371847, 0.09065513, 0.09882883, 0.108394, 0.1195367, 0.1324864, 0.1475266, 0.1650051, 0.1853446, 0.209055, 0.2388349, 0.2828674, 0.3470397, 0.4388876, 0.5683658", \
                  "0.06427875, 0.06938444, 0.07457506, 0.08267159, 0.09470476, 0.1025319, 0.1117538, 0.1225308, 0.1350551, 0.1495641, 0.1663554, 0.185799, 0.2083478, 0.2345511, 0.2650005, 0.3054899, 0.3652921, 0.4520716, 0.5758044", \
                  "0.07332441, 0.07893067, 0.0846712, 0.09369041, 0.1071912, 0.1160073, 0.1264082, 0.1385627, 0.1526685, 0.1689682, 0.1877704, 0.2094634, 0.2345296, 0.2635597, 0.2972676, 0.3367732, 0.3919598, 0.4731328, 0.5904057", \
                  "0.08399299, 0.09009216, 0.09638938, 0.1063644, 0.1214316, 0.1313286, 0.1430378, 0.156742, 0.1726457, 0.1909955, 0.2121065, 0.2363801, 0.2643255, 0.2965731, 0.3338912, 0.3772063, 0.4292354, 0.504406, 0.614498", \
                  "0.09668638, 0.1032571, 0.1101025, 0.1210473, 0.1377548, 0.1488113, 0.161949, 0.1773728, 0.1953, 0.2159828, 0.2397374, 0.2669741, 0.2982205, 0.3341432, 0.3755656, 0.4234857, 0.4791039, 0.548658, 0.6509625", \
                  "0.1119162, 0.1189175, 0.126287, 0.1381931, 0.1565834, 0.1688611, 0.1835312, 0.2008339, 0.2210096, 0.2443208, 0.2710864, 0.3017177, 0.3367523, 0.3768864, 0.4229916, 0.4761402, 0.5376266, 0.6089734, 0.7032779");
        }
        fall_transition ("delay_template_16x19_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001543677, 0.002712373, 0.004765875, 0.008374055, 0.01110024, 0.01471394, 0.01950408, 0.02585366, 0.03427036, 0.04542713, 0.06021599, 0.07981939, 0.1058047, 0.1402496, 0.185908, 0.2464307, 0.3266565, 0.433");
          values ("0.003548852, 0.003887559, 0.004328391, 0.005201132, 0.006991151, 0.008418462, 0.01031039, 0.01281827, 0.01614257, 0.02054912, 0.02639023, 0.03413289, 0.0443962, 0.05800074, 0.07603429, 0.09993862, 0.1316251, 0.1736272, 0.229303", \
                  "0.004846681, 0.005273654, 0.005539123, 0.00618361, 0.007584432, 0.008774489, 0.0104544, 0.01281828, 0.01614256, 0.02054913, 0.02639023, 0.03413289, 0.04439621, 0.05800077, 0.07603427, 0.09993864, 0.1316251, 0.1736271, 0.229303", \
                  "0.006115854, 0.006652575, 0.007204392, 0.00808575, 0.009293787, 0.01023114, 0.01163792, 0.01367871, 0.01658508, 0.02066658, 0.02639022, 0.0341329, 0.04439622, 0.05800074, 0.0760343, 0.09993864, 0.1316251, 0.1736272, 0.2293031", \
                  "0.00779299, 0.008475413, 0.009169993, 0.01026651, 0.01194637, 0.01307849, 0.01438923, 0.01602037, 0.01847457, 0.02205496, 0.02716882, 0.03435732, 0.04439621, 0.05800077, 0.07603429, 0.09993861, 0.1316251, 0.1736272, 0.229303", \
                  "0.01000254, 0.01087443, 0.01175552, 0.01313422, 0.01522035, 0.01661179, 0.01829073, 0.02030683, 0.02268763, 0.02561519, 0.02999787, 0.03637072, 0.04545977, 0.05823917, 0.07603425, 0.09993865, 0.1316251, 0.1736271, 0.2293031", \
                  "0.01294651, 0.0140568, 0.01517373, 0.01691186, 0.01952032, 0.02124633, 0.02331597, 0.0257859, 0.02872232, 0.03220126, 0.03625585, 0.04158689, 0.04949391, 0.06094313, 0.07722247, 0.1000655, 0.1316251, 0.1736272, 0.229303", \
                  "0.0169205, 0.01832987, 0.01974235, 0.0219312, 0.02519756, 0.02734765, 0.02991436, 0.03296231, 0.03656728, 0.04081834, 0.04581889, 0.05168736, 0.05857808, 0.06834303, 0.08270181, 0.1033786, 0.1326617, 0.1736272, 0.2293031", \
                  "0.02232313, 0.02410891, 0.02589358, 0.02864921, 0.03274156, 0.0354244, 0.03861715, 0.04239521, 0.0468462, 0.05207313, 0.05819717, 0.06536029, 0.0737268, 0.08348637, 0.09560458, 0.113533, 0.1396867, 0.1771147, 0.229863", \
                  "0.0297112, 0.03196706, 0.0342193, 0.03768973, 0.04282354, 0.04617673, 0.05015602, 0.0548515, 0.06036727, 0.0668242, 0.07436433, 0.08315471, 0.09339151, 0.1053036, 0.1191568, 0.1353, 0.1575857, 0.1905286, 0.2381958", \
                  "0.0398857, 0.04271963, 0.04555387, 0.049922, 0.05637276, 0.06057421, 0.06554722, 0.07139861, 0.07825278, 0.08625489, 0.09557468, 0.1064104, 0.1189948, 0.1336006, 0.1505474, 0.170208, 0.1930187, 0.2210521, 0.2623473", \
                  "0.04636506, 0.04953199, 0.05270518, 0.05760154, 0.06483431, 0.06954182, 0.07510809, 0.08164887, 0.08929911, 0.09821791, 0.1085914, 0.1206375, 0.1346108, 0.1508093, 0.1695824, 0.1913384, 0.2165546, 0.2457923, 0.2835865", \
                  "0.05402219, 0.05755133, 0.06109703, 0.06657917, 0.07468677, 0.07996336, 0.08619835, 0.09351662, 0.1020644, 0.1120142, 0.1235703, 0.1369724, 0.1525005, 0.1704816, 0.1912974, 0.2153948, 0.2432972, 0.2756169, 0.3131771", \
                  "0.06310222, 0.06702006, 0.07097111, 0.07709849, 0.08618035, 0.09209499, 0.0990823, 0.1072776, 0.116838, 0.1279502, 0.1408364, 0.15576, 0.1730294, 0.1930049, 0.2161054, 0.2428206, 0.273723, 0.3094824, 0.3508861", \
                  "0.07391319, 0.07824073, 0.08262703, 0.08945774, 0.09961747, 0.1062443, 0.114076, 0.1232589, 0.1339621, 0.1463863, 0.1607718, 0.1774057, 0.1966281, 0.2188361, 0.2444918, 0.2741329, 0.3083869, 0.347987, 0.3937931", \
                  "0.08684608, 0.09159423, 0.09643879, 0.1040259, 0.1153676, 0.1227848, 0.1315592, 0.1418507, 0.1538414, 0.1677467, 0.1838247, 0.2023862, 0.223803, 0.2485133, 0.2770279, 0.3099396, 0.3479383, 0.3918271, 0.4425469", \
                  "0.1023993, 0.1075623, 0.1128771, 0.1212626, 0.1338847, 0.1421715, 0.1519921, 0.1635223, 0.1769599, 0.1925351, 0.210524, 0.2312609, 0.2551494, 0.2826699, 0.314387, 0.3509564, 0.3931386, 0.441817, 0.4980218");
        }
      }
    }
  }
}
