library("yaps_lpflow_inputiso0p_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    /*
      pin X: max_capacitance 0.141699981 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.008365308446;
      when : "!SLEEP&A";
    }
    leakage_power() {
      value : 0.002805872722;
      when : "!SLEEP&!A";
    }
    leakage_power() {
      value : 0.006815663658;
      when : "SLEEP&A";
    }
    leakage_power() {
      value : 0.006765861309;
      when : "SLEEP&!A";
    }
    cell_leakage_power : 0.006188176534;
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
      capacitance : 0.001058747222;
      rise_capacitance : 0.00106526;
      fall_capacitance : 0.001052234444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001393082317, -0.001388284625, -0.001387494949, -0.001387443894, -0.001387069766, -0.001386891281, -0.00138681675");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001388755223, 0.001384035235, 0.001384376711, 0.001384787046, 0.001385501374, 0.001385849059, 0.00138604347");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001393082317, -0.001388284625, -0.001387494949, -0.001387443894, -0.001387069766, -0.001386891281, -0.00138681675");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001388755223, 0.001384035235, 0.001384376711, 0.001384787046, 0.001385501374, 0.001385849059, 0.00138604347");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001090171944;
      rise_capacitance : 0.001090187778;
      fall_capacitance : 0.001090156111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001545078839, 0.001452408162, 0.0013498187, 0.001274582338, 0.001298203877, 0.001547390698, 0.002338087337");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.003655932179, 0.003521033682, 0.003424379, 0.003381886618, 0.003430034957, 0.003643306378, 0.004294741517");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001545078839, 0.001452408162, 0.0013498187, 0.001274582338, 0.001298203877, 0.001547390698, 0.002338087337");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.003655932179, 0.003521033682, 0.003424379, 0.003381886618, 0.003430034957, 0.003643306378, 0.004294741517");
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
      max_capacitance : 0.1416999805;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.103461, 0.109743, 0.122405, 0.147245, 0.200093, 0.329295, 0.66755", \
                 "0.10883, 0.115092, 0.127766, 0.152614, 0.205463, 0.334662, 0.67291", \
                 "0.12222, 0.128486, 0.141113, 0.165898, 0.218745, 0.347931, 0.68618", \
                 "0.154489, 0.160733, 0.173341, 0.19818, 0.251062, 0.380272, 0.71854", \
                 "0.228064, 0.234593, 0.247512, 0.27262, 0.32572, 0.455028, 0.79333", \
                 "0.357011, 0.36553, 0.381641, 0.410315, 0.466206, 0.596545, 0.93474", \
                 "0.567121, 0.578728, 0.600415, 0.63683, 0.69935, 0.83209, 1.17085");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0730292, 0.080944, 0.0992672, 0.1432295, 0.2552892, 0.5490036, 1.3235216", \
                 "0.0771227, 0.0850421, 0.1033552, 0.1473097, 0.2593813, 0.5530951, 1.3276061", \
                 "0.0850835, 0.0929923, 0.1112928, 0.1552753, 0.2673727, 0.5611336, 1.3356616", \
                 "0.102139, 0.1101554, 0.1284849, 0.1724094, 0.2845732, 0.5784595, 1.3530555", \
                 "0.1297823, 0.1383025, 0.1573064, 0.2017042, 0.314117, 0.608142, 1.382869", \
                 "0.161813, 0.171714, 0.192375, 0.237707, 0.350192, 0.644659, 1.419481", \
                 "0.175068, 0.188321, 0.213936, 0.262886, 0.375729, 0.669906, 1.445233");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.019815, 0.023796, 0.033085, 0.055653, 0.115079, 0.279742, 0.72352", \
                 "0.019874, 0.023872, 0.033146, 0.055694, 0.115096, 0.279745, 0.72352", \
                 "0.01985, 0.023897, 0.03325, 0.055924, 0.115179, 0.279764, 0.72354", \
                 "0.019882, 0.023915, 0.033285, 0.055918, 0.115204, 0.279761, 0.72353", \
                 "0.02187, 0.025675, 0.034613, 0.056764, 0.115508, 0.27982, 0.72354", \
                 "0.031454, 0.035638, 0.044358, 0.064873, 0.120591, 0.2815, 0.72369", \
                 "0.047036, 0.052468, 0.062693, 0.08255, 0.13294, 0.2865, 0.72565");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0224612, 0.0306111, 0.0520539, 0.1103614, 0.2679188, 0.6858741, 1.78956", \
                 "0.0225153, 0.0306737, 0.0520755, 0.1103679, 0.2679214, 0.6858758, 1.78956", \
                 "0.0225264, 0.0306737, 0.0521153, 0.1104109, 0.2679271, 0.6858841, 1.789563", \
                 "0.0232583, 0.0313203, 0.0525061, 0.1105047, 0.2679474, 0.685883, 1.789564", \
                 "0.0258423, 0.0337814, 0.0545348, 0.111727, 0.2682936, 0.685888, 1.789565", \
                 "0.032476, 0.039956, 0.059292, 0.114032, 0.269144, 0.686398, 1.789565", \
                 "0.046054, 0.054261, 0.072323, 0.121429, 0.270889, 0.687056, 1.790209");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1060852, 0.1121765, 0.1245538, 0.1489886, 0.2014033, 0.3302743, 0.6682826", \
                 "0.1105404, 0.1166224, 0.1290002, 0.1534402, 0.2058559, 0.3347251, 0.6727341", \
                 "0.1196314, 0.1257089, 0.1380807, 0.1625079, 0.2149154, 0.3437704, 0.6817756", \
                 "0.132641, 0.1387134, 0.1510872, 0.1756482, 0.2280911, 0.3569438, 0.6949475", \
                 "0.1473698, 0.1534396, 0.165817, 0.190371, 0.2428421, 0.371717, 0.70972", \
                 "0.157456, 0.163519, 0.175888, 0.200452, 0.25297, 0.381853, 0.719868", \
                 "0.141187, 0.147294, 0.159715, 0.18438, 0.237024, 0.365965, 0.703989");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.118851, 0.126758, 0.145045, 0.188989, 0.301128, 0.594911, 1.36946", \
                 "0.123777, 0.131676, 0.149954, 0.193888, 0.306022, 0.599804, 1.37435", \
                 "0.137191, 0.145102, 0.163391, 0.207315, 0.319425, 0.613201, 1.38775", \
                 "0.169185, 0.177105, 0.195405, 0.239374, 0.35149, 0.645278, 1.41983", \
                 "0.22987, 0.237806, 0.256144, 0.300164, 0.412336, 0.706201, 1.48079", \
                 "0.330399, 0.338392, 0.356777, 0.400838, 0.513096, 0.807085, 1.58174", \
                 "0.500632, 0.508802, 0.52738, 0.571617, 0.68406, 0.97813, 1.75289");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0184771, 0.0225422, 0.0319819, 0.0547581, 0.1144067, 0.2792732, 0.7231641", \
                 "0.018535, 0.0225874, 0.0320482, 0.0548012, 0.1144211, 0.2792761, 0.7231667", \
                 "0.0185153, 0.0226274, 0.0321363, 0.055014, 0.1145096, 0.2792973, 0.7231776", \
                 "0.0185328, 0.0226487, 0.0321572, 0.0550577, 0.1145296, 0.2793018, 0.7231798", \
                 "0.018618, 0.0227037, 0.0322181, 0.0551221, 0.1145654, 0.2793314, 0.723182", \
                 "0.018692, 0.022806, 0.032337, 0.055175, 0.114639, 0.279322, 0.723188", \
                 "0.019152, 0.023256, 0.032732, 0.055523, 0.114773, 0.27937, 0.723188");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.022597, 0.03074, 0.052154, 0.110401, 0.267923, 0.685874, 1.78956", \
                 "0.022643, 0.03079, 0.052185, 0.110407, 0.267927, 0.685875, 1.78956", \
                 "0.022655, 0.030798, 0.052208, 0.110443, 0.26794, 0.685884, 1.78956", \
                 "0.022657, 0.030794, 0.052208, 0.110426, 0.267952, 0.685888, 1.78957", \
                 "0.022884, 0.031045, 0.052404, 0.110568, 0.267957, 0.685882, 1.78956", \
                 "0.023413, 0.031513, 0.052816, 0.110834, 0.268062, 0.68591, 1.78956", \
                 "0.024755, 0.032673, 0.053703, 0.11148, 0.26833, 0.68591, 1.78958");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009540345943, 0.01096674732, 0.0146635179, 0.02417890729, 0.04882379089, 0.1134802977, 0.2839880298", \
                 "0.009498303371, 0.01092091269, 0.01461660726, 0.02413217046, 0.04878079274, 0.1134373854, 0.2839440087", \
                 "0.009430092326, 0.01085234494, 0.0145367386, 0.02404789656, 0.04870879294, 0.1133783256, 0.2838897765", \
                 "0.009313097475, 0.01072139059, 0.01438107409, 0.0238616804, 0.04854146144, 0.1132420527, 0.2837698581", \
                 "0.009206390836, 0.0105928831, 0.01422023297, 0.02367618679, 0.04837034697, 0.1131178119, 0.283681956", \
                 "0.009225774786, 0.01058659225, 0.01417235924, 0.02358547467, 0.04826030825, 0.1130455774, 0.2836578927", \
                 "0.009633778142, 0.01096560647, 0.01450286178, 0.02385461914, 0.0484791782, 0.1132679663, 0.2839286636");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006984817543, 0.005752236784, 0.002444846637, -0.006565670153, -0.03083675243, -0.09530468737, -0.2657260635", \
                 "0.006901542191, 0.005671541013, 0.002361492661, -0.00664671534, -0.03091746436, -0.09538586894, -0.2658075973", \
                 "0.006802541966, 0.005569770643, 0.002252823824, -0.006761122144, -0.03103070306, -0.09549751415, -0.2659184919", \
                 "0.006709940535, 0.005465860032, 0.002129792589, -0.006891156698, -0.03114409972, -0.09559361395, -0.2660058949", \
                 "0.006650043796, 0.005380364622, 0.002006202114, -0.00703438811, -0.03125307387, -0.09565643206, -0.2660416939", \
                 "0.006809790666, 0.005501600526, 0.002070185063, -0.007020055472, -0.03123585421, -0.09559453199, -0.2659421846", \
                 "0.007470633542, 0.006109259567, 0.002601031375, -0.006572463504, -0.03083022094, -0.09517059463, -0.2654801679");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009624457818, 0.01104044328, 0.01471945065, 0.02422566131, 0.04888988042, 0.1135623914, 0.2840761579", \
                 "0.009616950652, 0.01103264379, 0.01471092523, 0.0242164589, 0.0488804604, 0.1135531993, 0.2840672702", \
                 "0.009596804315, 0.0110140397, 0.01468979933, 0.02419135536, 0.04885420612, 0.1135276012, 0.2840423241", \
                 "0.009535819682, 0.01095248896, 0.0146271938, 0.02412189219, 0.04878588811, 0.113463213, 0.2839788263", \
                 "0.009447965856, 0.01085890826, 0.01452216653, 0.02400820188, 0.04867959706, 0.1133750992, 0.2839008946", \
                 "0.009374528488, 0.01077375109, 0.01441823518, 0.02389281984, 0.04857523173, 0.1132977178, 0.2838423318", \
                 "0.009323349838, 0.01070740744, 0.01433015725, 0.02378214201, 0.04846729458, 0.1132190292, 0.2837888856");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006393915558, 0.005189359678, 0.001907030494, -0.007115442613, -0.0314293171, -0.09593580462, -0.2663857285", \
                 "0.006368050552, 0.005159165132, 0.001873788368, -0.007146411339, -0.03146035296, -0.09596712454, -0.266416464", \
                 "0.006274931675, 0.005066842035, 0.001785081471, -0.007218222717, -0.03153256286, -0.09604038496, -0.2664906189", \
                 "0.006138038882, 0.004927130442, 0.001642198278, -0.00737773503, -0.03168591377, -0.0961903069, -0.2666396963", \
                 "0.006003313056, 0.004787137457, 0.001495679212, -0.007523276515, -0.03182902472, -0.09633100185, -0.2667794331", \
                 "0.005876234608, 0.004653106327, 0.001345234964, -0.007676954823, -0.03196769859, -0.0964582138, -0.2669021635", \
                 "0.005750290618, 0.004512414218, 0.001181633355, -0.007843821094, -0.03210612954, -0.09657418343, -0.267006782");
        }
      }
    }
  }
}
