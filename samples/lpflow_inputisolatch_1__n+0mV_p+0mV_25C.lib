library("yaps_lpflow_inputisolatch_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputisolatch_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  lu_table_template("constraint_3_0_1") {
    variable_1 : related_pin_transition;
    index_1("1, 2, 3");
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
    /*
      pin SLEEP_B: min_pulse_width at slew 0.5, 1.5 ns is the pulse's own ramp (slew / slew threshold span): a pulse that wide already sets the latch, and none is narrower than its edges
      pin Q: max_capacitance 0.14169415 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__inputisolatch";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.007178685771;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.008088539213;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.008075740077;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.007218756842;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.008156912645;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.007221417214;
      when : "!D&!SLEEP_B&Q";
    }
    cell_leakage_power : 0.007656675294;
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
      capacitance : 0.0012804975;
      rise_capacitance : 0.00128723;
      fall_capacitance : 0.001273765;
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
          values("0.0087890625, 0.1186523438, 0.1918945312", \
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
          values("-0.1552734375, -0.3178710938, -0.55078125", \
                 "-0.05419921875, -0.2124023438, -0.4365234375", \
                 "0.0439453125, -0.0966796875, -0.310546875");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.005859375, -0.0966796875, -0.158203125", \
                 "0.1728515625, 0.08056640625, 0.0234375", \
                 "0.3588867188, 0.2783203125, 0.2255859375");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002045967602, -0.002058563619, -0.002076732943, -0.002087494363, -0.002092703991, -0.002096547602, -0.002099584125");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002059199338, 0.002055131361, 0.002071057097, 0.002081911697, 0.002089906509, 0.002094973798, 0.002098514655");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002045967602, -0.002058563619, -0.002076732943, -0.002087494363, -0.002092703991, -0.002096547602, -0.002099584125");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002059199338, 0.002055131361, 0.002071057097, 0.002081911697, 0.002089906509, 0.002094973798, 0.002098514655");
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
      max_capacitance : 0.1416941501;
      timing() {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.240493, 0.252655, 0.276718, 0.318189, 0.388019, 0.526006, 0.85183", \
                 "0.24575, 0.257914, 0.281975, 0.323454, 0.393294, 0.531288, 0.85712", \
                 "0.257213, 0.269363, 0.293367, 0.334865, 0.404755, 0.542796, 0.86868", \
                 "0.280955, 0.293121, 0.317166, 0.358647, 0.428564, 0.566654, 0.8926", \
                 "0.333938, 0.34609, 0.370098, 0.411557, 0.481474, 0.619593, 0.94557", \
                 "0.446775, 0.459696, 0.485009, 0.527992, 0.599065, 0.737705, 1.06377", \
                 "0.650966, 0.666106, 0.695587, 0.74462, 0.82225, 0.96652, 1.29494");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.1048049, 0.1140376, 0.1345144, 0.1804718, 0.28988, 0.5721666, 1.3101936", \
                 "0.1087263, 0.117958, 0.1384321, 0.1843879, 0.2937963, 0.5760811, 1.3141031", \
                 "0.11705, 0.1263056, 0.1468202, 0.1927345, 0.3021202, 0.5844096, 1.3224346", \
                 "0.1364785, 0.1457234, 0.166232, 0.2120791, 0.3214356, 0.6037895, 1.3418695", \
                 "0.1748029, 0.1845381, 0.2056833, 0.2520108, 0.361422, 0.643885, 1.3821", \
                 "0.229997, 0.24115, 0.264281, 0.312465, 0.422519, 0.705226, 1.443579", \
                 "0.285599, 0.300219, 0.32869, 0.38191, 0.493597, 0.776161, 1.514903");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.04218, 0.049848, 0.064462, 0.089041, 0.143167, 0.289115, 0.69826", \
                 "0.042211, 0.049877, 0.064485, 0.089065, 0.143186, 0.289122, 0.69826", \
                 "0.042224, 0.049913, 0.064606, 0.089166, 0.143296, 0.289161, 0.69827", \
                 "0.042223, 0.04991, 0.064615, 0.089249, 0.143356, 0.289165, 0.69827", \
                 "0.042234, 0.049932, 0.064651, 0.089329, 0.143398, 0.289175, 0.69827", \
                 "0.046268, 0.054159, 0.06892, 0.092868, 0.14552, 0.28999, 0.69843", \
                 "0.057196, 0.066214, 0.082464, 0.10686, 0.1581, 0.29885, 0.70184");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0273084, 0.0359391, 0.0577876, 0.1128441, 0.2615893, 0.6617125, 1.712869", \
                 "0.0273957, 0.0360068, 0.0578244, 0.1128554, 0.2615899, 0.6617147, 1.712871", \
                 "0.0274637, 0.036084, 0.0580255, 0.1129004, 0.261599, 0.6617218, 1.712872", \
                 "0.0275097, 0.036144, 0.0580391, 0.1129576, 0.2616172, 0.661725, 1.712875", \
                 "0.0297733, 0.038399, 0.0599476, 0.1140129, 0.261818, 0.661737, 1.712877", \
                 "0.03604, 0.044509, 0.065589, 0.117701, 0.263254, 0.662122, 1.712913", \
                 "0.049537, 0.059013, 0.079508, 0.127281, 0.266347, 0.662845, 1.713467");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.235558, 0.247755, 0.271815, 0.313245, 0.38296, 0.52072, 0.84627", \
                 "0.240093, 0.252285, 0.276344, 0.317776, 0.387494, 0.52526, 0.85082", \
                 "0.249984, 0.262131, 0.286046, 0.327471, 0.39722, 0.535, 0.86056", \
                 "0.267462, 0.279632, 0.30363, 0.345063, 0.414808, 0.55257, 0.87813", \
                 "0.290987, 0.303157, 0.327145, 0.368555, 0.438299, 0.57607, 0.90163", \
                 "0.3161, 0.32828, 0.35229, 0.39372, 0.4635, 0.60132, 0.92689", \
                 "0.32841, 0.3406, 0.36458, 0.406, 0.4758, 0.61366, 0.93925");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.160971, 0.170201, 0.190626, 0.236563, 0.345934, 0.628238, 1.366309", \
                 "0.165636, 0.174865, 0.195287, 0.24122, 0.350585, 0.632888, 1.370959", \
                 "0.176279, 0.185537, 0.205988, 0.251904, 0.36124, 0.643534, 1.381601", \
                 "0.194356, 0.203627, 0.22417, 0.270086, 0.37942, 0.661711, 1.399773", \
                 "0.217447, 0.226729, 0.247295, 0.293242, 0.402587, 0.684878, 1.422938", \
                 "0.240748, 0.25002, 0.270582, 0.316501, 0.425848, 0.708137, 1.446191", \
                 "0.244761, 0.254028, 0.274546, 0.320474, 0.429832, 0.712128, 1.450178");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.042291, 0.049923, 0.064411, 0.088965, 0.143153, 0.28911, 0.69826", \
                 "0.042322, 0.049951, 0.064434, 0.088988, 0.143174, 0.28911, 0.69826", \
                 "0.042332, 0.049975, 0.064524, 0.089121, 0.14329, 0.28915, 0.69826", \
                 "0.042334, 0.049988, 0.064565, 0.089125, 0.143316, 0.28916, 0.69827", \
                 "0.042344, 0.049991, 0.064567, 0.089132, 0.143316, 0.28917, 0.69826", \
                 "0.04242, 0.05008, 0.06467, 0.08929, 0.14342, 0.28922, 0.69828", \
                 "0.04247, 0.05013, 0.06475, 0.08938, 0.14349, 0.28926, 0.69829");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.027333, 0.035922, 0.057773, 0.112883, 0.261604, 0.661711, 1.712868", \
                 "0.027406, 0.035982, 0.057801, 0.112891, 0.261608, 0.661712, 1.71287", \
                 "0.02748, 0.036098, 0.057937, 0.11295, 0.261622, 0.661716, 1.712872", \
                 "0.027449, 0.036124, 0.058006, 0.112976, 0.261628, 0.661716, 1.712871", \
                 "0.027485, 0.036059, 0.058035, 0.11299, 0.261632, 0.661718, 1.712872", \
                 "0.027492, 0.036115, 0.057969, 0.11297, 0.261624, 0.66172, 1.712874", \
                 "0.027455, 0.036151, 0.058087, 0.112963, 0.261613, 0.661718, 1.712873");
        }
      }
      internal_power() {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01720510126, 0.0185798297, 0.02215275237, 0.03139810419, 0.05529051757, 0.1174231495, 0.2798943339", \
                 "0.01714558863, 0.01852025355, 0.02209303361, 0.03133867704, 0.05523217633, 0.1173644629, 0.2798349879", \
                 "0.01710626991, 0.01848252106, 0.0220471003, 0.0312882062, 0.0551809628, 0.1173159688, 0.2797879051", \
                 "0.01704203136, 0.01841602959, 0.02199169587, 0.03121301612, 0.05510088574, 0.1172525043, 0.2797376074", \
                 "0.01695556986, 0.01831372473, 0.02185340237, 0.03103838125, 0.05491277611, 0.117092696, 0.2796104765", \
                 "0.01699623622, 0.01833053391, 0.02183229619, 0.03097226568, 0.05481126731, 0.1170030881, 0.2795621572", \
                 "0.01753004755, 0.0188366633, 0.02228988348, 0.03136925907, 0.05514970106, 0.1173184156, 0.2799062731");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01553848864, 0.01422384644, 0.01084035339, 0.002004580831, -0.02137627439, -0.08313042932, -0.2453815465", \
                 "0.01548720147, 0.01417310847, 0.01078992299, 0.001953601445, -0.02142691955, -0.08318080024, -0.2454322416", \
                 "0.01540613265, 0.01408770172, 0.01070502598, 0.00186996722, -0.0215117353, -0.08326665791, -0.2455197121", \
                 "0.01531831302, 0.01400425245, 0.01061997159, 0.001776892516, -0.02160697052, -0.08336141659, -0.2456134562", \
                 "0.01524839172, 0.01393197843, 0.01054055141, 0.001684083489, -0.02170687637, -0.08345025234, -0.2456928482", \
                 "0.015328873, 0.01399037913, 0.01056942187, 0.001661437745, -0.02175482635, -0.0834858815, -0.245707257", \
                 "0.01592868025, 0.01454182316, 0.01104169302, 0.00205136433, -0.02143348486, -0.08317104649, -0.2453701064");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01607255332, 0.01744639561, 0.02101547755, 0.03024931767, 0.0541306394, 0.1162684137, 0.2787507271", \
                 "0.01606730433, 0.01744093833, 0.02101051278, 0.0302437971, 0.05412492778, 0.1162623387, 0.2787448745", \
                 "0.01606750187, 0.01744113138, 0.02100096066, 0.03023399531, 0.05411366386, 0.1162506299, 0.2787330115", \
                 "0.016057821, 0.01743089576, 0.02098763582, 0.03023373815, 0.05411423318, 0.1162500462, 0.2787316812", \
                 "0.01607135971, 0.01743770594, 0.02100301923, 0.03023382431, 0.05411481622, 0.1162492977, 0.2787294754", \
                 "0.01606705533, 0.01743949067, 0.02101327162, 0.03024320182, 0.05412427948, 0.1162565916, 0.2787330193", \
                 "0.01604506742, 0.01741708075, 0.02098642182, 0.03021299515, 0.05409270821, 0.1162237892, 0.278695741");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01379719441, 0.01248395756, 0.009105889544, 0.000280569514, -0.02310262885, -0.08487364449, -0.2471422826", \
                 "0.01379338721, 0.0124805436, 0.009101650356, 0.0002760655822, -0.02310741373, -0.0848781989, -0.2471470552", \
                 "0.01373580477, 0.01240880138, 0.009008093567, 0.0001818823478, -0.02320031666, -0.08497197034, -0.2472412013", \
                 "0.01363815941, 0.01232568187, 0.008952426374, 0.00012545866, -0.02325848939, -0.08503108227, -0.2473009804", \
                 "0.01354305714, 0.01222810312, 0.00885176267, 2.19528896e-05, -0.02336339423, -0.08513389888, -0.2474031419", \
                 "0.01345763378, 0.01214367749, 0.008760307555, -7.469033668e-05, -0.02346342742, -0.08523512235, -0.2475003778", \
                 "0.01339371293, 0.01207696964, 0.008689218311, -0.0001626165294, -0.02355736936, -0.08532091233, -0.2475822877");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.001235359444;
      rise_capacitance : 0.001235404444;
      fall_capacitance : 0.001235314444;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        related_output_pin : "Q";
        timing_type : "min_pulse_width";
        rise_constraint("constraint_3_0_1") {
          index_1("0.01, 0.5, 1.5");
          values("0.1924479167, 0.8333333333, 2.5");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!D&!Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.005895744579, 0.005792640796, 0.005599602129, 0.00543334647, 0.005377580895, 0.005623528849, 0.006577323338");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009270965048, 0.009127761549, 0.008988124072, 0.008876551452, 0.00885563564, 0.009102079593, 0.00994757312");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "D&Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.005826620143, 0.005739642164, 0.005567589142, 0.005415970954, 0.005359623834, 0.005599277619, 0.006536926755");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009214987284, 0.009067309893, 0.008925833057, 0.00879475468, 0.008786726333, 0.009032708463, 0.009897650768");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!D&Q|D&!Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.005861182361, 0.00576614148, 0.005583595635, 0.005424658712, 0.005368602365, 0.005611403234, 0.006557125046");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009242976166, 0.009097535721, 0.008956978565, 0.008835653066, 0.008821180987, 0.009067394028, 0.009922611944");
        }
      }
    }
  }
}
