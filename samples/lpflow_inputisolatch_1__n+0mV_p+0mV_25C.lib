library("yaps_lpflow_inputisolatch_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputisolatch_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
    Threshold shifts move each device's constant-current threshold (100 nA*W/L at |Vds| = 50 mV) by the request, through calibrated delvto.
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
  yaps_condition : "dvthn=0mV dvthp=0mV temp=25C vth=cc";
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
      value : 0.0102023298;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.66576006;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.0149006736;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.108714906;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.37501992;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.1090233;
      when : "!D&!SLEEP_B&Q";
    }
    cell_leakage_power : 0.2139368649;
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
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001912942915, -0.001921133287, -0.001931326235, -0.001936311247, -0.001938360836, -0.001935835771, -0.001929670833");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002029646045, 0.002044041713, 0.002066763565, 0.002080081493, 0.002088238444, 0.002093532449, 0.002097281787");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001912942915, -0.001921133287, -0.001931326235, -0.001936311247, -0.001938360836, -0.001935835771, -0.001929670833");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002029646045, 0.002044041713, 0.002066763565, 0.002080081493, 0.002088238444, 0.002093532449, 0.002097281787");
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
          values("0.01701259351, 0.01838594728, 0.02195740466, 0.03120401653, 0.05509629461, 0.1172274532, 0.2796984068", \
                 "0.01698036373, 0.01835420132, 0.02192828033, 0.03117388842, 0.05506715128, 0.1171992445, 0.2796697759", \
                 "0.01696204796, 0.01833656885, 0.0219096506, 0.03114956218, 0.05504158514, 0.1171766825, 0.2796488435", \
                 "0.01691092365, 0.01828001646, 0.02184023837, 0.031061833, 0.05494970262, 0.1171013212, 0.2795864243", \
                 "0.01681557702, 0.01816759145, 0.02169866544, 0.03088403809, 0.05475843296, 0.1169383529, 0.2794561334", \
                 "0.01684234896, 0.01817487182, 0.02167048573, 0.03081155385, 0.05465055548, 0.1168423763, 0.2794014453", \
                 "0.01736301908, 0.01866947449, 0.02211997019, 0.03119934578, 0.05497978776, 0.1171485023, 0.2797363598");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01557839185, 0.01426330216, 0.01087988822, 0.002047611308, -0.02133313567, -0.08308605888, -0.2453360695", \
                 "0.01546848793, 0.01415711162, 0.01077656681, 0.001938093844, -0.02144163002, -0.08319505984, -0.245447381", \
                 "0.01540280084, 0.01409040953, 0.01070801624, 0.001869774157, -0.0215114128, -0.08326655543, -0.2455243261", \
                 "0.01532270121, 0.01400775228, 0.01062360209, 0.00177872272, -0.02160514032, -0.08335958639, -0.245611626", \
                 "0.01525572546, 0.01393599827, 0.01054010706, 0.001685751554, -0.0217052083, -0.08344858427, -0.2456911801", \
                 "0.0153327849, 0.01399719152, 0.01057072975, 0.001662879094, -0.021753385, -0.08348444015, -0.2457058157", \
                 "0.01593221546, 0.01454466901, 0.01104292589, 0.002052597197, -0.021432252, -0.08316981362, -0.2453688735");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0218565238, 0.02322803777, 0.02679680075, 0.03603055863, 0.05991083312, 0.1220481807, 0.2845308501", \
                 "0.02179150414, 0.02316355991, 0.02673328137, 0.03596651926, 0.0598465397, 0.1219838767, 0.2844665106", \
                 "0.02161965589, 0.02299392307, 0.02656303468, 0.03579503647, 0.05967431165, 0.1218111051, 0.2842936157", \
                 "0.02148570002, 0.02285689361, 0.02642501305, 0.03565839686, 0.05953889189, 0.121674705, 0.28415634", \
                 "0.02143991583, 0.02278885052, 0.02636887889, 0.03560242667, 0.05948341858, 0.1216179001, 0.2840980778", \
                 "0.02168671716, 0.02305688084, 0.0266231226, 0.03585460505, 0.05973568271, 0.1218679948, 0.2843444225", \
                 "0.02260600184, 0.0239785112, 0.02754220455, 0.03677012019, 0.06064983325, 0.1227809143, 0.2852528661");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01956322912, 0.01825210247, 0.01487565998, 0.006048552737, -0.01733488166, -0.07910699715, -0.2413760744", \
                 "0.01952598708, 0.0182129917, 0.01483407018, 0.00601006023, -0.01737299772, -0.07914440829, -0.241413728", \
                 "0.01927277467, 0.01795868353, 0.01457910205, 0.005755766931, -0.01762019843, -0.07939790939, -0.2416672644", \
                 "0.01907090277, 0.01775746974, 0.0143800824, 0.005550117372, -0.01783383068, -0.07960642355, -0.2418763217", \
                 "0.01891399631, 0.01759911332, 0.01421758477, 0.005390555254, -0.01799479187, -0.07976529651, -0.2420345395", \
                 "0.01907131786, 0.01775723631, 0.01437414629, 0.005536712897, -0.01785202419, -0.07962371912, -0.2418889746", \
                 "0.01995129689, 0.01863522949, 0.01524633448, 0.006394508517, -0.01700024431, -0.07876378728, -0.2410251627");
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
