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
          values ("0.01306929, 0.01447703, 0.01619211, 0.01931121, 0.02172207, 0.02496111, 0.02928116, 0.035041, 0.04276288, 0.05312964, 0.06710055, 0.08595342, 0.1116565, 0.1468243, 0.1949281, 0.2606836, 0.3510543, 0.4747409, 0.6447435, 0.8780314", \
                  "0.01547947, 0.01680375, 0.01842647, 0.02143719, 0.02379305, 0.02697313, 0.03126112, 0.03701986, 0.04475258, 0.05514685, 0.06916818, 0.08814097, 0.1139386, 0.1491274, 0.1971654, 0.2630923, 0.3534117, 0.4771091, 0.6471337, 0.8801748", \
                  "0.01925703, 0.02050391, 0.02205141, 0.02495145, 0.02724344, 0.03034539, 0.03455934, 0.04027308, 0.04797164, 0.05838978, 0.0724469, 0.09149453, 0.1173801, 0.1526525, 0.2007921, 0.2666797, 0.3569606, 0.4809502, 0.6508023, 0.8840381", \
                  "0.02331968, 0.02528703, 0.02739068, 0.03054215, 0.0327518, 0.03577334, 0.03991041, 0.04553179, 0.05318554, 0.06356998, 0.07765022, 0.0967229, 0.122666, 0.1580123, 0.2062474, 0.2722581, 0.362658, 0.4864746, 0.6565078, 0.8896744", \
                  "0.02845014, 0.03096208, 0.03364882, 0.03792225, 0.04082672, 0.04432958, 0.0483773, 0.05390203, 0.06145953, 0.07176534, 0.08579503, 0.104885, 0.1308592, 0.1662809, 0.2145968, 0.2806518, 0.3711241, 0.4951472, 0.6651471, 0.8984395", \
                  "0.0349401, 0.03814653, 0.04157751, 0.04703686, 0.05074786, 0.05523627, 0.06059952, 0.06694331, 0.07441509, 0.08461334, 0.09855517, 0.1175878, 0.143564, 0.1789941, 0.2273992, 0.293566, 0.3841088, 0.5081876, 0.6782351, 0.9115763", \
                  "0.0430853, 0.04718159, 0.05156816, 0.05855223, 0.06330104, 0.06904487, 0.07590685, 0.08401888, 0.09352775, 0.1045314, 0.1183594, 0.137295, 0.1631934, 0.1986023, 0.247024, 0.3132329, 0.4038639, 0.5280435, 0.6982096, 0.9316072", \
                  "0.05331523, 0.05852303, 0.0641152, 0.07303922, 0.07911594, 0.0864712, 0.09526207, 0.1056549, 0.1178322, 0.1320019, 0.1484077, 0.1676444, 0.1934401, 0.2287645, 0.2771412, 0.343368, 0.4340624, 0.5582895, 0.7285662, 0.962005", \
                  "0.06638151, 0.07292445, 0.07998875, 0.09131972, 0.0990632, 0.1084558, 0.1197005, 0.1330099, 0.1486142, 0.1667715, 0.18778, 0.2119919, 0.2397994, 0.2750311, 0.3233156, 0.3894823, 0.48016, 0.6044151, 0.7747469, 1.008304", \
                  "0.08347968, 0.09157015, 0.1003713, 0.1146008, 0.1243853, 0.1363009, 0.1506155, 0.1676054, 0.1875651, 0.2108197, 0.237739, 0.2687541, 0.3043752, 0.345213, 0.3938899, 0.4599641, 0.5505506, 0.6747881, 0.8451275, 1.078744", \
                  "0.1064032, 0.1162512, 0.1270482, 0.1446684, 0.1568834, 0.171846, 0.1899196, 0.2114738, 0.2368931, 0.2665935, 0.3010401, 0.3407673, 0.3863997, 0.4386775, 0.4984841, 0.5674322, 0.6579443, 0.7820728, 0.9523512, 1.185947", \
                  "0.1208345, 0.1316459, 0.1435406, 0.1630405, 0.1766172, 0.1933041, 0.2135292, 0.2377256, 0.2663387, 0.2998431, 0.3387634, 0.3836973, 0.4353395, 0.4945078, 0.5621744, 0.6395022, 0.7311489, 0.8552332, 1.025452, 1.259004", \
                  "0.1378037, 0.1496409, 0.1627046, 0.184211, 0.1992475, 0.2177926, 0.2403531, 0.2674408, 0.2995772, 0.3373092, 0.381232, 0.4320166, 0.4904371, 0.5574004, 0.6339787, 0.7214498, 0.8213434, 0.9454959, 1.115662, 1.349139", \
                  "0.1578459, 0.1707759, 0.1850855, 0.2087316, 0.2253281, 0.2458667, 0.2709467, 0.3011774, 0.3371766, 0.3795815, 0.4290738, 0.4864104, 0.5524565, 0.6282204, 0.714888, 0.8138663, 0.9268335, 1.056762, 1.226934, 1.460347", \
                  "0.1816168, 0.1957101, 0.2113483, 0.2372764, 0.2555383, 0.2782087, 0.3059938, 0.3396203, 0.3798266, 0.4273656, 0.4830271, 0.5476714, 0.6222703, 0.7079465, 0.8060157, 0.9180309, 1.045838, 1.19164, 1.364127, 1.597515");
        }
        cell_fall ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.00861552, 0.009337184, 0.01019471, 0.01175199, 0.01292684, 0.01448136, 0.01654547, 0.01929548, 0.02298363, 0.02794544, 0.03468616, 0.04388447, 0.05644402, 0.07364218, 0.09718586, 0.1295178, 0.1738569, 0.2346484, 0.3182181, 0.4327447", \
                  "0.009971101, 0.01101693, 0.01212741, 0.0137394, 0.01490206, 0.01646214, 0.01853779, 0.02130116, 0.0250018, 0.02999406, 0.03675153, 0.04595593, 0.05853544, 0.07572563, 0.09930135, 0.1316166, 0.1759277, 0.2367757, 0.32027, 0.4348296", \
                  "0.01143155, 0.01272771, 0.01411608, 0.01631673, 0.01780201, 0.01955075, 0.02161687, 0.02438532, 0.02810419, 0.03311687, 0.03990145, 0.0491241, 0.06170356, 0.07892248, 0.1025047, 0.1348245, 0.179148, 0.2400198, 0.3234975, 0.4380663", \
                  "0.01308129, 0.01467585, 0.01639586, 0.01914784, 0.0210209, 0.02328282, 0.02597719, 0.02915306, 0.03287472, 0.03789919, 0.04470186, 0.05394027, 0.06654634, 0.08377065, 0.1073688, 0.1396927, 0.1840463, 0.244901, 0.3284122, 0.4430207", \
                  "0.01486951, 0.01683505, 0.0189616, 0.02238265, 0.02472597, 0.02757123, 0.03097824, 0.03500994, 0.03973966, 0.04522609, 0.05203576, 0.06129377, 0.07391261, 0.09115819, 0.1147613, 0.1471086, 0.1914594, 0.252315, 0.3358271, 0.4504269", \
                  "0.01660348, 0.01904669, 0.02169206, 0.02595531, 0.02888349, 0.03244988, 0.03673704, 0.04183048, 0.04782349, 0.05482629, 0.06297721, 0.07251394, 0.08514217, 0.1023959, 0.1260152, 0.1583657, 0.2027383, 0.2636015, 0.3471186, 0.4617182", \
                  "0.01795826, 0.0210111, 0.02431794, 0.02965129, 0.03331856, 0.03779136, 0.04317931, 0.04959789, 0.05717123, 0.0660386, 0.07636552, 0.08835679, 0.1022613, 0.1195162, 0.1431352, 0.1754992, 0.2198729, 0.2807435, 0.3642592, 0.4788817", \
                  "0.01845438, 0.02227537, 0.02641672, 0.03310142, 0.03770163, 0.04331661, 0.05008768, 0.05816628, 0.0677171, 0.07892282, 0.09199178, 0.107171, 0.1247618, 0.1451326, 0.1692158, 0.2015678, 0.2459349, 0.3067976, 0.3903206, 0.5049313", \
                  "0.017352, 0.02212922, 0.02731171, 0.03568751, 0.04145841, 0.0485088, 0.05701892, 0.06718254, 0.07921258, 0.09334714, 0.1098562, 0.1290505, 0.1512969, 0.1770366, 0.2068026, 0.2412627, 0.2856028, 0.3464398, 0.4299406, 0.5445366", \
                  "0.01349379, 0.01944749, 0.02591441, 0.03638361, 0.04360883, 0.0524481, 0.06313236, 0.07590949, 0.09105073, 0.1088599, 0.1296831, 0.1539184, 0.182027, 0.2145508, 0.2521344, 0.2955491, 0.3457129, 0.4067708, 0.4902087, 0.6047559", \
                  "0.005058633, 0.01244588, 0.02048338, 0.03352156, 0.04253745, 0.05358534, 0.06696356, 0.08299213, 0.1020196, 0.1244327, 0.1506695, 0.1812337, 0.21671, 0.2577786, 0.305236, 0.360023, 0.4232566, 0.4962598, 0.581926, 0.6963701", \
                  "-0.001716897, 0.006496572, 0.01544269, 0.02997158, 0.04002882, 0.05236347, 0.06731401, 0.08524534, 0.1065544, 0.1316796, 0.1611148, 0.1954252, 0.2352665, 0.2814019, 0.3347224, 0.3962735, 0.4672907, 0.5492364, 0.6438365, 0.7587838", \
                  "-0.0108198, -0.001700273, 0.008245295, 0.02441919, 0.03562776, 0.04938621, 0.06607901, 0.08612114, 0.1099656, 0.1381116, 0.1711181, 0.2096205, 0.2543531, 0.3061707, 0.3660704, 0.435219, 0.5149873, 0.6069933, 0.7131469, 0.8357653", \
                  "-0.02285907, -0.01274962, -0.001707281, 0.01627826, 0.02875773, 0.04409069, 0.06271195, 0.08509337, 0.1117514, 0.143256, 0.1802427, 0.2234288, 0.2736377, 0.3318251, 0.3991067, 0.4767856, 0.566388, 0.6697081, 0.7888608, 0.9263355", \
                  "-0.03858721, -0.02740156, -0.01516006, 0.00481553, 0.01869591, 0.03576718, 0.05652126, 0.08149269, 0.1112697, 0.1465031, 0.1879175, 0.2363273, 0.2926591, 0.3579825, 0.4335431, 0.520797, 0.6214464, 0.737486, 0.8712605, 1.025529");
        }
        rise_transition ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.007129818, 0.008674583, 0.01057575, 0.01415757, 0.01700185, 0.02090584, 0.02626452, 0.03361977, 0.04371554, 0.057573, 0.07659366, 0.1027014, 0.1385367, 0.1877242, 0.2552388, 0.347909, 0.475108, 0.6497005, 0.8893461, 1.218283", \
                  "0.007129847, 0.008674532, 0.01057576, 0.01415761, 0.01700182, 0.02090585, 0.0262645, 0.03361973, 0.04371554, 0.05757298, 0.07659367, 0.1027013, 0.1385367, 0.1877242, 0.2552388, 0.3479091, 0.4751078, 0.6497008, 0.8893463, 1.218283", \
                  "0.008659557, 0.009667847, 0.01111127, 0.01418162, 0.01700185, 0.02090588, 0.02626448, 0.03361973, 0.04371554, 0.05757299, 0.07659367, 0.1027013, 0.1385367, 0.1877242, 0.2552387, 0.3479091, 0.475108, 0.6497006, 0.8893462, 1.218283", \
                  "0.01193035, 0.01245675, 0.01346673, 0.01590352, 0.01812489, 0.02143607, 0.0263302, 0.03361976, 0.04371555, 0.05757297, 0.07659366, 0.1027014, 0.1385367, 0.1877242, 0.2552388, 0.3479089, 0.475108, 0.6497007, 0.8893461, 1.218283", \
                  "0.01502426, 0.01641712, 0.01794715, 0.01985012, 0.02153344, 0.02421735, 0.02837815, 0.03463579, 0.04391747, 0.05757298, 0.07659366, 0.1027013, 0.1385367, 0.1877242, 0.2552388, 0.347909, 0.4751078, 0.6497008, 0.8893459, 1.218283", \
                  "0.01883865, 0.0206282, 0.02256869, 0.02572356, 0.02792167, 0.03029095, 0.03351706, 0.03871412, 0.04675222, 0.05885802, 0.0767413, 0.1027013, 0.1385366, 0.1877241, 0.2552388, 0.3479091, 0.475108, 0.6497007, 0.8893462, 1.218283", \
                  "0.02385531, 0.02617441, 0.02866119, 0.03265318, 0.03540426, 0.03878282, 0.04290292, 0.04756888, 0.05408078, 0.06441059, 0.08021172, 0.1038432, 0.1385367, 0.1877242, 0.2552388, 0.3479091, 0.4751078, 0.6497006, 0.8893463, 1.218283", \
                  "0.03037566, 0.0334129, 0.03663911, 0.04175626, 0.04524406, 0.04949089, 0.05462477, 0.06080143, 0.06821262, 0.07688853, 0.09015702, 0.1107938, 0.1420178, 0.1882378, 0.2552387, 0.347909, 0.4751078, 0.6497007, 0.8893463, 1.218283", \
                  "0.03866968, 0.04266706, 0.04689791, 0.05355403, 0.05804667, 0.06347012, 0.06996434, 0.07770159, 0.08689719, 0.09782164, 0.1106849, 0.1277906, 0.1547365, 0.1959665, 0.257583, 0.3479091, 0.4751079, 0.6497008, 0.8893458, 1.218283", \
                  "0.04912591, 0.05432532, 0.05986118, 0.0685792, 0.07444124, 0.08147577, 0.08983017, 0.0996851, 0.1112739, 0.1248985, 0.1409434, 0.1598925, 0.1829072, 0.2180793, 0.2724845, 0.3545374, 0.4756512, 0.6497008, 0.889346, 1.218283", \
                  "0.06251143, 0.069086, 0.07618666, 0.08750329, 0.09515746, 0.1043475, 0.1152274, 0.127977, 0.1428299, 0.1601022, 0.1802182, 0.2037263, 0.2313207, 0.2637987, 0.3097649, 0.3814607, 0.4905765, 0.6528606, 0.8893457, 1.218282", \
                  "0.07070385, 0.07800163, 0.08595285, 0.09873941, 0.1074434, 0.1179274, 0.1303577, 0.1449123, 0.1618179, 0.1813868, 0.2040506, 0.2303851, 0.2611305, 0.2972138, 0.3408721, 0.4067889, 0.5088227, 0.6629034, 0.8905893, 1.218283", \
                  "0.08020645, 0.08823661, 0.09706589, 0.1114085, 0.1212505, 0.1331647, 0.1473406, 0.1639626, 0.1832486, 0.2054976, 0.2311372, 0.2607593, 0.2951454, 0.3352894, 0.3824267, 0.4430213, 0.5373611, 0.6822378, 0.8993744, 1.218327", \
                  "0.09132941, 0.100091, 0.1098141, 0.1257754, 0.1368284, 0.1502928, 0.1664006, 0.1853558, 0.2073739, 0.2327351, 0.2618489, 0.2953067, 0.3339189, 0.3787428, 0.4311055, 0.4926635, 0.579124, 0.7138681, 0.9190966, 1.22449", \
                  "0.1044621, 0.1139435, 0.124563, 0.1421847, 0.1545033, 0.1696187, 0.1878247, 0.2093696, 0.2344816, 0.2634251, 0.2965791, 0.3345147, 0.3780514, 0.4282953, 0.4866654, 0.5549317, 0.637442, 0.7614639, 0.9534422, 1.243486");
        }
        fall_transition ("delay_template_15x20_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003475218, 0.003958235, 0.004649573, 0.006260623, 0.007570408, 0.009368191, 0.01183582, 0.0152229, 0.01987198, 0.02625327, 0.03501223, 0.04703475, 0.06353681, 0.08618748, 0.1172777, 0.1599521, 0.2185268, 0.2989261, 0.4092821, 0.5607564", \
                  "0.004893792, 0.005147653, 0.00561629, 0.006785068, 0.007851262, 0.009444222, 0.01183581, 0.01522289, 0.01987197, 0.02625327, 0.03501222, 0.04703475, 0.06353681, 0.0861875, 0.1172778, 0.1599521, 0.2185268, 0.2989262, 0.4092822, 0.5607564", \
                  "0.006113561, 0.006768901, 0.00749163, 0.008492405, 0.009284209, 0.01057391, 0.01255831, 0.01552862, 0.01988689, 0.02625326, 0.03501224, 0.04703475, 0.0635368, 0.08618748, 0.1172777, 0.1599521, 0.2185268, 0.2989262, 0.4092821, 0.5607562", \
                  "0.007718016, 0.008562758, 0.009480193, 0.01098123, 0.01203689, 0.0132982, 0.01480871, 0.01727455, 0.02107693, 0.02675271, 0.03505517, 0.04703474, 0.0635368, 0.0861875, 0.1172777, 0.1599521, 0.2185268, 0.2989262, 0.4092822, 0.5607564", \
                  "0.009812404, 0.01090558, 0.01208155, 0.0139803, 0.01529821, 0.01692849, 0.01893424, 0.02134103, 0.02438573, 0.02923643, 0.03662082, 0.04756837, 0.06353683, 0.0861875, 0.1172777, 0.1599521, 0.2185268, 0.2989262, 0.4092821, 0.5607563", \
                  "0.01260172, 0.0140078, 0.01551132, 0.01791975, 0.0195775, 0.02161266, 0.02409525, 0.02711053, 0.030761, 0.03506475, 0.04124464, 0.05083913, 0.06526781, 0.08650873, 0.1172777, 0.1599521, 0.2185268, 0.2989262, 0.4092822, 0.5607564", \
                  "0.01638065, 0.01818146, 0.02009834, 0.02315094, 0.02523978, 0.02779085, 0.03088352, 0.03461347, 0.03909748, 0.04447634, 0.05091538, 0.05893059, 0.07137888, 0.09037314, 0.1186359, 0.1599606, 0.2185268, 0.2989261, 0.4092822, 0.5607564", \
                  "0.02153589, 0.02383148, 0.02626927, 0.03013632, 0.03277117, 0.03597671, 0.03984516, 0.04448604, 0.05003207, 0.05664498, 0.06452042, 0.07388954, 0.08501658, 0.1011471, 0.1261144, 0.163675, 0.219032, 0.2989262, 0.4092821, 0.5607564", \
                  "0.02859945, 0.03150802, 0.03459633, 0.03948798, 0.04281286, 0.04684708, 0.05169912, 0.05749697, 0.0643941, 0.07257705, 0.08227245, 0.09375468, 0.1073498, 0.1234419, 0.1444249, 0.1771852, 0.227037, 0.3011141, 0.4092821, 0.5607562", \
                  "0.03829841, 0.04196759, 0.04586759, 0.05204533, 0.05624061, 0.06132342, 0.0674229, 0.07468912, 0.0833021, 0.09347984, 0.105487, 0.1196448, 0.136341, 0.1560385, 0.1792853, 0.2075771, 0.2504849, 0.3165316, 0.4155316, 0.5610285", \
                  "0.05162692, 0.0562472, 0.06116735, 0.06896756, 0.07426367, 0.08067552, 0.08835882, 0.09749228, 0.1082876, 0.121001, 0.135944, 0.1534959, 0.1741145, 0.1983513, 0.226866, 0.2604423, 0.3000602, 0.3561804, 0.4434935, 0.5755784", \
                  "0.06007777, 0.06525607, 0.07077995, 0.07954647, 0.08549964, 0.09270508, 0.1013352, 0.1115858, 0.1236877, 0.1379184, 0.1546167, 0.1741945, 0.1971509, 0.2240873, 0.2557253, 0.2929243, 0.3367077, 0.389873, 0.4703642, 0.5944427", \
                  "0.07002719, 0.07582046, 0.08201705, 0.09186706, 0.09856014, 0.1066614, 0.11636, 0.1278721, 0.1414493, 0.1573945, 0.1760744, 0.1979368, 0.2235264, 0.2534992, 0.2886442, 0.3299032, 0.378398, 0.4354671, 0.5093072, 0.6244616", \
                  "0.0817802, 0.08824193, 0.09517987, 0.1062395, 0.1137641, 0.1228746, 0.1337798, 0.1467166, 0.1619611, 0.1798431, 0.2007617, 0.2252035, 0.2537609, 0.2871515, 0.3262373, 0.3720501, 0.4258199, 0.4890129, 0.5635029, 0.669018", \
                  "0.09571967, 0.102896, 0.1106421, 0.1230399, 0.1314945, 0.1417392, 0.1540047, 0.1685511, 0.1856797, 0.2057506, 0.2291998, 0.2565554, 0.2884621, 0.3257024, 0.3692201, 0.4201451, 0.4798268, 0.5498713, 0.6321963, 0.732187");
        }
      }
    }
  }
}
