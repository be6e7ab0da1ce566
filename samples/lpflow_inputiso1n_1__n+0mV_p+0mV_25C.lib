library("yaps_lpflow_inputiso1n_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso1n_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso1n";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0066030534;
      when : "!A&SLEEP_B";
    }
    leakage_power() {
      value : 0.0067444938;
      when : "!A&!SLEEP_B";
    }
    leakage_power() {
      value : 0.0034522506;
      when : "A&SLEEP_B";
    }
    leakage_power() {
      value : 0.0067402872;
      when : "A&!SLEEP_B";
    }
    cell_leakage_power : 0.00588502125;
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
      capacitance : 0.001077525833;
      rise_capacitance : 0.001078822222;
      fall_capacitance : 0.001076229444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001366703482, -0.00137536303, -0.001373224031, -0.001374502704, -0.001376184928, -0.001377741777, -0.001379115534");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001336887518, 0.00134776319, 0.001362755809, 0.001370031096, 0.001374251432, 0.001376919723, 0.001378761846");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001366703482, -0.00137536303, -0.001373224031, -0.001374502704, -0.001376184928, -0.001377741777, -0.001379115534");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001336887518, 0.00134776319, 0.001362755809, 0.001370031096, 0.001374251432, 0.001376919723, 0.001378761846");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001089734444;
      rise_capacitance : 0.001089239444;
      fall_capacitance : 0.001090229444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0007485754114, 0.0007071981076, 0.0007355589223, 0.0006085831949, 0.0006109634355, 0.0008386198911, 0.001605786307");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004772484231, 0.004619137028, 0.004560431302, 0.004543700895, 0.004602456416, 0.004831312571, 0.005514353953");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0007485754114, 0.0007071981076, 0.0007355589223, 0.0006085831949, 0.0006109634355, 0.0008386198911, 0.001605786307");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004772484231, 0.004619137028, 0.004560431302, 0.004543700895, 0.004602456416, 0.004831312571, 0.005514353953");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A) | (!SLEEP_B)";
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
          values("0.1736538, 0.1824632, 0.199964, 0.2326297, 0.2953099, 0.4311789, 0.7705409", \
                 "0.1779221, 0.1867293, 0.2041855, 0.236872, 0.2995575, 0.4354455, 0.7748255", \
                 "0.1891212, 0.1978988, 0.2153454, 0.247997, 0.3106978, 0.4466187, 0.7860452", \
                 "0.2149908, 0.2237463, 0.2411795, 0.2738176, 0.3365344, 0.4725065, 0.8119989", \
                 "0.2736102, 0.2823667, 0.2997604, 0.3323932, 0.3951573, 0.5311886, 0.8707311", \
                 "0.3874538, 0.3973217, 0.4166649, 0.4519487, 0.5175672, 0.6552312, 0.9948421", \
                 "0.5872716, 0.5992579, 0.6225746, 0.6638207, 0.7365333, 0.8799702, 1.221711");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.05096814, 0.05801974, 0.07510501, 0.1182875, 0.2301156, 0.5238013, 1.29836", \
                 "0.0560706, 0.06308511, 0.08013781, 0.1233126, 0.235193, 0.5289102, 1.303479", \
                 "0.06780251, 0.07468774, 0.09158982, 0.1347525, 0.2467266, 0.5405306, 1.315139", \
                 "0.08900383, 0.09607498, 0.113095, 0.1561885, 0.2682986, 0.5622965, 1.337014", \
                 "0.1169985, 0.1245685, 0.1419568, 0.1851084, 0.2973638, 0.5914937, 1.366356", \
                 "0.1457836, 0.1547895, 0.1736223, 0.2169351, 0.3289432, 0.6234036, 1.398362", \
                 "0.1524231, 0.1645777, 0.1880587, 0.2337916, 0.3452886, 0.6393632, 1.414729");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.03088294, 0.03623751, 0.04771385, 0.07280283, 0.1321292, 0.2898084, 0.7272146", \
                 "0.03078286, 0.03620547, 0.04767875, 0.07278201, 0.1321487, 0.2897919, 0.7272112", \
                 "0.03086096, 0.03624239, 0.04769351, 0.07279397, 0.1321441, 0.2898045, 0.7272142", \
                 "0.03080339, 0.03618076, 0.04770546, 0.07281936, 0.1321536, 0.2898047, 0.7272086", \
                 "0.03102149, 0.03642351, 0.0479148, 0.07297974, 0.1322343, 0.289816, 0.727212", \
                 "0.03706281, 0.04273343, 0.0544804, 0.07939069, 0.1373904, 0.292074, 0.7274389", \
                 "0.04934727, 0.05575144, 0.06870147, 0.09446915, 0.1514703, 0.3016339, 0.731057");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0196748, 0.02757008, 0.04941081, 0.1089521, 0.2671961, 0.6851894, 1.788845", \
                 "0.01946419, 0.02757681, 0.04938399, 0.1089616, 0.2672047, 0.6851908, 1.788846", \
                 "0.01965497, 0.02749736, 0.04938507, 0.1089317, 0.2672028, 0.6851861, 1.788846", \
                 "0.02083864, 0.02854592, 0.04986782, 0.1090207, 0.2671993, 0.6851888, 1.788844", \
                 "0.02404838, 0.03112497, 0.05142601, 0.1097367, 0.2675035, 0.6851979, 1.78885", \
                 "0.03060784, 0.0373713, 0.05561655, 0.1110475, 0.2680622, 0.6857002, 1.788871", \
                 "0.04339209, 0.05080458, 0.06751642, 0.1165441, 0.2689925, 0.6863469, 1.789502");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1759802, 0.1847689, 0.2022531, 0.23486, 0.2973885, 0.4330267, 0.772109", \
                 "0.1805497, 0.1893355, 0.2068304, 0.2394158, 0.3019502, 0.4375877, 0.7766702", \
                 "0.1882347, 0.1970283, 0.214455, 0.2470549, 0.309577, 0.4452174, 0.7843015", \
                 "0.1997882, 0.2085305, 0.2259563, 0.2585253, 0.3210461, 0.4566856, 0.7957695", \
                 "0.2127966, 0.2215571, 0.2389837, 0.2715576, 0.3340975, 0.4697439, 0.8088271", \
                 "0.2199547, 0.2286957, 0.2461282, 0.2786862, 0.3412409, 0.4769158, 0.8160214", \
                 "0.1992293, 0.2080188, 0.2254267, 0.2580026, 0.3206022, 0.4563413, 0.7954516");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1029584, 0.1099234, 0.1269629, 0.1701302, 0.28199, 0.575623, 1.350102", \
                 "0.1080731, 0.1150499, 0.1320668, 0.1752492, 0.2871046, 0.5807391, 1.355217", \
                 "0.1217977, 0.128818, 0.1458312, 0.1890063, 0.3008647, 0.5945003, 1.368975", \
                 "0.1541126, 0.1611332, 0.1781315, 0.2212939, 0.3331829, 0.6268364, 1.401309", \
                 "0.2153364, 0.2223283, 0.2393319, 0.2824989, 0.3944762, 0.6882252, 1.46274", \
                 "0.3162285, 0.323344, 0.3403815, 0.3835312, 0.495571, 0.7894611, 1.564056", \
                 "0.4856596, 0.4931003, 0.5104021, 0.5535453, 0.6656529, 0.9596421, 1.734339");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.03082333, 0.03617168, 0.04769024, 0.07279682, 0.1321469, 0.2898104, 0.727213", \
                 "0.03088268, 0.03620143, 0.04770913, 0.07281044, 0.1321377, 0.2898123, 0.7272147", \
                 "0.0307896, 0.03621963, 0.04767441, 0.07278554, 0.1321543, 0.2897974, 0.7272087", \
                 "0.0308177, 0.0361735, 0.04769319, 0.07280169, 0.1321497, 0.2898113, 0.7272132", \
                 "0.03087474, 0.03615555, 0.04777631, 0.07287221, 0.1321975, 0.2898261, 0.7272149", \
                 "0.03093941, 0.03624614, 0.04778112, 0.07290109, 0.1322456, 0.2898759, 0.7272386", \
                 "0.03098422, 0.03641848, 0.0478722, 0.07300164, 0.1323672, 0.2899228, 0.7272397");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02010812, 0.02770445, 0.04939058, 0.1088198, 0.2670529, 0.6850455, 1.78872", \
                 "0.02010837, 0.02775269, 0.04942549, 0.1087986, 0.2670472, 0.6850428, 1.788719", \
                 "0.01993877, 0.02777699, 0.04943089, 0.1088323, 0.2670378, 0.6850465, 1.788718", \
                 "0.01984744, 0.02780615, 0.04942409, 0.1088394, 0.2670431, 0.6850474, 1.788719", \
                 "0.02038253, 0.02795905, 0.04953421, 0.1088943, 0.2670605, 0.6850471, 1.78872", \
                 "0.02132294, 0.02873582, 0.0500263, 0.1090048, 0.2670987, 0.6850544, 1.78872", \
                 "0.02299454, 0.03040328, 0.05090529, 0.1094122, 0.2672173, 0.6850597, 1.788723");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008204450266, 0.009655333956, 0.01336833278, 0.02285432755, 0.04746233529, 0.1121128775, 0.2826337565", \
                 "0.008238399958, 0.009678194129, 0.01338255165, 0.02286941977, 0.04748947459, 0.1121478976, 0.2826718651", \
                 "0.008180215925, 0.009611897148, 0.01329963715, 0.02278746188, 0.04743501183, 0.112114622, 0.2826474418", \
                 "0.008065326573, 0.00943571233, 0.01309806671, 0.02257229101, 0.04725500327, 0.111982715, 0.2825419168", \
                 "0.007966800837, 0.009343618255, 0.01296367976, 0.02240522711, 0.04709308341, 0.1118665382, 0.2824658632", \
                 "0.008060192377, 0.009419702693, 0.01299605317, 0.02239549232, 0.04705943199, 0.1118559763, 0.2825023097", \
                 "0.008652611502, 0.00998391936, 0.01351718178, 0.02285893647, 0.04747206241, 0.1122579436, 0.282940253");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008275731706, 0.007002628956, 0.003637568599, -0.00536664611, -0.02958269157, -0.09401658835, -0.264426544", \
                 "0.008114776858, 0.006839657309, 0.003484101272, -0.005522840095, -0.02974077713, -0.09417381166, -0.2645838926", \
                 "0.008013142805, 0.006734594988, 0.003374247435, -0.00563958046, -0.02985933843, -0.09429175902, -0.2647023245", \
                 "0.007935956253, 0.00665830855, 0.00329181953, -0.005729184054, -0.02994883525, -0.09437608648, -0.2647828761", \
                 "0.007875718857, 0.006588136855, 0.003198848059, -0.005845263306, -0.03005570265, -0.09445926387, -0.2648509505", \
                 "0.007894550977, 0.006579708233, 0.003140569155, -0.0059496124, -0.03016328871, -0.09453278075, -0.2648967712", \
                 "0.008276366142, 0.0069108393, 0.003399149215, -0.005771351071, -0.03002931053, -0.09437917353, -0.2647117911");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00794153018, 0.009376103996, 0.0130755343, 0.02257828886, 0.04720969899, 0.1118552865, 0.2823566623", \
                 "0.007942551827, 0.009378984864, 0.01307353195, 0.02257552295, 0.04720656156, 0.1118516372, 0.2823527335", \
                 "0.007915634355, 0.009354844791, 0.01305221931, 0.02255514884, 0.04718801679, 0.111833482, 0.2823340935", \
                 "0.007849936509, 0.009275240685, 0.01297114389, 0.02247081883, 0.0471103952, 0.1117607011, 0.2822610644", \
                 "0.007758044587, 0.009170990683, 0.01284065709, 0.02233638949, 0.0469974233, 0.1116721874, 0.2821829196", \
                 "0.007621076357, 0.009028922513, 0.01268378428, 0.02216433494, 0.04684343769, 0.1115535394, 0.2820846867", \
                 "0.007513584203, 0.008901853199, 0.01253124046, 0.02199134096, 0.04667969338, 0.1114236252, 0.2819823288");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00776834912, 0.006497737676, 0.003135579519, -0.005873061039, -0.03009943557, -0.09454047058, -0.2649587124", \
                 "0.007730455307, 0.006459683304, 0.003104341206, -0.005904452532, -0.0301282914, -0.09456742274, -0.2649852529", \
                 "0.007640346135, 0.006359837931, 0.002997933574, -0.006018454725, -0.03024648399, -0.09468676417, -0.2651043413", \
                 "0.007556934309, 0.006279819825, 0.002918262147, -0.006097605411, -0.03032517388, -0.09476456024, -0.2651816667", \
                 "0.007477855147, 0.006197050303, 0.002836708706, -0.006184308653, -0.0304091953, -0.09484649025, -0.2652628472", \
                 "0.007412669297, 0.006133799093, 0.002765686716, -0.006256412983, -0.03048289677, -0.09491785635, -0.265332359", \
                 "0.007360755329, 0.006081588305, 0.002701143767, -0.006330387031, -0.03055482296, -0.09498095749, -0.265389699");
        }
      }
    }
  }
}
