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
          values ("0.01370236, 0.01512666, 0.01683342, 0.01998986, 0.02243031, 0.02572212, 0.03017422, 0.03615546, 0.03989707, 0.04424183, 0.05512565, 0.06994739, 0.09004016, 0.1174139, 0.1549384, 0.206335, 0.276661, 0.3730687, 0.5054671, 0.686998, 0.9360854", \
                  "0.01582379, 0.01720403, 0.01888791, 0.02198724, 0.02440705, 0.02769547, 0.03211276, 0.03812213, 0.04184429, 0.04620177, 0.05716385, 0.07198796, 0.09219317, 0.1196906, 0.1571875, 0.2085688, 0.2790047, 0.3753497, 0.5076035, 0.6894925, 0.9384167", \
                  "0.01936824, 0.02067301, 0.02227501, 0.02528522, 0.02766145, 0.03090683, 0.035313, 0.04127408, 0.04502408, 0.04939087, 0.06036407, 0.07523108, 0.09545462, 0.123027, 0.1606251, 0.2120145, 0.2824345, 0.3790184, 0.5113611, 0.6929361, 0.9419688", \
                  "0.02324842, 0.02524883, 0.02740187, 0.03065931, 0.0329705, 0.03613107, 0.04047307, 0.04638894, 0.05010752, 0.05445147, 0.06541089, 0.08030951, 0.1005765, 0.1281918, 0.1658601, 0.217348, 0.2878229, 0.3844113, 0.5167852, 0.6984801, 0.9477176", \
                  "0.02818978, 0.03072962, 0.03345813, 0.03782787, 0.04082035, 0.04444155, 0.04869341, 0.05451551, 0.05819607, 0.06248851, 0.07338778, 0.08826414, 0.1085468, 0.1361822, 0.1739144, 0.2255009, 0.2960239, 0.3926943, 0.5251246, 0.7068099, 0.9560765", \
                  "0.03470387, 0.03788991, 0.04131842, 0.04681513, 0.05058019, 0.05516449, 0.06068497, 0.06726829, 0.07089122, 0.07512891, 0.08591694, 0.1006996, 0.1209234, 0.1485535, 0.1863196, 0.2379428, 0.308556, 0.4052613, 0.5378184, 0.7195596, 0.9689318", \
                  "0.04327306, 0.04726115, 0.05155792, 0.05845502, 0.06318337, 0.068943, 0.07587982, 0.08415481, 0.08885017, 0.09395074, 0.1054005, 0.1200468, 0.1401453, 0.1676997, 0.2054247, 0.2570435, 0.3277217, 0.4244978, 0.5571416, 0.7389301, 0.9883546", \
                  "0.05451416, 0.0594954, 0.06487446, 0.07352532, 0.0794634, 0.08670151, 0.09542304, 0.105829, 0.111733, 0.1181452, 0.1326318, 0.1495942, 0.1698234, 0.1972261, 0.234838, 0.2864003, 0.3570447, 0.4538692, 0.5865532, 0.7684404, 1.017925", \
                  "0.06949544, 0.07566692, 0.08236123, 0.09317089, 0.1006109, 0.1096938, 0.1206514, 0.1337361, 0.1411627, 0.1492295, 0.1674532, 0.1887812, 0.2136544, 0.2425976, 0.2800276, 0.3314356, 0.4019745, 0.4987476, 0.6314317, 0.8133656, 1.06289", \
                  "0.08985671, 0.09741433, 0.1056642, 0.1190716, 0.1283437, 0.1396966, 0.1534262, 0.1698514, 0.1791837, 0.1893257, 0.2122492, 0.2390842, 0.2703712, 0.3067483, 0.3489745, 0.4004107, 0.470745, 0.5673466, 0.699929, 0.8818384, 1.13139", \
                  "0.1027838, 0.1111077, 0.1202257, 0.1351011, 0.1454208, 0.1580829, 0.1734237, 0.1918039, 0.2022559, 0.2136199, 0.2393193, 0.2694166, 0.3045125, 0.3453131, 0.3926551, 0.4475361, 0.5177595, 0.6142325, 0.7467172, 0.9285532, 1.178066", \
                  "0.1180674, 0.1272071, 0.1372538, 0.1537107, 0.1651675, 0.1792595, 0.196372, 0.2169142, 0.2286092, 0.2413329, 0.2701288, 0.3038759, 0.3432416, 0.3890092, 0.4421033, 0.5036211, 0.5758353, 0.6721653, 0.8045109, 0.9862394, 1.235695", \
                  "0.1362147, 0.1462212, 0.157258, 0.1754109, 0.1880948, 0.2037395, 0.2227883, 0.24571, 0.2587793, 0.2730103, 0.3052511, 0.3430729, 0.3872185, 0.4385575, 0.4981133, 0.5670972, 0.6469479, 0.7437337, 0.8759097, 1.057488, 1.306824", \
                  "0.15785, 0.1687747, 0.1808646, 0.2008294, 0.2148314, 0.2321522, 0.2533053, 0.2788311, 0.2934123, 0.309307, 0.3453668, 0.3877265, 0.4372132, 0.4947928, 0.5616002, 0.638975, 0.7285029, 0.8320771, 0.9640903, 1.145477, 1.394635", \
                  "0.1837426, 0.1956363, 0.2088433, 0.2307385, 0.2461506, 0.2652725, 0.2886993, 0.3170584, 0.3332936, 0.3510151, 0.39129, 0.4386873, 0.4941285, 0.5586871, 0.6336228, 0.7204187, 0.820827, 0.9369246, 1.072938, 1.254112, 1.503054", \
                  "0.2148436, 0.2277532, 0.2421406, 0.2660872, 0.2830035, 0.3040532, 0.3299251, 0.3613496, 0.3793838, 0.3990997, 0.4440033, 0.4969698, 0.5590301, 0.6313778, 0.7154104, 0.8127728, 0.9254032, 1.055593, 1.206063, 1.388211, 1.636886");
        }
        cell_fall ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008427639, 0.009032534, 0.009752222, 0.01106827, 0.01208414, 0.01345444, 0.0153085, 0.0178102, 0.01937736, 0.02119684, 0.02581377, 0.03210319, 0.04069043, 0.05245007, 0.06855948, 0.09064909, 0.1209804, 0.1625699, 0.2195782, 0.2979197, 0.4053987", \
                  "0.009567565, 0.01049859, 0.01149418, 0.01302707, 0.01404441, 0.01541718, 0.01727296, 0.01978121, 0.02135013, 0.02318245, 0.02780424, 0.03409692, 0.04269629, 0.05446791, 0.07058492, 0.09266845, 0.1229957, 0.1645818, 0.2216153, 0.3000016, 0.4074578", \
                  "0.0106872, 0.01189578, 0.01318551, 0.01523583, 0.01663167, 0.01832565, 0.02028632, 0.0227966, 0.02437141, 0.0262076, 0.03083656, 0.03714279, 0.04574981, 0.05752588, 0.07364949, 0.0957555, 0.1260749, 0.1676554, 0.2247431, 0.3030688, 0.4105558", \
                  "0.01172362, 0.01327756, 0.01493727, 0.01757469, 0.01936726, 0.02153785, 0.02413884, 0.02723087, 0.02898313, 0.03082805, 0.03546579, 0.04177713, 0.05039937, 0.06218348, 0.07831757, 0.1004256, 0.1307431, 0.1723424, 0.2294108, 0.3077432, 0.4152711", \
                  "0.01256889, 0.01453764, 0.01664663, 0.02000778, 0.02229614, 0.02506794, 0.02838691, 0.03232504, 0.0345523, 0.03696767, 0.04241843, 0.04885291, 0.05747937, 0.06926982, 0.08540797, 0.107525, 0.1378489, 0.1794428, 0.2365296, 0.3148611, 0.4223672", \
                  "0.0130539, 0.01551605, 0.01816226, 0.02239601, 0.02528841, 0.02880012, 0.03301258, 0.03801452, 0.04084267, 0.04390775, 0.05081424, 0.0588831, 0.06827313, 0.08006382, 0.0962075, 0.1183256, 0.1486546, 0.1902574, 0.2473472, 0.3256847, 0.4331868", \
                  "0.01276362, 0.01583537, 0.01914313, 0.0244477, 0.0280801, 0.03249931, 0.03781234, 0.04413434, 0.04771291, 0.05159295, 0.06033569, 0.07053939, 0.08241948, 0.09623736, 0.1126536, 0.1347639, 0.1650878, 0.2066913, 0.2637742, 0.3421069, 0.4496281", \
                  "0.01094189, 0.01478081, 0.01891983, 0.02556704, 0.03012459, 0.03567516, 0.04235685, 0.05031952, 0.05483226, 0.05972887, 0.07077188, 0.0836654, 0.09866775, 0.1160913, 0.1363125, 0.1598002, 0.1901076, 0.2316914, 0.2887581, 0.367085, 0.4745905", \
                  "0.006459381, 0.01125406, 0.01643151, 0.0247599, 0.03047773, 0.03744767, 0.0458452, 0.05586134, 0.06154179, 0.0677086, 0.08162747, 0.09789338, 0.1168263, 0.1388051, 0.1642831, 0.1938036, 0.2280126, 0.2697398, 0.3267704, 0.4050648, 0.5125463", \
                  "-0.002421404, 0.003549593, 0.01001118, 0.02042836, 0.02759288, 0.03633698, 0.04688378, 0.05947535, 0.06662066, 0.07438046, 0.09190371, 0.1123954, 0.1362607, 0.1639718, 0.1960839, 0.2332563, 0.276274, 0.3260676, 0.3846196, 0.4628429, 0.5702642", \
                  "-0.009307225, -0.0026552, 0.004553581, 0.01619172, 0.02420489, 0.03399212, 0.04580554, 0.05991822, 0.06792978, 0.07663228, 0.09628952, 0.1192829, 0.146068, 0.1771748, 0.2132229, 0.2549428, 0.3032009, 0.359025, 0.4236288, 0.5022116, 0.609579", \
                  "-0.01840776, -0.01100828, -0.002975552, 0.01001448, 0.01896994, 0.02991781, 0.04314321, 0.05895456, 0.06793471, 0.07769201, 0.09973942, 0.1255368, 0.1555949, 0.1905083, 0.2309706, 0.2777951, 0.3319411, 0.394544, 0.4669459, 0.5507673, 0.6580752", \
                  "-0.03029295, -0.02207685, -0.0131394, 0.001342791, 0.01134217, 0.02357894, 0.0383756, 0.05608086, 0.06614254, 0.07707885, 0.1018007, 0.1307398, 0.1644674, 0.2036492, 0.2490625, 0.3016152, 0.3623732, 0.4325939, 0.5137616, 0.6076263, 0.7179024", \
                  "-0.04566505, -0.03656274, -0.02663646, -0.01051349, 0.0006390865, 0.01430344, 0.03084504, 0.05065873, 0.06192627, 0.07417812, 0.1018892, 0.1343454, 0.1721858, 0.2161546, 0.2671213, 0.3261015, 0.394283, 0.4730614, 0.5640808, 0.6692785, 0.7909336", \
                  "-0.06538807, -0.05533112, -0.04433071, -0.02641158, -0.01398982, 0.001251292, 0.01972633, 0.04188222, 0.05449187, 0.06820968, 0.09925674, 0.1356458, 0.1780926, 0.2274288, 0.2846254, 0.3508176, 0.4273322, 0.5157217, 0.6178107, 0.7357456, 0.872051", \
                  "-0.09052244, -0.07944693, -0.067288, -0.04741354, -0.03360072, -0.01662408, 0.003986697, 0.02873875, 0.04283903, 0.0581874, 0.09295166, 0.1337324, 0.1813328, 0.2366832, 0.3008671, 0.3751522, 0.46102, 0.5602023, 0.6747268, 0.8069752, 0.9597459");
        }
        rise_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.006876197, 0.008533078, 0.01057234, 0.01441425, 0.01746502, 0.02165249, 0.02740018, 0.0352895, 0.04027607, 0.0461183, 0.06098192, 0.08138362, 0.109387, 0.1478242, 0.2005831, 0.2729997, 0.3723985, 0.508833, 0.6961027, 0.953148, 1.305968", \
                  "0.006876243, 0.008533127, 0.01057233, 0.01441424, 0.01746501, 0.02165248, 0.02740019, 0.0352895, 0.04027611, 0.04611832, 0.06098191, 0.08138362, 0.1093869, 0.1478242, 0.200583, 0.2729998, 0.3723985, 0.5088329, 0.6961027, 0.953148, 1.305968", \
                  "0.008235942, 0.009423311, 0.01104386, 0.01441421, 0.01746502, 0.0216525, 0.02740017, 0.03528946, 0.04027608, 0.04611832, 0.06098187, 0.0813836, 0.109387, 0.1478242, 0.2005831, 0.2729996, 0.3723986, 0.5088329, 0.6961027, 0.9531479, 1.305968", \
                  "0.01153363, 0.01222315, 0.01340317, 0.01614905, 0.01859684, 0.0221972, 0.02747772, 0.03528948, 0.04027609, 0.04611831, 0.06098189, 0.08138363, 0.109387, 0.1478242, 0.200583, 0.2729998, 0.3723986, 0.5088331, 0.6961026, 0.9531482, 1.305968", \
                  "0.01462456, 0.01614674, 0.01782558, 0.02008904, 0.02199042, 0.02498277, 0.02954704, 0.03634474, 0.04087608, 0.04634054, 0.06098185, 0.08138363, 0.109387, 0.1478242, 0.2005831, 0.2729998, 0.3723984, 0.5088331, 0.6961026, 0.9531483, 1.305968", \
                  "0.01857447, 0.02047544, 0.02254927, 0.02594513, 0.02832527, 0.03096979, 0.03461034, 0.0403748, 0.04432527, 0.04916702, 0.06228657, 0.08153844, 0.1093869, 0.1478241, 0.2005831, 0.2729997, 0.3723986, 0.508833, 0.6961025, 0.9531481, 1.305968", \
                  "0.02366414, 0.02607843, 0.02868492, 0.03290509, 0.03583609, 0.03945647, 0.04389653, 0.04901118, 0.05223408, 0.05631016, 0.06770542, 0.08494829, 0.1105068, 0.1478242, 0.200583, 0.2729997, 0.3723986, 0.508833, 0.6961025, 0.9531481, 1.305968", \
                  "0.03027701, 0.03337338, 0.03668802, 0.04199774, 0.04565023, 0.05013013, 0.05558641, 0.06219825, 0.06600382, 0.07018341, 0.07978277, 0.09454944, 0.1172142, 0.1511645, 0.2010611, 0.2729997, 0.3723986, 0.5088329, 0.6961023, 0.9531481, 1.305968", \
                  "0.03879507, 0.04278212, 0.04703721, 0.0538037, 0.05841844, 0.06403658, 0.07082507, 0.07898697, 0.08365905, 0.08877264, 0.1004904, 0.1143709, 0.1335429, 0.1633338, 0.2084077, 0.2751579, 0.3723984, 0.5088329, 0.6961026, 0.9531479, 1.305967", \
                  "0.04980601, 0.05488285, 0.06033204, 0.06900542, 0.07490004, 0.08203847, 0.09060205, 0.1008128, 0.1066205, 0.1129505, 0.1273672, 0.1445031, 0.1649006, 0.1903524, 0.2294849, 0.2892772, 0.3785021, 0.509253, 0.6961022, 0.9531481, 1.305968", \
                  "0.05654624, 0.06222436, 0.06835577, 0.07815657, 0.08482655, 0.09289756, 0.1025581, 0.1140367, 0.1205455, 0.1276231, 0.1436888, 0.1627044, 0.1852547, 0.2120218, 0.2478882, 0.303621, 0.3880993, 0.5133906, 0.6961024, 0.9531478, 1.305967", \
                  "0.06434875, 0.07065025, 0.07750766, 0.08854163, 0.0960781, 0.1052057, 0.1161227, 0.1290623, 0.1363801, 0.144321, 0.1622843, 0.18345, 0.2084469, 0.2380534, 0.2734004, 0.3247946, 0.4039818, 0.5231329, 0.6988094, 0.9531479, 1.305968", \
                  "0.07345865, 0.08039278, 0.08800664, 0.1003633, 0.1088514, 0.1191595, 0.1315005, 0.1461144, 0.154364, 0.1633004, 0.183452, 0.2070881, 0.2348777, 0.2676598, 0.3064679, 0.3546328, 0.4280763, 0.540362, 0.7081159, 0.9540831, 1.305968", \
                  "0.0841904, 0.09175064, 0.1001361, 0.1138829, 0.1233976, 0.1350025, 0.1489361, 0.1654506, 0.1747671, 0.1848477, 0.2075218, 0.2340038, 0.2649961, 0.3013952, 0.3443187, 0.3951353, 0.4626955, 0.5674188, 0.7262839, 0.9620446, 1.305967", \
                  "0.09694282, 0.1051065, 0.1142609, 0.1294401, 0.1400405, 0.1530444, 0.1687309, 0.1873762, 0.1979021, 0.2092885, 0.2348597, 0.2646228, 0.2992999, 0.3398379, 0.3874381, 0.4435823, 0.510497, 0.6071928, 0.7561737, 0.9804445, 1.311212", \
                  "0.1122261, 0.1209475, 0.1308486, 0.1474722, 0.1591979, 0.173683, 0.191265, 0.2122625, 0.2241431, 0.2370038, 0.2658798, 0.2994156, 0.3383389, 0.3836325, 0.4365719, 0.4987563, 0.5721492, 0.663096, 0.8013708, 1.012784, 1.32872");
        }
        fall_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.00317489, 0.00367607, 0.004349389, 0.005764265, 0.00699298, 0.008679502, 0.01099442, 0.01417186, 0.01618022, 0.0185332, 0.02451958, 0.03273644, 0.04401489, 0.05949567, 0.08074453, 0.1099106, 0.1499439, 0.2048934, 0.2803169, 0.383843, 0.5259426", \
                  "0.00443454, 0.004916417, 0.005390236, 0.006501008, 0.007492905, 0.008945588, 0.01105749, 0.01417184, 0.01618023, 0.01853322, 0.02451958, 0.03273646, 0.04401491, 0.05949568, 0.08074452, 0.1099106, 0.1499439, 0.2048934, 0.280317, 0.3838432, 0.5259427", \
                  "0.005639245, 0.006343095, 0.007121709, 0.008395092, 0.009119389, 0.01029776, 0.01210517, 0.01479826, 0.01659095, 0.01875701, 0.02451958, 0.03273645, 0.04401489, 0.05949568, 0.0807445, 0.1099106, 0.1499439, 0.2048935, 0.280317, 0.3838431, 0.5259427", \
                  "0.007312761, 0.008170485, 0.009114325, 0.01067262, 0.01177097, 0.01314007, 0.01468718, 0.01690239, 0.01843842, 0.02032832, 0.02546634, 0.03301545, 0.04401488, 0.05949568, 0.08074453, 0.1099106, 0.1499439, 0.2048935, 0.280317, 0.3838431, 0.5259427", \
                  "0.00958962, 0.01064848, 0.01180595, 0.01370406, 0.01503529, 0.01668997, 0.01872926, 0.02122358, 0.02262118, 0.0241407, 0.02848258, 0.03514229, 0.04508844, 0.05967106, 0.08074447, 0.1099106, 0.1499439, 0.2048934, 0.280317, 0.3838431, 0.5259427", \
                  "0.01260653, 0.01393753, 0.01538134, 0.01772905, 0.01936386, 0.02138572, 0.02386645, 0.02689025, 0.02863573, 0.03055473, 0.03497278, 0.04050461, 0.04912963, 0.06221101, 0.08160688, 0.1099106, 0.1499438, 0.2048935, 0.2803169, 0.3838431, 0.5259427", \
                  "0.01661715, 0.01830129, 0.02011712, 0.02304997, 0.02508003, 0.02757852, 0.03062835, 0.03432728, 0.03645553, 0.03879108, 0.04415639, 0.0505828, 0.05823992, 0.06940211, 0.08659099, 0.1123588, 0.15026, 0.2048934, 0.280317, 0.3838431, 0.5259427", \
                  "0.02206552, 0.02419016, 0.02647243, 0.03014188, 0.03267136, 0.03577435, 0.03954818, 0.04410634, 0.0467206, 0.0495833, 0.05614011, 0.06396859, 0.07329523, 0.08438678, 0.09887588, 0.1214284, 0.1556297, 0.2063491, 0.2803169, 0.383843, 0.5259425", \
                  "0.02953623, 0.03220976, 0.03507594, 0.03966905, 0.04282467, 0.04668568, 0.05136863, 0.05700859, 0.06023593, 0.0637642, 0.07182392, 0.08141371, 0.09280466, 0.106319, 0.1223391, 0.1418772, 0.1714214, 0.21674, 0.2845258, 0.3840259, 0.5259425", \
                  "0.03982628, 0.0431833, 0.04678261, 0.05253989, 0.05648505, 0.06130048, 0.06712556, 0.07412256, 0.07811897, 0.08248238, 0.09243054, 0.1042348, 0.118216, 0.1347585, 0.1543218, 0.1774535, 0.2048289, 0.2434939, 0.3034222, 0.3938757, 0.5275298", \
                  "0.04637437, 0.05013017, 0.05416172, 0.06061056, 0.06502596, 0.07040963, 0.07691382, 0.08471592, 0.08916749, 0.09402509, 0.1050894, 0.1182032, 0.1337167, 0.152049, 0.1737023, 0.1992759, 0.2294866, 0.266218, 0.3215724, 0.4066434, 0.5340998", \
                  "0.05410771, 0.05830138, 0.06281274, 0.07003588, 0.07498012, 0.08100363, 0.08827231, 0.09697955, 0.1019425, 0.107354, 0.1196686, 0.1342473, 0.1514747, 0.1718096, 0.1957996, 0.2241009, 0.257497, 0.2969283, 0.3478644, 0.4269462, 0.5474261", \
                  "0.06327249, 0.06793978, 0.07297936, 0.08106532, 0.08660285, 0.09334651, 0.1014764, 0.1112028, 0.1167407, 0.1227748, 0.1364914, 0.1527096, 0.1718537, 0.1944273, 0.2210302, 0.2523791, 0.2893309, 0.3329121, 0.3844206, 0.4570579, 0.5697403", \
                  "0.07417691, 0.07934733, 0.084961, 0.09400086, 0.1002014, 0.1077537, 0.1168534, 0.1277282, 0.1339137, 0.1406483, 0.1559401, 0.1739959, 0.195284, 0.2203599, 0.2498823, 0.2846363, 0.3255586, 0.3737706, 0.4306189, 0.4997091, 0.6038234", \
                  "0.08721162, 0.09290375, 0.09912944, 0.1092121, 0.1161482, 0.1246045, 0.1347947, 0.1469635, 0.1538788, 0.1614031, 0.1784674, 0.1985862, 0.2222754, 0.2501486, 0.2829328, 0.3214899, 0.3668458, 0.4202264, 0.4831003, 0.5572374, 0.6531091", \
                  "0.1028734, 0.1090866, 0.1159497, 0.1271546, 0.1348981, 0.1443583, 0.1557688, 0.1693939, 0.1771321, 0.1855463, 0.2046087, 0.227048, 0.2534306, 0.2844342, 0.3208629, 0.3636668, 0.4139724, 0.4731222, 0.54272, 0.624692, 0.7215332");
        }
      }
    }
  }
}
