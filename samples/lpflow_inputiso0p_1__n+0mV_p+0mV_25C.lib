library("yaps_lpflow_inputiso0p_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
  */
  define(yaps_condition, library, string);
  define(yaps_origin, library, string);
  technology(cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  yaps_condition : "dvthn=0mV dvthp=0mV temp=25C";
  yaps_origin : "characterised";
  voltage_map("VPWR", 1.8);
  voltage_map("KAPWR", 1.8);
  voltage_map("VGND", 0);
  voltage_map("VPB", 1.8);
  voltage_map("VNB", 0);
  operating_conditions("yaps_nP0mV_pP0mV_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "yaps_nP0mV_pP0mV_25C";
  power_lut_template("power_inputs_1") {
    variable_1 : input_transition_time;
    index_1("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template("power_outputs_1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6, 7");
    index_2("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6, 7");
    index_2("1, 2, 3, 4, 5, 6, 7");
  }
  cell("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0100226178;
      when : "!SLEEP&A";
    }
    leakage_power() {
      value : 0.0148207788;
      when : "!SLEEP&!A";
    }
    leakage_power() {
      value : 0.0065648556;
      when : "SLEEP&A";
    }
    leakage_power() {
      value : 0.0065504916;
      when : "SLEEP&!A";
    }
    cell_leakage_power : 0.00948968595;
    pg_pin("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
      capacitance : 0.001059346111;
      rise_capacitance : 0.00106607;
      fall_capacitance : 0.001052622222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001234368023, -0.00120129746, -0.001192908524, -0.001188503841, -0.001186670843, -0.001185908383, -0.001185606316");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001193804077, 0.00117141682, 0.001178367556, 0.001181149179, 0.001182532897, 0.001183314257, 0.001183772204");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001090088611;
      rise_capacitance : 0.001091661111;
      fall_capacitance : 0.001088516111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0007573725199, 0.0005715409167, 0.0005820915915, 0.0005166609549, 0.0005785258779, 0.0008615647755, 0.001697045424");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0032718143, 0.003148548177, 0.003096810032, 0.003081193315, 0.003141077158, 0.003372620036, 0.004061523804");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(!SLEEP&A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.169383;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.08641002, 0.0931513, 0.1058637, 0.1299029, 0.1815942, 0.3103442, 0.6485232", \
                 "0.09215494, 0.09888973, 0.1116006, 0.1356512, 0.1873493, 0.3161015, 0.6542804", \
                 "0.1057931, 0.1125709, 0.1252038, 0.1492691, 0.2009775, 0.3297385, 0.6679191", \
                 "0.138313, 0.1450705, 0.1576324, 0.18169, 0.2334439, 0.3622436, 0.7004437", \
                 "0.2093333, 0.2167361, 0.230015, 0.2546508, 0.306722, 0.4356058, 0.7738376", \
                 "0.329184, 0.3389693, 0.3557835, 0.3839144, 0.4385374, 0.5683721, 0.9064732", \
                 "0.525306, 0.538634, 0.561379, 0.5971767, 0.6574795, 0.7886518, 1.12722");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.06011456, 0.06856034, 0.08711428, 0.1310163, 0.2429821, 0.5366168, 1.311096", \
                 "0.06435688, 0.07278178, 0.09129288, 0.1352044, 0.2471947, 0.5408476, 1.315327", \
                 "0.07216928, 0.08056266, 0.09905113, 0.1429303, 0.2550034, 0.5487167, 1.323215", \
                 "0.08780138, 0.09644233, 0.1150771, 0.1589647, 0.2711249, 0.5649812, 1.339555", \
                 "0.1117192, 0.1210589, 0.1404896, 0.1848237, 0.2972848, 0.5912889, 1.365992", \
                 "0.1364039, 0.1476917, 0.1691502, 0.2144075, 0.3268271, 0.6213158, 1.396102", \
                 "0.1376193, 0.1530419, 0.1803074, 0.2294059, 0.3419557, 0.6360967, 1.41141");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01637132, 0.02040153, 0.02926774, 0.05153419, 0.1113605, 0.2771658, 0.721322", \
                 "0.01638346, 0.02038726, 0.02928963, 0.05154204, 0.1113623, 0.2771656, 0.7213221", \
                 "0.01634197, 0.02003852, 0.0294239, 0.05160126, 0.1113713, 0.2771573, 0.72132", \
                 "0.01626177, 0.02006661, 0.02947612, 0.05163487, 0.1113739, 0.2771546, 0.7213191", \
                 "0.01921315, 0.02295258, 0.03155306, 0.05293001, 0.1118385, 0.2772242, 0.7213284", \
                 "0.02807253, 0.03254697, 0.04105027, 0.06070659, 0.1166008, 0.2789297, 0.7215207", \
                 "0.04218414, 0.04833647, 0.05845901, 0.07730168, 0.1272926, 0.2828503, 0.7235652");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01748244, 0.02536966, 0.04652777, 0.1048942, 0.2626561, 0.6806405, 1.784319", \
                 "0.01747396, 0.0252604, 0.04646501, 0.1049182, 0.262667, 0.6806437, 1.784321", \
                 "0.01727972, 0.02541433, 0.04654212, 0.1048762, 0.2626666, 0.6806403, 1.784321", \
                 "0.01854844, 0.02615093, 0.04717843, 0.1050888, 0.2626632, 0.6806416, 1.784319", \
                 "0.02085733, 0.02884263, 0.04913964, 0.1062718, 0.2630735, 0.6806448, 1.784321", \
                 "0.02760492, 0.0351834, 0.05411725, 0.1083712, 0.2638186, 0.6812041, 1.784321", \
                 "0.03988113, 0.04912366, 0.06721312, 0.1155814, 0.2654189, 0.681876, 1.785008");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.08939063, 0.09600267, 0.1084007, 0.1321172, 0.1834641, 0.3119666, 0.6499621", \
                 "0.09382947, 0.1003862, 0.1128119, 0.1365227, 0.187866, 0.3163688, 0.6543653", \
                 "0.1022165, 0.108708, 0.1211065, 0.1448141, 0.1961668, 0.3246766, 0.662673", \
                 "0.1130511, 0.1196629, 0.1320006, 0.1557054, 0.2070615, 0.3355698, 0.6735674", \
                 "0.1245471, 0.1310709, 0.1434352, 0.1671592, 0.2185478, 0.3470751, 0.6850714", \
                 "0.1294985, 0.1360087, 0.1483356, 0.1720872, 0.2235308, 0.352067, 0.6900735", \
                 "0.1051011, 0.1117141, 0.1241402, 0.1480305, 0.1996154, 0.3281998, 0.6662141");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.09780257, 0.1061988, 0.1246875, 0.1685814, 0.2806228, 0.5743237, 1.348825", \
                 "0.1029596, 0.1113441, 0.129843, 0.173729, 0.2857733, 0.5794735, 1.353976", \
                 "0.1168413, 0.1252573, 0.143748, 0.1876254, 0.2996802, 0.5933805, 1.367881", \
                 "0.148133, 0.1565705, 0.1750054, 0.2188656, 0.3309473, 0.6246812, 1.399195", \
                 "0.2040024, 0.2124304, 0.2309293, 0.274832, 0.3869687, 0.6807829, 1.455334", \
                 "0.2966613, 0.3051703, 0.3237503, 0.3677201, 0.4799472, 0.7738982, 1.548523", \
                 "0.456075, 0.4648874, 0.4837098, 0.5278956, 0.6403434, 0.9343796, 1.709109");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01499918, 0.01901366, 0.0283982, 0.050837, 0.1108263, 0.276819, 0.7210551", \
                 "0.01492442, 0.01926269, 0.02827858, 0.05075647, 0.1108385, 0.2768232, 0.7210573", \
                 "0.015269, 0.01919945, 0.0283699, 0.0508487, 0.1108583, 0.2768128, 0.7210541", \
                 "0.01498717, 0.01905972, 0.02842864, 0.05084402, 0.1108268, 0.27682, 0.7210555", \
                 "0.01496662, 0.01935537, 0.02839417, 0.05086973, 0.1109062, 0.2768448, 0.7210574", \
                 "0.01539188, 0.01916484, 0.02865862, 0.05104594, 0.110947, 0.2768357, 0.7210598", \
                 "0.01556187, 0.01994071, 0.02902477, 0.05132889, 0.1110952, 0.2768776, 0.7210628");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01754311, 0.02546824, 0.04656243, 0.1049348, 0.2626724, 0.6806437, 1.784321", \
                 "0.0174054, 0.02553569, 0.04660248, 0.1049228, 0.2626725, 0.6806428, 1.784321", \
                 "0.01748556, 0.02553745, 0.04662011, 0.1048967, 0.2626655, 0.6806385, 1.78432", \
                 "0.01761413, 0.02538344, 0.04660531, 0.1049428, 0.26266, 0.6806424, 1.78432", \
                 "0.01786275, 0.02579477, 0.04683066, 0.1050835, 0.2626988, 0.6806433, 1.784321", \
                 "0.01842831, 0.02634424, 0.04728344, 0.1053641, 0.2627911, 0.6806691, 1.784321", \
                 "0.01991427, 0.02760799, 0.0482818, 0.1060108, 0.2630437, 0.6806652, 1.784333");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006132864422, 0.00759078952, 0.01133631809, 0.02087867055, 0.04551055979, 0.1101507123, 0.280650116", \
                 "0.006109869055, 0.007564712347, 0.01130236256, 0.02084376785, 0.04548511646, 0.1101289219, 0.2806283358", \
                 "0.006058998874, 0.007510882487, 0.01123993494, 0.02077778204, 0.0454382446, 0.1100970294, 0.2806007899", \
                 "0.005945821709, 0.007346501039, 0.01104561103, 0.02055795874, 0.04524143909, 0.1099360355, 0.2804582133", \
                 "0.005865316456, 0.007262543227, 0.01090647296, 0.02037939372, 0.04507948801, 0.1098244482, 0.2803834617", \
                 "0.005930988332, 0.007293382723, 0.01088711272, 0.0203106027, 0.0449950489, 0.1097806961, 0.2803885158", \
                 "0.006423224048, 0.007746303819, 0.01128161466, 0.02063864137, 0.04527175819, 0.1100636999, 0.2807212859");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006724139222, 0.00552641812, 0.002265916492, -0.006722732851, -0.03100026541, -0.09548113111, -0.2659126984", \
                 "0.006666691855, 0.005457574747, 0.002193678558, -0.006789824954, -0.03107436814, -0.09555871792, -0.265991715", \
                 "0.006583590874, 0.005378058887, 0.00210925134, -0.006888680561, -0.0311644796, -0.09564292195, -0.2660737631", \
                 "0.006524026709, 0.005292044039, 0.001974948434, -0.007022615059, -0.03127084051, -0.09572680746, -0.2661473151", \
                 "0.006494650456, 0.005231529427, 0.001869725963, -0.007155321479, -0.03136423499, -0.0957729864, -0.2661666969", \
                 "0.006701516132, 0.005380655923, 0.001954695515, -0.007122385495, -0.0313298543, -0.09569222534, -0.2660489394", \
                 "0.007431524648, 0.006035189619, 0.002512151459, -0.006651623032, -0.03089942141, -0.09523924748, -0.2655578485");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01077405515, 0.01221884465, 0.01594002168, 0.02547671663, 0.05013172702, 0.1147865593, 0.2852911564", \
                 "0.01062925213, 0.01207494703, 0.01579513946, 0.02532935041, 0.0499838928, 0.1146389592, 0.2851433814", \
                 "0.01054015342, 0.01198321312, 0.01570393295, 0.0252392059, 0.0498952603, 0.114550939, 0.2850551906", \
                 "0.01045434085, 0.01189982696, 0.01561121378, 0.02513862073, 0.04980162313, 0.1144659782, 0.2849731291", \
                 "0.01045131776, 0.01188547646, 0.01555965909, 0.02507875004, 0.04975464044, 0.114438976, 0.2849562416", \
                 "0.01060556795, 0.01201917426, 0.01568810088, 0.02518402584, 0.04987213823, 0.1145869299, 0.2851229571", \
                 "0.01125378944, 0.01264655175, 0.01628748658, 0.02575893153, 0.05045462192, 0.1152010757, 0.2857626824");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006063923145, 0.004895164851, 0.001676708276, -0.007329275171, -0.03165400718, -0.09617094412, -0.266625902", \
                 "0.005838228125, 0.004687316832, 0.001481719456, -0.007513906791, -0.0318359586, -0.09635144099, -0.2668055298", \
                 "0.005782116218, 0.004602815325, 0.00137064635, -0.007636859897, -0.0319618817, -0.09647875165, -0.2669332468", \
                 "0.00554568865, 0.004367363357, 0.001130037381, -0.007872887866, -0.03218902127, -0.0967035688, -0.2671574867", \
                 "0.005462651958, 0.004282895664, 0.001037421089, -0.007968542558, -0.03227886196, -0.09678790104, -0.2672399104", \
                 "0.005625394551, 0.004421914258, 0.001156403882, -0.007844111165, -0.03213460717, -0.09663272185, -0.2670808017", \
                 "0.006332026045, 0.005116874551, 0.001828424976, -0.007177866271, -0.03144261688, -0.09591582675, -0.2663515048");
        }
      }
    }
  }
}
