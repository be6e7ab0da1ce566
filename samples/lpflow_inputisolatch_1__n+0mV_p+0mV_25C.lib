library("yaps_lpflow_inputisolatch_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputisolatch_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  lu_table_template("vio_3_3_1") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1("1, 2, 3");
    index_2("1, 2, 3");
  }
  cell("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__inputisolatch";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0134423298;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.66900006;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.0181406736;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.111954906;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.37825992;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.1122633;
      when : "!D&!SLEEP_B&Q";
    }
    cell_leakage_power : 0.2171768649;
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
    latch("IQ", "IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
    }
    pin("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
      capacitance : 0.001280273889;
      rise_capacitance : 0.001287150556;
      fall_capacitance : 0.001273397222;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.1977539062, 0.36328125, 0.6123046875", \
                 "0.0966796875, 0.251953125, 0.4936523437", \
                 "0.046875, 0.1596679688, 0.3662109375");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.0087890625, 0.1201171875, 0.193359375", \
                 "-0.158203125, -0.0615234375, 0.0087890625", \
                 "-0.3427734375, -0.2607421875, -0.1948242188");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.1552734375, -0.3178710938, -0.5522460938", \
                 "-0.05419921875, -0.2124023438, -0.4365234375", \
                 "0.0439453125, -0.0966796875, -0.310546875");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.00439453125, -0.09814453125, -0.158203125", \
                 "0.1728515625, 0.08056640625, 0.0234375", \
                 "0.3588867188, 0.2783203125, 0.2255859375");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001075723748, -0.001153634604, -0.001250440313, -0.001319946223, -0.001367408996, -0.001399223646, -0.001420105203");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001248974092, 0.001298354376, 0.001434268687, 0.001525298477, 0.001582290784, 0.001623713274, 0.001655180217");
        }
      }
    }
    pin("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.162058;
      timing() {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.2397082, 0.2518652, 0.2759151, 0.3173781, 0.3872413, 0.5252277, 0.8510385", \
                 "0.2454318, 0.257595, 0.2816433, 0.3231209, 0.3929976, 0.5310019, 0.8568319", \
                 "0.2571496, 0.2692862, 0.2933351, 0.3348299, 0.4047334, 0.5427788, 0.8686571", \
                 "0.2809518, 0.2931054, 0.3171461, 0.3586464, 0.4285638, 0.5666546, 0.8925982", \
                 "0.3339436, 0.3460835, 0.3700955, 0.4115567, 0.4814745, 0.6195934, 0.9455699", \
                 "0.4467707, 0.4597024, 0.4850156, 0.5279925, 0.5990647, 0.7377066, 1.063775", \
                 "0.6509635, 0.6660944, 0.6955866, 0.7446199, 0.8222493, 0.9665189, 1.294945");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.1043053, 0.1135556, 0.1340257, 0.1799526, 0.289324, 0.5715928, 1.309612", \
                 "0.1086085, 0.1178553, 0.1383221, 0.184252, 0.2936249, 0.5758954, 1.313913", \
                 "0.1171396, 0.1263779, 0.146835, 0.1927524, 0.3021237, 0.5844129, 1.322437", \
                 "0.1366166, 0.1458362, 0.1662451, 0.2120791, 0.3214356, 0.6037893, 1.341869", \
                 "0.1748474, 0.1845918, 0.2056899, 0.2520108, 0.3614218, 0.6438851, 1.3821", \
                 "0.2299971, 0.2411612, 0.2642804, 0.3124649, 0.4225188, 0.7052258, 1.443579", \
                 "0.2855764, 0.3002041, 0.3286896, 0.3819101, 0.4935972, 0.7761609, 1.514903");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.04239577, 0.05005241, 0.06461861, 0.0892335, 0.1433274, 0.2891804, 0.6982703", \
                 "0.04239173, 0.05005769, 0.06462456, 0.08922783, 0.1433272, 0.2891797, 0.6982699", \
                 "0.04240639, 0.04998803, 0.06459618, 0.08925604, 0.1433394, 0.2891744, 0.6982726", \
                 "0.04242422, 0.05005659, 0.0646481, 0.08924902, 0.1433555, 0.2891652, 0.6982709", \
                 "0.04242847, 0.0500625, 0.0646798, 0.08932915, 0.1433973, 0.2891753, 0.6982719", \
                 "0.04643816, 0.05424366, 0.06888166, 0.09286827, 0.1455196, 0.2899919, 0.6984261", \
                 "0.05732819, 0.06630204, 0.08246399, 0.1068572, 0.1581044, 0.2988545, 0.7018378");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02802833, 0.03642706, 0.05804917, 0.1129165, 0.2616025, 0.6617232, 1.712874", \
                 "0.02802119, 0.03638071, 0.05807664, 0.1129222, 0.261609, 0.661725, 1.712874", \
                 "0.02794229, 0.03650251, 0.05805954, 0.1129408, 0.2616142, 0.6617199, 1.712872", \
                 "0.02802136, 0.03636811, 0.05810282, 0.1129577, 0.2616176, 0.6617251, 1.712874", \
                 "0.0304269, 0.03879642, 0.0599338, 0.114013, 0.2618178, 0.6617371, 1.712876", \
                 "0.0365112, 0.04492801, 0.06558316, 0.1177007, 0.2632538, 0.6621217, 1.712912", \
                 "0.04975308, 0.05909736, 0.07950746, 0.1272816, 0.2663474, 0.6628454, 1.713467");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.2350436, 0.2472259, 0.2712751, 0.3127031, 0.3824555, 0.5202246, 0.8457693", \
                 "0.2397209, 0.2519249, 0.2759577, 0.3173965, 0.3871451, 0.5249091, 0.8504654", \
                 "0.2497639, 0.2619636, 0.2859834, 0.3274195, 0.3971695, 0.5349445, 0.8605009", \
                 "0.2674298, 0.279626, 0.303635, 0.3450627, 0.4148078, 0.5525735, 0.8781302", \
                 "0.2909553, 0.3031402, 0.3271459, 0.3685551, 0.4382989, 0.576068, 0.9016254", \
                 "0.3160708, 0.3282457, 0.3522834, 0.3937225, 0.4635048, 0.6013162, 0.9268916", \
                 "0.3283684, 0.3405468, 0.3645777, 0.4059996, 0.4758023, 0.6136556, 0.9392486");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.160716, 0.1699532, 0.19037, 0.2362732, 0.3456031, 0.6278965, 1.365961", \
                 "0.1656274, 0.1748728, 0.1952943, 0.2411925, 0.3505251, 0.6328152, 1.370881", \
                 "0.176372, 0.1856131, 0.2060311, 0.2519304, 0.3612639, 0.6435554, 1.38162", \
                 "0.1945284, 0.2037644, 0.2241799, 0.2700858, 0.3794197, 0.6617105, 1.399773", \
                 "0.2176972, 0.2269316, 0.2473144, 0.2932421, 0.402587, 0.6848778, 1.422938", \
                 "0.2409461, 0.2501818, 0.2705907, 0.316501, 0.4258478, 0.7081369, 1.446191", \
                 "0.2448962, 0.2541475, 0.2745645, 0.3204744, 0.4298324, 0.7121283, 1.450178");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.04250717, 0.05011055, 0.06455326, 0.08916912, 0.1433112, 0.2891713, 0.6982655", \
                 "0.04248674, 0.05014533, 0.06459705, 0.08912384, 0.1433117, 0.2891618, 0.6982649", \
                 "0.04248845, 0.05014552, 0.06459697, 0.08912267, 0.1433117, 0.2891607, 0.6982652", \
                 "0.04249558, 0.05014635, 0.06459948, 0.08912559, 0.1433159, 0.2891589, 0.6982655", \
                 "0.04247628, 0.05014348, 0.06459753, 0.08913252, 0.1433165, 0.2891636, 0.6982645", \
                 "0.04260716, 0.05019493, 0.06468541, 0.08929175, 0.1434194, 0.2892187, 0.6982842", \
                 "0.04265248, 0.05024555, 0.064751, 0.08937958, 0.1434902, 0.289256, 0.698297");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02799917, 0.03649836, 0.05801602, 0.1129757, 0.2616276, 0.6617168, 1.712871", \
                 "0.02802131, 0.03645569, 0.05802612, 0.1129648, 0.2616221, 0.6617207, 1.712873", \
                 "0.02801439, 0.03649291, 0.05799338, 0.1129742, 0.2616263, 0.6617182, 1.712872", \
                 "0.02799441, 0.03649903, 0.05802139, 0.1129761, 0.2616278, 0.6617164, 1.712871", \
                 "0.02794968, 0.03639618, 0.05799812, 0.1129897, 0.2616319, 0.6617181, 1.712872", \
                 "0.02792473, 0.03648186, 0.05805838, 0.1129694, 0.2616234, 0.6617198, 1.712874", \
                 "0.02812301, 0.03639805, 0.05807311, 0.1129628, 0.261613, 0.6617187, 1.712873");
        }
      }
      internal_power() {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01658771061, 0.01796062775, 0.02153133467, 0.03077165048, 0.05465078272, 0.1167596696, 0.2791997591", \
                 "0.01659762072, 0.01797199432, 0.02154249004, 0.03078140432, 0.05466100821, 0.1167707717, 0.2792103396", \
                 "0.01666451288, 0.01803805427, 0.02160829568, 0.03084250691, 0.05472159942, 0.1168345838, 0.2792761599", \
                 "0.01668491792, 0.01805369132, 0.02161256366, 0.0308280351, 0.05470286843, 0.1168330601, 0.279287821", \
                 "0.01661362989, 0.01797168565, 0.0214946682, 0.03067827321, 0.05454152651, 0.1167013418, 0.2791905817", \
                 "0.01665295873, 0.01798627285, 0.02148263964, 0.03062088575, 0.05445052923, 0.1166250999, 0.2791588564", \
                 "0.0171656257, 0.01847218866, 0.02192246881, 0.03100004887, 0.05477400756, 0.1169291438, 0.2794959324");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01589336457, 0.01458107231, 0.01120518683, 0.002375050644, -0.02099066912, -0.08272279023, -0.2449425267", \
                 "0.01583368794, 0.01451810014, 0.01113255706, 0.002304871337, -0.02106590277, -0.08279918127, -0.2450204654", \
                 "0.01569777428, 0.01438107887, 0.01099717868, 0.00216487991, -0.02120510958, -0.08293811919, -0.2451634611", \
                 "0.01553666462, 0.01422193322, 0.01083266876, 0.001997432401, -0.02137652827, -0.08310800864, -0.2453280317", \
                 "0.01542465591, 0.01410729607, 0.01071925242, 0.001865831429, -0.02151200527, -0.08323733401, -0.2454507421", \
                 "0.01550332861, 0.01416073213, 0.01073244132, 0.001829112834, -0.02157974169, -0.08329571505, -0.2454938746", \
                 "0.01610869468, 0.01471947324, 0.01121682139, 0.002226325452, -0.02125299186, -0.08297889562, -0.245160979");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02162016565, 0.02299318802, 0.02655946443, 0.03578602264, 0.05965226241, 0.1217667332, 0.284218356", \
                 "0.02155235741, 0.02292562802, 0.02649228554, 0.0357186468, 0.05958483403, 0.1216993882, 0.28415103", \
                 "0.02133015386, 0.02270350303, 0.02626961626, 0.03549587946, 0.05936192885, 0.1214763161, 0.2839279834", \
                 "0.02118754921, 0.02256045904, 0.02612655681, 0.03535361777, 0.05922077672, 0.1213345575, 0.2837857238", \
                 "0.02111580934, 0.02247770628, 0.02605291577, 0.03528087179, 0.05914970249, 0.121263254, 0.2837137775", \
                 "0.02137020466, 0.02274232827, 0.02630810079, 0.03553574534, 0.05940690094, 0.1215209894, 0.2839697887", \
                 "0.02227283928, 0.02364397372, 0.02720853787, 0.03643453008, 0.06030787822, 0.1224250399, 0.2848729835");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01971758365, 0.01840360202, 0.01502326443, 0.006198504639, -0.01718795559, -0.07895970882, -0.241228428", \
                 "0.01963663541, 0.01832382002, 0.01494485354, 0.006120058797, -0.01726224197, -0.07903463183, -0.24130299", \
                 "0.01938816986, 0.01807638703, 0.01469900026, 0.005875475463, -0.01750863715, -0.07927838586, -0.2415467906", \
                 "0.01915578121, 0.01784224504, 0.01445766081, 0.00563142377, -0.01775553928, -0.07952711847, -0.2417962222", \
                 "0.01900289734, 0.01768632228, 0.01430228177, 0.005478127792, -0.01790705551, -0.07967877402, -0.2419474585", \
                 "0.01916815666, 0.01785025227, 0.01446674679, 0.005629375337, -0.01776026906, -0.07953231461, -0.2417976113", \
                 "0.02005801128, 0.01873769572, 0.01534810387, 0.006497326081, -0.01689907178, -0.07866260805, -0.2409246925");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.001235209722;
      rise_capacitance : 0.001235232778;
      fall_capacitance : 0.001235186667;
      max_transition : 1.5;
    }
  }
}
