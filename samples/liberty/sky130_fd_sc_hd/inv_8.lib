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
          values ("0.01301625, 0.0144833, 0.01627397, 0.01952355, 0.02207953, 0.0254801, 0.03001954, 0.03611907, 0.03991535, 0.04430915, 0.05526745, 0.07012883, 0.09022158, 0.1176735, 0.1550099, 0.2062981, 0.2764697, 0.372666, 0.5047808, 0.685922, 0.9344779", \
                  "0.01538953, 0.01677992, 0.01846815, 0.02161744, 0.02408085, 0.02742983, 0.03194807, 0.03802302, 0.04182053, 0.046225, 0.05723236, 0.07210678, 0.09232905, 0.119805, 0.1572397, 0.2085196, 0.2788091, 0.3749435, 0.5069119, 0.6884239, 0.9368121", \
                  "0.01910374, 0.02042204, 0.02203821, 0.02506249, 0.02745514, 0.03072668, 0.03515454, 0.04118501, 0.04496578, 0.04934337, 0.06037791, 0.07532613, 0.09558204, 0.1231047, 0.1606538, 0.2119501, 0.2822288, 0.3786134, 0.510675, 0.6918643, 0.9403646", \
                  "0.0230812, 0.02509909, 0.02727392, 0.03055697, 0.03286957, 0.03604722, 0.0404012, 0.04633675, 0.05006858, 0.05441249, 0.06540514, 0.0803585, 0.100651, 0.128234, 0.1658626, 0.217268, 0.2876094, 0.3840027, 0.5160989, 0.6974146, 0.9461273", \
                  "0.02823156, 0.03075194, 0.03346958, 0.03783564, 0.04083117, 0.04445658, 0.04870651, 0.05452948, 0.05820096, 0.06250706, 0.07341502, 0.08828693, 0.1085746, 0.1362235, 0.1739254, 0.225407, 0.2958024, 0.3922855, 0.5244425, 0.7057494, 0.9544931", \
                  "0.03490095, 0.03805853, 0.04146307, 0.04693302, 0.05068617, 0.05526099, 0.06077494, 0.06734753, 0.07096762, 0.07520225, 0.08598383, 0.1007589, 0.1209717, 0.1485823, 0.1862899, 0.2378392, 0.3083663, 0.4049005, 0.5371452, 0.7185117, 0.9673691", \
                  "0.04352313, 0.04748733, 0.05176312, 0.05863428, 0.0633491, 0.06909576, 0.07602075, 0.08428531, 0.08897588, 0.09407178, 0.1055056, 0.1201388, 0.1402167, 0.1677282, 0.2054033, 0.2569631, 0.327503, 0.4241317, 0.5564859, 0.7379598, 0.9868143", \
                  "0.0547786, 0.05973832, 0.06509897, 0.07372753, 0.07965392, 0.08688059, 0.09559125, 0.1059869, 0.1118858, 0.1182929, 0.1327684, 0.1497173, 0.1699309, 0.1972932, 0.2348536, 0.2863245, 0.3568656, 0.453496, 0.5859248, 0.7674459, 1.016423", \
                  "0.06974356, 0.075894, 0.08257125, 0.09336168, 0.1007925, 0.109867, 0.1208173, 0.1338956, 0.1413191, 0.1493828, 0.1675993, 0.1889173, 0.2137752, 0.2426909, 0.2800763, 0.3314091, 0.4018324, 0.4984193, 0.6308515, 0.8124514, 1.061478", \
                  "0.09005557, 0.09758911, 0.1058205, 0.1192087, 0.128473, 0.1398201, 0.1535464, 0.169971, 0.1793037, 0.1894465, 0.2123716, 0.239206, 0.2704874, 0.3068504, 0.3490497, 0.4004267, 0.4706574, 0.5670966, 0.6994379, 0.8809985, 1.130037", \
                  "0.1029452, 0.1112418, 0.1203389, 0.1351934, 0.145505, 0.1581616, 0.1735005, 0.1918826, 0.2023368, 0.2137038, 0.2394101, 0.2695137, 0.3046116, 0.3454057, 0.3927282, 0.4475675, 0.5177012, 0.6140215, 0.7462602, 0.9277654, 1.176769", \
                  "0.1181818, 0.1272897, 0.1373118, 0.1537445, 0.165192, 0.1792782, 0.1963892, 0.2169352, 0.228634, 0.2413625, 0.2701709, 0.3039315, 0.3433084, 0.3890796, 0.4421644, 0.5036539, 0.5758092, 0.6720035, 0.8041186, 0.985514, 1.234472", \
                  "0.1362717, 0.1462401, 0.1572472, 0.1753702, 0.1880428, 0.2036803, 0.2227274, 0.2456539, 0.258728, 0.2729655, 0.3052236, 0.3430667, 0.3872334, 0.438588, 0.4981476, 0.5671161, 0.646925, 0.7436091, 0.8755739, 1.056833, 1.305697", \
                  "0.1578372, 0.1687161, 0.1807696, 0.2006966, 0.2146835, 0.2319945, 0.2531444, 0.2786749, 0.2932616, 0.3091639, 0.3452452, 0.3876332, 0.4371514, 0.4947602, 0.5615871, 0.6389631, 0.7284654, 0.8319797, 0.9638105, 1.1449, 1.393603", \
                  "0.1836454, 0.1954843, 0.2086463, 0.2304931, 0.2458847, 0.264992, 0.2884125, 0.3167749, 0.3330157, 0.3507454, 0.3910449, 0.4384766, 0.4939595, 0.5585615, 0.6335346, 0.7203522, 0.8207555, 0.9368103, 1.072713, 1.253615, 1.502126", \
                  "0.2146444, 0.2274891, 0.2418214, 0.2657057, 0.282594, 0.3036221, 0.3294819, 0.3609064, 0.3789452, 0.3986693, 0.4435993, 0.4966054, 0.5587166, 0.6311218, 0.7152113, 0.8126189, 0.9252701, 1.055443, 1.205844, 1.387787, 1.636069");
        }
        cell_fall ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008097442, 0.00880547, 0.009593708, 0.01100007, 0.01207752, 0.01350096, 0.0153998, 0.01793346, 0.01951111, 0.02133739, 0.02595743, 0.03223723, 0.04080334, 0.05253048, 0.06859446, 0.0906224, 0.1208704, 0.162347, 0.2192016, 0.2973334, 0.4045257", \
                  "0.009154913, 0.01018243, 0.01127225, 0.01293886, 0.0139987, 0.01542712, 0.01733053, 0.01987712, 0.02146035, 0.02330334, 0.02793538, 0.03422416, 0.04280656, 0.05454847, 0.0706219, 0.092645, 0.1228897, 0.1643633, 0.2212436, 0.2994203, 0.4065901", \
                  "0.01028687, 0.01156446, 0.01293038, 0.01509292, 0.01655249, 0.01830715, 0.0203169, 0.02286672, 0.02445807, 0.02630289, 0.03095362, 0.03726218, 0.04585725, 0.05760725, 0.07368979, 0.09573696, 0.1259532, 0.1674437, 0.2243785, 0.3024951, 0.409696", \
                  "0.0114342, 0.01301492, 0.01471487, 0.01742797, 0.01927227, 0.02149926, 0.02415409, 0.02728909, 0.02905661, 0.03091227, 0.0355662, 0.04188939, 0.05049912, 0.06226018, 0.07835465, 0.1004149, 0.1306524, 0.172141, 0.2290574, 0.3071811, 0.4144226", \
                  "0.01246558, 0.01442306, 0.01653403, 0.01991983, 0.02223438, 0.0250421, 0.02840319, 0.03238264, 0.03462757, 0.03705727, 0.04252394, 0.04896253, 0.05758217, 0.06935442, 0.08546343, 0.1075267, 0.1377728, 0.1792575, 0.236193, 0.3143166, 0.4215373", \
                  "0.01310747, 0.0155446, 0.01817474, 0.02240096, 0.02529796, 0.02882269, 0.03305708, 0.03808737, 0.04093028, 0.04400925, 0.05093669, 0.05901176, 0.06838972, 0.08016637, 0.09627524, 0.1183473, 0.148601, 0.1900964, 0.2470245, 0.3251665, 0.4323843", \
                  "0.01290047, 0.01594709, 0.01923616, 0.02452482, 0.02815395, 0.0325753, 0.03789731, 0.04423539, 0.04782419, 0.05171519, 0.06047891, 0.07069597, 0.08257469, 0.09637157, 0.1127513, 0.134818, 0.1650696, 0.2065678, 0.2635026, 0.3416299, 0.4488666", \
                  "0.01112885, 0.01494192, 0.01906145, 0.02569073, 0.03024307, 0.03579281, 0.04247917, 0.05045255, 0.05497282, 0.0598782, 0.07094086, 0.08385236, 0.09886391, 0.1162802, 0.1364718, 0.159903, 0.1901408, 0.2316215, 0.288547, 0.3666699, 0.4738928", \
                  "0.006675361, 0.01144045, 0.01659585, 0.02490425, 0.03061623, 0.03758513, 0.0459876, 0.05601504, 0.06170347, 0.06787962, 0.08182036, 0.0981097, 0.1170625, 0.1390501, 0.1645174, 0.1939999, 0.2281364, 0.2697603, 0.3266471, 0.4047439, 0.5119444", \
                  "-0.002198723, 0.003732466, 0.01016419, 0.02055403, 0.02771057, 0.03645316, 0.0470066, 0.05961371, 0.06676997, 0.0745428, 0.092097, 0.1126237, 0.1365243, 0.1642644, 0.1963908, 0.2335532, 0.2765259, 0.3262289, 0.3846374, 0.462666, 0.5698044", \
                  "-0.00908496, -0.00248156, 0.00468981, 0.01629223, 0.02429387, 0.03407742, 0.04589712, 0.0600271, 0.06805148, 0.07676937, 0.09646419, 0.1195015, 0.1463327, 0.1774817, 0.2135599, 0.2552877, 0.3035199, 0.3592718, 0.4237437, 0.5021315, 0.609219", \
                  "-0.01818422, -0.01084457, -0.002859873, 0.01008135, 0.01901917, 0.02995835, 0.04318718, 0.05901593, 0.06801023, 0.07778511, 0.09987705, 0.1257286, 0.1558459, 0.1908174, 0.2313288, 0.2781826, 0.3323257, 0.3948796, 0.4671712, 0.5508027, 0.6578411", \
                  "-0.03006273, -0.02192062, -0.01304462, 0.001370833, 0.01134292, 0.02356222, 0.03835571, 0.05607525, 0.06615104, 0.07710608, 0.1018785, 0.1308825, 0.1646842, 0.2039429, 0.2494273, 0.3020348, 0.3628179, 0.4330185, 0.5141039, 0.6078045, 0.7178136", \
                  "-0.04542001, -0.03640762, -0.02655903, -0.01052588, 0.0005860592, 0.01421981, 0.0307467, 0.05056638, 0.06184577, 0.07411566, 0.1018804, 0.1344112, 0.1723416, 0.2164084, 0.2674719, 0.3265365, 0.3947763, 0.4735702, 0.5645427, 0.6696095, 0.7910248", \
                  "-0.06511686, -0.05516759, -0.04426344, -0.02646189, -0.01409785, 0.001094669, 0.01953747, 0.04168502, 0.05430089, 0.06803292, 0.09913169, 0.1356016, 0.1781533, 0.2276099, 0.2849323, 0.3512435, 0.4278554, 0.5163029, 0.6183892, 0.7362365, 0.8723415", \
                  "-0.0902101, -0.07926144, -0.0672198, -0.04749515, -0.03376077, -0.01685568, 0.003699447, 0.02842098, 0.04251806, 0.05787259, 0.09267876, 0.1335408, 0.1812575, 0.2367502, 0.3010912, 0.3755343, 0.4615448, 0.5608353, 0.6754109, 0.807626, 0.9602481");
        }
        rise_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.007093804, 0.008748812, 0.01078561, 0.01462309, 0.01767037, 0.02185297, 0.02759404, 0.03547419, 0.04045503, 0.04629047, 0.06113685, 0.08151493, 0.1094857, 0.1478786, 0.2005763, 0.2729091, 0.3721927, 0.5084691, 0.6955215, 0.9522694, 1.30468", \
                  "0.007144984, 0.008748806, 0.01078565, 0.01462312, 0.01767037, 0.021853, 0.02759405, 0.0354742, 0.04045503, 0.04629044, 0.06113682, 0.08151493, 0.1094858, 0.1478785, 0.2005763, 0.2729091, 0.3721927, 0.5084692, 0.6955217, 0.9522696, 1.30468", \
                  "0.008774112, 0.009873676, 0.01142989, 0.01469952, 0.01767036, 0.02185296, 0.02759403, 0.0354742, 0.04045502, 0.04629047, 0.0611368, 0.08151492, 0.1094858, 0.1478786, 0.2005762, 0.272909, 0.3721928, 0.5084692, 0.6955215, 0.9522695, 1.304681", \
                  "0.01207477, 0.01270662, 0.01382839, 0.01648634, 0.01889125, 0.02245975, 0.02769974, 0.03547417, 0.04045501, 0.04629046, 0.06113682, 0.08151489, 0.1094858, 0.1478786, 0.2005763, 0.272909, 0.3721927, 0.508469, 0.6955216, 0.9522695, 1.304681", \
                  "0.01504353, 0.01655754, 0.01822404, 0.02040584, 0.02228494, 0.02525132, 0.02978714, 0.03655489, 0.04106053, 0.04652136, 0.06113683, 0.08151493, 0.1094858, 0.1478785, 0.2005763, 0.2729091, 0.3721927, 0.5084691, 0.6955215, 0.9522692, 1.304681", \
                  "0.01884052, 0.02074273, 0.02281812, 0.02621381, 0.02859131, 0.03119728, 0.03482628, 0.04056841, 0.04451101, 0.04934347, 0.06244159, 0.08166833, 0.1094858, 0.1478785, 0.2005763, 0.272909, 0.3721927, 0.508469, 0.6955218, 0.9522695, 1.30468", \
                  "0.02385813, 0.02626445, 0.02886755, 0.03308767, 0.03601981, 0.03964115, 0.04408067, 0.04915825, 0.0523876, 0.05645152, 0.06783773, 0.08506403, 0.1105971, 0.1478784, 0.2005763, 0.2729091, 0.3721927, 0.508469, 0.6955216, 0.9522694, 1.304681", \
                  "0.0304186, 0.03349515, 0.03679694, 0.04209792, 0.04574965, 0.05023144, 0.05569142, 0.06230736, 0.06611455, 0.07029505, 0.07986662, 0.09462762, 0.1172859, 0.151199, 0.2010483, 0.2729089, 0.3721928, 0.5084691, 0.6955217, 0.9522694, 1.304681", \
                  "0.03888568, 0.04283996, 0.04706951, 0.05381155, 0.05841835, 0.06403328, 0.07082391, 0.07899304, 0.08367005, 0.0887889, 0.1005168, 0.1143847, 0.1335511, 0.1633277, 0.2083668, 0.2750539, 0.3721927, 0.508469, 0.6955215, 0.9522693, 1.304681", \
                  "0.04983161, 0.05486325, 0.06027409, 0.06890327, 0.07477835, 0.08190217, 0.09045898, 0.1006722, 0.1064846, 0.1128213, 0.1272562, 0.1444128, 0.164828, 0.1902653, 0.2293909, 0.289133, 0.3782733, 0.5088864, 0.6955213, 0.9522693, 1.30468", \
                  "0.0565295, 0.06215528, 0.06824102, 0.07798729, 0.08463086, 0.09268002, 0.1023266, 0.1138018, 0.1203131, 0.1273965, 0.1434815, 0.1625232, 0.1851008, 0.2118786, 0.2477428, 0.3034392, 0.3878468, 0.5130115, 0.6955216, 0.9522694, 1.304681", \
                  "0.06428171, 0.07052226, 0.0773257, 0.08829305, 0.09579566, 0.104893, 0.1157874, 0.1287155, 0.1360325, 0.1439766, 0.1619571, 0.1831523, 0.2081851, 0.237826, 0.2731872, 0.3245573, 0.4036998, 0.5227403, 0.6982208, 0.9522693, 1.304681", \
                  "0.07333477, 0.08019622, 0.08774542, 0.100021, 0.1084667, 0.1187348, 0.1310427, 0.1456349, 0.1538791, 0.1628145, 0.1829777, 0.2066432, 0.2344754, 0.2673049, 0.3061544, 0.3543161, 0.4277351, 0.5399323, 0.7075088, 0.9532033, 1.30468", \
                  "0.08400288, 0.09147687, 0.09978337, 0.1134311, 0.1228925, 0.1344461, 0.1483342, 0.164814, 0.1741187, 0.1841926, 0.2068689, 0.2333764, 0.2644137, 0.3008712, 0.3438543, 0.3947191, 0.4622584, 0.5669287, 0.7256421, 0.9611512, 1.30468", \
                  "0.09668793, 0.1047476, 0.1138061, 0.1288621, 0.1393953, 0.1523333, 0.167959, 0.1865538, 0.1970605, 0.2084324, 0.2339921, 0.2637706, 0.2984908, 0.3390947, 0.3867718, 0.4429887, 0.5099358, 0.6066072, 0.7554802, 0.9795216, 1.309921", \
                  "0.1119005, 0.1204975, 0.1302814, 0.1467508, 0.1583923, 0.1727927, 0.1902946, 0.2112224, 0.2230737, 0.2359099, 0.2647558, 0.2982916, 0.3372491, 0.3826095, 0.4356397, 0.4979233, 0.5714024, 0.6623678, 0.8005691, 1.011803, 1.327405");
        }
        fall_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003430135, 0.00383715, 0.004452629, 0.005798236, 0.007028716, 0.008717629, 0.01103582, 0.01421775, 0.01622899, 0.0185853, 0.02458013, 0.03280867, 0.04410308, 0.05960577, 0.08088474, 0.1100921, 0.1501822, 0.2052095, 0.2807398, 0.3844126, 0.5267137", \
                  "0.004764626, 0.005232626, 0.005595329, 0.006608455, 0.007555688, 0.008988014, 0.01109126, 0.01421777, 0.01622899, 0.01858529, 0.02458014, 0.03280866, 0.0441031, 0.05960578, 0.08088474, 0.1100921, 0.1501821, 0.2052095, 0.2807399, 0.3844127, 0.5267135", \
                  "0.006015616, 0.006667942, 0.007390475, 0.008587334, 0.009250331, 0.01037576, 0.01214888, 0.01482827, 0.01662145, 0.01878726, 0.02458015, 0.03280865, 0.04410309, 0.05960576, 0.08088473, 0.1100922, 0.1501821, 0.2052095, 0.28074, 0.3844126, 0.5267135", \
                  "0.007676187, 0.008505018, 0.009411422, 0.0109037, 0.01195733, 0.01327651, 0.01476772, 0.01694496, 0.01847078, 0.02035605, 0.02549576, 0.03307072, 0.04410309, 0.05960579, 0.08088473, 0.1100921, 0.1501821, 0.2052095, 0.2807399, 0.3844127, 0.5267135", \
                  "0.009870196, 0.01092834, 0.0120758, 0.01394335, 0.01524725, 0.01686575, 0.01886209, 0.02131083, 0.02268012, 0.02418405, 0.02851307, 0.03518126, 0.04514823, 0.05976702, 0.08088472, 0.1100921, 0.1501822, 0.2052095, 0.2807399, 0.3844127, 0.5267135", \
                  "0.01280075, 0.01414724, 0.01559992, 0.01794784, 0.01957499, 0.02158115, 0.02403728, 0.02702833, 0.02875542, 0.03065545, 0.03503593, 0.04054877, 0.04918517, 0.06229521, 0.08172929, 0.1100921, 0.1501821, 0.2052095, 0.2807399, 0.3844127, 0.5267134", \
                  "0.01676488, 0.01847143, 0.02030572, 0.0232568, 0.02529243, 0.02779146, 0.03083478, 0.03451863, 0.03663606, 0.03895885, 0.04429422, 0.05068742, 0.05831252, 0.0694908, 0.08670882, 0.1125292, 0.1504961, 0.2052095, 0.2807399, 0.3844127, 0.5267136", \
                  "0.02216855, 0.02432376, 0.02663496, 0.03034086, 0.03288854, 0.03600719, 0.03979196, 0.04435423, 0.0469674, 0.04982672, 0.05636966, 0.06417581, 0.07347333, 0.08452998, 0.09902273, 0.121608, 0.1558657, 0.2066633, 0.2807399, 0.3844127, 0.5267136", \
                  "0.02958083, 0.03229161, 0.03519721, 0.03984766, 0.04303694, 0.04693227, 0.05164745, 0.05731488, 0.06055333, 0.06409055, 0.07216067, 0.08174959, 0.09312802, 0.1066182, 0.122602, 0.1421203, 0.1717025, 0.2170832, 0.2849638, 0.3846014, 0.5267135", \
                  "0.03981411, 0.04320825, 0.04685184, 0.05268322, 0.05667762, 0.06154834, 0.06743193, 0.07448653, 0.07851003, 0.0828989, 0.0928907, 0.1047267, 0.1187249, 0.1352679, 0.1548136, 0.1779072, 0.2052251, 0.2439259, 0.3039291, 0.3945019, 0.5283201", \
                  "0.0463382, 0.05012801, 0.05420323, 0.06073057, 0.06520151, 0.07065066, 0.07722756, 0.08510492, 0.08959364, 0.0944869, 0.1056163, 0.1187833, 0.1343344, 0.1526859, 0.1743374, 0.1998855, 0.2300424, 0.2667332, 0.3221479, 0.4073212, 0.5349309", \
                  "0.05405143, 0.05827364, 0.06282583, 0.07012877, 0.07513285, 0.08123076, 0.08858603, 0.09738744, 0.1023985, 0.1078577, 0.1202627, 0.1349207, 0.1522115, 0.1725895, 0.1965991, 0.2248927, 0.2582495, 0.2976024, 0.3485381, 0.4277002, 0.5483246", \
                  "0.06319926, 0.06788848, 0.0729636, 0.08112641, 0.08672622, 0.09355098, 0.10178, 0.1116198, 0.1172177, 0.1233128, 0.1371494, 0.1534787, 0.1727179, 0.1953652, 0.2220155, 0.2533813, 0.2903144, 0.3338339, 0.385243, 0.4579288, 0.5707308", \
                  "0.07409157, 0.0792755, 0.08491694, 0.09402674, 0.1002887, 0.1079255, 0.1171344, 0.1281407, 0.1343982, 0.1412082, 0.1566535, 0.1748583, 0.1962809, 0.2214688, 0.2510752, 0.2858786, 0.3268105, 0.3749848, 0.4317372, 0.5007495, 0.6049563", \
                  "0.08712017, 0.09281563, 0.09905944, 0.1091999, 0.1161933, 0.1247336, 0.1350388, 0.147354, 0.1543531, 0.1619665, 0.1792206, 0.1995322, 0.223404, 0.2514379, 0.2843527, 0.3230022, 0.3684061, 0.4217821, 0.4845886, 0.5585792, 0.6544392", \
                  "0.1027836, 0.1089892, 0.1158593, 0.1271052, 0.1348977, 0.1444361, 0.155962, 0.169743, 0.1775742, 0.1860909, 0.2053788, 0.2280594, 0.2546814, 0.2859061, 0.3225249, 0.3654775, 0.4158826, 0.4750727, 0.5446418, 0.6265013, 0.7231506");
        }
      }
    }
  }
}
