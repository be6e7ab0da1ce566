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
      value : 0.0134929728;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.42633486;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.0182295774;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.107497908;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.015431607;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.107822826;
      when : "!D&!SLEEP_B&Q";
    }
    cell_leakage_power : 0.1148016252;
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
      capacitance : 0.001281441389;
      rise_capacitance : 0.001288393889;
      fall_capacitance : 0.001274488889;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.1728515625, 0.333984375, 0.57421875", \
                 "0.0791015625, 0.2299804688, 0.4599609375", \
                 "0.0380859375, 0.1391601562, 0.3383789062");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.005859375, 0.111328125, 0.1728515625", \
                 "-0.15234375, -0.06298828125, -0.00146484375", \
                 "-0.3251953125, -0.251953125, -0.1948242188");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.1333007812, -0.2900390625, -0.5126953125", \
                 "-0.041015625, -0.1918945312, -0.404296875", \
                 "0.05126953125, -0.08056640625, -0.2841796875");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.00439453125, -0.09228515625, -0.140625", \
                 "0.1640625, 0.08056640625, 0.0322265625", \
                 "0.33984375, 0.2680664062, 0.2241210938");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001404649448, -0.001534910638, -0.001579856297, -0.001612594512, -0.001642892604, -0.001669399479, -0.001691879121");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001570107592, 0.001561806662, 0.001604872903, 0.001619810388, 0.001641567576, 0.001667154141, 0.001690176339");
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
          values("0.2081387, 0.2220276, 0.2474601, 0.2875493, 0.3544883, 0.4892174, 0.8136213", \
                 "0.2138095, 0.2277004, 0.253126, 0.2932335, 0.3601807, 0.494921, 0.8193393", \
                 "0.2250588, 0.2389364, 0.2643721, 0.3044763, 0.3714462, 0.5062118, 0.8306649", \
                 "0.2482609, 0.2621339, 0.2875644, 0.3276545, 0.3946267, 0.5294145, 0.8538981", \
                 "0.3008664, 0.3147268, 0.3401125, 0.3801641, 0.4471413, 0.5819628, 0.9064705", \
                 "0.4094419, 0.4245189, 0.451815, 0.4939294, 0.5625853, 0.6982316, 1.022854", \
                 "0.6049259, 0.6227959, 0.6550328, 0.7034522, 0.7784815, 0.919396, 1.246124");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.08858665, 0.09866272, 0.1197365, 0.16535, 0.2744254, 0.5566285, 1.294599", \
                 "0.09273342, 0.1028016, 0.1238727, 0.169485, 0.2785608, 0.5607678, 1.298737", \
                 "0.1010739, 0.1111479, 0.132211, 0.1777955, 0.2868724, 0.5691077, 1.307087", \
                 "0.1202645, 0.1303436, 0.1513682, 0.1968764, 0.3059528, 0.5882733, 1.326319", \
                 "0.1558716, 0.1667502, 0.1887381, 0.2348857, 0.3440709, 0.6265098, 1.364695", \
                 "0.2045001, 0.2174087, 0.2419331, 0.2900145, 0.3996945, 0.6824139, 1.420734", \
                 "0.2484913, 0.2658729, 0.2970691, 0.3506238, 0.4616796, 0.7441671, 1.482899");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.03534656, 0.04419014, 0.05858915, 0.08135463, 0.1351919, 0.2823817, 0.6946413", \
                 "0.03535447, 0.04418539, 0.0585928, 0.08135221, 0.1351935, 0.2823818, 0.6946411", \
                 "0.0352945, 0.04419003, 0.05855433, 0.08135141, 0.1351656, 0.2823736, 0.6946404", \
                 "0.03526495, 0.04418036, 0.05853523, 0.08135945, 0.1351599, 0.2823733, 0.6946394", \
                 "0.03532229, 0.04422094, 0.05863561, 0.08147371, 0.1352316, 0.282387, 0.6946414", \
                 "0.04007842, 0.04931302, 0.063843, 0.08589977, 0.1381526, 0.2835775, 0.6948409", \
                 "0.05075655, 0.06149814, 0.07773395, 0.09967353, 0.150086, 0.2917732, 0.6980401");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02164686, 0.03039604, 0.05196623, 0.1065193, 0.2559105, 0.6564373, 1.707602", \
                 "0.02162322, 0.03038123, 0.0519389, 0.106501, 0.2559021, 0.6564384, 1.707603", \
                 "0.02138891, 0.03017933, 0.05199469, 0.1065087, 0.2559042, 0.656441, 1.707604", \
                 "0.02171275, 0.03046912, 0.0520569, 0.1065584, 0.2559077, 0.6564401, 1.707604", \
                 "0.02413951, 0.03305577, 0.05425566, 0.1078181, 0.25617, 0.6564577, 1.707608", \
                 "0.03055358, 0.03950672, 0.06012288, 0.1113698, 0.2574297, 0.6568764, 1.707645", \
                 "0.04278816, 0.05388486, 0.07467247, 0.1208567, 0.2601458, 0.6575401, 1.708231");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.2028235, 0.2167439, 0.2421612, 0.2822929, 0.3491518, 0.4837201, 0.8079386", \
                 "0.2073675, 0.2212706, 0.2467047, 0.2868241, 0.353673, 0.4882393, 0.8124691", \
                 "0.216995, 0.2308716, 0.2562839, 0.2964037, 0.3632576, 0.4978338, 0.8220632", \
                 "0.233086, 0.2469633, 0.2723529, 0.3124655, 0.3793268, 0.5138913, 0.8381225", \
                 "0.2541194, 0.268043, 0.2934324, 0.3335248, 0.4003727, 0.5349444, 0.8591748", \
                 "0.2755767, 0.2894641, 0.3148791, 0.3549829, 0.421861, 0.5564679, 0.8807202", \
                 "0.2826745, 0.2965637, 0.3219665, 0.3620477, 0.4289578, 0.5636194, 0.8878857");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.1341911, 0.1442641, 0.1652826, 0.210859, 0.319876, 0.6021147, 1.340144", \
                 "0.1391192, 0.14919, 0.170209, 0.2157857, 0.3248, 0.6070361, 1.345066", \
                 "0.1495144, 0.1595861, 0.1806049, 0.2261816, 0.3351974, 0.6174317, 1.355461", \
                 "0.165943, 0.1760083, 0.1970243, 0.2426047, 0.3516197, 0.6338514, 1.37188", \
                 "0.1862094, 0.19628, 0.2172931, 0.2628661, 0.3719019, 0.6541313, 1.392154", \
                 "0.2048633, 0.2149302, 0.2359414, 0.2815333, 0.3905645, 0.6727907, 1.410805", \
                 "0.2011047, 0.2111898, 0.2322067, 0.2778081, 0.3868605, 0.6690925, 1.407098");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.03545744, 0.04420399, 0.05854105, 0.08132794, 0.1351902, 0.2823796, 0.6946392", \
                 "0.03546152, 0.04413492, 0.05851477, 0.08129046, 0.1351856, 0.2823787, 0.6946343", \
                 "0.03544669, 0.04412192, 0.05848401, 0.08128659, 0.135174, 0.282378, 0.6946342", \
                 "0.03537949, 0.0442068, 0.05848624, 0.08131956, 0.135155, 0.2823717, 0.6946396", \
                 "0.03546478, 0.04424642, 0.05857344, 0.0813324, 0.1352011, 0.2823795, 0.6946374", \
                 "0.03554027, 0.04422496, 0.05861043, 0.08141611, 0.1352681, 0.2824383, 0.6946556", \
                 "0.03558803, 0.04429155, 0.05868123, 0.0815263, 0.1353447, 0.2824752, 0.6946598");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02158003, 0.03031537, 0.05195752, 0.1065709, 0.255918, 0.6564377, 1.707602", \
                 "0.02169164, 0.03039399, 0.05195121, 0.1065707, 0.2559181, 0.6564331, 1.7076", \
                 "0.02166556, 0.03037639, 0.05195698, 0.1065721, 0.2559187, 0.6564349, 1.707601", \
                 "0.02168099, 0.03038463, 0.0519084, 0.1065579, 0.255912, 0.6564359, 1.707602", \
                 "0.02145884, 0.03022228, 0.05191895, 0.1065636, 0.2559246, 0.6564391, 1.707602", \
                 "0.02149491, 0.03014092, 0.05198491, 0.1065433, 0.2559038, 0.6564375, 1.707604", \
                 "0.02159174, 0.03032376, 0.05200014, 0.1065831, 0.2559103, 0.656436, 1.707602");
        }
      }
      internal_power() {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01194115875, 0.01333106208, 0.01692833052, 0.02619587864, 0.05008078409, 0.1121821369, 0.2746183904", \
                 "0.01189129498, 0.01328010592, 0.01687417989, 0.02614073271, 0.05002687665, 0.1121291745, 0.2745652783", \
                 "0.01187565388, 0.01326454319, 0.01685693757, 0.02611581467, 0.05000267155, 0.112110727, 0.2745495786", \
                 "0.01178955469, 0.01317512313, 0.01675370642, 0.02598922646, 0.04987428868, 0.1120045399, 0.2744589589", \
                 "0.01173151098, 0.01309347309, 0.01663888742, 0.02582752936, 0.04970154598, 0.11186451, 0.2743547522", \
                 "0.01180224217, 0.01313542302, 0.01663573281, 0.02578225201, 0.04962230448, 0.1118024069, 0.2743378495", \
                 "0.01240249865, 0.01369838794, 0.0171438946, 0.02622394279, 0.05000492717, 0.1121662932, 0.2747356596");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01482389655, 0.01349401968, 0.01011409572, 0.001308648442, -0.02205245911, -0.08379251205, -0.246024316", \
                 "0.01480017238, 0.01347414232, 0.01009824549, 0.001297944514, -0.02205872235, -0.08380130609, -0.2460352415", \
                 "0.01480204528, 0.01347104459, 0.01009099317, 0.001286134072, -0.02207160905, -0.08381672238, -0.2460463278", \
                 "0.01473607189, 0.01340689473, 0.01003002602, 0.001214440462, -0.02214656612, -0.08388845213, -0.2461218311", \
                 "0.01469908098, 0.01336193589, 0.009966890416, 0.001131700361, -0.02224152722, -0.08397073081, -0.2461931266", \
                 "0.01485518257, 0.01348265022, 0.01004252361, 0.001145724011, -0.02225416692, -0.08397063311, -0.2461731347", \
                 "0.01562814185, 0.01418746234, 0.010649185, 0.001651896186, -0.02182281823, -0.0835486554, -0.2457331776");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01698752209, 0.01837757625, 0.021970945, 0.0312212808, 0.05509057847, 0.117201249, 0.2796520818", \
                 "0.01687245795, 0.01826148375, 0.02185387756, 0.03110379514, 0.05497333819, 0.1170838377, 0.2795341638", \
                 "0.01664591529, 0.01803287336, 0.02162156461, 0.03087153154, 0.05474089851, 0.1168501151, 0.2793008489", \
                 "0.0165509512, 0.01793866769, 0.02152988692, 0.03078028437, 0.05465001423, 0.1167594359, 0.2792098863", \
                 "0.0165377272, 0.01793181721, 0.02150280389, 0.03075948058, 0.05463052174, 0.1167378859, 0.2791870626", \
                 "0.01680902276, 0.01819556136, 0.02178448776, 0.03103623462, 0.05491124144, 0.1170175671, 0.2794644906", \
                 "0.01779681091, 0.01918386819, 0.02277230699, 0.03202325795, 0.05590130873, 0.1180090844, 0.2804537631");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01610914189, 0.01478022405, 0.0114063094, 0.002607213603, -0.02076754333, -0.08254612075, -0.2448187134", \
                 "0.01600747335, 0.01467099135, 0.01129786936, 0.002497611938, -0.02088022421, -0.08265311906, -0.2449264074", \
                 "0.01574041809, 0.01440164876, 0.01103006041, 0.002232298544, -0.02112983049, -0.08291796551, -0.2451913915", \
                 "0.0155344372, 0.01420243109, 0.01082927212, 0.002025745166, -0.02134783437, -0.08312719447, -0.2454008031", \
                 "0.0154007842, 0.01407105661, 0.01069375709, 0.001891708781, -0.02148219386, -0.08326137055, -0.2455350198", \
                 "0.01561027496, 0.01427050836, 0.01089027576, 0.002077235224, -0.02130029776, -0.08307409586, -0.245346384", \
                 "0.01654091491, 0.01520936739, 0.01181544779, 0.002985656153, -0.02039915587, -0.08216378559, -0.2444278929");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.001235759444;
      rise_capacitance : 0.001236386667;
      fall_capacitance : 0.001235132222;
      max_transition : 1.5;
    }
  }
}
