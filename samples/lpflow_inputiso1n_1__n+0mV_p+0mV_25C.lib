library("yaps_lpflow_inputiso1n_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso1n_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
    /*
      pin X: max_capacitance 0.141767471 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso1n";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.006870789875;
      when : "!A&SLEEP_B";
    }
    leakage_power() {
      value : 0.004312993712;
      when : "!A&!SLEEP_B";
    }
    leakage_power() {
      value : 0.004406537635;
      when : "A&SLEEP_B";
    }
    leakage_power() {
      value : 0.00431003358;
      when : "A&!SLEEP_B";
    }
    cell_leakage_power : 0.0049750887;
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
      capacitance : 0.001076761944;
      rise_capacitance : 0.001076861667;
      fall_capacitance : 0.001076662222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001336069246, -0.001359414304, -0.001369523301, -0.001374502704, -0.001376184928, -0.001377741777, -0.001379115534");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001345744094, 0.001357385276, 0.001365614499, 0.001370031096, 0.001374251432, 0.001376919723, 0.001378761846");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001336069246, -0.001359414304, -0.001369523301, -0.001374502704, -0.001376184928, -0.001377741777, -0.001379115534");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001345744094, 0.001357385276, 0.001365614499, 0.001370031096, 0.001374251432, 0.001376919723, 0.001378761846");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001090153333;
      rise_capacitance : 0.001090171667;
      fall_capacitance : 0.001090135;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.000867971579, 0.0007905327869, 0.0006912239871, 0.0006085831949, 0.0006109634355, 0.0008386198911, 0.001605786307");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004791296939, 0.004660013487, 0.004574292887, 0.004543700895, 0.004602456416, 0.004831312571, 0.005514353953");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.000867971579, 0.0007905327869, 0.0006912239871, 0.0006085831949, 0.0006109634355, 0.0008386198911, 0.001605786307");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004791296939, 0.004660013487, 0.004574292887, 0.004543700895, 0.004602456416, 0.004831312571, 0.005514353953");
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
      max_capacitance : 0.1417674713;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.174275, 0.183084, 0.200573, 0.233227, 0.295896, 0.431783, 0.77116", \
                 "0.1782, 0.186974, 0.204448, 0.237099, 0.299773, 0.435663, 0.77504", \
                 "0.189266, 0.198023, 0.215413, 0.248024, 0.310723, 0.446647, 0.78608", \
                 "0.215007, 0.223775, 0.241193, 0.273817, 0.336535, 0.472506, 0.812", \
                 "0.273589, 0.28235, 0.299763, 0.332393, 0.395157, 0.531189, 0.87073", \
                 "0.387473, 0.397346, 0.416681, 0.451949, 0.517567, 0.655235, 0.99484", \
                 "0.587269, 0.599275, 0.622564, 0.66382, 0.73653, 0.87997, 1.22171");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0512346, 0.0582764, 0.0754948, 0.118762, 0.2306301, 0.5243226, 1.2988836", \
                 "0.0561008, 0.0631207, 0.0802844, 0.1235345, 0.2354283, 0.5291371, 1.3037031", \
                 "0.0674979, 0.0744667, 0.0915611, 0.1347539, 0.2467491, 0.5405546, 1.3151636", \
                 "0.08881, 0.0958759, 0.1130399, 0.1561885, 0.2682986, 0.5622965, 1.3370135", \
                 "0.1169427, 0.1244536, 0.1419039, 0.1851084, 0.297364, 0.591494, 1.366356", \
                 "0.145806, 0.154784, 0.173582, 0.216935, 0.328943, 0.623404, 1.398362", \
                 "0.152426, 0.164608, 0.188056, 0.233792, 0.345289, 0.639363, 1.414729");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.030513, 0.035885, 0.047391, 0.07254, 0.131994, 0.289762, 0.7272", \
                 "0.030535, 0.03593, 0.047435, 0.072574, 0.132015, 0.289765, 0.7272", \
                 "0.030534, 0.035943, 0.0476, 0.072747, 0.132124, 0.289798, 0.72721", \
                 "0.030539, 0.035956, 0.047565, 0.07282, 0.132153, 0.289804, 0.72721", \
                 "0.030809, 0.036201, 0.047834, 0.07298, 0.132235, 0.289816, 0.72721", \
                 "0.036818, 0.042507, 0.054383, 0.079391, 0.13739, 0.29207, 0.72743", \
                 "0.049161, 0.055642, 0.068679, 0.09447, 0.15147, 0.30163, 0.73106");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.018942, 0.0271175, 0.0492612, 0.1089158, 0.2671831, 0.6851793, 1.788843", \
                 "0.0189874, 0.0271497, 0.0492692, 0.1089191, 0.2671866, 0.6851802, 1.788843", \
                 "0.0189669, 0.0271799, 0.0493227, 0.108933, 0.2672032, 0.6851876, 1.788844", \
                 "0.0200456, 0.028059, 0.0497827, 0.1090207, 0.2671997, 0.6851886, 1.788844", \
                 "0.0230625, 0.0304529, 0.0512487, 0.1097367, 0.2675035, 0.685198, 1.788849", \
                 "0.030149, 0.036862, 0.055426, 0.111047, 0.268063, 0.6857, 1.788872", \
                 "0.043163, 0.050618, 0.067381, 0.116544, 0.268993, 0.686347, 1.789502");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1767855, 0.1856033, 0.2030846, 0.2356722, 0.2981873, 0.4338329, 0.7729226", \
                 "0.1805402, 0.1893476, 0.2068144, 0.2394005, 0.3019185, 0.4375653, 0.7766571", \
                 "0.1883135, 0.1970961, 0.2145275, 0.2470874, 0.3096126, 0.4452539, 0.7843406", \
                 "0.1997072, 0.2084822, 0.2259281, 0.2585253, 0.3210461, 0.4566855, 0.7957695", \
                 "0.2127359, 0.221513, 0.2389613, 0.271558, 0.334097, 0.469744, 0.808827", \
                 "0.219889, 0.228669, 0.246113, 0.278686, 0.341241, 0.476916, 0.816021", \
                 "0.199195, 0.207976, 0.225414, 0.258003, 0.320602, 0.456341, 0.795452");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.103129, 0.110126, 0.127251, 0.170504, 0.282396, 0.576039, 1.35052", \
                 "0.108099, 0.115089, 0.132199, 0.175441, 0.28733, 0.580971, 1.35545", \
                 "0.121603, 0.128623, 0.145778, 0.188986, 0.300858, 0.594494, 1.36897", \
                 "0.153843, 0.160873, 0.178066, 0.221293, 0.333183, 0.626836, 1.40131", \
                 "0.215034, 0.222077, 0.23925, 0.282499, 0.394476, 0.688225, 1.46274", \
                 "0.316022, 0.323134, 0.340317, 0.383531, 0.495571, 0.789465, 1.56405", \
                 "0.485584, 0.492969, 0.51033, 0.553545, 0.66565, 0.95964, 1.73434");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0305129, 0.0358845, 0.0473925, 0.0725453, 0.1319987, 0.289763, 0.7272002", \
                 "0.0305397, 0.0359231, 0.0474339, 0.0725746, 0.1320185, 0.2897669, 0.7272026", \
                 "0.0305376, 0.0359323, 0.04755, 0.0727291, 0.1321131, 0.289796, 0.7272095", \
                 "0.030536, 0.0359534, 0.0475402, 0.0728017, 0.1321497, 0.2898108, 0.727213", \
                 "0.0306186, 0.0360163, 0.0476427, 0.0728726, 0.132198, 0.289826, 0.727215", \
                 "0.030638, 0.03605, 0.047708, 0.072901, 0.132245, 0.289876, 0.727239", \
                 "0.030732, 0.036138, 0.047773, 0.073002, 0.132367, 0.289922, 0.72724");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.019143, 0.027234, 0.049242, 0.108781, 0.267019, 0.685035, 1.78871", \
                 "0.019198, 0.027287, 0.049255, 0.108786, 0.267022, 0.685036, 1.78871", \
                 "0.019214, 0.027315, 0.049329, 0.108803, 0.267045, 0.685041, 1.78872", \
                 "0.019229, 0.027289, 0.049349, 0.10884, 0.267043, 0.685047, 1.78872", \
                 "0.019529, 0.02757, 0.049517, 0.108894, 0.26706, 0.685047, 1.78872", \
                 "0.020348, 0.028226, 0.049879, 0.109005, 0.267099, 0.68505, 1.78872", \
                 "0.022245, 0.029771, 0.050824, 0.109412, 0.26721, 0.68506, 1.78873");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008271117362, 0.009720748843, 0.01343623629, 0.02292673825, 0.04753617177, 0.1121858387, 0.2827057713", \
                 "0.008248006013, 0.00968966893, 0.0133955436, 0.02288456302, 0.04750143972, 0.1121554173, 0.2826766377", \
                 "0.008170376616, 0.009599933737, 0.01328313648, 0.02277341448, 0.04742133181, 0.1121009916, 0.2826338722", \
                 "0.008045022002, 0.009447706928, 0.01309936298, 0.02257229101, 0.04725500327, 0.111982715, 0.2825419168", \
                 "0.007958238834, 0.009341486028, 0.01296142386, 0.02240522711, 0.04709308341, 0.1118665382, 0.2824658632", \
                 "0.008056389923, 0.009415005014, 0.01299487615, 0.02239549232, 0.04705943199, 0.1118559763, 0.2825023097", \
                 "0.008651228122, 0.00998255837, 0.01351644093, 0.02285893647, 0.04747206241, 0.1122579436, 0.282940253");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008254499942, 0.006978625603, 0.003617352391, -0.005387912448, -0.02960550447, -0.09403920967, -0.2644499985", \
                 "0.008130204473, 0.00685396225, 0.00349183002, -0.005514165138, -0.02973151578, -0.09416507296, -0.2645755359", \
                 "0.008017741836, 0.006740931097, 0.003373985821, -0.005639425677, -0.02985914621, -0.09429130447, -0.2647019202", \
                 "0.007937648402, 0.006659565068, 0.003290905402, -0.005729184054, -0.02994883525, -0.09437608648, -0.2647828761", \
                 "0.007873579074, 0.006586653348, 0.003196823281, -0.005845263306, -0.03005570265, -0.09445926387, -0.2648509505", \
                 "0.007891824023, 0.006577104494, 0.003139212128, -0.0059496124, -0.03016328871, -0.09453278075, -0.2648967712", \
                 "0.008275584322, 0.00690893021, 0.003398304874, -0.005771351071, -0.03002931053, -0.09437917353, -0.2647117911");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.007941673813, 0.009374206609, 0.01307173683, 0.02257653853, 0.04720956723, 0.1118546122, 0.282354649", \
                 "0.007934400088, 0.009365839744, 0.01306333469, 0.02256779133, 0.04720084486, 0.1118456706, 0.2823460558", \
                 "0.00791369561, 0.009346537467, 0.01304131117, 0.02253541529, 0.04716786456, 0.1118132815, 0.2823137782", \
                 "0.007851446349, 0.009284605005, 0.01297685619, 0.02247081883, 0.0471103952, 0.1117607011, 0.2822610644", \
                 "0.007738433767, 0.009161550763, 0.01283499465, 0.02233638949, 0.0469974233, 0.1116721874, 0.2821829196", \
                 "0.007617441437, 0.009024547613, 0.01268097268, 0.02216433494, 0.04684343769, 0.1115535394, 0.2820846867", \
                 "0.007505853744, 0.008896568399, 0.01252956772, 0.02199134096, 0.04667969338, 0.1114236252, 0.2819823288");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.007774650013, 0.006500965429, 0.003139707272, -0.005870529527, -0.03009585483, -0.09453602153, -0.2649541863", \
                 "0.007727298028, 0.006448020484, 0.003085718867, -0.005925390391, -0.03015074306, -0.09459061943, -0.2650081633", \
                 "0.00764231735, 0.006369058647, 0.003011498769, -0.005985871989, -0.03021328962, -0.09465305265, -0.2650706266", \
                 "0.007548441549, 0.006274403445, 0.002910302368, -0.006097605411, -0.03032517388, -0.09476456024, -0.2651816667", \
                 "0.007475336407, 0.006197978023, 0.002831276846, -0.006184308653, -0.0304091953, -0.09484649025, -0.2652628472", \
                 "0.007409769497, 0.006133219493, 0.002763723636, -0.006256412983, -0.03048289677, -0.09491785635, -0.265332359", \
                 "0.00735753333, 0.006078455585, 0.002702325648, -0.006330387031, -0.03055482296, -0.09498095749, -0.265389699");
        }
      }
    }
  }
}
