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
          values ("0.01299855, 0.01437697, 0.01605481, 0.01910537, 0.0214654, 0.02464142, 0.02888803, 0.03456797, 0.04220855, 0.05249825, 0.06633712, 0.08519687, 0.110854, 0.1459847, 0.1940593, 0.2597934, 0.3501426, 0.473813, 0.6437927, 0.8770522", \
                  "0.01540324, 0.01672197, 0.01831833, 0.02127851, 0.02359484, 0.02672328, 0.03094669, 0.03662965, 0.0442797, 0.0545905, 0.06853353, 0.08743775, 0.1131782, 0.1483211, 0.1963243, 0.2622214, 0.3525161, 0.476194, 0.6461934, 0.87921", \
                  "0.01917707, 0.02043067, 0.02196104, 0.0248257, 0.02707572, 0.03015165, 0.03431407, 0.0399628, 0.04758505, 0.05791936, 0.07189232, 0.09086126, 0.1166778, 0.1518929, 0.1999871, 0.2658385, 0.35609, 0.4800498, 0.649877, 0.8830819", \
                  "0.02323842, 0.02519339, 0.0272838, 0.03043657, 0.0326273, 0.03562145, 0.03972023, 0.04529112, 0.05288068, 0.06318903, 0.07716594, 0.09617488, 0.1220394, 0.1573166, 0.2054942, 0.271457, 0.3618175, 0.4856027, 0.6556022, 0.888736", \
                  "0.02837693, 0.03087754, 0.03355204, 0.03780605, 0.04069759, 0.04419605, 0.04821852, 0.05371647, 0.0612252, 0.07145686, 0.08542437, 0.1044325, 0.1303238, 0.1656665, 0.2139132, 0.2799093, 0.3703313, 0.4943098, 0.6642711, 0.8975223", \
                  "0.03488057, 0.03807576, 0.041495, 0.04693607, 0.05063489, 0.0551089, 0.0604556, 0.06678091, 0.07423618, 0.08438893, 0.09826129, 0.117233, 0.1431145, 0.1784779, 0.2268039, 0.2928681, 0.38338, 0.5073483, 0.6774038, 0.9106962", \
                  "0.0430556, 0.04713909, 0.05151279, 0.05847765, 0.06321409, 0.06894353, 0.07578907, 0.08388269, 0.09337148, 0.1043556, 0.1181503, 0.1370219, 0.1628509, 0.1981939, 0.2465346, 0.3126647, 0.4032222, 0.5272964, 0.697439, 0.9307782", \
                  "0.05333807, 0.05853292, 0.06411147, 0.07301469, 0.07907797, 0.08641776, 0.09519102, 0.1055641, 0.1177199, 0.1318665, 0.1482481, 0.1674603, 0.1932056, 0.2284666, 0.276769, 0.3429159, 0.4335289, 0.5576783, 0.7278806, 0.9612527", \
                  "0.066461, 0.07299841, 0.08005448, 0.0913694, 0.09910092, 0.1084786, 0.1197056, 0.1329943, 0.1485753, 0.1667067, 0.1876874, 0.21187, 0.2396463, 0.2748397, 0.3230554, 0.3891482, 0.479743, 0.6039293, 0.7741781, 1.007654", \
                  "0.08358419, 0.09168658, 0.1004957, 0.1147287, 0.1245105, 0.1364192, 0.150722, 0.1676952, 0.1876333, 0.2108617, 0.2377507, 0.268732, 0.3043168, 0.3451168, 0.3937576, 0.4597679, 0.5502934, 0.6744385, 0.8447036, 1.078229", \
                  "0.1064736, 0.1163551, 0.127184, 0.1448439, 0.1570776, 0.1720545, 0.1901359, 0.2116893, 0.237099, 0.266781, 0.3012011, 0.340894, 0.3864859, 0.4387179, 0.4984757, 0.5673741, 0.6578425, 0.7819035, 0.9521016, 1.185591", \
                  "0.1208605, 0.131715, 0.1436541, 0.1632157, 0.1768259, 0.1935437, 0.2137933, 0.2380044, 0.2666206, 0.3001163, 0.3390166, 0.38392, 0.4355222, 0.4946424, 0.5622551, 0.6395256, 0.7311277, 0.8551556, 1.025301, 1.258753", \
                  "0.1377646, 0.149653, 0.1627724, 0.1843626, 0.1994491, 0.2180453, 0.2406522, 0.2677761, 0.2999352, 0.3376742, 0.3815886, 0.4323503, 0.4907346, 0.55765, 0.634171, 0.7215777, 0.8214035, 0.9455132, 1.115615, 1.349013", \
                  "0.1577193, 0.1707064, 0.185081, 0.2088315, 0.2254953, 0.246107, 0.2712597, 0.3015552, 0.3376042, 0.3800401, 0.4295429, 0.4868701, 0.5528887, 0.6286084, 0.7152176, 0.8141263, 0.9270164, 1.056873, 1.227, 1.460342", \
                  "0.1813782, 0.1955322, 0.2112419, 0.237292, 0.255637, 0.2784032, 0.3062905, 0.3400164, 0.3803087, 0.4279125, 0.483613, 0.54827, 0.6228567, 0.7084983, 0.8065124, 0.9184554, 1.046177, 1.191886, 1.364306, 1.597635");
        }
        cell_fall ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008615088, 0.00932408, 0.01017746, 0.01170823, 0.01287624, 0.01441546, 0.01646343, 0.01919754, 0.02287084, 0.02781955, 0.0345488, 0.04373713, 0.05628813, 0.07347867, 0.09701565, 0.1293404, 0.1736719, 0.234455, 0.3180123, 0.4325251", \
                  "0.009964594, 0.01100068, 0.01210087, 0.01370586, 0.01485855, 0.0164053, 0.0184595, 0.02121258, 0.02489738, 0.02987502, 0.03661971, 0.04581305, 0.05838295, 0.07556505, 0.09913316, 0.1314412, 0.1757448, 0.2365836, 0.3200666, 0.4346116", \
                  "0.01141854, 0.0127077, 0.01408759, 0.01627427, 0.01775063, 0.01949671, 0.02155194, 0.0243061, 0.02800924, 0.03300645, 0.03977686, 0.04898714, 0.06155604, 0.07876567, 0.1023396, 0.1346517, 0.1789674, 0.2398294, 0.3232958, 0.43785", \
                  "0.01305217, 0.01464397, 0.01635936, 0.0191015, 0.02096699, 0.02321983, 0.02590451, 0.02907198, 0.03278761, 0.0377978, 0.0445806, 0.053811, 0.06640517, 0.0836193, 0.1072083, 0.139524, 0.1838689, 0.2447139, 0.328213, 0.442806", \
                  "0.0148262, 0.01678998, 0.01891353, 0.02232791, 0.02466572, 0.02750371, 0.03090198, 0.03492436, 0.03964567, 0.04513024, 0.05192828, 0.0611733, 0.07377978, 0.09101424, 0.1146075, 0.1469457, 0.1912875, 0.252133, 0.3356327, 0.4502169", \
                  "0.01656153, 0.01900336, 0.02164574, 0.0259021, 0.02882465, 0.03238369, 0.0366619, 0.04174532, 0.04772839, 0.05472286, 0.06286838, 0.07240273, 0.08502009, 0.1022627, 0.1258714, 0.158212, 0.2025744, 0.2634267, 0.3469308, 0.4615144", \
                  "0.01792665, 0.02098021, 0.0242858, 0.02961401, 0.03327626, 0.03774193, 0.04312059, 0.04952792, 0.05708896, 0.06594442, 0.07626159, 0.08824664, 0.1021515, 0.1193976, 0.1430059, 0.1753589, 0.2197214, 0.2805798, 0.3640817, 0.4786869", \
                  "0.01843472, 0.02225982, 0.02640371, 0.0330883, 0.03768598, 0.04329594, 0.05005913, 0.05812691, 0.06766448, 0.07885547, 0.09190989, 0.1070768, 0.1246588, 0.1450252, 0.1691048, 0.2014461, 0.245801, 0.3066504, 0.3901581, 0.5047508", \
                  "0.01733825, 0.02212234, 0.02731223, 0.0356972, 0.04147156, 0.04852303, 0.0570306, 0.06718729, 0.07920596, 0.09332541, 0.1098169, 0.1289932, 0.1512233, 0.1769501, 0.2067076, 0.2411635, 0.2854925, 0.3463155, 0.4297941, 0.5443768", \
                  "0.01347578, 0.01943587, 0.02591252, 0.03639987, 0.04363701, 0.05248822, 0.06318206, 0.07596377, 0.09110278, 0.1089024, 0.1297096, 0.1539245, 0.1820106, 0.2145124, 0.2520769, 0.2954768, 0.3456302, 0.4066774, 0.4900988, 0.604626", \
                  "0.005027707, 0.01241789, 0.02046303, 0.03352134, 0.04255457, 0.05362483, 0.0670284, 0.08308149, 0.1021275, 0.1245491, 0.1507823, 0.1813321, 0.2167855, 0.2578261, 0.3052541, 0.3600134, 0.4232229, 0.4962066, 0.5818579, 0.6962823", \
                  "-0.001755866, 0.006457991, 0.01540916, 0.02995569, 0.04003036, 0.05238989, 0.06737219, 0.08533876, 0.1066805, 0.1318293, 0.1612741, 0.1955791, 0.235402, 0.2815096, 0.334797, 0.3963141, 0.4672994, 0.5492172, 0.6437942, 0.7587229", \
                  "-0.01086724, -0.00175009, 0.008197433, 0.02438443, 0.03560864, 0.04939198, 0.06612004, 0.08620632, 0.1100981, 0.1382862, 0.1713209, 0.2098331, 0.2545569, 0.3063506, 0.3662164, 0.4353258, 0.5150543, 0.6070231, 0.7131438, 0.8357355", \
                  "-0.02291491, -0.01281067, -0.001769881, 0.01622293, 0.02871469, 0.04406988, 0.06272645, 0.08515725, 0.1118753, 0.1434417, 0.1804802, 0.2236986, 0.2739158, 0.3320895, 0.39934, 0.476977, 0.5665326, 0.6698057, 0.7889145, 0.92635", \
                  "-0.03865092, -0.02747334, -0.01523699, 0.004739128, 0.01862722, 0.03571597, 0.05650189, 0.08152326, 0.1113684, 0.1466816, 0.1881744, 0.2366462, 0.2930128, 0.3583408, 0.4338801, 0.5210937, 0.6216915, 0.7376746, 0.8713931, 1.025609");
        }
        rise_transition ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.007172773, 0.008718384, 0.01062062, 0.01420455, 0.01705039, 0.02095667, 0.02631836, 0.03367779, 0.04377928, 0.05764465, 0.07667615, 0.1027987, 0.1386544, 0.1878699, 0.255423, 0.348146, 0.4754173, 0.6501093, 0.889891, 1.219015", \
                  "0.007184061, 0.008718398, 0.01062067, 0.01420451, 0.01705041, 0.02095666, 0.02631836, 0.03367777, 0.04377932, 0.05764461, 0.07667615, 0.1027987, 0.1386545, 0.1878699, 0.2554229, 0.3481459, 0.4754173, 0.6501095, 0.8898914, 1.219015", \
                  "0.00872776, 0.009756215, 0.01120244, 0.01426877, 0.01705038, 0.02095663, 0.02631832, 0.03367778, 0.04377931, 0.05764464, 0.07667611, 0.1027987, 0.1386545, 0.1878699, 0.2554228, 0.3481458, 0.4754173, 0.6501092, 0.8898911, 1.219015", \
                  "0.01196573, 0.01252205, 0.01356178, 0.01601009, 0.01823301, 0.02154075, 0.026424, 0.03367775, 0.04377928, 0.05764459, 0.07667614, 0.1027987, 0.1386544, 0.18787, 0.255423, 0.348146, 0.4754171, 0.6501093, 0.889891, 1.219015", \
                  "0.01505139, 0.01644821, 0.01798261, 0.01993757, 0.02163835, 0.02434201, 0.02849645, 0.03475797, 0.04402404, 0.05764464, 0.07667611, 0.1027987, 0.1386544, 0.18787, 0.255423, 0.348146, 0.4754172, 0.6501095, 0.8898912, 1.219015", \
                  "0.01888295, 0.02067612, 0.02262086, 0.02578287, 0.02798584, 0.03039917, 0.03364063, 0.03885944, 0.04689971, 0.05899644, 0.07684795, 0.1027987, 0.1386544, 0.1878699, 0.2554228, 0.3481459, 0.4754173, 0.6501094, 0.8898914, 1.219015", \
                  "0.02390616, 0.02622838, 0.02871908, 0.03271848, 0.03547484, 0.03885977, 0.04298725, 0.0476946, 0.05423502, 0.06456974, 0.08037867, 0.103989, 0.1386544, 0.1878699, 0.255423, 0.3481459, 0.4754172, 0.6501092, 0.8898912, 1.219015", \
                  "0.03042403, 0.03346132, 0.03668883, 0.04181085, 0.0453031, 0.04955632, 0.05469854, 0.06088493, 0.06830706, 0.07702503, 0.09033182, 0.1109828, 0.1422087, 0.1884198, 0.2554228, 0.348146, 0.475417, 0.6501091, 0.8898909, 1.219015", \
                  "0.03872183, 0.04271531, 0.04694145, 0.05359208, 0.05808355, 0.06350832, 0.07000728, 0.07775298, 0.08696045, 0.09789937, 0.1107943, 0.1279552, 0.1549287, 0.196189, 0.2578097, 0.3481459, 0.4754171, 0.6501092, 0.8898913, 1.219015", \
                  "0.04919715, 0.05439621, 0.05992494, 0.06862518, 0.07447488, 0.08149766, 0.08984273, 0.09969404, 0.1112864, 0.1249219, 0.1409842, 0.1599547, 0.183029, 0.2182661, 0.2727313, 0.3548209, 0.4759832, 0.6501093, 0.8898913, 1.219015", \
                  "0.06260068, 0.06919239, 0.07629791, 0.08760094, 0.09523651, 0.1044003, 0.11525, 0.12797, 0.1428003, 0.1600625, 0.1801822, 0.2037071, 0.231328, 0.2638619, 0.3099308, 0.3817132, 0.490926, 0.6532982, 0.8898913, 1.219015", \
                  "0.07079669, 0.07812249, 0.08608991, 0.0988753, 0.107564, 0.1180205, 0.1304116, 0.1449219, 0.1617863, 0.1813251, 0.2039759, 0.2303161, 0.2610836, 0.2972014, 0.3409518, 0.4069886, 0.5091411, 0.6633419, 0.8911528, 1.219015", \
                  "0.08030029, 0.08836783, 0.09722573, 0.1115856, 0.1214214, 0.1333124, 0.1474468, 0.1640128, 0.1832372, 0.2054311, 0.2310329, 0.2606407, 0.2950367, 0.3352108, 0.3823919, 0.4431177, 0.537606, 0.6826437, 0.8999383, 1.219067", \
                  "0.09142549, 0.1002298, 0.1099919, 0.1259916, 0.1370515, 0.1505055, 0.1665773, 0.1854722, 0.2074117, 0.23269, 0.2617339, 0.2951471, 0.3337465, 0.3785872, 0.4309909, 0.4926185, 0.5792607, 0.7141918, 0.9196264, 1.225233", \
                  "0.1045682, 0.1140911, 0.1247557, 0.1424351, 0.1547773, 0.1698994, 0.1880853, 0.2095763, 0.2346011, 0.2634372, 0.2964841, 0.3343343, 0.3778218, 0.4280567, 0.4864551, 0.5547772, 0.6374206, 0.7616655, 0.9538854, 1.244188");
        }
        fall_transition ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003653425, 0.004135217, 0.00483409, 0.006428559, 0.007738474, 0.009536445, 0.01200436, 0.01539179, 0.02004139, 0.02642339, 0.0351833, 0.04720714, 0.06371103, 0.0863642, 0.1174578, 0.1601369, 0.218718, 0.2991263, 0.4094944, 0.5609853", \
                  "0.005057038, 0.005314187, 0.005799231, 0.006976496, 0.00804292, 0.009632569, 0.01200435, 0.01539178, 0.02004138, 0.02642338, 0.03518331, 0.04720716, 0.06371102, 0.08636423, 0.1174579, 0.160137, 0.2187181, 0.2991263, 0.4094945, 0.5609853", \
                  "0.006296861, 0.006945578, 0.007663251, 0.008671258, 0.009478156, 0.01077446, 0.01275919, 0.0157241, 0.02007197, 0.02642339, 0.03518332, 0.04720715, 0.06371104, 0.08636419, 0.1174579, 0.160137, 0.2187181, 0.2991263, 0.4094943, 0.5609852", \
                  "0.007926857, 0.00876296, 0.009673645, 0.01116778, 0.01222043, 0.01347985, 0.01501422, 0.01748732, 0.0212868, 0.02695253, 0.03523458, 0.04720715, 0.06371104, 0.08636419, 0.1174579, 0.1601369, 0.218718, 0.2991263, 0.4094945, 0.5609854", \
                  "0.01004601, 0.01113059, 0.01229938, 0.01419003, 0.01550423, 0.01713127, 0.01913418, 0.0215412, 0.0246081, 0.02946051, 0.03683587, 0.04776781, 0.06371105, 0.08636422, 0.1174579, 0.160137, 0.218718, 0.2991263, 0.4094944, 0.5609853", \
                  "0.01284798, 0.01424646, 0.01574364, 0.01814503, 0.01979977, 0.02183245, 0.02431315, 0.02732664, 0.03097465, 0.0352889, 0.04148011, 0.05106819, 0.06548169, 0.08670327, 0.1174579, 0.160137, 0.2187181, 0.2991263, 0.4094944, 0.5609854", \
                  "0.01662483, 0.01842106, 0.02033316, 0.02337948, 0.02546541, 0.02801439, 0.03110596, 0.03483583, 0.03932014, 0.04469826, 0.05113403, 0.05916894, 0.07161727, 0.0905992, 0.1188443, 0.1601494, 0.218718, 0.2991262, 0.4094944, 0.5609854", \
                  "0.02174841, 0.02404892, 0.02648856, 0.03035461, 0.03298785, 0.03619164, 0.04005902, 0.04470008, 0.05024772, 0.05686309, 0.06474012, 0.07410831, 0.08524489, 0.1013878, 0.1263489, 0.163896, 0.2192367, 0.2991263, 0.4094943, 0.5609853", \
                  "0.02873329, 0.03166042, 0.0347638, 0.03967003, 0.04299972, 0.0470365, 0.05188941, 0.05768763, 0.0645863, 0.07277258, 0.08247304, 0.09396017, 0.1075581, 0.1236491, 0.1446587, 0.1774231, 0.2272684, 0.3013355, 0.4094944, 0.5609851", \
                  "0.03830982, 0.04200374, 0.04592958, 0.05214277, 0.05635603, 0.06145419, 0.06756432, 0.07483662, 0.08345253, 0.09363303, 0.1056453, 0.1198109, 0.1365165, 0.1562222, 0.1794741, 0.2077869, 0.2507183, 0.3167703, 0.4157693, 0.5612635", \
                  "0.05149913, 0.0561318, 0.06107247, 0.06891429, 0.07423965, 0.08068357, 0.08839743, 0.09755534, 0.1083664, 0.1210878, 0.1360355, 0.1535935, 0.1742227, 0.1984743, 0.2270051, 0.2605954, 0.3002319, 0.3563963, 0.4437323, 0.575831", \
                  "0.05988437, 0.06506189, 0.07059591, 0.07939481, 0.08537663, 0.09261907, 0.1012896, 0.111578, 0.1237083, 0.1379564, 0.1546629, 0.1742463, 0.1972117, 0.2241634, 0.2558209, 0.2930407, 0.336842, 0.390048, 0.4705834, 0.5946905", \
                  "0.06977705, 0.07555208, 0.08174269, 0.09160658, 0.09832232, 0.1064584, 0.1162031, 0.1277649, 0.1413874, 0.1573646, 0.1760624, 0.1979333, 0.2235301, 0.2535165, 0.2886825, 0.3299673, 0.3784886, 0.4355809, 0.5094843, 0.6246882", \
                  "0.08148563, 0.08790866, 0.09481997, 0.1058658, 0.1133996, 0.122535, 0.1334836, 0.1464777, 0.1617833, 0.1797175, 0.2006708, 0.2251302, 0.2536965, 0.2870974, 0.3262024, 0.3720441, 0.425848, 0.4890746, 0.5636044, 0.6691999", \
                  "0.09539822, 0.1025119, 0.110206, 0.1225548, 0.130998, 0.1412485, 0.1535443, 0.1681453, 0.1853456, 0.2054903, 0.2289983, 0.25639, 0.2883134, 0.3255634, 0.3690966, 0.4200496, 0.4797699, 0.5498581, 0.6322263, 0.7322901");
        }
      }
    }
  }
}
