library("yaps_lpflow_inputiso0p_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0099887382;
      when : "!SLEEP&A";
    }
    leakage_power() {
      value : 0.0147522564;
      when : "!SLEEP&!A";
    }
    leakage_power() {
      value : 0.0065477592;
      when : "SLEEP&A";
    }
    leakage_power() {
      value : 0.0065312244;
      when : "SLEEP&!A";
    }
    cell_leakage_power : 0.00945499455;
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
      capacitance : 0.001058874444;
      rise_capacitance : 0.001065463889;
      fall_capacitance : 0.001052285;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001392821986, -0.001388572693, -0.001387448241, -0.001387049711, -0.001386875775, -0.001386806176, -0.001386762037");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001382840834, 0.001382853107, 0.001384462119, 0.001385270689, 0.001385686005, 0.001385923904, 0.001386094583");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001392821986, -0.001388572693, -0.001387448241, -0.001387049711, -0.001386875775, -0.001386806176, -0.001386762037");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001382840834, 0.001382853107, 0.001384462119, 0.001385270689, 0.001385686005, 0.001385923904, 0.001386094583");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001090130556;
      rise_capacitance : 0.001090179444;
      fall_capacitance : 0.001090081667;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00151696104, 0.001435009722, 0.00134880062, 0.001271388058, 0.001296937757, 0.001546934938, 0.002338008497");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00364615818, 0.003515261982, 0.00342487544, 0.003387443398, 0.003430205957, 0.003643334998, 0.004294726037");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00151696104, 0.001435009722, 0.00134880062, 0.001271388058, 0.001296937757, 0.001546934938, 0.002338008497");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00364615818, 0.003515261982, 0.00342487544, 0.003387443398, 0.003430205957, 0.003643334998, 0.004294726037");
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
          values("0.1033252, 0.1096051, 0.1222697, 0.147114, 0.1999592, 0.3291565, 0.6674075", \
                 "0.1088027, 0.1150861, 0.127758, 0.1526086, 0.2054582, 0.3346563, 0.6729069", \
                 "0.1222084, 0.1284835, 0.1411418, 0.1659871, 0.2188454, 0.3480491, 0.6863018", \
                 "0.1544833, 0.1607347, 0.1733477, 0.1981824, 0.251075, 0.3803106, 0.7185797", \
                 "0.2280604, 0.2345913, 0.2475116, 0.2726076, 0.3257019, 0.4550322, 0.7933434", \
                 "0.3570077, 0.3655298, 0.3816474, 0.4103047, 0.4661628, 0.5965167, 0.9347193", \
                 "0.5671273, 0.5787383, 0.6004275, 0.6368542, 0.6993334, 0.8320659, 1.170828");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.07295038, 0.08086295, 0.09917934, 0.1431334, 0.255187, 0.5488989, 1.323417", \
                 "0.07713108, 0.0850425, 0.1033543, 0.1473091, 0.2593795, 0.5530929, 1.327605", \
                 "0.08509703, 0.09299177, 0.1112601, 0.1551838, 0.2672995, 0.5610592, 1.335585", \
                 "0.102149, 0.110155, 0.1284651, 0.1723528, 0.284543, 0.5784364, 1.353035", \
                 "0.1297887, 0.138303, 0.1572881, 0.2016413, 0.3140767, 0.6081147, 1.382846", \
                 "0.1618106, 0.1717128, 0.1923607, 0.2376481, 0.3501608, 0.6446377, 1.419464", \
                 "0.1750732, 0.1883267, 0.2139401, 0.2628397, 0.3756975, 0.669886, 1.445219");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01991714, 0.02389071, 0.03316524, 0.05570597, 0.1150938, 0.279746, 0.7235226", \
                 "0.01988366, 0.02385453, 0.03315721, 0.05569192, 0.115096, 0.2797459, 0.7235234", \
                 "0.01987043, 0.0238742, 0.03316887, 0.05569795, 0.1150964, 0.2797451, 0.7235235", \
                 "0.01992163, 0.02392882, 0.0332158, 0.0557511, 0.115107, 0.2797451, 0.7235234", \
                 "0.02189255, 0.02568454, 0.03454059, 0.05646832, 0.1153819, 0.2797954, 0.7235294", \
                 "0.03145682, 0.03563503, 0.04427115, 0.06457634, 0.1204236, 0.2814667, 0.7236796", \
                 "0.0470067, 0.05242492, 0.06258246, 0.08231485, 0.1327536, 0.2864557, 0.7256362");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02256359, 0.03065962, 0.05207991, 0.1103653, 0.2679227, 0.685875, 1.78956", \
                 "0.02256433, 0.03068177, 0.05207603, 0.1103691, 0.2679212, 0.6858758, 1.78956", \
                 "0.02255289, 0.03066784, 0.05209482, 0.1103689, 0.2679228, 0.6858754, 1.78956", \
                 "0.02330473, 0.03130698, 0.0524524, 0.1104697, 0.2679283, 0.6858753, 1.78956", \
                 "0.02590159, 0.0337539, 0.05448557, 0.1116646, 0.2682682, 0.6858766, 1.78956", \
                 "0.03248047, 0.03993254, 0.05921456, 0.1139086, 0.2691224, 0.6863869, 1.78956", \
                 "0.0460091, 0.05417971, 0.07218945, 0.1212424, 0.2708639, 0.6870479, 1.790205");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.106006, 0.1120976, 0.1244777, 0.1489148, 0.2013264, 0.3301942, 0.6682024", \
                 "0.1105389, 0.1166241, 0.1289994, 0.1534402, 0.2058554, 0.3347246, 0.6727335", \
                 "0.1196387, 0.1257112, 0.1380733, 0.1625124, 0.2149305, 0.3438007, 0.6818098", \
                 "0.1326529, 0.1387147, 0.1510629, 0.1754939, 0.2279162, 0.356788, 0.6947976", \
                 "0.1473782, 0.1534447, 0.1657986, 0.1902562, 0.2427154, 0.3716068, 0.7096147", \
                 "0.1574627, 0.1635225, 0.1758656, 0.200346, 0.2528486, 0.3817535, 0.719774", \
                 "0.1411953, 0.1472973, 0.1597016, 0.1842899, 0.2369203, 0.3658809, 0.7039102");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1187949, 0.1267005, 0.1449782, 0.1889128, 0.3010469, 0.5948282, 1.369374", \
                 "0.1237674, 0.1316727, 0.1499498, 0.1938837, 0.3060179, 0.5997997, 1.374345", \
                 "0.1371997, 0.1451045, 0.1633811, 0.207312, 0.3194479, 0.6132324, 1.387779", \
                 "0.1692039, 0.1771069, 0.1953792, 0.2392976, 0.3514413, 0.6452416, 1.419792", \
                 "0.2298912, 0.2378104, 0.2561114, 0.3000485, 0.4122304, 0.7061031, 1.480694", \
                 "0.3304158, 0.3383972, 0.3567454, 0.4007391, 0.5130036, 0.8070002, 1.581664", \
                 "0.5006418, 0.5088052, 0.5273573, 0.5715427, 0.6839942, 0.978075, 1.752845");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01857695, 0.02263321, 0.03205246, 0.05480431, 0.1144241, 0.279277, 0.7231668", \
                 "0.01857852, 0.02263348, 0.03203219, 0.05480243, 0.1144246, 0.2792777, 0.7231665", \
                 "0.01857956, 0.02263543, 0.03203475, 0.05480271, 0.1144244, 0.2792777, 0.7231665", \
                 "0.01857778, 0.022638, 0.03208238, 0.05481499, 0.114421, 0.2792773, 0.7231665", \
                 "0.01866282, 0.02273157, 0.03217728, 0.05489998, 0.1144826, 0.2792982, 0.7231671", \
                 "0.01874831, 0.02282497, 0.0322604, 0.05497802, 0.1145218, 0.2793026, 0.7231748", \
                 "0.019197, 0.02326101, 0.03264021, 0.05526323, 0.1146755, 0.2793388, 0.723173");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02270472, 0.03079741, 0.05217605, 0.1104071, 0.2679265, 0.6858751, 1.78956", \
                 "0.02270185, 0.03079266, 0.05217913, 0.1104064, 0.2679266, 0.6858751, 1.78956", \
                 "0.0226816, 0.03080106, 0.05218753, 0.1104028, 0.2679265, 0.6858756, 1.78956", \
                 "0.02268628, 0.03081767, 0.05219845, 0.1104089, 0.2679265, 0.6858758, 1.78956", \
                 "0.02292242, 0.03102892, 0.05240307, 0.1105243, 0.267942, 0.6858755, 1.78956", \
                 "0.02344614, 0.03152725, 0.05279028, 0.110782, 0.2680476, 0.6858999, 1.78956", \
                 "0.02479192, 0.03269296, 0.0536831, 0.111416, 0.2683008, 0.6859058, 1.789571");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009535741068, 0.01096198674, 0.01465906559, 0.02417459814, 0.04881875256, 0.1134749553, 0.2839828292", \
                 "0.009497426627, 0.01092297164, 0.01461859854, 0.02413464889, 0.04878303774, 0.1134397017, 0.2839461802", \
                 "0.009429622089, 0.01085157912, 0.01453633145, 0.0240439627, 0.04870344951, 0.1133711793, 0.2838812842", \
                 "0.009311976667, 0.01072033901, 0.01438096319, 0.02387072236, 0.04855028084, 0.1132511559, 0.283778968", \
                 "0.009206569218, 0.01059253728, 0.01421912315, 0.02367669685, 0.04836861657, 0.1131167534, 0.283681069", \
                 "0.009225763037, 0.01058640361, 0.01417183703, 0.02358432077, 0.04825911288, 0.1130450974, 0.2836576232", \
                 "0.009633305184, 0.0109650186, 0.01450183891, 0.02385315461, 0.04847837677, 0.1132674532, 0.2839282145");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006982382028, 0.005750690823, 0.002443705253, -0.006569467922, -0.03083972742, -0.09530818699, -0.2657295616", \
                 "0.006901736267, 0.005671179502, 0.002363244901, -0.006646527767, -0.030916182, -0.09538509452, -0.2658069618", \
                 "0.006801404469, 0.005569041903, 0.00225579941, -0.006755516902, -0.03102155433, -0.09548774408, -0.265908648", \
                 "0.006709491487, 0.005465545905, 0.002131959773, -0.006891808278, -0.03114158284, -0.09558955325, -0.2660014533", \
                 "0.006650425578, 0.005380618925, 0.002004812394, -0.007035392386, -0.03125301939, -0.09565582915, -0.266040855", \
                 "0.006809606477, 0.005501976725, 0.002069631349, -0.007021826048, -0.03123638556, -0.09559475627, -0.2659425294", \
                 "0.007470649644, 0.006108450844, 0.002599995008, -0.006573065108, -0.03083098079, -0.09517078877, -0.2654801278");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009625877117, 0.0110436597, 0.01472173035, 0.02422791905, 0.04889176376, 0.1135641916, 0.2840782816", \
                 "0.009619953772, 0.01103767263, 0.01471575733, 0.02422176656, 0.04888566276, 0.1135581916, 0.2840724704", \
                 "0.009595570595, 0.01101302882, 0.01469099849, 0.02419626558, 0.04886033782, 0.113533621, 0.284048098", \
                 "0.009529617061, 0.0109463956, 0.01462281854, 0.02412418197, 0.04879047793, 0.1134678852, 0.2839832309", \
                 "0.009447187356, 0.01085840642, 0.01452180257, 0.02401188468, 0.04868707768, 0.1133827865, 0.2839083003", \
                 "0.009374957967, 0.01077344545, 0.01441810216, 0.02389006638, 0.04857354423, 0.1132965206, 0.2838409148", \
                 "0.009323502658, 0.0107074177, 0.01432981363, 0.02378062137, 0.04846723158, 0.1132192785, 0.2837892742");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006397918757, 0.005189893017, 0.001912868973, -0.007111578194, -0.03142514758, -0.09593163222, -0.2663809884", \
                 "0.006378960712, 0.005170524212, 0.001892256008, -0.0071315797, -0.03144513162, -0.09595141018, -0.2664006663", \
                 "0.006276741575, 0.005070013995, 0.001784725431, -0.007237356897, -0.03154855388, -0.0960557269, -0.266505436", \
                 "0.006144537061, 0.004931970821, 0.001642386197, -0.00737851281, -0.03168714947, -0.09619217962, -0.266641331", \
                 "0.006004466316, 0.004792708276, 0.001492887052, -0.007527309235, -0.03182972834, -0.09633121623, -0.2667792087", \
                 "0.005875459347, 0.004653839287, 0.001343942563, -0.007680475985, -0.03196792845, -0.09645878422, -0.2669025122", \
                 "0.005751391678, 0.004512385238, 0.001179049275, -0.007844281173, -0.0321085707, -0.09657574889, -0.2670078354");
        }
      }
    }
  }
}
