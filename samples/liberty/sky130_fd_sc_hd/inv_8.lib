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
          values ("0.01292047, 0.01434142, 0.01607398, 0.01921668, 0.02169279, 0.02499405, 0.02941632, 0.03538599, 0.03911509, 0.04344186, 0.05427151, 0.06901653, 0.08901134, 0.1163837, 0.1536611, 0.2049041, 0.2750446, 0.3712201, 0.5033192, 0.6844503, 0.9330099", \
                  "0.01530388, 0.01666059, 0.01830585, 0.02137352, 0.0237739, 0.0270406, 0.03145609, 0.03740987, 0.04114149, 0.04547805, 0.05634913, 0.07109441, 0.09120192, 0.1185827, 0.1559433, 0.2071665, 0.2774139, 0.3735213, 0.5054705, 0.6869631, 0.9353451", \
                  "0.01898468, 0.02031282, 0.02189937, 0.02486426, 0.02720928, 0.03041682, 0.03476162, 0.04068797, 0.04438897, 0.04872368, 0.05962362, 0.07443507, 0.09456266, 0.1219734, 0.1594303, 0.2106548, 0.2808792, 0.3772228, 0.5092564, 0.6904255, 0.938913", \
                  "0.02296392, 0.02496007, 0.02711201, 0.03038753, 0.03266715, 0.035798, 0.04008849, 0.04594134, 0.04962409, 0.053914, 0.06478504, 0.07960476, 0.09976216, 0.127219, 0.1647373, 0.216052, 0.2863221, 0.3826611, 0.5147177, 0.6960029, 0.9446933", \
                  "0.02811738, 0.03061749, 0.03331378, 0.03764689, 0.04062097, 0.04424709, 0.04845357, 0.05421574, 0.05784972, 0.06211304, 0.07292045, 0.08767382, 0.1078309, 0.1353469, 0.1729239, 0.2242961, 0.2946012, 0.3910119, 0.5231141, 0.7043791, 0.9530911", \
                  "0.03478753, 0.03792632, 0.04131133, 0.04675136, 0.05048498, 0.05503712, 0.06052548, 0.06708064, 0.07068474, 0.07488918, 0.08559504, 0.1002741, 0.1203594, 0.147857, 0.185435, 0.2368608, 0.3072778, 0.4037197, 0.5358909, 0.7171995, 0.9660106", \
                  "0.04342429, 0.04736802, 0.05162341, 0.05846459, 0.06316046, 0.06888551, 0.07578642, 0.08402473, 0.08870151, 0.09378327, 0.1051956, 0.1197596, 0.1397479, 0.1671514, 0.2047049, 0.2561378, 0.3265554, 0.4230728, 0.5553324, 0.736728, 0.9855209", \
                  "0.05472769, 0.05966302, 0.06499972, 0.07359399, 0.07949935, 0.08670263, 0.0953878, 0.1057562, 0.1116411, 0.1180338, 0.1324803, 0.1493997, 0.169569, 0.1968487, 0.2342963, 0.2856613, 0.3560782, 0.4525863, 0.5849021, 0.7663248, 1.01522", \
                  "0.06977182, 0.07589484, 0.08254456, 0.09329509, 0.1007014, 0.1097488, 0.1206699, 0.1337174, 0.1411251, 0.1491729, 0.1673573, 0.1886432, 0.2134697, 0.2423543, 0.2796637, 0.3308909, 0.4012118, 0.497677, 0.6299864, 0.8114701, 1.060394", \
                  "0.09018777, 0.0976936, 0.1058959, 0.1192402, 0.1284766, 0.1397922, 0.1534842, 0.1698726, 0.1791868, 0.1893108, 0.2121983, 0.2389956, 0.2702407, 0.3065685, 0.3487342, 0.4000522, 0.4701936, 0.5665252, 0.6987472, 0.880167, 1.129105", \
                  "0.1031388, 0.1114085, 0.1204769, 0.1352865, 0.145569, 0.1581922, 0.1734942, 0.1918369, 0.2022708, 0.2136172, 0.2392823, 0.2693451, 0.3044032, 0.345159, 0.3924449, 0.4472496, 0.5173074, 0.6135316, 0.7456583, 0.9270416, 1.175923", \
                  "0.1184442, 0.1275269, 0.1375212, 0.1539091, 0.1653267, 0.1793779, 0.1964496, 0.2169528, 0.2286293, 0.2413353, 0.2700981, 0.3038136, 0.3431464, 0.3888753, 0.4419196, 0.5033708, 0.5754791, 0.6715821, 0.8036036, 0.9848829, 1.233718", \
                  "0.1366119, 0.1465574, 0.1575384, 0.1756179, 0.1882604, 0.2038617, 0.2228673, 0.2457476, 0.2587974, 0.2730101, 0.3052178, 0.3430103, 0.3871278, 0.438435, 0.4979494, 0.5668753, 0.6466438, 0.7432597, 0.8751425, 1.056294, 1.305038", \
                  "0.1582663, 0.1691254, 0.1811551, 0.2010408, 0.2149981, 0.2322726, 0.2533793, 0.2788605, 0.2934208, 0.309296, 0.3453211, 0.3876524, 0.4371149, 0.4946701, 0.5614461, 0.638774, 0.7282308, 0.8317028, 0.9634581, 1.144451, 1.393042", \
                  "0.1841768, 0.1959997, 0.2091412, 0.23095, 0.2463132, 0.2653846, 0.288761, 0.3170716, 0.3332841, 0.350984, 0.3912213, 0.4385891, 0.4940086, 0.5585494, 0.6334642, 0.7202268, 0.8205784, 0.9365847, 1.072434, 1.253253, 1.501662", \
                  "0.2152948, 0.2281281, 0.2424439, 0.2662949, 0.2831571, 0.3041506, 0.3299665, 0.3613373, 0.3793462, 0.3990384, 0.4438997, 0.4968339, 0.5588726, 0.631207, 0.7152291, 0.812573, 0.9251645, 1.055282, 1.20563, 1.387509, 1.635702");
        }
        cell_fall ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008052436, 0.008762059, 0.009532034, 0.01092096, 0.0119828, 0.01338945, 0.0152715, 0.0177899, 0.01936079, 0.02118112, 0.02579113, 0.03206402, 0.04062634, 0.05235247, 0.06841848, 0.09045156, 0.1207077, 0.1621971, 0.2190715, 0.2972288, 0.4044571", \
                  "0.009113448, 0.01012711, 0.01120278, 0.0128634, 0.0139127, 0.01532666, 0.01721395, 0.01974456, 0.02132039, 0.02315644, 0.02777685, 0.0340573, 0.04263451, 0.05437429, 0.07044891, 0.09247681, 0.1227293, 0.1642157, 0.2211151, 0.299316, 0.4065224", \
                  "0.01024845, 0.0115132, 0.01286546, 0.01500778, 0.01645549, 0.01819844, 0.02020449, 0.02274501, 0.02432917, 0.02616705, 0.03079947, 0.03710365, 0.04569209, 0.05743875, 0.07352145, 0.09557226, 0.1257965, 0.167299, 0.2242514, 0.3023935, 0.4096302", \
                  "0.01139815, 0.01296745, 0.01465494, 0.01734855, 0.01918056, 0.02139448, 0.02403688, 0.02716179, 0.02892561, 0.03078537, 0.03542848, 0.04174132, 0.05034322, 0.06209962, 0.078193, 0.1002557, 0.1305002, 0.1720003, 0.2289345, 0.3070832, 0.4143592", \
                  "0.01243082, 0.01437853, 0.01647872, 0.01984707, 0.02215, 0.02494453, 0.02829188, 0.0322587, 0.03449833, 0.03692369, 0.0423851, 0.04882462, 0.05743716, 0.06920404, 0.0853107, 0.1073755, 0.1376276, 0.1791233, 0.2360756, 0.3142238, 0.4214793", \
                  "0.01307372, 0.01550273, 0.01812379, 0.02233511, 0.02522194, 0.02873463, 0.03295555, 0.0379721, 0.04080859, 0.04388175, 0.05080038, 0.05887146, 0.06825395, 0.08002768, 0.09613444, 0.1182018, 0.1484657, 0.1899711, 0.2469155, 0.325081, 0.4323333", \
                  "0.01287071, 0.01591097, 0.01919274, 0.0244691, 0.0280896, 0.03250053, 0.03781043, 0.04413522, 0.04771725, 0.05160169, 0.06035391, 0.07056317, 0.08243909, 0.09623815, 0.1126238, 0.1346922, 0.1649483, 0.2064555, 0.2634055, 0.341556, 0.4488259", \
                  "0.01110733, 0.0149164, 0.01903098, 0.02565132, 0.03019705, 0.03573846, 0.0424147, 0.05037638, 0.05489035, 0.05978927, 0.07083925, 0.08373994, 0.0987444, 0.1161586, 0.136353, 0.1597927, 0.1900372, 0.2315271, 0.2884671, 0.3666123, 0.473868", \
                  "0.006662722, 0.011427, 0.01658095, 0.02488562, 0.03059414, 0.03755806, 0.04595374, 0.05597253, 0.06165591, 0.0678267, 0.08175581, 0.09803341, 0.116976, 0.1389568, 0.1644221, 0.1939075, 0.2280509, 0.2696883, 0.3265907, 0.4047095, 0.5119421", \
                  "-0.002209901, 0.003725002, 0.01016021, 0.02055411, 0.02771219, 0.03645535, 0.04700781, 0.05961188, 0.06676577, 0.07453566, 0.09208225, 0.1125997, 0.1364901, 0.1642209, 0.1963409, 0.2335012, 0.2764764, 0.3261861, 0.38461, 0.4626632, 0.5698343", \
                  "-0.009101642, -0.002491693, 0.004686275, 0.01629772, 0.02430423, 0.03409219, 0.04591511, 0.06004638, 0.06807048, 0.07678743, 0.09647829, 0.1195091, 0.1463319, 0.1774721, 0.2135427, 0.2552663, 0.3034986, 0.359255, 0.423735, 0.502144, 0.6092692", \
                  "-0.01821296, -0.01086342, -0.002868583, 0.01008743, 0.01903402, 0.02998223, 0.04321951, 0.05905508, 0.06805191, 0.0778286, 0.09992164, 0.1257711, 0.1558833, 0.1908477, 0.2313517, 0.2781999, 0.3323411, 0.3948973, 0.4671952, 0.5508385, 0.6579143", \
                  "-0.03011208, -0.02195626, -0.01306607, 0.001370675, 0.01135602, 0.02358976, 0.03839797, 0.05613122, 0.06621314, 0.0771736, 0.101954, 0.1309622, 0.1647639, 0.2040192, 0.2494981, 0.3021, 0.3628797, 0.4330806, 0.5141703, 0.6078788, 0.7179124", \
                  "-0.04550084, -0.03647039, -0.0266031, -0.0105414, 0.0005888256, 0.01424315, 0.03079199, 0.0506338, 0.06192378, 0.07420358, 0.1019855, 0.1345289, 0.1724668, 0.2165362, 0.2675983, 0.3266593, 0.3948957, 0.4736884, 0.5646635, 0.6697365, 0.7911609", \
                  "-0.06524281, -0.05527065, -0.04434274, -0.02650455, -0.01411671, 0.001103205, 0.01957626, 0.04175558, 0.05438743, 0.06813492, 0.09926246, 0.1357565, 0.1783261, 0.2277941, 0.2851219, 0.351434, 0.4280444, 0.5164909, 0.6185784, 0.7364304, 0.8725433", \
                  "-0.09039865, -0.07942164, -0.06735045, -0.04758007, -0.0338158, -0.01687577, 0.003718809, 0.02848321, 0.04260235, 0.057979, 0.09282799, 0.1337288, 0.1814774, 0.236994, 0.3013509, 0.3758026, 0.4618167, 0.5611081, 0.6756852, 0.8079038, 0.9605327");
        }
        rise_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.007180423, 0.008835444, 0.01087247, 0.01471018, 0.01775765, 0.02194055, 0.027682, 0.03556271, 0.04054388, 0.04637973, 0.06122713, 0.08160662, 0.1095794, 0.1479747, 0.2006762, 0.273014, 0.3723045, 0.5085903, 0.6956558, 0.9524213, 1.304856", \
                  "0.007282532, 0.008835474, 0.01087244, 0.01471016, 0.01775761, 0.02194055, 0.02768202, 0.03556266, 0.04054389, 0.0463797, 0.06122709, 0.08160661, 0.1095794, 0.1479748, 0.2006761, 0.2730139, 0.3723045, 0.5085901, 0.6956556, 0.9524213, 1.304857", \
                  "0.008921731, 0.01003208, 0.01159121, 0.01485185, 0.01775762, 0.02194052, 0.02768197, 0.03556269, 0.04054385, 0.04637973, 0.06122711, 0.08160662, 0.1095794, 0.1479748, 0.2006762, 0.273014, 0.3723045, 0.5085902, 0.6956558, 0.9524213, 1.304856", \
                  "0.01218548, 0.01285878, 0.01400465, 0.0166764, 0.01907967, 0.02263751, 0.02785417, 0.0355627, 0.04054386, 0.04637972, 0.06122713, 0.08160656, 0.1095794, 0.1479748, 0.2006762, 0.2730139, 0.3723045, 0.5085904, 0.6956558, 0.9524211, 1.304857", \
                  "0.01514996, 0.01666952, 0.0183421, 0.02059846, 0.02249715, 0.02547152, 0.03000266, 0.03675138, 0.04124121, 0.04668092, 0.06122713, 0.08160661, 0.1095794, 0.1479748, 0.2006761, 0.273014, 0.3723044, 0.5085903, 0.6956557, 0.952421, 1.304856", \
                  "0.01898167, 0.02088898, 0.02297, 0.02637463, 0.02875783, 0.031415, 0.03506083, 0.04081737, 0.04475529, 0.04957861, 0.06264328, 0.08181444, 0.1095794, 0.1479748, 0.2006761, 0.2730138, 0.3723045, 0.5085903, 0.6956559, 0.952421, 1.304857", \
                  "0.02401891, 0.02643232, 0.0290426, 0.03327305, 0.03621157, 0.03983997, 0.04428674, 0.04941162, 0.05265507, 0.05672584, 0.06810554, 0.08530302, 0.1107847, 0.1479748, 0.2006762, 0.2730138, 0.3723044, 0.5085902, 0.6956556, 0.9524209, 1.304856", \
                  "0.03056744, 0.033654, 0.03696604, 0.04228197, 0.04594275, 0.05043423, 0.05590433, 0.06253003, 0.06634173, 0.07052648, 0.08014829, 0.0949167, 0.117554, 0.1514225, 0.2011924, 0.2730139, 0.3723045, 0.5085902, 0.6956556, 0.952421, 1.304856", \
                  "0.0389989, 0.04296408, 0.04720519, 0.05396494, 0.05858328, 0.06421124, 0.07101605, 0.07919954, 0.08388345, 0.08900908, 0.1007492, 0.1146491, 0.1338456, 0.1636144, 0.2086185, 0.2752368, 0.3723045, 0.5085903, 0.6956558, 0.9524212, 1.304856", \
                  "0.04990056, 0.05494262, 0.06036306, 0.06900792, 0.07489403, 0.08203127, 0.09060388, 0.100835, 0.106657, 0.1130031, 0.1274569, 0.1446307, 0.1650605, 0.1905482, 0.2296836, 0.2894044, 0.3784984, 0.5090412, 0.6956559, 0.9524212, 1.304857", \
                  "0.05657502, 0.0622112, 0.06830576, 0.07806504, 0.08471795, 0.09277893, 0.1024405, 0.1139336, 0.120455, 0.1275489, 0.1436553, 0.1627177, 0.1853145, 0.2121161, 0.2480208, 0.3037273, 0.3881086, 0.5132222, 0.6956556, 0.9524212, 1.304857", \
                  "0.06430262, 0.07055435, 0.07736623, 0.08834415, 0.0958536, 0.1049602, 0.1158669, 0.1288113, 0.1361381, 0.1440928, 0.1620963, 0.1833155, 0.2083713, 0.2380332, 0.2734363, 0.3248422, 0.4039812, 0.5229832, 0.6984184, 0.9524213, 1.304856", \
                  "0.07332855, 0.08020343, 0.08776152, 0.1000459, 0.1084961, 0.1187702, 0.1310866, 0.1456915, 0.153944, 0.1628889, 0.1830749, 0.2067662, 0.2346252, 0.2674805, 0.3063534, 0.3545715, 0.4280097, 0.5401993, 0.7077512, 0.9533901, 1.304856", \
                  "0.08396575, 0.09145635, 0.09977376, 0.1134302, 0.1228945, 0.1344502, 0.1483422, 0.1648297, 0.1741399, 0.1842212, 0.2069171, 0.2334502, 0.2645168, 0.3010048, 0.344017, 0.3949067, 0.4625162, 0.5672067, 0.7259119, 0.961386, 1.304857", \
                  "0.09661462, 0.1046953, 0.1137681, 0.1288346, 0.1393699, 0.1523072, 0.1679325, 0.1865285, 0.197037, 0.2084127, 0.2339865, 0.2637872, 0.2985366, 0.3391741, 0.3868858, 0.4431357, 0.5101336, 0.6068636, 0.7557547, 0.979787, 1.310155", \
                  "0.1117832, 0.1204067, 0.1302098, 0.1466944, 0.1583383, 0.1727375, 0.1902345, 0.2111566, 0.2230059, 0.2358419, 0.2646923, 0.2982436, 0.3372269, 0.3826211, 0.4356902, 0.4980133, 0.5715292, 0.6625689, 0.8008247, 1.012078, 1.327673");
        }
        fall_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003557278, 0.003974337, 0.004587595, 0.005911175, 0.007141715, 0.008830822, 0.01114929, 0.01433161, 0.01634304, 0.01869961, 0.02469519, 0.03292465, 0.04422039, 0.05972488, 0.08100628, 0.1102171, 0.1503117, 0.2053455, 0.2808846, 0.3845694, 0.5268869", \
                  "0.004853252, 0.005329718, 0.005726309, 0.00675697, 0.007706541, 0.009135883, 0.01123148, 0.0143316, 0.01634306, 0.01869962, 0.02469519, 0.03292466, 0.0442204, 0.05972485, 0.08100626, 0.1102171, 0.1503117, 0.2053455, 0.2808847, 0.3845694, 0.5268868", \
                  "0.00612476, 0.006775567, 0.007497277, 0.008700741, 0.009395075, 0.0105349, 0.01230674, 0.01498465, 0.01677238, 0.01893154, 0.02469519, 0.03292464, 0.04422039, 0.05972487, 0.08100628, 0.1102171, 0.1503117, 0.2053455, 0.2808847, 0.3845693, 0.5268867", \
                  "0.00780348, 0.00863111, 0.00953721, 0.01103011, 0.01208424, 0.01340335, 0.01491922, 0.01711732, 0.01864053, 0.02052729, 0.02565566, 0.03321328, 0.04422039, 0.05972485, 0.08100629, 0.1102171, 0.1503117, 0.2053455, 0.2808846, 0.3845694, 0.5268866", \
                  "0.01001513, 0.0110721, 0.01221926, 0.01408777, 0.01539276, 0.01701251, 0.01900939, 0.02145676, 0.02283265, 0.02435832, 0.02869606, 0.03535521, 0.04530478, 0.05990303, 0.08100629, 0.1102171, 0.1503117, 0.2053454, 0.2808847, 0.3845695, 0.5268867", \
                  "0.01296299, 0.0143085, 0.01576078, 0.01810936, 0.01973751, 0.02174509, 0.02420268, 0.02719441, 0.02892105, 0.0308198, 0.03519453, 0.04073776, 0.04937034, 0.06246404, 0.08187778, 0.110217, 0.1503117, 0.2053455, 0.2808847, 0.3845694, 0.5268867", \
                  "0.01693983, 0.01864642, 0.02048093, 0.02343277, 0.02546919, 0.02796938, 0.03101417, 0.03469932, 0.03681714, 0.03913982, 0.04447274, 0.05085919, 0.05849726, 0.06968207, 0.08688699, 0.1126886, 0.1506376, 0.2053455, 0.2808847, 0.3845695, 0.5268869", \
                  "0.02234426, 0.02450241, 0.02681579, 0.03052398, 0.03307277, 0.03619261, 0.03997869, 0.04454226, 0.04715599, 0.05001573, 0.05655838, 0.06436138, 0.07365135, 0.08469458, 0.09921191, 0.1217907, 0.1560332, 0.2068163, 0.2808846, 0.3845694, 0.5268868", \
                  "0.02973849, 0.03245715, 0.03536904, 0.04002601, 0.04321811, 0.04711567, 0.05183265, 0.05750141, 0.06074039, 0.06427803, 0.07234853, 0.08193659, 0.09331137, 0.1067937, 0.122764, 0.1422929, 0.1718824, 0.2172542, 0.2851261, 0.3847611, 0.5268868", \
                  "0.03993043, 0.04333829, 0.04699402, 0.0528395, 0.05684036, 0.06171664, 0.06760424, 0.07466155, 0.07868587, 0.08307519, 0.09306731, 0.1049028, 0.1188993, 0.1354384, 0.1549763, 0.1780569, 0.2053698, 0.2440926, 0.3040966, 0.3946692, 0.5284954", \
                  "0.04642455, 0.05023084, 0.05432124, 0.06086718, 0.06534728, 0.07080461, 0.07738769, 0.08526925, 0.08975936, 0.09465334, 0.1057833, 0.1189496, 0.1344993, 0.1528477, 0.1744934, 0.2000314, 0.2301729, 0.2668771, 0.322307, 0.407482, 0.5351041", \
                  "0.05410127, 0.05834257, 0.06291267, 0.07023862, 0.07525503, 0.08136427, 0.0887289, 0.097537, 0.1025503, 0.1080111, 0.1204171, 0.1350744, 0.1523634, 0.1727383, 0.1967435, 0.2250293, 0.2583734, 0.2977088, 0.3486752, 0.4278527, 0.5484897", \
                  "0.06320607, 0.06791634, 0.0730117, 0.08120199, 0.08681699, 0.09365663, 0.1018989, 0.1117488, 0.1173505, 0.1234483, 0.1372875, 0.1536164, 0.1728533, 0.1954973, 0.2221432, 0.2535026, 0.2904258, 0.3339306, 0.3853295, 0.4580568, 0.5708793", \
                  "0.07404769, 0.07925448, 0.08491819, 0.09405922, 0.1003393, 0.1079946, 0.1172211, 0.1282421, 0.1345054, 0.1413199, 0.1567707, 0.1749763, 0.1963965, 0.2215802, 0.2511814, 0.2859788, 0.3269024, 0.3750647, 0.4318004, 0.5008317, 0.6050747", \
                  "0.08701652, 0.09273633, 0.09900439, 0.1091795, 0.1161937, 0.1247562, 0.1350833, 0.1474184, 0.1544259, 0.1620465, 0.1793102, 0.1996254, 0.2234954, 0.2515245, 0.2844326, 0.3230752, 0.3684712, 0.421837, 0.4846293, 0.5586012, 0.6545083", \
                  "0.102609, 0.1088406, 0.1157369, 0.1270206, 0.1348362, 0.1444002, 0.1559524, 0.1697589, 0.1776015, 0.1861285, 0.2054318, 0.2281204, 0.2547431, 0.2859631, 0.3225737, 0.3655172, 0.4159131, 0.4750933, 0.5446504, 0.6264937, 0.7231384");
        }
      }
    }
  }
}
