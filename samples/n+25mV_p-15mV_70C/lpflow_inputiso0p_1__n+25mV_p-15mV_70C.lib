library("yaps_lpflow_inputiso0p_1__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
    ngspice controls: .option method=gear; largest transient step 5e-12 s, at most 1/20 of the fastest edge; constraint searches: largest step 5e-12 s, 12 bisections.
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
  nom_temperature : 70;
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
  yaps_condition : "dvthn=25mV dvthp=-15mV temp=70C vth=cc";
  yaps_origin : "characterised";
  voltage_map("VPWR", 1.8);
  voltage_map("KAPWR", 1.8);
  voltage_map("VGND", 0);
  voltage_map("VPB", 1.8);
  voltage_map("VNB", 0);
  operating_conditions("yaps_nP25mV_pM15mV_70C") {
    process : 1;
    temperature : 70;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "yaps_nP25mV_pM15mV_70C";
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
    /*
      pin X: max_capacitance 0.151874861 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.01210001006;
      when : "!SLEEP&A";
    }
    leakage_power() {
      value : 0.005675322712;
      when : "!SLEEP&!A";
    }
    leakage_power() {
      value : 0.009566369571;
      when : "SLEEP&A";
    }
    leakage_power() {
      value : 0.00909167585;
      when : "SLEEP&!A";
    }
    cell_leakage_power : 0.009108344547;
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
      capacitance : 0.001075559167;
      rise_capacitance : 0.001082992778;
      fall_capacitance : 0.001068125556;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001447571661, -0.00143960741, -0.001437519675, -0.001437085368, -0.001436563781, -0.001436343788, -0.001436275637");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001447263219, 0.001434193696, 0.001433301549, 0.00143355897, 0.001434256921, 0.0014346502, 0.001434899287");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001447571661, -0.00143960741, -0.001437519675, -0.001437085368, -0.001436563781, -0.001436343788, -0.001436275637");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001447263219, 0.001434193696, 0.001433301549, 0.00143355897, 0.001434256921, 0.0014346502, 0.001434899287");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001104923333;
      rise_capacitance : 0.001104968889;
      fall_capacitance : 0.001104877778;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001576372845, 0.001478160575, 0.001375835452, 0.001329953609, 0.001442478821, 0.001951440603, 0.003403013371");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.003725690385, 0.003588071255, 0.003494310172, 0.003480996629, 0.003609377141, 0.004056022743, 0.005327866411");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001576372845, 0.001478160575, 0.001375835452, 0.001329953609, 0.001442478821, 0.001951440603, 0.003403013371");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.003725690385, 0.003588071255, 0.003494310172, 0.003480996629, 0.003609377141, 0.004056022743, 0.005327866411");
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
      max_capacitance : 0.1518748612;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.10127, 0.107825, 0.121242, 0.147888, 0.205429, 0.347746, 0.72099", \
                 "0.106298, 0.11284, 0.126264, 0.152918, 0.21046, 0.352775, 0.72601", \
                 "0.11882, 0.125357, 0.138741, 0.165346, 0.222884, 0.365189, 0.73843", \
                 "0.149031, 0.155543, 0.168898, 0.195556, 0.253134, 0.395476, 0.76874", \
                 "0.215796, 0.222723, 0.236648, 0.263809, 0.321694, 0.464144, 0.83745", \
                 "0.324876, 0.33365, 0.350654, 0.381505, 0.442407, 0.586005, 0.95919", \
                 "0.494481, 0.505817, 0.527747, 0.565795, 0.63291, 0.77856, 1.15243");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0762662, 0.0840311, 0.1016337, 0.1427671, 0.2463662, 0.5175916, 1.2327666", \
                 "0.0803922, 0.0881617, 0.1057573, 0.146884, 0.2504906, 0.5217131, 1.2368831", \
                 "0.0882665, 0.0960336, 0.1136331, 0.1547892, 0.2584021, 0.5296556, 1.2448356", \
                 "0.1051927, 0.1130499, 0.1306783, 0.1718062, 0.2754773, 0.5468345, 1.2620685", \
                 "0.1331171, 0.1415731, 0.1600356, 0.201834, 0.305829, 0.5773, 1.292641", \
                 "0.166692, 0.176722, 0.1972, 0.24042, 0.344684, 0.61663, 1.332027", \
                 "0.187411, 0.200745, 0.226661, 0.274685, 0.380167, 0.651872, 1.367807");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.020368, 0.024815, 0.035093, 0.060096, 0.126612, 0.310689, 0.80487", \
                 "0.020441, 0.024904, 0.035158, 0.060139, 0.126625, 0.31069, 0.80487", \
                 "0.020426, 0.024909, 0.035306, 0.06034, 0.126682, 0.310709, 0.80487", \
                 "0.020453, 0.024946, 0.035315, 0.060445, 0.126696, 0.310716, 0.80488", \
                 "0.023186, 0.027517, 0.037424, 0.061731, 0.127183, 0.310794, 0.8049", \
                 "0.032478, 0.037316, 0.047303, 0.070274, 0.132648, 0.31267, 0.80508", \
                 "0.046711, 0.052723, 0.064395, 0.086981, 0.14429, 0.31732, 0.80721");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0228606, 0.0305204, 0.0503739, 0.1041828, 0.2506617, 0.6405841, 1.670497", \
                 "0.0229324, 0.0305724, 0.0503969, 0.1041909, 0.2506632, 0.6405858, 1.670497", \
                 "0.0229318, 0.0306146, 0.0504792, 0.1042365, 0.2506695, 0.6405941, 1.670499", \
                 "0.0236925, 0.0312344, 0.0508752, 0.104391, 0.2506951, 0.640597, 1.670502", \
                 "0.0265966, 0.0341138, 0.0533737, 0.1059544, 0.2511243, 0.6406, 1.670501", \
                 "0.033793, 0.041138, 0.059203, 0.109116, 0.252293, 0.641181, 1.670502", \
                 "0.047089, 0.055887, 0.073864, 0.118805, 0.255285, 0.642026, 1.671241");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1064529, 0.1128438, 0.125995, 0.1522439, 0.2093501, 0.351323, 0.7242966", \
                 "0.1109549, 0.117335, 0.1304865, 0.1567388, 0.2138436, 0.3558145, 0.7287881", \
                 "0.1203241, 0.1267019, 0.1398472, 0.1660918, 0.2231824, 0.3651385, 0.7381086", \
                 "0.1341552, 0.1405325, 0.1536854, 0.1800892, 0.2371955, 0.3791505, 0.7521225", \
                 "0.1505215, 0.1568951, 0.170052, 0.1964462, 0.2535912, 0.395568, 0.768537", \
                 "0.165145, 0.171514, 0.184657, 0.211076, 0.268273, 0.410267, 0.783254", \
                 "0.161938, 0.16837, 0.181618, 0.208178, 0.265552, 0.407618, 0.780619");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.119425, 0.127184, 0.144757, 0.185883, 0.289545, 0.560823, 1.27602", \
                 "0.123996, 0.131749, 0.149318, 0.190433, 0.294089, 0.565366, 1.28056", \
                 "0.136504, 0.144271, 0.16186, 0.202995, 0.306621, 0.57789, 1.29309", \
                 "0.165875, 0.173648, 0.191242, 0.232398, 0.336033, 0.607317, 1.32252", \
                 "0.217735, 0.225538, 0.243166, 0.284431, 0.388111, 0.65946, 1.37469", \
                 "0.299404, 0.307267, 0.324971, 0.366275, 0.470047, 0.741505, 1.45678", \
                 "0.435144, 0.443187, 0.461092, 0.502548, 0.60653, 0.87805, 1.59342");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.019143, 0.0236404, 0.0340322, 0.0592231, 0.1259487, 0.3102071, 0.8044837", \
                 "0.019211, 0.023722, 0.0340848, 0.0592656, 0.1259618, 0.3102111, 0.804485", \
                 "0.0192009, 0.0237173, 0.0341616, 0.0594679, 0.1260214, 0.3102303, 0.8044938", \
                 "0.0192243, 0.0237622, 0.0342289, 0.0595213, 0.1260464, 0.3102315, 0.8044947", \
                 "0.0192917, 0.0238425, 0.034339, 0.0596625, 0.1261263, 0.3102512, 0.804499", \
                 "0.019417, 0.023978, 0.034453, 0.059652, 0.126152, 0.310264, 0.804505", \
                 "0.020048, 0.024567, 0.034977, 0.060135, 0.126372, 0.310312, 0.804503");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.022997, 0.030651, 0.050479, 0.104227, 0.250667, 0.640584, 1.6705", \
                 "0.023058, 0.030729, 0.050514, 0.104234, 0.250669, 0.640586, 1.6705", \
                 "0.023064, 0.030731, 0.050565, 0.104281, 0.250675, 0.640593, 1.6705", \
                 "0.02307, 0.030731, 0.050587, 0.10431, 0.250685, 0.640597, 1.6705", \
                 "0.023372, 0.031008, 0.050809, 0.104478, 0.250728, 0.640596, 1.6705", \
                 "0.023952, 0.03158, 0.051286, 0.104777, 0.250852, 0.64063, 1.67051", \
                 "0.025302, 0.032761, 0.052207, 0.105383, 0.25113, 0.64063, 1.67051");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009754608999, 0.0111732972, 0.01486589291, 0.02438293544, 0.04902935487, 0.1136869988, 0.2841953435", \
                 "0.009702837248, 0.01111842883, 0.01480943352, 0.02432767134, 0.04897707366, 0.1136342334, 0.2841415474", \
                 "0.009625960013, 0.01104075509, 0.01472500679, 0.02423598146, 0.04889446334, 0.1135614028, 0.284072277", \
                 "0.009514443812, 0.01091384909, 0.01456927806, 0.02405395516, 0.04873053005, 0.1134264108, 0.2839520555", \
                 "0.009459390535, 0.01083312343, 0.01444799958, 0.0239023437, 0.04859213586, 0.1133329914, 0.2838917681", \
                 "0.00966724555, 0.01100854425, 0.01456734026, 0.02395895373, 0.04862340872, 0.1133998299, 0.2840040469", \
                 "0.01067794951, 0.01197763926, 0.01546684898, 0.02476563771, 0.04935291544, 0.114120877, 0.284768377");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.007104278991, 0.005863005928, 0.002548865452, -0.00645149156, -0.03070718671, -0.09516368464, -0.2655784423", \
                 "0.007031208578, 0.00579102996, 0.002478829336, -0.00652335234, -0.03077694069, -0.09523434454, -0.2656493794", \
                 "0.006936383093, 0.005691755313, 0.002369402506, -0.006637291999, -0.03088773968, -0.09534264496, -0.2657566671", \
                 "0.006849800744, 0.005596807072, 0.002250275665, -0.006769148199, -0.0310020108, -0.09543372644, -0.2658358421", \
                 "0.006884196847, 0.005590253099, 0.00219564883, -0.006850873295, -0.03105904156, -0.09544479821, -0.2658177472", \
                 "0.007328172046, 0.005982606765, 0.002505134177, -0.006621499317, -0.03084593181, -0.09519684277, -0.2655338902", \
                 "0.008697777861, 0.007268843395, 0.003673302547, -0.005576164472, -0.0298807771, -0.09423612902, -0.2645437831");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009822081464, 0.01123123394, 0.01490705895, 0.02441570009, 0.04907822194, 0.1137492264, 0.2842628496", \
                 "0.00981400655, 0.01122268022, 0.0148985686, 0.02440634016, 0.04906871603, 0.1137396619, 0.2842538362", \
                 "0.009787792349, 0.01119867192, 0.01487234792, 0.02437915072, 0.04904020881, 0.1137114937, 0.2842256217", \
                 "0.009720791428, 0.01113055734, 0.01480152344, 0.02429702314, 0.04896201332, 0.1136381133, 0.2841538144", \
                 "0.009646332322, 0.01104585605, 0.01470415501, 0.02419416255, 0.0488683502, 0.1135615145, 0.2840863583", \
                 "0.009595099148, 0.01098466636, 0.01462210188, 0.02409863228, 0.04877923225, 0.11349648, 0.2840371828", \
                 "0.009579438452, 0.01095217044, 0.01456400978, 0.02401439734, 0.04869853791, 0.1134414914, 0.2840038075");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006485992604, 0.005273175976, 0.001991574754, -0.007016882887, -0.03131420228, -0.09581105793, -0.2662566279", \
                 "0.00647124131, 0.005253104061, 0.00196950088, -0.007038156661, -0.03133538425, -0.09583266856, -0.2662778278", \
                 "0.006376253069, 0.005162868181, 0.001877482279, -0.007109651842, -0.03140968563, -0.09590797271, -0.2663539514", \
                 "0.006236123368, 0.00501835962, 0.001732593378, -0.007281859163, -0.03156865144, -0.09606353189, -0.2665088375", \
                 "0.006101763502, 0.004880266554, 0.001577422452, -0.007425991229, -0.03171195478, -0.09620225517, -0.2666454305", \
                 "0.005968368788, 0.004735215581, 0.001425549119, -0.007584194622, -0.03185739545, -0.09633425799, -0.2667715224", \
                 "0.005858253272, 0.004606309324, 0.001266871942, -0.007744630579, -0.03199298403, -0.09644416596, -0.2668680433");
        }
      }
    }
  }
}
