/*
 * Written by `acxpi run` (module acxpi.liberty.build).
 * Tables: predicted by the fitted driver (form phys-caps-timed) on the grid below, not simulated
 * point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.
 * Nothing is read from the kit's Liberty.
 * Fit points (input slew, load): f0 (10 ps, 1 fF), f1 (10 ps, 1000 fF), f2 (1500 ps, 1 fF), f3 (1500 ps, 1000 fF), f4 (80 ps, 50 fF), f5 (500 ps, 400 fF), f6 (1000 ps, 15 fF), f7 (200 ps, 4 fF).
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
  lu_table_template ("delay_template_14x20_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
    index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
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
      max_capacitance : 1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_14x20_1") {
          index_1 ("0.01, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.01381186, 0.01516495, 0.01676719, 0.01972165, 0.02201513, 0.02511392, 0.02927793, 0.03487826, 0.04245198, 0.05269566, 0.06657724, 0.08537817, 0.1110637, 0.1462447, 0.1943919, 0.2602241, 0.3507046, 0.4745507, 0.6447692, 0.8783465", \
                  "0.01956069, 0.0207991, 0.02232775, 0.02518442, 0.02743914, 0.03048917, 0.03463235, 0.04025486, 0.04786583, 0.05814996, 0.07210157, 0.09106575, 0.116899, 0.1521543, 0.2003138, 0.2662591, 0.3566395, 0.4807754, 0.6508394, 0.8843677", \
                  "0.02359724, 0.02551593, 0.02757097, 0.03065311, 0.03284576, 0.03584131, 0.0399404, 0.0455092, 0.05309336, 0.0633938, 0.07738424, 0.09637503, 0.1222568, 0.1575721, 0.2058125, 0.2718678, 0.3623567, 0.4863156, 0.6565535, 0.8900101", \
                  "0.02851458, 0.03102403, 0.03369976, 0.03794658, 0.04083056, 0.04431942, 0.04834107, 0.0538395, 0.06135912, 0.07161423, 0.08558206, 0.104606, 0.1305221, 0.1659058, 0.2142152, 0.2803024, 0.3708523, 0.4950067, 0.6652055, 0.8987816", \
                  "0.03476062, 0.03799838, 0.04145203, 0.04692991, 0.05064475, 0.05513175, 0.06048825, 0.06682098, 0.0742836, 0.08445621, 0.0983635, 0.1173543, 0.1432873, 0.1786837, 0.2270766, 0.2932651, 0.3838741, 0.5080737, 0.6783114, 0.9119295", \
                  "0.04279574, 0.04692203, 0.05133399, 0.05834692, 0.06310881, 0.06886297, 0.07573136, 0.08384552, 0.09335298, 0.1043586, 0.1181697, 0.1370837, 0.1629581, 0.1983459, 0.2467593, 0.3129856, 0.4036735, 0.5279631, 0.6983085, 0.9319747", \
                  "0.05300222, 0.05823768, 0.06385254, 0.07280237, 0.07889133, 0.08625721, 0.09505614, 0.1054539, 0.1176333, 0.1318033, 0.1482096, 0.1674451, 0.1932299, 0.2285467, 0.2769248, 0.3431717, 0.4339188, 0.5582475, 0.7286931, 0.9623908", \
                  "0.0660896, 0.07266337, 0.0797512, 0.0911063, 0.09885991, 0.1082602, 0.1195098, 0.132821, 0.1484242, 0.1665785, 0.187584, 0.2117953, 0.2396095, 0.2748481, 0.3231344, 0.3893276, 0.4800593, 0.6044117, 0.7749042, 1.00871", \
                  "0.08323785, 0.09137184, 0.1002062, 0.1144678, 0.124264, 0.1361865, 0.1505024, 0.1674882, 0.1874389, 0.2106811, 0.2375869, 0.2685901, 0.3042048, 0.3450461, 0.3937363, 0.4598394, 0.5504823, 0.6748165, 0.8453114, 1.079168", \
                  "0.1062217, 0.1161369, 0.1269888, 0.1446673, 0.1569059, 0.1718841, 0.1899633, 0.2115118, 0.2369149, 0.2665906, 0.3010071, 0.3407027, 0.386307, 0.4385656, 0.4983681, 0.5673351, 0.6579062, 0.7821208, 0.9525512, 1.18638", \
                  "0.1206823, 0.1315761, 0.143541, 0.1631202, 0.1767319, 0.1934449, 0.2136837, 0.2378788, 0.2664755, 0.2999504, 0.3388318, 0.3837221, 0.4353215, 0.4944543, 0.5620999, 0.6394292, 0.731122, 0.8552955, 1.025655, 1.259437", \
                  "0.1376787, 0.1496151, 0.1627668, 0.1843786, 0.1994653, 0.2180522, 0.2406398, 0.267736, 0.2998608, 0.3375619, 0.3814384, 0.4321667, 0.4905279, 0.5574362, 0.6339726, 0.7214236, 0.821329, 0.9455644, 1.115864, 1.349566", \
                  "0.1577452, 0.1707924, 0.1852097, 0.2089919, 0.225658, 0.246259, 0.2713864, 0.3016425, 0.3376412, 0.3800195, 0.4294616, 0.4867306, 0.5527, 0.6283866, 0.7149869, 0.813918, 0.92687, 1.056837, 1.227136, 1.460764", \
                  "0.1815367, 0.1957662, 0.2115332, 0.2376322, 0.2559864, 0.278745, 0.3066047, 0.3402821, 0.3805083, 0.4280326, 0.4836463, 0.5482157, 0.6227208, 0.7082959, 0.8062682, 0.9182037, 1.045961, 1.19176, 1.364334, 1.597922");
        }
        cell_fall ("delay_template_14x20_1") {
          index_1 ("0.01, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008863796, 0.009531798, 0.01032244, 0.01177385, 0.01288645, 0.01438024, 0.01639239, 0.01910509, 0.02277349, 0.02773323, 0.03448776, 0.0437141, 0.05631569, 0.07357132, 0.09719215, 0.1296267, 0.1741042, 0.2350837, 0.3189078, 0.4337837", \
                  "0.01172777, 0.012974, 0.01430037, 0.0164018, 0.01782772, 0.01952213, 0.02153963, 0.02426239, 0.02794615, 0.03293955, 0.03972269, 0.04896168, 0.06157489, 0.07884566, 0.1025011, 0.1349214, 0.1793819, 0.2404398, 0.3241723, 0.4390895", \
                  "0.0132175, 0.01481403, 0.01651706, 0.01921773, 0.02104902, 0.02326182, 0.02590693, 0.02904316, 0.03273794, 0.03773874, 0.04453325, 0.05378132, 0.06641547, 0.08368758, 0.1073559, 0.1397784, 0.1842674, 0.2453076, 0.3290725, 0.4440286", \
                  "0.01478982, 0.01679056, 0.01893835, 0.02236459, 0.02469677, 0.02751932, 0.0308944, 0.03489178, 0.03959435, 0.04507418, 0.05187286, 0.061135, 0.07377619, 0.09106452, 0.114734, 0.147177, 0.1916614, 0.2527012, 0.3364661, 0.451413", \
                  "0.01641463, 0.01889, 0.02156032, 0.02584587, 0.0287789, 0.03234232, 0.03661713, 0.04169036, 0.047661, 0.05464797, 0.06279794, 0.07234854, 0.08499377, 0.1022846, 0.1259654, 0.1584156, 0.202911, 0.2639564, 0.347725, 0.4626706", \
                  "0.0177542, 0.02083388, 0.02416125, 0.02951345, 0.03318592, 0.0376586, 0.04303953, 0.04944356, 0.05699677, 0.06584396, 0.07615887, 0.08815465, 0.1020918, 0.1193753, 0.1430498, 0.1755006, 0.2200012, 0.281051, 0.3648161, 0.479783", \
                  "0.01823892, 0.02208888, 0.02625192, 0.0329559, 0.03756117, 0.04317591, 0.04994009, 0.05800446, 0.06753436, 0.07871518, 0.09176126, 0.1069283, 0.1245267, 0.1449327, 0.1690743, 0.2015066, 0.2459952, 0.3070331, 0.3908024, 0.5057553", \
                  "0.01711903, 0.02193121, 0.02714008, 0.03553978, 0.04131733, 0.04836812, 0.05687075, 0.06701824, 0.07902397, 0.09312802, 0.1096042, 0.1287702, 0.1510021, 0.1767517, 0.2065617, 0.2411069, 0.2855606, 0.3465665, 0.430309, 0.5452437", \
                  "0.01326962, 0.01926793, 0.02576919, 0.0362709, 0.04350631, 0.05234778, 0.06302402, 0.07578121, 0.09089064, 0.1086578, 0.1294325, 0.1536187, 0.1816857, 0.2141861, 0.2517774, 0.2952439, 0.3455165, 0.4067365, 0.4904075, 0.6052873", \
                  "0.004872519, 0.01232142, 0.02040889, 0.03349927, 0.04253496, 0.05359321, 0.06696819, 0.08297659, 0.1019652, 0.1243216, 0.1504869, 0.1809714, 0.2163678, 0.2573676, 0.3047809, 0.3595647, 0.4228534, 0.4959892, 0.5818776, 0.6966414", \
                  "-0.001878785, 0.006408308, 0.01541618, 0.0300132, 0.04009918, 0.05245259, 0.06740708, 0.08532256, 0.1065928, 0.1316557, 0.1610078, 0.1952204, 0.2349581, 0.2809957, 0.3342386, 0.3957497, 0.4667845, 0.5488264, 0.6436256, 0.7588841", \
                  "-0.01095686, -0.001749548, 0.008272063, 0.02453452, 0.03578357, 0.04957336, 0.06628152, 0.08631699, 0.1101272, 0.1382093, 0.1711231, 0.2095098, 0.2541128, 0.3057994, 0.3655827, 0.4346476, 0.5143868, 0.6064429, 0.7127525, 0.8356626", \
                  "-0.02297173, -0.01275856, -0.001623679, 0.01647481, 0.02901027, 0.04439078, 0.06304391, 0.08543329, 0.112068, 0.1435128, 0.1804019, 0.223457, 0.2735102, 0.3315306, 0.3986509, 0.4761947, 0.565712, 0.6690243, 0.788277, 0.9259941", \
                  "-0.03867662, -0.02736997, -0.01501758, 0.005099327, 0.01905372, 0.03619328, 0.05700079, 0.08200151, 0.1117735, 0.1469591, 0.1882786, 0.2365473, 0.2926995, 0.3578186, 0.4331688, 0.5202285, 0.6207264, 0.7366875, 0.870491, 1.024934");
        }
        rise_transition ("delay_template_14x20_1") {
          index_1 ("0.01, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.006910384, 0.008454619, 0.01035517, 0.01393592, 0.01677927, 0.02068207, 0.02603905, 0.033392, 0.04348465, 0.05733776, 0.07635249, 0.1024521, 0.1382762, 0.1874483, 0.2549418, 0.3475832, 0.4747424, 0.6492806, 0.8888514, 1.217685", \
                  "0.008067636, 0.009184443, 0.01071795, 0.01393592, 0.01677928, 0.02068209, 0.02603904, 0.03339197, 0.04348462, 0.05733772, 0.07635243, 0.102452, 0.1382762, 0.1874483, 0.2549418, 0.3475832, 0.4747424, 0.6492807, 0.8888513, 1.217685", \
                  "0.01127646, 0.01189917, 0.01299344, 0.01553067, 0.01780246, 0.02115888, 0.02608791, 0.03339201, 0.04348463, 0.05733772, 0.07635245, 0.102452, 0.1382761, 0.1874484, 0.2549418, 0.3475831, 0.4747424, 0.6492806, 0.8888513, 1.217685", \
                  "0.01448648, 0.01590522, 0.01746579, 0.01947806, 0.02119878, 0.02392891, 0.02811353, 0.03439657, 0.04369081, 0.05733774, 0.07635243, 0.102452, 0.1382762, 0.1874484, 0.2549418, 0.3475832, 0.4747423, 0.6492806, 0.8888514, 1.217685", \
                  "0.0185103, 0.02029271, 0.02223093, 0.02539255, 0.02760078, 0.03003366, 0.03327669, 0.03848849, 0.04653645, 0.05864319, 0.07651386, 0.1024519, 0.1382762, 0.1874483, 0.2549418, 0.3475832, 0.4747424, 0.6492805, 0.8888511, 1.217685", \
                  "0.02363757, 0.02594904, 0.02842784, 0.03241083, 0.03515924, 0.03853851, 0.0426643, 0.0473775, 0.05390195, 0.06422077, 0.08001222, 0.1036232, 0.1382761, 0.1874483, 0.2549418, 0.3475832, 0.4747424, 0.6492807, 0.8888511, 1.217685", \
                  "0.03021204, 0.03324336, 0.03646152, 0.04156554, 0.04504567, 0.04928563, 0.05441527, 0.06059204, 0.06800952, 0.07671974, 0.08998194, 0.1106025, 0.1418005, 0.1879815, 0.2549417, 0.3475832, 0.4747423, 0.6492806, 0.8888513, 1.217685", \
                  "0.03855579, 0.04254788, 0.04676936, 0.05340697, 0.0578868, 0.06329618, 0.06977645, 0.07750203, 0.08669065, 0.09761527, 0.1105162, 0.127611, 0.1545381, 0.1957474, 0.257315, 0.3475831, 0.4747422, 0.6492805, 0.8888512, 1.217685", \
                  "0.04907788, 0.05427508, 0.0598009, 0.06849337, 0.07433524, 0.08134576, 0.08967305, 0.0995009, 0.1110654, 0.1246715, 0.1407071, 0.1596592, 0.1826959, 0.2178524, 0.2722288, 0.3542403, 0.4752944, 0.6492802, 0.8888509, 1.217685", \
                  "0.06255261, 0.0691385, 0.07623638, 0.08752717, 0.0951546, 0.104308, 0.1151431, 0.1278426, 0.1426444, 0.15987, 0.1799478, 0.2034309, 0.2310176, 0.2635173, 0.3094788, 0.3811473, 0.4902304, 0.6524471, 0.888851, 1.217684", \
                  "0.0707969, 0.07811727, 0.0860752, 0.09884333, 0.1075209, 0.1179641, 0.1303403, 0.1448309, 0.161668, 0.1811698, 0.2037748, 0.2300638, 0.2607825, 0.2968626, 0.3405533, 0.4064463, 0.5084545, 0.6624884, 0.890094, 1.217685", \
                  "0.0803541, 0.08842182, 0.0972711, 0.1116101, 0.1214301, 0.1333039, 0.1474192, 0.1639635, 0.1831608, 0.2053188, 0.2308733, 0.2604233, 0.294757, 0.334874, 0.382016, 0.4426305, 0.5369468, 0.6817938, 0.8988649, 1.217728", \
                  "0.09153395, 0.1003497, 0.1101102, 0.1260906, 0.1371316, 0.150562, 0.1666077, 0.1854756, 0.2073856, 0.2326281, 0.261624, 0.2949755, 0.3335025, 0.378268, 0.4306076, 0.4921886, 0.5786507, 0.7133654, 0.9185495, 1.223871", \
                  "0.1047256, 0.114278, 0.1249555, 0.142626, 0.1549499, 0.1700444, 0.1881963, 0.2096508, 0.2346386, 0.263435, 0.2964336, 0.3342209, 0.3776285, 0.4277731, 0.4860822, 0.5543336, 0.6368769, 0.760886, 0.952831, 1.24282");
        }
        fall_transition ("delay_template_14x20_1") {
          index_1 ("0.01, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003190781, 0.003749614, 0.004500608, 0.006148537, 0.007457141, 0.009253289, 0.0117187, 0.01510271, 0.01974761, 0.02612316, 0.03487421, 0.04688588, 0.06337308, 0.08600331, 0.1170655, 0.1597014, 0.2182233, 0.2985501, 0.4088066, 0.5601441", \
                  "0.005693831, 0.006389399, 0.007159975, 0.008260055, 0.009112796, 0.01044213, 0.01245386, 0.01543173, 0.01977949, 0.02612316, 0.03487422, 0.04688587, 0.06337308, 0.08600332, 0.1170655, 0.1597014, 0.2182232, 0.2985501, 0.4088065, 0.560144", \
                  "0.007361419, 0.008214007, 0.009152044, 0.01070175, 0.01179533, 0.01312223, 0.01468222, 0.01717844, 0.02098974, 0.02665478, 0.03493216, 0.04688587, 0.06337308, 0.08600332, 0.1170655, 0.1597014, 0.2182232, 0.29855, 0.4088066, 0.5601442", \
                  "0.009580047, 0.01065331, 0.01181959, 0.0137241, 0.01505725, 0.01671347, 0.01875523, 0.02122376, 0.02429769, 0.02915522, 0.03652698, 0.04744718, 0.06337306, 0.08600328, 0.1170655, 0.1597014, 0.2182233, 0.2985501, 0.4088065, 0.5601441", \
                  "0.01243441, 0.01381701, 0.0153018, 0.01769439, 0.01935045, 0.02139187, 0.02389096, 0.02693319, 0.0306185, 0.03497191, 0.04115839, 0.05073908, 0.06513895, 0.0863398, 0.1170655, 0.1597014, 0.2182232, 0.2985501, 0.4088064, 0.5601442", \
                  "0.01621762, 0.01799257, 0.01988646, 0.02291342, 0.02499232, 0.02753852, 0.03063412, 0.03437711, 0.03888492, 0.04429646, 0.05077392, 0.05882007, 0.07126054, 0.09022281, 0.118443, 0.1597122, 0.2182233, 0.2985501, 0.4088064, 0.5601442", \
                  "0.0213995, 0.02366077, 0.02606517, 0.02988892, 0.03250177, 0.03568836, 0.03954376, 0.0441806, 0.04973379, 0.05636625, 0.06427262, 0.07368202, 0.08485753, 0.1009831, 0.1259232, 0.1634393, 0.218734, 0.29855, 0.4088065, 0.5601442", \
                  "0.02853401, 0.03140043, 0.03444392, 0.03926979, 0.04255588, 0.04655063, 0.05136623, 0.05713425, 0.06401223, 0.07218925, 0.08189433, 0.09340163, 0.107037, 0.1231845, 0.1441882, 0.1769247, 0.2267305, 0.3007379, 0.4088065, 0.5601441", \
                  "0.03831155, 0.04193785, 0.04578777, 0.0518833, 0.05602422, 0.06104582, 0.06708056, 0.07428378, 0.08284104, 0.09297564, 0.1049566, 0.1191084, 0.1358204, 0.1555569, 0.1788682, 0.2072196, 0.2501111, 0.3161127, 0.4150347, 0.5604124", \
                  "0.05170501, 0.05628813, 0.06116039, 0.06887288, 0.07410469, 0.0804375, 0.0880291, 0.09706263, 0.1077568, 0.120376, 0.1352405, 0.1527357, 0.1733253, 0.1975644, 0.2261162, 0.2597688, 0.2995023, 0.3556248, 0.4428972, 0.5748978", \
                  "0.06018542, 0.06533086, 0.07081011, 0.07948935, 0.08537574, 0.09249624, 0.1010232, 0.1111557, 0.1231315, 0.1372378, 0.1538234, 0.1733099, 0.1962045, 0.2231144, 0.2547656, 0.2920226, 0.3359168, 0.3891902, 0.4696685, 0.5936873", \
                  "0.07016561, 0.0759304, 0.08208589, 0.09185183, 0.0984776, 0.1064895, 0.1160758, 0.1274531, 0.1408796, 0.1566668, 0.1751949, 0.1969242, 0.2224101, 0.2523181, 0.2874435, 0.3287338, 0.3773187, 0.4345485, 0.5084633, 0.6235887", \
                  "0.08195088, 0.08838931, 0.09529125, 0.1062719, 0.1137303, 0.1227493, 0.1335355, 0.1463235, 0.1613934, 0.1790834, 0.1998064, 0.2240649, 0.2524672, 0.2857428, 0.3247642, 0.3705709, 0.4244009, 0.4877312, 0.5624348, 0.6679741", \
                  "0.09592479, 0.103084, 0.1107996, 0.1231262, 0.1315172, 0.1416714, 0.1538147, 0.1682013, 0.1851341, 0.2049794, 0.2281865, 0.2553017, 0.2869901, 0.3240519, 0.3674458, 0.418313, 0.4780116, 0.5481591, 0.6306898, 0.7308868");
        }
      }
    }
  }
}
