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
          values ("0.01292453, 0.01434654, 0.01608038, 0.01922525, 0.02170282, 0.02500569, 0.02942959, 0.03540065, 0.0391303, 0.04345751, 0.05428761, 0.06903253, 0.08902677, 0.1163981, 0.1536742, 0.2049153, 0.2750535, 0.371226, 0.5033211, 0.6844468, 0.9329993", \
                  "0.01530713, 0.01666456, 0.01831072, 0.02137999, 0.02378153, 0.02704963, 0.03146667, 0.037422, 0.04115431, 0.04549148, 0.05636347, 0.0711091, 0.09121638, 0.1185964, 0.1559558, 0.2071773, 0.2774224, 0.373527, 0.5054722, 0.6869593, 0.9353343", \
                  "0.01898732, 0.02031587, 0.02190303, 0.02486906, 0.02721493, 0.03040824, 0.03476966, 0.04069747, 0.04439921, 0.04873462, 0.05963576, 0.07444795, 0.09457574, 0.1219861, 0.1594421, 0.2106651, 0.2808873, 0.3772279, 0.5092576, 0.6904214, 0.9389019", \
                  "0.02296656, 0.02496269, 0.02711471, 0.03039084, 0.03267107, 0.0358027, 0.04008189, 0.04593465, 0.04963165, 0.05392225, 0.0647946, 0.07959337, 0.09977335, 0.1272302, 0.1647479, 0.2160613, 0.2863294, 0.3826656, 0.5147184, 0.6959982, 0.9446815", \
                  "0.02811964, 0.03061956, 0.03331576, 0.03764893, 0.04062314, 0.04424983, 0.04844737, 0.05422013, 0.05785464, 0.06211852, 0.07292712, 0.08768166, 0.1078396, 0.135356, 0.1729327, 0.224304, 0.2946074, 0.3910153, 0.5231138, 0.7043735, 0.9530784", \
                  "0.03478877, 0.03792723, 0.04131203, 0.04675189, 0.05048551, 0.05503774, 0.06052633, 0.0670819, 0.07068686, 0.07489175, 0.08559857, 0.1002787, 0.120365, 0.1478632, 0.1854413, 0.2368665, 0.3072472, 0.4037215, 0.5358891, 0.7171926, 0.9659964", \
                  "0.04342344, 0.04736672, 0.05162177, 0.05846261, 0.06315835, 0.06888335, 0.07578431, 0.08402284, 0.08869981, 0.09378183, 0.1051954, 0.1197604, 0.1397495, 0.1671537, 0.2047077, 0.2561402, 0.3265568, 0.423072, 0.5553282, 0.7367187, 0.9855047", \
                  "0.0547236, 0.05965822, 0.06499436, 0.07358806, 0.07949315, 0.08669621, 0.09538125, 0.1057497, 0.1116346, 0.1180275, 0.1324744, 0.1493948, 0.1695579, 0.1968461, 0.2342941, 0.2856591, 0.3560753, 0.4525817, 0.5848943, 0.7663125, 1.0152", \
                  "0.06976367, 0.07588537, 0.08253407, 0.0932835, 0.1006893, 0.1097362, 0.1206569, 0.1337041, 0.1411118, 0.1491595, 0.1673441, 0.1886305, 0.2134581, 0.242345, 0.2796549, 0.3308822, 0.4012026, 0.4976665, 0.6299732, 0.8114523, 1.060369", \
                  "0.09017538, 0.0976787, 0.105879, 0.1192211, 0.1284564, 0.1397711, 0.1534623, 0.16985, 0.1791638, 0.1892875, 0.2121747, 0.238972, 0.2702176, 0.3065468, 0.3487149, 0.4000345, 0.4701756, 0.566506, 0.6987256, 0.8801417, 1.129073", \
                  "0.1031245, 0.1113909, 0.1204565, 0.135263, 0.1455439, 0.1581658, 0.1734666, 0.1918082, 0.2022416, 0.2135877, 0.239252, 0.2693145, 0.3043727, 0.3451295, 0.3924173, 0.4472259, 0.5172835, 0.6135067, 0.7456314, 0.9270106, 1.175887", \
                  "0.1184282, 0.1275066, 0.1374972, 0.1538807, 0.1652961, 0.1793454, 0.1964153, 0.216917, 0.2285929, 0.2412983, 0.2700599, 0.3037747, 0.3431072, 0.3888365, 0.4418822, 0.5033365, 0.5754409, 0.6715505, 0.8035698, 0.9848455, 1.233675", \
                  "0.1365946, 0.1465347, 0.1575109, 0.1755844, 0.1882238, 0.2038223, 0.2228254, 0.2457036, 0.2587524, 0.2729643, 0.3051703, 0.3429616, 0.3870782, 0.4383852, 0.4979005, 0.5668287, 0.6466017, 0.7432197, 0.8751005, 1.056249, 1.304987", \
                  "0.158248, 0.1691006, 0.1811243, 0.2010021, 0.2149552, 0.2322258, 0.2533288, 0.2788069, 0.2933658, 0.3092397, 0.3452626, 0.3875921, 0.4370532, 0.4946074, 0.5613835, 0.6387129, 0.7281733, 0.8316521, 0.963406, 1.144386, 1.392982", \
                  "0.1841581, 0.1959733, 0.2091074, 0.2309063, 0.246264, 0.2653298, 0.2887011, 0.3170071, 0.3332176, 0.3509158, 0.3911499, 0.4385151, 0.4939323, 0.5584715, 0.6333855, 0.7201486, 0.8205027, 0.9365147, 1.072369, 1.253186, 1.50159", \
                  "0.215276, 0.2281006, 0.2424076, 0.2662463, 0.2831014, 0.3040876, 0.3298964, 0.3612608, 0.3792669, 0.3989563, 0.4438132, 0.4967436, 0.5587791, 0.6311109, 0.7151312, 0.8124745, 0.9250673, 1.055189, 1.205546, 1.387427, 1.635615");
        }
        cell_fall ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.008053024, 0.0087623, 0.00953189, 0.01092026, 0.01198174, 0.01338796, 0.01526953, 0.01778742, 0.01935805, 0.02117813, 0.02578764, 0.03206004, 0.04062187, 0.05234749, 0.06841291, 0.09044529, 0.1207005, 0.1621887, 0.2190616, 0.2972168, 0.4044421", \
                  "0.009115662, 0.01012905, 0.01120436, 0.01286431, 0.01391312, 0.01532657, 0.01720801, 0.01974337, 0.02131891, 0.02315468, 0.02777454, 0.03405444, 0.04263112, 0.05437035, 0.07044436, 0.09247154, 0.1227231, 0.1642083, 0.2211061, 0.2993048, 0.4065084", \
                  "0.01025229, 0.0115169, 0.01286895, 0.01501081, 0.01645814, 0.01820054, 0.02020589, 0.02274573, 0.02432956, 0.02616712, 0.0307989, 0.03710247, 0.04569032, 0.05743638, 0.07351844, 0.09556849, 0.1257918, 0.1672931, 0.2242439, 0.3023838, 0.4096175", \
                  "0.01140347, 0.01297285, 0.01466038, 0.01735389, 0.01918574, 0.02139936, 0.02404128, 0.02716549, 0.02892886, 0.03078816, 0.03543051, 0.04174265, 0.05034388, 0.06209963, 0.07819231, 0.1002542, 0.1304977, 0.1719966, 0.2289292, 0.3070757, 0.4143488", \
                  "0.01243705, 0.01438519, 0.01648579, 0.01985464, 0.02215779, 0.02495244, 0.02829977, 0.03226633, 0.03450573, 0.03693077, 0.0423912, 0.04882967, 0.05744144, 0.06920758, 0.08531347, 0.1073774, 0.1376285, 0.179123, 0.2360736, 0.3142197, 0.4214722", \
                  "0.01307994, 0.01550976, 0.01813169, 0.02234432, 0.02523191, 0.02874538, 0.03296701, 0.03798409, 0.04082075, 0.04389399, 0.05081241, 0.05888268, 0.06826355, 0.08003645, 0.0961424, 0.1182089, 0.1484717, 0.1899758, 0.2469186, 0.3250818, 0.4323312", \
                  "0.01287608, 0.01591742, 0.01920047, 0.02447897, 0.02810088, 0.03251342, 0.03782502, 0.04415149, 0.04773431, 0.05161946, 0.06037277, 0.07058253, 0.08245803, 0.09625545, 0.1126394, 0.1347069, 0.1649619, 0.2064678, 0.2634161, 0.3415645, 0.4488314", \
                  "0.01111117, 0.01492133, 0.01903742, 0.02566058, 0.03020836, 0.03575227, 0.0424314, 0.05039622, 0.0549118, 0.05981232, 0.0708653, 0.08376851, 0.09877461, 0.1161892, 0.1363822, 0.1598186, 0.1900622, 0.2315509, 0.2884892, 0.3666322, 0.4738849", \
                  "0.006664672, 0.01142964, 0.01658493, 0.02489265, 0.03060367, 0.03757086, 0.04597063, 0.05599419, 0.06168019, 0.0678537, 0.08178834, 0.09807129, 0.1170187, 0.139003, 0.1644701, 0.1939547, 0.2280938, 0.2697289, 0.3266299, 0.4047465, 0.5119762", \
                  "-0.002209754, 0.003724965, 0.01016083, 0.02055723, 0.02771781, 0.0364646, 0.047022, 0.05963239, 0.0667899, 0.07456369, 0.09211884, 0.1126453, 0.1365447, 0.1642838, 0.1964105, 0.2335749, 0.2765507, 0.326256, 0.3846741, 0.4627257, 0.5698943", \
                  "-0.00910218, -0.002493032, 0.004685041, 0.01629835, 0.02430712, 0.03409863, 0.04592666, 0.06006478, 0.06809296, 0.07681441, 0.09651534, 0.1195573, 0.1463916, 0.1775429, 0.2136235, 0.2553546, 0.303591, 0.3593464, 0.4238186, 0.5022236, 0.6093464", \
                  "-0.01821395, -0.01086594, -0.00287169, 0.01008533, 0.01903375, 0.0299852, 0.04322753, 0.05907026, 0.0680715, 0.07785319, 0.0999577, 0.1258204, 0.1559469, 0.1909258, 0.2314435, 0.2783034, 0.3324528, 0.3950123, 0.4673065, 0.5509383, 0.6580124", \
                  "-0.0301132, -0.02195972, -0.01307094, 0.001365666, 0.01135224, 0.02358867, 0.03840159, 0.05614198, 0.06622851, 0.07719428, 0.1019875, 0.1310108, 0.1648297, 0.2041033, 0.2496001, 0.3022185, 0.3630117, 0.433221, 0.5143123, 0.6080128, 0.7180358", \
                  "-0.04550167, -0.03647447, -0.02660953, -0.01054933, 0.000581318, 0.01423753, 0.0307904, 0.05063898, 0.06193356, 0.07421883, 0.1020144, 0.1345749, 0.1725328, 0.2166242, 0.2677092, 0.3267923, 0.3950482, 0.4738559, 0.564839, 0.6699106, 0.7913204", \
                  "-0.06524281, -0.05527488, -0.04435036, -0.02651527, -0.014128, 0.001092749, 0.0195688, 0.04175409, 0.05439029, 0.06814315, 0.09928472, 0.1357973, 0.1783895, 0.2278836, 0.2852394, 0.3515799, 0.428217, 0.5166862, 0.61879, 0.7366483, 0.8727546", \
                  "-0.09039717, -0.07942543, -0.06735877, -0.04759332, -0.03383077, -0.01689123, 0.003704985, 0.02847407, 0.04259706, 0.0579787, 0.09284152, 0.1337617, 0.1815352, 0.2370816, 0.301472, 0.375959, 0.4620078, 0.5613312, 0.6759342, 0.8081694, 0.9608014");
        }
        rise_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.007178428, 0.008833737, 0.0108711, 0.01470947, 0.01775744, 0.02194105, 0.02768348, 0.03556549, 0.04054753, 0.04638435, 0.06123424, 0.08161719, 0.1095947, 0.1479965, 0.2007068, 0.2730568, 0.3723641, 0.5086729, 0.6957699, 0.9525788, 1.305073", \
                  "0.007279632, 0.00883376, 0.01087108, 0.01470943, 0.01775741, 0.02194105, 0.02768348, 0.03556548, 0.04054752, 0.04638431, 0.0612342, 0.08161716, 0.1095947, 0.1479966, 0.2007068, 0.2730567, 0.3723641, 0.5086728, 0.6957697, 0.9525788, 1.305074", \
                  "0.008917992, 0.01002876, 0.01158846, 0.01485025, 0.01775742, 0.02194103, 0.02768345, 0.0355655, 0.04054748, 0.04638434, 0.06123424, 0.08161718, 0.1095947, 0.1479966, 0.2007068, 0.2730568, 0.3723641, 0.5086728, 0.6957699, 0.9525788, 1.305073", \
                  "0.01218124, 0.01284069, 0.01400113, 0.01667382, 0.01907789, 0.02263682, 0.02784271, 0.0355655, 0.04054749, 0.04638433, 0.06123425, 0.08161714, 0.1095947, 0.1479965, 0.2007069, 0.2730568, 0.3723641, 0.5086729, 0.6957699, 0.9525785, 1.305074", \
                  "0.01514498, 0.01666455, 0.01833721, 0.02059536, 0.02249472, 0.02547004, 0.0299928, 0.03675305, 0.04124405, 0.04668511, 0.06123426, 0.08161717, 0.1095947, 0.1479966, 0.2007068, 0.2730568, 0.372364, 0.5086729, 0.6957698, 0.9525785, 1.305073", \
                  "0.01897812, 0.02088513, 0.02296603, 0.0263708, 0.02875434, 0.03140182, 0.03506028, 0.04081846, 0.04475742, 0.049582, 0.06264976, 0.08182505, 0.1095947, 0.1479966, 0.2007068, 0.2730567, 0.3723641, 0.5086729, 0.69577, 0.9525784, 1.305074", \
                  "0.02401746, 0.02643043, 0.02904034, 0.03327062, 0.03620921, 0.03983794, 0.04428546, 0.04941275, 0.05265719, 0.05672916, 0.06811179, 0.08531319, 0.1108001, 0.1479966, 0.2007068, 0.2730566, 0.372364, 0.5086728, 0.6957698, 0.9525784, 1.305073", \
                  "0.03056829, 0.03365442, 0.03696609, 0.04228163, 0.04594236, 0.05043396, 0.05590452, 0.06253122, 0.06634367, 0.0705294, 0.08015512, 0.09492739, 0.1175618, 0.151445, 0.2012239, 0.2730567, 0.3723641, 0.5086728, 0.6957698, 0.9525785, 1.305073", \
                  "0.03900075, 0.04296587, 0.04720699, 0.05396681, 0.05858519, 0.06421327, 0.07101846, 0.07920271, 0.08388727, 0.08901372, 0.1007564, 0.114661, 0.1338629, 0.1636385, 0.2086515, 0.2752814, 0.3723641, 0.5086729, 0.69577, 0.9525787, 1.305073", \
                  "0.04990076, 0.05494317, 0.06036431, 0.06901034, 0.07489717, 0.0820352, 0.09060869, 0.1008408, 0.1066634, 0.1130102, 0.1274662, 0.1446434, 0.1650786, 0.1905749, 0.2297195, 0.2894522, 0.378562, 0.5091256, 0.69577, 0.9525787, 1.305074", \
                  "0.05657328, 0.06220975, 0.06830521, 0.07806628, 0.08472047, 0.09278277, 0.1024458, 0.1139404, 0.1204626, 0.1275573, 0.1436658, 0.1627316, 0.1853335, 0.212144, 0.2480586, 0.3037775, 0.3881748, 0.5133092, 0.6957698, 0.9525787, 1.305073", \
                  "0.06429814, 0.07054998, 0.07736269, 0.08834312, 0.09585437, 0.104963, 0.115872, 0.1288186, 0.1361467, 0.1441024, 0.1621084, 0.1833309, 0.2083919, 0.2380612, 0.2734673, 0.3248951, 0.4040431, 0.5230737, 0.698537, 0.9525787, 1.305073", \
                  "0.07332049, 0.08019522, 0.08775384, 0.1000408, 0.1084935, 0.1187703, 0.13109, 0.1456983, 0.1539524, 0.162899, 0.1830882, 0.2067835, 0.2346473, 0.2675098, 0.3063933, 0.3546269, 0.4280825, 0.5402939, 0.7078743, 0.9535511, 1.305073", \
                  "0.08395304, 0.09144309, 0.09976096, 0.1134197, 0.1228866, 0.1344458, 0.1483421, 0.1648344, 0.1741469, 0.1842305, 0.2069312, 0.2334687, 0.2645407, 0.3010359, 0.3440587, 0.3949634, 0.4625928, 0.5673061, 0.7260408, 0.961544, 1.305074", \
                  "0.09659609, 0.1046756, 0.1137484, 0.1288168, 0.1393547, 0.1522962, 0.1679265, 0.1865287, 0.1970404, 0.2084195, 0.2339996, 0.2638064, 0.298562, 0.3392073, 0.3869292, 0.443194, 0.5102132, 0.6069682, 0.75589, 0.979961, 1.310381", \
                  "0.1117572, 0.1203793, 0.1301818, 0.1466677, 0.1583136, 0.1727168, 0.1902198, 0.2111497, 0.2230031, 0.2358435, 0.2647028, 0.2982624, 0.3372535, 0.3826566, 0.4357359, 0.4980734, 0.5716101, 0.6626784, 0.8009671, 1.012261, 1.327908");
        }
        fall_transition ("delay_template_16x21_1") {
          index_1 ("0.01, 0.01518242, 0.02305058, 0.03499636, 0.05313293, 0.08066863, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.5281277, 0.6507428, 0.8018255, 0.9879849, 1.217365, 1.5");
          index_2 ("0.0005, 0.001774768, 0.003343702, 0.006299605, 0.008646817, 0.01186859, 0.01629079, 0.02236068, 0.0261973, 0.03069219, 0.042128, 0.05782475, 0.07937005, 0.1089431, 0.1495349, 0.2052511, 0.2817269, 0.3866974, 0.5307795, 0.7285462, 1");
          values ("0.003548792, 0.003965852, 0.004579252, 0.005903269, 0.007134133, 0.008823636, 0.0111426, 0.01432562, 0.01633751, 0.0186946, 0.02469148, 0.03292274, 0.04422097, 0.05972886, 0.08101494, 0.1102322, 0.1503356, 0.2053815, 0.2809372, 0.3846447, 0.5269934", \
                  "0.004845066, 0.005322904, 0.005718752, 0.006749313, 0.007699028, 0.009128731, 0.0112195, 0.01432561, 0.01633751, 0.0186946, 0.02469148, 0.03292276, 0.04422097, 0.05972884, 0.08101491, 0.1102322, 0.1503356, 0.2053814, 0.2809372, 0.3846447, 0.5269933", \
                  "0.006117512, 0.006768575, 0.007490558, 0.008694972, 0.00938867, 0.01052836, 0.01230041, 0.01497883, 0.01676695, 0.01892656, 0.02469147, 0.03292273, 0.04422097, 0.05972885, 0.08101493, 0.1102321, 0.1503356, 0.2053815, 0.2809372, 0.3846446, 0.5269933", \
                  "0.007797666, 0.008625581, 0.009531934, 0.01102513, 0.01207942, 0.01339867, 0.01491438, 0.01711234, 0.0186357, 0.02052272, 0.02565205, 0.03321132, 0.04422097, 0.05972884, 0.08101495, 0.1102322, 0.1503356, 0.2053815, 0.2809372, 0.3846447, 0.5269932", \
                  "0.01001143, 0.01106872, 0.01221618, 0.01408502, 0.01539017, 0.01701004, 0.01900698, 0.02145429, 0.02282995, 0.02435536, 0.02869331, 0.03535348, 0.04530509, 0.05990679, 0.08101495, 0.1102321, 0.1503356, 0.2053814, 0.2809372, 0.3846448, 0.5269933", \
                  "0.01296204, 0.01430803, 0.01576076, 0.01810988, 0.01973828, 0.02174605, 0.02420372, 0.0271954, 0.02892195, 0.03082054, 0.03519469, 0.0407344, 0.04937121, 0.06246741, 0.08188566, 0.1102321, 0.1503356, 0.2053815, 0.2809372, 0.3846448, 0.5269932", \
                  "0.01694183, 0.01864915, 0.02048444, 0.02343734, 0.02547433, 0.02797503, 0.03102017, 0.03470551, 0.03682327, 0.03914583, 0.04447828, 0.05086372, 0.05850058, 0.06968652, 0.08689459, 0.112702, 0.1506605, 0.2053814, 0.2809372, 0.3846448, 0.5269934", \
                  "0.02234882, 0.02450798, 0.02682257, 0.03053268, 0.03308264, 0.03620365, 0.03999083, 0.04455523, 0.04716922, 0.05002913, 0.05657172, 0.06437399, 0.07366247, 0.08470333, 0.09922136, 0.121804, 0.156054, 0.2068498, 0.2809372, 0.3846447, 0.5269933", \
                  "0.02974469, 0.03246454, 0.03537806, 0.04003798, 0.0432321, 0.04713192, 0.05185126, 0.05752222, 0.06076216, 0.06430063, 0.07237226, 0.08196053, 0.09333458, 0.1068148, 0.1227819, 0.1423095, 0.1719038, 0.2172853, 0.2851737, 0.384835, 0.5269933", \
                  "0.03993676, 0.04334586, 0.04700345, 0.05285285, 0.05685665, 0.06173652, 0.06762823, 0.07468993, 0.07871637, 0.08310771, 0.09310337, 0.1049413, 0.118939, 0.1354774, 0.1550128, 0.1780889, 0.2053966, 0.2441253, 0.3041418, 0.3947359, 0.5285969", \
                  "0.04643019, 0.0502376, 0.05432998, 0.06088018, 0.06536365, 0.07082524, 0.07741345, 0.08530069, 0.08979367, 0.0946905, 0.1058258, 0.1189963, 0.1345486, 0.1528979, 0.1745421, 0.2000762, 0.2302111, 0.2669132, 0.32235, 0.4075468, 0.5352006", \
                  "0.05410551, 0.0583479, 0.06291999, 0.07025038, 0.07527056, 0.08138469, 0.08875543, 0.09757058, 0.1025876, 0.1080522, 0.1204656, 0.1351294, 0.1524234, 0.1728011, 0.1968063, 0.2250894, 0.2584278, 0.2977537, 0.3487242, 0.4279175, 0.5485824", \
                  "0.06320818, 0.06791944, 0.07301674, 0.08121168, 0.08683064, 0.09367566, 0.101925, 0.1117833, 0.1173896, 0.1234923, 0.1373414, 0.1536796, 0.1729244, 0.1955737, 0.2222222, 0.2535808, 0.2904992, 0.3339953, 0.3853843, 0.4581241, 0.5709702", \
                  "0.0740467, 0.07925448, 0.08491999, 0.09406567, 0.1003499, 0.108011, 0.1172453, 0.128276, 0.1345449, 0.1413653, 0.1568286, 0.1750468, 0.1964784, 0.2216712, 0.2512783, 0.2860775, 0.3269986, 0.3751535, 0.4318766, 0.5009044, 0.605167", \
                  "0.08701123, 0.09273196, 0.09900179, 0.1091816, 0.1161999, 0.1247684, 0.1351039, 0.1474499, 0.1544638, 0.1620913, 0.1793704, 0.1997018, 0.2235874, 0.2516302, 0.2845486, 0.323197, 0.3685936, 0.4219544, 0.4847353, 0.5586899, 0.654606", \
                  "0.1025978, 0.1088305, 0.1157286, 0.1270167, 0.1348364, 0.1444067, 0.1559677, 0.1697859, 0.1776357, 0.1861706, 0.205492, 0.2282006, 0.2548438, 0.2860829, 0.3227095, 0.3656643, 0.4160651, 0.4752442, 0.5447923, 0.6266189, 0.723245");
        }
      }
    }
  }
}
