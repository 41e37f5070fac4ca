/*
 * Written by `acxpi run` (module acxpi.liberty.build).
 * Tables: predicted by the fitted driver (form phys-caps-timed) on the grid below, not simulated
 * point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.
 * Nothing is read from the kit's Liberty.
 * Fit points (input slew, load): f0 (10 ps, 1 fF), f1 (10 ps, 1000 fF), f2 (1500 ps, 1 fF), f3 (1500 ps, 1000 fF), f4 (80 ps, 50 fF), f5 (500 ps, 400 fF), f6 (1000 ps, 15 fF), f7 (200 ps, 4 fF).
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
  lu_table_template ("delay_template_16x21_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
    index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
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
      max_capacitance : 1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.01293617, 0.01439658, 0.01617984, 0.01941945, 0.02196831, 0.02536219, 0.02989587, 0.03599061, 0.03978523, 0.04417834, 0.05514018, 0.07000972, 0.09012064, 0.117599, 0.1549803, 0.2063267, 0.2765839, 0.3729001, 0.5051762, 0.686544, 0.9354182", \
                  "0.01530507, 0.01669079, 0.01837429, 0.02151614, 0.02397501, 0.02731869, 0.03183177, 0.03790279, 0.04169869, 0.04610232, 0.05711227, 0.07199517, 0.09223252, 0.1197351, 0.1572126, 0.2085518, 0.2789237, 0.3751807, 0.5073152, 0.6890422, 0.9377503", \
                  "0.01898393, 0.02033033, 0.02194327, 0.02496291, 0.02735244, 0.03060526, 0.03504512, 0.04107251, 0.0448321, 0.0492296, 0.06026606, 0.07522102, 0.09549179, 0.1230407, 0.1606301, 0.2119862, 0.2823487, 0.3788485, 0.5110743, 0.6924898, 0.9413055", \
                  "0.02297083, 0.02498538, 0.02715744, 0.03045799, 0.03276913, 0.0359449, 0.04029679, 0.04621757, 0.04996255, 0.054307, 0.06530227, 0.08024046, 0.1005687, 0.1281769, 0.1658443, 0.2173074, 0.2877318, 0.3842412, 0.5165012, 0.6980398, 0.9470621", \
                  "0.02813481, 0.03065101, 0.03336498, 0.03772669, 0.04072015, 0.04435695, 0.0485972, 0.05443024, 0.05810242, 0.06240927, 0.07332077, 0.0882005, 0.1085019, 0.1361739, 0.1739129, 0.2254508, 0.2959287, 0.3925263, 0.5248461, 0.7063773, 0.9554304", \
                  "0.03481152, 0.03796611, 0.04136797, 0.04683456, 0.050586, 0.05515932, 0.06067222, 0.06725258, 0.07087442, 0.07511123, 0.0858982, 0.1006817, 0.1208955, 0.1485424, 0.1862866, 0.2378904, 0.3084622, 0.4051445, 0.5375506, 0.7191406, 0.9683042", \
                  "0.04343365, 0.04739519, 0.05166933, 0.05853924, 0.06325376, 0.0690005, 0.0759261, 0.084192, 0.08888356, 0.09398068, 0.1054243, 0.1200689, 0.1401628, 0.1676983, 0.2054092, 0.2570221, 0.3276408, 0.4243808, 0.556894, 0.7385886, 0.9877514", \
                  "0.05469697, 0.05965032, 0.06500745, 0.07363436, 0.07956116, 0.08678918, 0.09550223, 0.1059013, 0.1118024, 0.1182121, 0.1326938, 0.14965, 0.169883, 0.1972716, 0.2348579, 0.2863929, 0.3570109, 0.4537524, 0.5863378, 0.7680792, 1.017362", \
                  "0.06969439, 0.07582873, 0.08249511, 0.09327734, 0.1007067, 0.109782, 0.1207354, 0.1338188, 0.1412457, 0.1493133, 0.167539, 0.1888682, 0.2137393, 0.2426753, 0.2801, 0.3314773, 0.4019871, 0.4986834, 0.6312705, 0.8130871, 1.062417", \
                  "0.09007922, 0.09758226, 0.1057889, 0.1191524, 0.1284077, 0.13975, 0.1534763, 0.1699056, 0.1792422, 0.1893898, 0.2123272, 0.2391772, 0.2704771, 0.3068613, 0.3490839, 0.4005139, 0.4708227, 0.5673702, 0.6998644, 0.8816228, 1.13098", \
                  "0.1030249, 0.1112836, 0.1203475, 0.1351649, 0.1454607, 0.1581065, 0.173441, 0.1918252, 0.2022828, 0.2136546, 0.2393743, 0.2694956, 0.3046149, 0.3454339, 0.3927844, 0.4476584, 0.5178715, 0.6143006, 0.746692, 0.9284103, 1.177714", \
                  "0.1183331, 0.1273963, 0.1373767, 0.1537579, 0.1651809, 0.1792475, 0.1963464, 0.2168893, 0.2285899, 0.2413225, 0.2701441, 0.3039243, 0.3433256, 0.3891258, 0.4422435, 0.5037692, 0.5759842, 0.6722803, 0.8045556, 0.9861638, 1.235419", \
                  "0.1365113, 0.1464302, 0.157388, 0.1754445, 0.188082, 0.2036881, 0.2227119, 0.2456262, 0.2586988, 0.2729379, 0.3052073, 0.3430706, 0.3872647, 0.4386525, 0.4982505, 0.5672618, 0.6471169, 0.7438925, 0.8760174, 1.057488, 1.306648", \
                  "0.1581837, 0.1690108, 0.181009, 0.2008554, 0.2147958, 0.2320614, 0.2531728, 0.2786771, 0.2932565, 0.3091557, 0.3452423, 0.3876492, 0.4371969, 0.4948432, 0.5617143, 0.6391405, 0.7286978, 0.8322753, 0.9642605, 1.145551, 1.394559", \
                  "0.1841186, 0.1959063, 0.20901, 0.2307646, 0.2460988, 0.2651456, 0.2885092, 0.3168261, 0.3330506, 0.3507692, 0.3910623, 0.4385074, 0.4940196, 0.5586629, 0.6336863, 0.720562, 0.8210302, 0.937155, 1.073169, 1.254283, 1.503087", \
                  "0.2152652, 0.2280634, 0.2423378, 0.2661227, 0.2829442, 0.3038971, 0.32968, 0.361035, 0.3790453, 0.3987465, 0.4436503, 0.4966573, 0.5587933, 0.6312414, 0.7153873, 0.8128614, 0.9255882, 1.055844, 1.206333, 1.388464, 1.637038");
        }
        cell_fall ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008032137, 0.008749589, 0.009530639, 0.01092597, 0.0119963, 0.01341235, 0.01530387, 0.01783115, 0.01940608, 0.02123021, 0.02584677, 0.03212512, 0.04069208, 0.05242229, 0.06849225, 0.09052958, 0.1207905, 0.1622863, 0.2191699, 0.2973389, 0.4045836", \
                  "0.009089036, 0.0101115, 0.0111965, 0.01286835, 0.01392189, 0.01534304, 0.01723906, 0.01977881, 0.02135906, 0.02319932, 0.02782734, 0.03411426, 0.04269692, 0.0544414, 0.07052047, 0.09255305, 0.1228107, 0.1643038, 0.2212122, 0.2994245, 0.4066476", \
                  "0.01022183, 0.01149349, 0.01285389, 0.01500927, 0.0164651, 0.0182165, 0.02022621, 0.02277327, 0.02436136, 0.0262033, 0.03084926, 0.03715516, 0.04574994, 0.05750213, 0.07358991, 0.09564576, 0.1258758, 0.1673851, 0.2243464, 0.3025005, 0.4097537", \
                  "0.01137239, 0.01294611, 0.01463953, 0.01734407, 0.01918377, 0.02140648, 0.02405794, 0.02719115, 0.02895852, 0.0308179, 0.03546674, 0.04178655, 0.05039524, 0.06215788, 0.07825701, 0.1003254, 0.1305759, 0.1720833, 0.2290268, 0.3071877, 0.4144802", \
                  "0.01240273, 0.01435372, 0.01645846, 0.01983571, 0.02214538, 0.02494821, 0.02830501, 0.03228148, 0.03452563, 0.03695513, 0.04242323, 0.04886463, 0.05748252, 0.06925556, 0.08536842, 0.1074394, 0.1376982, 0.1792017, 0.2361636, 0.3143244, 0.4215967", \
                  "0.01303467, 0.01546584, 0.01809061, 0.02230978, 0.02520283, 0.02872353, 0.03295415, 0.0379815, 0.04082349, 0.04390199, 0.05083023, 0.05890864, 0.06829432, 0.0800714, 0.09618378, 0.1182631, 0.1485288, 0.1900426, 0.2469972, 0.3251758, 0.4324452", \
                  "0.01281489, 0.01585469, 0.01913801, 0.02441995, 0.02804573, 0.03246402, 0.03778347, 0.04411984, 0.04770821, 0.05159918, 0.06036433, 0.07058518, 0.08247024, 0.09627572, 0.1126636, 0.1347375, 0.1650009, 0.2065171, 0.2634779, 0.341642, 0.4489296", \
                  "0.01103522, 0.01483883, 0.01895046, 0.02557089, 0.03011924, 0.0356658, 0.04235011, 0.05032281, 0.05484334, 0.05974941, 0.07081494, 0.08373159, 0.09875084, 0.1161774, 0.1363813, 0.1598264, 0.1900762, 0.2315748, 0.2885261, 0.3666855, 0.4739593", \
                  "0.006585324, 0.01133623, 0.01647929, 0.02477323, 0.03047839, 0.03744174, 0.04584058, 0.05586688, 0.06155576, 0.06773304, 0.08167813, 0.09797462, 0.1169373, 0.1389376, 0.1644201, 0.1939198, 0.2280744, 0.269718, 0.326631, 0.4047642, 0.5120155", \
                  "-0.002267751, 0.003643063, 0.01005615, 0.02042239, 0.02756656, 0.03629778, 0.04684222, 0.05944395, 0.06659919, 0.07437215, 0.09193031, 0.1124656, 0.1363788, 0.1641352, 0.1962812, 0.2334657, 0.2764622, 0.3261898, 0.3846256, 0.4626918, 0.5698815", \
                  "-0.009135812, -0.002556019, 0.00459321, 0.01616647, 0.02415216, 0.03392021, 0.04572653, 0.05984698, 0.06786851, 0.07658508, 0.09628184, 0.1193272, 0.146172, 0.1773393, 0.2134399, 0.2551931, 0.303453, 0.3592336, 0.4237343, 0.5021563, 0.6092994", \
                  "-0.01821175, -0.01089885, -0.002939729, 0.009966749, 0.0188846, 0.02980367, 0.04301385, 0.05882736, 0.06781613, 0.07758727, 0.09967714, 0.1255348, 0.1556657, 0.1906573, 0.2311938, 0.2780769, 0.3322523, 0.3948401, 0.467166, 0.5508322, 0.6579244", \
                  "-0.03006147, -0.02194901, -0.01310188, 0.001273027, 0.0112213, 0.0234153, 0.03818403, 0.05588164, 0.06594845, 0.07689614, 0.1016604, 0.1306662, 0.1644798, 0.2037592, 0.2492716, 0.3019126, 0.3627334, 0.432974, 0.5141004, 0.6078415, 0.7178988", \
                  "-0.04538413, -0.03640404, -0.02658751, -0.01060039, 0.0004836001, 0.01408692, 0.03058265, 0.05037279, 0.06163886, 0.07389707, 0.1016452, 0.1341705, 0.1721082, 0.2161946, 0.2672882, 0.3263907, 0.3946741, 0.4735152, 0.5645369, 0.6696528, 0.7911156", \
                  "-0.06504013, -0.05512516, -0.04425601, -0.02650587, -0.01417385, 0.0009832127, 0.0193882, 0.04149758, 0.05409553, 0.06781082, 0.09888219, 0.1353367, 0.1778877, 0.2273596, 0.2847119, 0.3510645, 0.4277264, 0.5162296, 0.6183746, 0.7362816, 0.8724451", \
                  "-0.09008583, -0.0791724, -0.06716813, -0.04750018, -0.03380186, -0.01693755, 0.003573163, 0.02824796, 0.04232199, 0.05765419, 0.0924206, 0.1332538, 0.180958, 0.2364575, 0.3008249, 0.3753109, 0.4613773, 0.5607326, 0.6753781, 0.8076655, 0.9603596");
        }
        rise_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.00706531, 0.008720435, 0.0107574, 0.01459513, 0.01764259, 0.0218255, 0.02756697, 0.03544762, 0.04042884, 0.04626466, 0.06111208, 0.08149161, 0.1094644, 0.1478598, 0.2005613, 0.2728989, 0.3721896, 0.5084754, 0.6955409, 0.9523067, 1.304742", \
                  "0.007154445, 0.008720401, 0.01075741, 0.01459515, 0.0176426, 0.02182551, 0.02756696, 0.03544762, 0.04042882, 0.04626469, 0.0611121, 0.08149159, 0.1094644, 0.1478598, 0.2005612, 0.272899, 0.3721896, 0.5084755, 0.695541, 0.9523067, 1.304742", \
                  "0.008776732, 0.009876553, 0.01143174, 0.01469874, 0.01764258, 0.02182549, 0.02756694, 0.03544762, 0.04042881, 0.04626465, 0.06111206, 0.08149159, 0.1094644, 0.1478598, 0.2005612, 0.2728989, 0.3721896, 0.5084755, 0.6955408, 0.9523067, 1.304742", \
                  "0.01206548, 0.01268542, 0.01382446, 0.01648355, 0.01888771, 0.02245427, 0.02769112, 0.03544765, 0.04042882, 0.04626464, 0.06111205, 0.08149157, 0.1094644, 0.1478598, 0.2005612, 0.272899, 0.3721895, 0.5084753, 0.6955408, 0.9523065, 1.304742", \
                  "0.0149768, 0.01649521, 0.01816493, 0.02039329, 0.0222762, 0.02524411, 0.0297695, 0.03654484, 0.0410494, 0.04650863, 0.06111208, 0.08149158, 0.1094644, 0.1478598, 0.2005612, 0.272899, 0.3721896, 0.5084754, 0.6955408, 0.9523063, 1.304742", \
                  "0.01877815, 0.02068617, 0.02276562, 0.02616467, 0.02854299, 0.03117909, 0.03480465, 0.04055787, 0.04449999, 0.04933176, 0.0624276, 0.08165254, 0.1094644, 0.1478598, 0.2005612, 0.272899, 0.3721895, 0.5084753, 0.6955411, 0.9523065, 1.304742", \
                  "0.02379346, 0.02621118, 0.02882254, 0.0330498, 0.03598387, 0.03960567, 0.04404394, 0.04914243, 0.05237459, 0.05643992, 0.06782481, 0.08504841, 0.11058, 0.1478598, 0.2005611, 0.272899, 0.3721896, 0.5084753, 0.6955409, 0.9523064, 1.304742", \
                  "0.03032103, 0.03341933, 0.03673966, 0.04206063, 0.0457204, 0.05020764, 0.05566954, 0.06228378, 0.06608881, 0.0702664, 0.07985389, 0.09461409, 0.117268, 0.1511794, 0.2010218, 0.272899, 0.3721896, 0.5084754, 0.695541, 0.9523064, 1.304742", \
                  "0.03870819, 0.04269278, 0.04695347, 0.05373735, 0.05836583, 0.06399979, 0.07080456, 0.07898121, 0.08365925, 0.08877741, 0.1004991, 0.1143684, 0.1335358, 0.1633066, 0.2083416, 0.2750242, 0.3721895, 0.5084753, 0.6955409, 0.9523063, 1.304742", \
                  "0.04952867, 0.0545888, 0.06003582, 0.06872611, 0.0746402, 0.08180501, 0.09040011, 0.1006442, 0.1064681, 0.1128129, 0.1272551, 0.1444067, 0.1648073, 0.1902466, 0.2293633, 0.2890986, 0.3782442, 0.5088834, 0.6955407, 0.9523066, 1.304742", \
                  "0.05614761, 0.06179702, 0.0679165, 0.0777273, 0.08441669, 0.09251804, 0.1022184, 0.1137419, 0.1202735, 0.1273737, 0.1434799, 0.1625262, 0.1850943, 0.2118565, 0.2477102, 0.3034026, 0.387806, 0.5129858, 0.695541, 0.9523065, 1.304742", \
                  "0.06380855, 0.0700667, 0.07689831, 0.08792816, 0.09548004, 0.1046385, 0.1156016, 0.1285983, 0.1359469, 0.1439189, 0.1619417, 0.1831582, 0.2081914, 0.2378157, 0.2731627, 0.3245219, 0.4036515, 0.5226865, 0.6982074, 0.9523064, 1.304742", \
                  "0.07275219, 0.07962716, 0.0871979, 0.09952825, 0.1080229, 0.1183568, 0.1307458, 0.1454269, 0.1537151, 0.1626921, 0.1829259, 0.2066379, 0.234489, 0.2673121, 0.3061365, 0.3542841, 0.4276784, 0.5398647, 0.7074639, 0.9532161, 1.304742", \
                  "0.08328583, 0.09077218, 0.09909529, 0.1127872, 0.1222927, 0.1339113, 0.1478874, 0.1644738, 0.173835, 0.1839653, 0.2067462, 0.2333345, 0.2644204, 0.3008921, 0.3438594, 0.3946865, 0.4622127, 0.566861, 0.7255714, 0.9611065, 1.304741", \
                  "0.09579903, 0.1038759, 0.11295, 0.1280402, 0.1386103, 0.1516073, 0.1673213, 0.1860336, 0.1966071, 0.2080495, 0.2337509, 0.2636539, 0.2984638, 0.3391156, 0.3867979, 0.4429863, 0.5098955, 0.606541, 0.7553922, 0.9794442, 1.309911", \
                  "0.1107859, 0.1194134, 0.1292187, 0.1457185, 0.1573886, 0.1718387, 0.1894216, 0.2104691, 0.222394, 0.2353121, 0.2643343, 0.2980436, 0.337146, 0.3826032, 0.4356751, 0.4979507, 0.5713835, 0.6623099, 0.8004762, 1.011694, 1.327331");
        }
        fall_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003467495, 0.003874328, 0.004488452, 0.005811445, 0.007041948, 0.008730905, 0.01104917, 0.0142312, 0.01624248, 0.01859886, 0.02459388, 0.03282261, 0.04411739, 0.05962052, 0.08090006, 0.1101083, 0.1501994, 0.2052284, 0.2807609, 0.3844367, 0.5267417", \
                  "0.004789341, 0.005275831, 0.005638207, 0.006650016, 0.007595279, 0.009023891, 0.0111218, 0.01423121, 0.01624249, 0.01859886, 0.02459387, 0.03282263, 0.04411739, 0.0596205, 0.08090004, 0.1101083, 0.1501995, 0.2052284, 0.280761, 0.3844367, 0.5267416", \
                  "0.006045216, 0.00670004, 0.007424994, 0.008635964, 0.00930066, 0.0104244, 0.01218959, 0.01486732, 0.01665672, 0.01881847, 0.02459386, 0.03282262, 0.04411739, 0.05962049, 0.08090005, 0.1101083, 0.1501995, 0.2052284, 0.280761, 0.3844366, 0.5267416", \
                  "0.007709698, 0.008541793, 0.009451338, 0.01094787, 0.01200389, 0.01332529, 0.0148261, 0.01699975, 0.01851881, 0.02040421, 0.02553494, 0.03309947, 0.04411739, 0.05962051, 0.08090008, 0.1101083, 0.1501995, 0.2052284, 0.2807609, 0.3844367, 0.5267415", \
                  "0.009912181, 0.01097324, 0.01212356, 0.01399526, 0.01530162, 0.01692258, 0.01892102, 0.02137101, 0.02274227, 0.0242488, 0.02857058, 0.03522843, 0.04518366, 0.05979078, 0.08090006, 0.1101083, 0.1501994, 0.2052283, 0.280761, 0.3844368, 0.5267416", \
                  "0.01286211, 0.01421057, 0.01566514, 0.01801562, 0.01964423, 0.02165189, 0.02410922, 0.02710103, 0.02882811, 0.03072778, 0.03510627, 0.04061616, 0.04924063, 0.06233715, 0.08175827, 0.1101083, 0.1501994, 0.2052284, 0.280761, 0.3844367, 0.5267415", \
                  "0.01685579, 0.01856339, 0.02039871, 0.02335097, 0.02538696, 0.02788608, 0.03092904, 0.03461184, 0.03672843, 0.03905008, 0.0443821, 0.05077017, 0.05839028, 0.06955459, 0.08675691, 0.112563, 0.1505188, 0.2052284, 0.280761, 0.3844367, 0.5267417", \
                  "0.02229823, 0.02445333, 0.02676459, 0.03047048, 0.03301774, 0.03613541, 0.03991832, 0.04447761, 0.04708881, 0.04994581, 0.05648301, 0.06428169, 0.07356986, 0.08461513, 0.09909417, 0.1216613, 0.1559028, 0.2066891, 0.2807609, 0.3844367, 0.5267416", \
                  "0.02975428, 0.03246624, 0.03537242, 0.0400227, 0.04321127, 0.04710503, 0.05181748, 0.0574805, 0.06071607, 0.06424982, 0.07231134, 0.08188965, 0.09325512, 0.1067305, 0.1226976, 0.1421989, 0.1717599, 0.2171221, 0.2849908, 0.3846255, 0.5267416", \
                  "0.04002195, 0.04342541, 0.04707579, 0.05291297, 0.0569087, 0.06177923, 0.06766077, 0.07471104, 0.07873135, 0.08311612, 0.09309734, 0.1049193, 0.1189004, 0.1354234, 0.1549467, 0.1780164, 0.2053105, 0.2439864, 0.3039677, 0.3945271, 0.5283445", \
                  "0.04655181, 0.05035892, 0.05444785, 0.0609886, 0.0654642, 0.07091581, 0.07749247, 0.08536658, 0.08985233, 0.09474159, 0.1058604, 0.1190121, 0.1345439, 0.1528726, 0.174498, 0.2000183, 0.2301461, 0.2668092, 0.3221967, 0.4073466, 0.5349519", \
                  "0.05425798, 0.05850857, 0.06308424, 0.07041211, 0.075427, 0.0815324, 0.08889134, 0.09769205, 0.1027009, 0.108157, 0.1205518, 0.1351942, 0.1524641, 0.1728161, 0.1967959, 0.2250568, 0.258379, 0.297697, 0.3486014, 0.4277362, 0.5483444", \
                  "0.06338064, 0.06811263, 0.07322435, 0.08142934, 0.08704859, 0.09388891, 0.1021287, 0.1119729, 0.1175706, 0.1236638, 0.1374923, 0.1538066, 0.173024, 0.1956429, 0.2222593, 0.2535869, 0.2904791, 0.3339568, 0.3853255, 0.4579769, 0.5707531", \
                  "0.07422326, 0.07946792, 0.08516289, 0.09433744, 0.1006315, 0.1082965, 0.1175273, 0.1285469, 0.134808, 0.1416188, 0.1570597, 0.1752517, 0.196653, 0.2218111, 0.2513798, 0.2861393, 0.3270231, 0.3751472, 0.4318492, 0.5008163, 0.6049868", \
                  "0.08716801, 0.09294687, 0.09926562, 0.1095002, 0.1165424, 0.1251286, 0.1354722, 0.1478153, 0.1548238, 0.1624433, 0.1797006, 0.200004, 0.2238563, 0.2518602, 0.2847346, 0.3233351, 0.368683, 0.4219992, 0.4847444, 0.5586747, 0.6544863", \
                  "0.1027001, 0.1090185, 0.1159898, 0.1273668, 0.1352309, 0.1448384, 0.1564261, 0.1702566, 0.178107, 0.1866381, 0.2059426, 0.2286234, 0.2552307, 0.286427, 0.3230043, 0.3659031, 0.4162443, 0.4753643, 0.5448594, 0.6266449, 0.7232249");
        }
      }
    }
  }
}
