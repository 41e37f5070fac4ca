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
  lu_table_template ("delay_template_15x20_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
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
        cell_rise ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.01299973, 0.01437815, 0.01605594, 0.01910626, 0.02146592, 0.0246412, 0.0288865, 0.03456427, 0.04220164, 0.05248693, 0.06632018, 0.08517292, 0.1108215, 0.1459415, 0.1940026, 0.2597193, 0.3500452, 0.4736846, 0.6436221, 0.8768239", \
                  "0.01540462, 0.01672314, 0.01831926, 0.02127896, 0.02359484, 0.02672257, 0.03094481, 0.03662591, 0.04427312, 0.0545799, 0.06851752, 0.08741489, 0.1131468, 0.148279, 0.1962687, 0.262148, 0.3524195, 0.4760663, 0.6460232, 0.8789824", \
                  "0.01917838, 0.02043233, 0.02196225, 0.02482621, 0.0270757, 0.03015085, 0.03431216, 0.03994193, 0.04757897, 0.05790961, 0.07187754, 0.09083983, 0.1166479, 0.1518521, 0.1999326, 0.2657664, 0.3559946, 0.4799227, 0.6497077, 0.8828547", \
                  "0.02324045, 0.02519478, 0.02728461, 0.03042728, 0.03262763, 0.03562095, 0.03970731, 0.04528793, 0.0528752, 0.06318026, 0.07715256, 0.09615518, 0.1220114, 0.1572778, 0.2054416, 0.2713864, 0.3617232, 0.4854772, 0.6554339, 0.8885101", \
                  "0.02837946, 0.03087928, 0.03355305, 0.03780608, 0.04069704, 0.04419487, 0.04821741, 0.05371384, 0.06122045, 0.0714492, 0.08541244, 0.1044147, 0.1302981, 0.1656301, 0.2138629, 0.2798411, 0.3702393, 0.4941856, 0.6641043, 0.8972972", \
                  "0.03488308, 0.03807738, 0.0414958, 0.04693575, 0.05063389, 0.05510714, 0.06045303, 0.06677749, 0.07423217, 0.08438225, 0.09825088, 0.1172172, 0.1430912, 0.1784444, 0.2267566, 0.2928028, 0.3832905, 0.5072271, 0.6772394, 0.9104733", \
                  "0.04305742, 0.04713992, 0.05151273, 0.05847637, 0.06321208, 0.06894069, 0.07578532, 0.0838779, 0.09336561, 0.1043497, 0.1181329, 0.1370079, 0.1628301, 0.1981634, 0.2464907, 0.3126031, 0.4031365, 0.5271788, 0.6972777, 0.9305581", \
                  "0.05333876, 0.0585324, 0.06410989, 0.07301173, 0.07907421, 0.08641308, 0.09518533, 0.1055573, 0.1177118, 0.131857, 0.1482372, 0.1674474, 0.1931868, 0.228439, 0.276729, 0.3428585, 0.4334476, 0.5575649, 0.7276901, 0.9610374", \
                  "0.06646084, 0.0729964, 0.08005094, 0.09136403, 0.09909454, 0.1084712, 0.119697, 0.1329845, 0.148564, 0.1666938, 0.1876726, 0.2118534, 0.2396285, 0.2748145, 0.3230188, 0.3890954, 0.4796673, 0.6038218, 0.7740274, 1.007444", \
                  "0.08358445, 0.09168383, 0.1004904, 0.1147205, 0.1245007, 0.1364079, 0.1507093, 0.1676809, 0.1876174, 0.2108439, 0.2377308, 0.2687096, 0.3042917, 0.345089, 0.3937233, 0.4597192, 0.5502231, 0.6743377, 0.84456, 1.078026", \
                  "0.1064768, 0.1163535, 0.1271782, 0.1448331, 0.1570641, 0.1720385, 0.1901175, 0.2116687, 0.2370762, 0.266756, 0.3011736, 0.3408636, 0.3864522, 0.4386806, 0.4984344, 0.5673272, 0.6577769, 0.7818005, 0.9519664, 1.185399", \
                  "0.1208664, 0.1317152, 0.143649, 0.1632041, 0.1768108, 0.1935252, 0.2137718, 0.23798, 0.2665936, 0.3000866, 0.3389842, 0.3838845, 0.4354829, 0.494599, 0.5622071, 0.6394729, 0.7310632, 0.8550646, 1.025171, 1.258567", \
                  "0.1377744, 0.149656, 0.1627691, 0.184351, 0.199433, 0.2180246, 0.2406273, 0.2677474, 0.2999031, 0.3376389, 0.3815502, 0.4323085, 0.4906888, 0.5575995, 0.6341153, 0.7215165, 0.8213365, 0.9454242, 1.11548, 1.348832", \
                  "0.1577343, 0.1707136, 0.1850806, 0.2088209, 0.2254788, 0.2460846, 0.2712317, 0.3015221, 0.3375665, 0.3799983, 0.4294973, 0.4868207, 0.552835, 0.6285498, 0.7151531, 0.8140553, 0.9269383, 1.056785, 1.226877, 1.460166", \
                  "0.1813998, 0.1955449, 0.211246, 0.2372838, 0.2556216, 0.2783802, 0.30626, 0.339979, 0.380265, 0.4278634, 0.4835592, 0.5482116, 0.6227936, 0.7084296, 0.8064373, 0.918373, 1.046086, 1.191787, 1.364185, 1.597465");
        }
        cell_fall ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008615747, 0.009324702, 0.01017807, 0.01170877, 0.01287668, 0.01441571, 0.01646339, 0.0191971, 0.0228699, 0.02781798, 0.03454649, 0.0437339, 0.05628376, 0.07347281, 0.09700782, 0.1293299, 0.1736578, 0.2344361, 0.3179867, 0.4324903", \
                  "0.009967226, 0.01100307, 0.01210294, 0.01370725, 0.01485978, 0.01640631, 0.01846022, 0.02121291, 0.02489721, 0.02987423, 0.03661817, 0.04581059, 0.05837935, 0.07555994, 0.09912609, 0.1314315, 0.1757315, 0.2365654, 0.3200417, 0.4345776", \
                  "0.01142299, 0.01271197, 0.01409163, 0.01627784, 0.01775379, 0.01949905, 0.0215539, 0.02430763, 0.02801026, 0.03300685, 0.03977651, 0.04898586, 0.06155359, 0.07876172, 0.1023337, 0.1346431, 0.1789552, 0.2398123, 0.3232721, 0.437817", \
                  "0.0130584, 0.01465014, 0.01636545, 0.01910734, 0.02097259, 0.02322504, 0.02590912, 0.02907572, 0.03279047, 0.03780001, 0.04458203, 0.05381148, 0.06640448, 0.08361708, 0.1072041, 0.1395171, 0.1838585, 0.2446985, 0.328191, 0.4427748", \
                  "0.01483401, 0.01679793, 0.01892162, 0.02233612, 0.02467392, 0.02751181, 0.0309098, 0.03493164, 0.03965208, 0.04513519, 0.0519324, 0.06117645, 0.07378173, 0.09101466, 0.1146059, 0.1469414, 0.1912796, 0.2521202, 0.3356132, 0.4501883", \
                  "0.01657027, 0.01901251, 0.02165536, 0.02591241, 0.02883535, 0.03239474, 0.03667317, 0.04175663, 0.04773941, 0.0547331, 0.06287725, 0.07240986, 0.085026, 0.1022671, 0.1258738, 0.1582117, 0.2025705, 0.2634179, 0.3469153, 0.4614897", \
                  "0.01793541, 0.02098965, 0.02429608, 0.02962567, 0.0332888, 0.03775546, 0.0431351, 0.04954334, 0.05710501, 0.06596069, 0.07627742, 0.08826115, 0.1021633, 0.1194078, 0.1430142, 0.1753645, 0.2197234, 0.2805769, 0.3640721, 0.4786682", \
                  "0.01844263, 0.02226854, 0.02641355, 0.03310021, 0.03769936, 0.04331107, 0.0500762, 0.05814603, 0.06768555, 0.0788782, 0.09193372, 0.1071008, 0.1246818, 0.1450455, 0.1691219, 0.2014606, 0.2458119, 0.3066564, 0.3901575, 0.504741", \
                  "0.01734455, 0.02212928, 0.02732033, 0.03570782, 0.04148416, 0.04853817, 0.05704879, 0.06720896, 0.07923131, 0.09335441, 0.1098492, 0.129028, 0.1512594, 0.1769859, 0.2067405, 0.241191, 0.2855167, 0.346335, 0.429807, 0.5443806", \
                  "0.01348004, 0.0194402, 0.02591762, 0.03640736, 0.04364672, 0.05250101, 0.0631989, 0.07598557, 0.09113032, 0.1089361, 0.1297496, 0.1539703, 0.1820613, 0.2145664, 0.2521317, 0.2955291, 0.3456754, 0.4067168, 0.4901319, 0.6046501", \
                  "0.005029808, 0.01241904, 0.02046406, 0.03352384, 0.042559, 0.05363237, 0.06704048, 0.08309971, 0.1021534, 0.1245841, 0.1508272, 0.1813873, 0.2168505, 0.2578999, 0.3053343, 0.3600966, 0.4233045, 0.4962803, 0.5819208, 0.6963369", \
                  "-0.001754883, 0.006457357, 0.01540781, 0.02995503, 0.04003125, 0.05239362, 0.06738043, 0.08535344, 0.1067036, 0.1318629, 0.1613195, 0.1956374, 0.2354732, 0.2815929, 0.3348905, 0.3964144, 0.4674021, 0.5493157, 0.6438799, 0.7587978", \
                  "-0.01086737, -0.001752602, 0.00819348, 0.02438019, 0.03560543, 0.04939114, 0.0661234, 0.08621615, 0.1101169, 0.1383166, 0.1713651, 0.2098928, 0.254633, 0.3064426, 0.3663231, 0.435444, 0.5151795, 0.6071488, 0.7132614, 0.8358347", \
                  "-0.02291614, -0.01281514, -0.001776635, 0.01621471, 0.02870682, 0.04406371, 0.06272391, 0.08516087, 0.1118881, 0.1434669, 0.180521, 0.2237576, 0.2739947, 0.3321888, 0.3994589, 0.4771132, 0.5666816, 0.6699612, 0.7890674, 0.9264886", \
                  "-0.03865316, -0.02747979, -0.0152467, 0.004726543, 0.01861414, 0.03570372, 0.05649244, 0.08151929, 0.1113734, 0.1466994, 0.1882092, 0.2367017, 0.293092, 0.3584451, 0.43401, 0.5212473, 0.621865, 0.7378619, 0.8715851, 1.025793");
        }
        rise_transition ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.007168098, 0.008713995, 0.01061668, 0.01420137, 0.01704784, 0.02095494, 0.02631778, 0.03367878, 0.04378248, 0.05765081, 0.0766864, 0.1028146, 0.1386781, 0.1879042, 0.2554717, 0.3482147, 0.4755133, 0.6502431, 0.8900763, 1.219271", \
                  "0.007179709, 0.008714043, 0.01061672, 0.01420134, 0.01704782, 0.02095494, 0.02631777, 0.03367879, 0.04378249, 0.0576508, 0.07668639, 0.1028146, 0.1386781, 0.1879042, 0.2554717, 0.3482145, 0.4755134, 0.6502432, 0.8900767, 1.219271", \
                  "0.008723237, 0.009752157, 0.01119894, 0.0142663, 0.01704783, 0.02095489, 0.02631774, 0.03367879, 0.04378248, 0.05765082, 0.0766864, 0.1028146, 0.138678, 0.1879041, 0.2554716, 0.3482146, 0.4755133, 0.6502429, 0.8900765, 1.219271", \
                  "0.01196288, 0.01251878, 0.0135472, 0.01599744, 0.01823137, 0.02154006, 0.02641322, 0.03367875, 0.04378249, 0.05765079, 0.07668641, 0.1028146, 0.138678, 0.1879042, 0.2554717, 0.3482147, 0.4755132, 0.6502431, 0.8900764, 1.219271", \
                  "0.01504701, 0.01644419, 0.01797903, 0.0199362, 0.02163727, 0.0243418, 0.02849748, 0.03476065, 0.04402872, 0.05765079, 0.07668635, 0.1028146, 0.138678, 0.1879042, 0.2554717, 0.3482147, 0.4755133, 0.6502432, 0.8900765, 1.219271", \
                  "0.01888003, 0.02067336, 0.02261848, 0.02578115, 0.02798471, 0.03040041, 0.03364254, 0.03886287, 0.04690542, 0.059005, 0.07686006, 0.1028145, 0.138678, 0.1879041, 0.2554716, 0.3482146, 0.4755134, 0.6502432, 0.8900767, 1.219271", \
                  "0.02390518, 0.02622729, 0.02871816, 0.03271815, 0.03547505, 0.03886082, 0.04298937, 0.04769958, 0.05424182, 0.06457968, 0.08038458, 0.1040081, 0.138678, 0.187904, 0.2554717, 0.3482146, 0.4755132, 0.6502429, 0.8900766, 1.219271", \
                  "0.0304247, 0.03346175, 0.03668928, 0.04181181, 0.0453046, 0.04955877, 0.05470218, 0.06089026, 0.06831431, 0.07703622, 0.09034739, 0.1110042, 0.1422373, 0.1884571, 0.2554715, 0.3482146, 0.4755132, 0.6502429, 0.8900764, 1.219271", \
                  "0.03872269, 0.0427158, 0.04694198, 0.05359331, 0.05808546, 0.06351129, 0.07001186, 0.07775944, 0.08696948, 0.09791152, 0.1108116, 0.127978, 0.1549602, 0.1962309, 0.2578641, 0.3482147, 0.4755133, 0.650243, 0.8900766, 1.219271", \
                  "0.04919545, 0.05439397, 0.05992275, 0.06862405, 0.07447495, 0.0814992, 0.08984646, 0.09970044, 0.1112961, 0.1249356, 0.1410027, 0.1599787, 0.1830618, 0.2183111, 0.2727914, 0.3548993, 0.4760838, 0.6502431, 0.8900767, 1.219271", \
                  "0.06259305, 0.06918346, 0.07628863, 0.08759291, 0.09523006, 0.1043961, 0.1152489, 0.1279728, 0.1428078, 0.1600753, 0.1802015, 0.2037338, 0.2313631, 0.2638991, 0.3099871, 0.3817986, 0.4910376, 0.6534329, 0.8900766, 1.219271", \
                  "0.07078473, 0.07810857, 0.08607515, 0.09886149, 0.1075518, 0.1180109, 0.1304056, 0.1449208, 0.1617906, 0.1813361, 0.2039943, 0.230343, 0.2611205, 0.2972492, 0.3410153, 0.4070759, 0.5092577, 0.663493, 0.8913457, 1.219271", \
                  "0.08028276, 0.08834762, 0.0972041, 0.1115642, 0.1214014, 0.1332953, 0.1474339, 0.1640053, 0.1832365, 0.2054383, 0.2310489, 0.2606668, 0.295074, 0.335261, 0.382456, 0.4432052, 0.5377257, 0.6828017, 0.9001336, 1.219326", \
                  "0.09140093, 0.1002019, 0.1099618, 0.1259607, 0.1370217, 0.1504783, 0.1665544, 0.1854557, 0.2074032, 0.2326911, 0.2617453, 0.2951705, 0.3337831, 0.3786389, 0.4310593, 0.4927069, 0.5793816, 0.7143555, 0.9198401, 1.225506", \
                  "0.1045345, 0.1140537, 0.1247154, 0.1423927, 0.1547352, 0.1698593, 0.1880496, 0.2095475, 0.2345814, 0.2634284, 0.2964882, 0.3343527, 0.3778556, 0.4281081, 0.4865259, 0.5548692, 0.6375411, 0.7618319, 0.9541075, 1.244475");
        }
        fall_transition ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.00364212, 0.004124157, 0.004823359, 0.006418884, 0.00772899, 0.009527229, 0.01199546, 0.0153834, 0.02003365, 0.02641654, 0.03517769, 0.04720321, 0.06370942, 0.08636577, 0.1174638, 0.1601489, 0.2187382, 0.2991577, 0.4095414, 0.5610537", \
                  "0.00504459, 0.005303173, 0.005788132, 0.006965716, 0.008032479, 0.009622657, 0.01199546, 0.01538338, 0.02003362, 0.02641654, 0.03517769, 0.04720324, 0.06370941, 0.0863658, 0.1174638, 0.1601489, 0.2187383, 0.2991578, 0.4095415, 0.5610537", \
                  "0.006285417, 0.006934226, 0.00765199, 0.008660662, 0.009467548, 0.01076409, 0.01274927, 0.01571489, 0.02006377, 0.02641654, 0.0351777, 0.04720322, 0.06370943, 0.08636576, 0.1174638, 0.1601489, 0.2187383, 0.2991579, 0.4095413, 0.5610535", \
                  "0.007916841, 0.008752974, 0.009663656, 0.01115777, 0.0122104, 0.01347003, 0.01500437, 0.01747781, 0.021278, 0.02694486, 0.03522854, 0.04720322, 0.06370943, 0.08636577, 0.1174638, 0.1601488, 0.2187382, 0.2991578, 0.4095415, 0.5610537", \
                  "0.01003793, 0.01112251, 0.01229127, 0.01418184, 0.01549596, 0.01712288, 0.01912563, 0.02153241, 0.02459947, 0.02945253, 0.03682911, 0.047763, 0.06370944, 0.08636579, 0.1174638, 0.1601489, 0.2187382, 0.2991578, 0.4095414, 0.5610535", \
                  "0.01284255, 0.01424103, 0.0157382, 0.01813954, 0.01979418, 0.02182672, 0.02430721, 0.02732037, 0.03096799, 0.03528168, 0.0414735, 0.05106286, 0.06547869, 0.086704, 0.1174638, 0.1601489, 0.2187383, 0.2991578, 0.4095414, 0.5610537", \
                  "0.01662272, 0.01841901, 0.02033123, 0.02337771, 0.02546369, 0.02801261, 0.03110404, 0.03483362, 0.0393174, 0.04469478, 0.05112961, 0.05916438, 0.07161413, 0.09059879, 0.1188485, 0.1601611, 0.2187382, 0.2991577, 0.4095415, 0.5610537", \
                  "0.02174986, 0.02405053, 0.02649054, 0.03035722, 0.03299081, 0.03619495, 0.04006253, 0.04470361, 0.05025096, 0.05686562, 0.06474159, 0.07410826, 0.08524335, 0.1013879, 0.1263522, 0.1639052, 0.2192556, 0.2991578, 0.4095414, 0.5610536", \
                  "0.02873806, 0.03166537, 0.03476937, 0.03967695, 0.0430076, 0.04704544, 0.05189938, 0.0576984, 0.06459751, 0.07278369, 0.0824834, 0.09396905, 0.1075648, 0.1236529, 0.1446635, 0.1774317, 0.2272843, 0.3013639, 0.4095413, 0.5610535", \
                  "0.03831707, 0.042011, 0.04593759, 0.05215287, 0.05636784, 0.06146816, 0.06758065, 0.07485532, 0.08347326, 0.09365514, 0.1056679, 0.1198329, 0.1365367, 0.1562395, 0.1794871, 0.2077984, 0.2507346, 0.3167956, 0.4158106, 0.5613302", \
                  "0.05150734, 0.05613971, 0.06108103, 0.0689254, 0.07425317, 0.08070038, 0.08841834, 0.0975809, 0.1083967, 0.1211223, 0.1360732, 0.153633, 0.1742621, 0.198512, 0.2270387, 0.2606231, 0.3002534, 0.3564239, 0.4437708, 0.5758902", \
                  "0.05989232, 0.06506932, 0.07060393, 0.07940536, 0.08538985, 0.09263605, 0.1013115, 0.1116058, 0.1237426, 0.1379968, 0.1547087, 0.1742957, 0.1972629, 0.224214, 0.2558684, 0.2930826, 0.3368759, 0.3900791, 0.4706233, 0.5947476", \
                  "0.06978414, 0.07555849, 0.08174938, 0.09161577, 0.09833427, 0.1064745, 0.1162249, 0.1277939, 0.1414246, 0.1574103, 0.176116, 0.1979933, 0.2235943, 0.2535821, 0.2887463, 0.3300264, 0.3785395, 0.4356207, 0.5095283, 0.6247457", \
                  "0.08149105, 0.08791317, 0.09482462, 0.1058727, 0.1134093, 0.122549, 0.1335039, 0.1465062, 0.1618219, 0.1797671, 0.2007315, 0.2252007, 0.2537744, 0.2871797, 0.3262854, 0.3721237, 0.4259205, 0.4891358, 0.5636536, 0.6692609", \
                  "0.09540075, 0.1025135, 0.1102075, 0.1225584, 0.1310042, 0.1412591, 0.1535616, 0.1681717, 0.1853838, 0.2055422, 0.2290646, 0.2564701, 0.2884054, 0.3256637, 0.3692011, 0.4201533, 0.4798678, 0.5499455, 0.6322982, 0.7323575");
        }
      }
    }
  }
}
