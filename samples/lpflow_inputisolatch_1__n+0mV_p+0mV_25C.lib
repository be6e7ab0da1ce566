library("yaps_lpflow_inputisolatch_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputisolatch_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
      capacitance : 0.001280535278;
      rise_capacitance : 0.001287292778;
      fall_capacitance : 0.001273777778;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.1977539062, 0.36328125, 0.6123046875", \
                 "0.0966796875, 0.251953125, 0.4921875", \
                 "0.046875, 0.1596679688, 0.3662109375");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.0087890625, 0.1186523438, 0.1918945312", \
                 "-0.158203125, -0.06298828125, 0.0087890625", \
                 "-0.3427734375, -0.2607421875, -0.1948242188");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.1552734375, -0.31640625, -0.55078125", \
                 "-0.05419921875, -0.2124023438, -0.4365234375", \
                 "0.0439453125, -0.0966796875, -0.310546875");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.005859375, -0.0966796875, -0.1567382812", \
                 "0.1728515625, 0.08203125, 0.0234375", \
                 "0.3588867188, 0.2797851562, 0.2255859375");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001907127973, -0.001913660306, -0.001927963842, -0.001935527817, -0.001937822471, -0.001935625524, -0.001929615153");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002052077147, 0.002048356594, 0.002069247018, 0.002081328603, 0.002088654049, 0.002093661876, 0.002097387867");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001907127973, -0.001913660306, -0.001927963842, -0.001935527817, -0.001937822471, -0.001935625524, -0.001929615153");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002052077147, 0.002048356594, 0.002069247018, 0.002081328603, 0.002088654049, 0.002093661876, 0.002097387867");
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
          values("0.2403572, 0.2525188, 0.276577, 0.3180491, 0.3878844, 0.5258708, 0.8516935", \
                 "0.2457489, 0.2579122, 0.2819738, 0.3234501, 0.3932913, 0.531287, 0.8571157", \
                 "0.2572177, 0.2693787, 0.2934411, 0.3349285, 0.4047969, 0.542836, 0.8687225", \
                 "0.280957, 0.2931187, 0.3171792, 0.3586636, 0.4285511, 0.5666368, 0.8925867", \
                 "0.3339396, 0.3460923, 0.3701232, 0.4115707, 0.4814579, 0.6195726, 0.9455574", \
                 "0.4467748, 0.4596983, 0.4850257, 0.5280114, 0.5990483, 0.7376835, 1.06376", \
                 "0.6509674, 0.6661056, 0.6956149, 0.7446512, 0.8222392, 0.9664982, 1.294929");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.10473, 0.1139628, 0.1344361, 0.1803899, 0.2897922, 0.5720767, 1.310102", \
                 "0.1087249, 0.1179575, 0.1384299, 0.1843855, 0.2937939, 0.5760786, 1.314101", \
                 "0.117043, 0.1262751, 0.1467443, 0.1926844, 0.3020924, 0.5843906, 1.322419", \
                 "0.1364694, 0.1456863, 0.1661144, 0.2119836, 0.3213773, 0.6037473, 1.341833", \
                 "0.1747981, 0.1845167, 0.2055998, 0.2519443, 0.3613777, 0.643853, 1.382074", \
                 "0.2299965, 0.2411448, 0.2642319, 0.3124019, 0.4224781, 0.7051999, 1.443558", \
                 "0.2856024, 0.3002308, 0.3286937, 0.3818752, 0.4935644, 0.7761417, 1.514888");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0422005, 0.04986975, 0.06448418, 0.08906629, 0.1431914, 0.2891217, 0.6982606", \
                 "0.04221207, 0.04987291, 0.06448148, 0.08906821, 0.143191, 0.2891231, 0.6982602", \
                 "0.04221494, 0.04987893, 0.06448479, 0.08906983, 0.1431895, 0.2891228, 0.6982595", \
                 "0.04221522, 0.04987888, 0.0644868, 0.08908109, 0.1431968, 0.2891243, 0.6982598", \
                 "0.04222399, 0.04989309, 0.064525, 0.08915388, 0.1432404, 0.2891339, 0.6982603", \
                 "0.04625555, 0.05411189, 0.06877155, 0.09273005, 0.1453549, 0.2899435, 0.6984183", \
                 "0.05718009, 0.06616809, 0.08236388, 0.1067178, 0.1579507, 0.2987969, 0.7018231");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02741057, 0.03601737, 0.05781446, 0.112855, 0.261592, 0.6617142, 1.712871", \
                 "0.02740694, 0.03599385, 0.05782824, 0.1128541, 0.2615918, 0.6617143, 1.712871", \
                 "0.02739917, 0.03600889, 0.05781552, 0.1128593, 0.2615913, 0.6617136, 1.712871", \
                 "0.02745956, 0.03606605, 0.05786402, 0.1128932, 0.2615999, 0.6617141, 1.712871", \
                 "0.02971913, 0.03824844, 0.05974209, 0.113924, 0.2617951, 0.6617284, 1.712874", \
                 "0.03597049, 0.04441424, 0.06524643, 0.117579, 0.2632342, 0.6621113, 1.712909", \
                 "0.04945679, 0.0588688, 0.07925657, 0.1271063, 0.2662895, 0.6628348, 1.713463");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.235457, 0.2476508, 0.2717067, 0.3131395, 0.3828576, 0.5206209, 0.8461721", \
                 "0.2400916, 0.2522825, 0.2763409, 0.3177699, 0.3874899, 0.5252521, 0.8508169", \
                 "0.2499976, 0.2621831, 0.2862303, 0.3276588, 0.3973817, 0.5351559, 0.8607198", \
                 "0.2674647, 0.2796435, 0.3036833, 0.3451016, 0.414818, 0.5525821, 0.8781473", \
                 "0.2909871, 0.3031623, 0.3271917, 0.3685976, 0.438312, 0.5760792, 0.9016452", \
                 "0.3160984, 0.3282923, 0.3523476, 0.3937742, 0.4635248, 0.6013317, 0.9269143", \
                 "0.3284133, 0.3406105, 0.3646592, 0.4060685, 0.475839, 0.6136871, 0.9392878");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.1609179, 0.1701477, 0.1905697, 0.2365019, 0.3458671, 0.6281695, 1.36624", \
                 "0.1656359, 0.1748658, 0.1952878, 0.2412199, 0.3505848, 0.6328874, 1.370958", \
                 "0.1762722, 0.1855019, 0.2059236, 0.2518558, 0.3612209, 0.6435231, 1.381593", \
                 "0.1943418, 0.2035716, 0.2239932, 0.2699265, 0.3792949, 0.6615949, 1.399663", \
                 "0.2174293, 0.226658, 0.2470753, 0.2930111, 0.4023887, 0.6846882, 1.422753", \
                 "0.2407349, 0.249963, 0.270378, 0.3163151, 0.4256987, 0.707998, 1.446057", \
                 "0.24475, 0.2539847, 0.2744013, 0.3203441, 0.429736, 0.7120459, 1.450099");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.04232487, 0.04995427, 0.06443726, 0.08899194, 0.1431756, 0.2891144, 0.6982564", \
                 "0.0423249, 0.0499526, 0.06443438, 0.08899312, 0.1431759, 0.2891142, 0.6982566", \
                 "0.042317, 0.04995053, 0.06443672, 0.08899165, 0.1431737, 0.2891138, 0.6982556", \
                 "0.04232203, 0.04995308, 0.06443679, 0.08899159, 0.1431749, 0.2891138, 0.698256", \
                 "0.04232737, 0.04995976, 0.06444664, 0.08900476, 0.1431797, 0.2891148, 0.6982557", \
                 "0.04240863, 0.05004127, 0.06454239, 0.08910855, 0.1432659, 0.2891715, 0.698271", \
                 "0.04245341, 0.05009288, 0.06460902, 0.08919542, 0.1433364, 0.2892046, 0.6982849");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02742231, 0.03600082, 0.05779925, 0.112895, 0.2616074, 0.6617125, 1.71287", \
                 "0.02743062, 0.0360032, 0.05780248, 0.1128942, 0.2616079, 0.6617126, 1.71287", \
                 "0.02744192, 0.03599939, 0.05781325, 0.11289, 0.2616083, 0.6617128, 1.71287", \
                 "0.02743728, 0.03600376, 0.0578072, 0.112893, 0.261608, 0.6617127, 1.71287", \
                 "0.0274201, 0.03599112, 0.05780413, 0.1128935, 0.2616114, 0.661714, 1.712871", \
                 "0.02741669, 0.03598442, 0.05780748, 0.1128932, 0.2616012, 0.6617111, 1.712871", \
                 "0.02745911, 0.03602311, 0.05782155, 0.1129057, 0.2615975, 0.6617062, 1.712869");
        }
      }
      internal_power() {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01704527067, 0.0184198327, 0.02199309976, 0.03123818996, 0.05513078705, 0.1172629803, 0.2797342461", \
                 "0.0170043169, 0.01837856359, 0.02195113727, 0.03119669437, 0.05509046947, 0.1172227472, 0.2796932284", \
                 "0.0169576449, 0.01833192798, 0.02190401391, 0.03114519014, 0.05503860785, 0.1171737911, 0.2796456166", \
                 "0.01688899991, 0.01825950713, 0.02181943485, 0.03104185921, 0.0549303621, 0.1170829136, 0.2795684347", \
                 "0.01680013338, 0.01815608015, 0.02169058283, 0.03087839328, 0.05475219164, 0.1169324532, 0.2794502641", \
                 "0.01683467892, 0.0181681543, 0.02166585975, 0.03080766435, 0.05464719759, 0.1168396452, 0.2793988911", \
                 "0.01735906, 0.01866480533, 0.02211558437, 0.03119570001, 0.05497672508, 0.1171457019, 0.2797339525");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01554415833, 0.01422844684, 0.01084526236, 0.002009541562, -0.02137134523, -0.08312560928, -0.2453768709", \
                 "0.01549413814, 0.01417890385, 0.01079597099, 0.001960839675, -0.02141970179, -0.08317087098, -0.2454255346", \
                 "0.01540773096, 0.01409283978, 0.01070901255, 0.001872019644, -0.02150851993, -0.0832629519, -0.2455157499", \
                 "0.01531875083, 0.01400304911, 0.01061810847, 0.001778055005, -0.02160545214, -0.0833589941, -0.2456101605", \
                 "0.01524897204, 0.01393186787, 0.01053954827, 0.001682151364, -0.02170809568, -0.08345195635, -0.2456938306", \
                 "0.0153293643, 0.01399061818, 0.01056260403, 0.001658164465, -0.02175758421, -0.08348673116, -0.245708075", \
                 "0.01592865994, 0.01454174891, 0.01103898737, 0.002047878449, -0.02143642222, -0.0831729681, -0.2453717115");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0219108785, 0.02328483468, 0.02685356973, 0.03608783301, 0.05996877638, 0.1221064201, 0.284588976", \
                 "0.02183282011, 0.02320587553, 0.02677508611, 0.03600842722, 0.05988971691, 0.1220271575, 0.2845095126", \
                 "0.02165140278, 0.02302434614, 0.02659335266, 0.03582671081, 0.05970781624, 0.1218449499, 0.2843271457", \
                 "0.02148099595, 0.02285436617, 0.02642293347, 0.03565610209, 0.05953719235, 0.1216732134, 0.2841547708", \
                 "0.02143827047, 0.02281015705, 0.02637928619, 0.03561261228, 0.05949399814, 0.1216285454, 0.2841084151", \
                 "0.02167779938, 0.02305077304, 0.02661744827, 0.0358493038, 0.05973092093, 0.1218636118, 0.2843400566", \
                 "0.0226012902, 0.02397277778, 0.02753833399, 0.03676672064, 0.06064818836, 0.122779666, 0.2852513386");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01963331703, 0.01832063318, 0.01494252783, 0.006117476182, -0.01726593464, -0.07903695784, -0.2413058597", \
                 "0.01955819431, 0.01824499699, 0.01486638617, 0.006041129396, -0.01734214817, -0.07911344988, -0.2413824083", \
                 "0.01932383936, 0.01801009407, 0.01463099607, 0.005805520126, -0.0175775304, -0.07934887949, -0.2416179559", \
                 "0.01906335853, 0.01774840583, 0.01436836247, 0.005542227888, -0.01784151727, -0.07961310385, -0.2418822326", \
                 "0.0189123144, 0.01759670974, 0.0142156898, 0.00538548167, -0.01799904491, -0.07976956589, -0.2420382806", \
                 "0.01906890487, 0.01775375931, 0.0143699674, 0.00553358327, -0.01785478739, -0.07962350552, -0.241890529", \
                 "0.01995085808, 0.01863406996, 0.01524426595, 0.006394263717, -0.01700064737, -0.07876328865, -0.2410243994");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.0012353675;
      rise_capacitance : 0.001235427222;
      fall_capacitance : 0.001235307778;
      max_transition : 1.5;
    }
  }
}
