library("yaps_lpflow_isobufsrckapwr_16__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrckapwr_16 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16") {
    /*
      pin X: max_capacitance 1.71937 pF is the largest characterised load: its worst transition there, 1.1394 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 38.7872;
    cell_footprint : "sky130_fd_sc_hd__isobufsrckapwr";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.05456450916;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.05458979206;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.04676875606;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.01607358777;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.04299916126;
    pg_pin("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
    }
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
      capacitance : 0.002056447778;
      rise_capacitance : 0.002056653333;
      fall_capacitance : 0.002056242222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-9.876092294e-07, -1.170366167e-06, -1.411492722e-06, 2.229339123e-07, -7.218803336e-07, -2.922909909e-07, -2.48483835e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.783209706e-07, 1.776518531e-07, 2.091171176e-07, 4.536877923e-07, 1.060053664e-07, 5.236701514e-08, 3.1188861e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009074582302, 0.008985808962, 0.008830071063, 0.008634001909, 0.008515438524, 0.008758555863, 0.009938329341");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0176604545, 0.01745364382, 0.01722938928, 0.01707996731, 0.01712311772, 0.01751076246, 0.01881104486");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-9.876092294e-07, -1.170366167e-06, -1.411492722e-06, 2.229339123e-07, -7.218803336e-07, -2.922909909e-07, -2.48483835e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.783209706e-07, 1.776518531e-07, 2.091171176e-07, 4.536877923e-07, 1.060053664e-07, 5.236701514e-08, 3.1188861e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009074582302, 0.008985808962, 0.008830071063, 0.008634001909, 0.008515438524, 0.008758555863, 0.009938329341");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0176604545, 0.01745364382, 0.01722938928, 0.01707996731, 0.01712311772, 0.01751076246, 0.01881104486");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008100622222;
      rise_capacitance : 0.008101566667;
      fall_capacitance : 0.008099677778;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.62531467e-06, 5.015840355e-07, -9.928046937e-07, -1.753881321e-06, -7.525233659e-07, -3.241671578e-07, -1.400535504e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.06393147e-06, 7.135876755e-07, -1.105747314e-06, -1.951973481e-06, -8.504903459e-07, -3.703657778e-07, -1.608497064e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01248789564, -0.0127482443, -0.01283737484, -0.01287865791, -0.01289685631, -0.01291251264, -0.01292595621");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01260696816, 0.0127248067, 0.01280393836, 0.01284845589, 0.01288378769, 0.01290680256, 0.01292336139");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.62531467e-06, 5.015840355e-07, -9.928046937e-07, -1.753881321e-06, -7.525233659e-07, -3.241671578e-07, -1.400535504e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.06393147e-06, 7.135876755e-07, -1.105747314e-06, -1.951973481e-06, -8.504903459e-07, -3.703657778e-07, -1.608497064e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01248789564, -0.0127482443, -0.01283737484, -0.01287865791, -0.01289685631, -0.01291251264, -0.01292595621");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01260696816, 0.0127248067, 0.01280393836, 0.01284845589, 0.01288378769, 0.01290680256, 0.01292336139");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.1394;
      max_capacitance : 1.71937;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.220764, 0.221978, 0.22622, 0.239029, 0.274009, 0.38293, 0.79277", \
                 "0.226174, 0.227385, 0.231619, 0.24443, 0.279412, 0.388328, 0.79816", \
                 "0.23942, 0.240634, 0.244879, 0.257691, 0.292698, 0.401592, 0.81142", \
                 "0.271243, 0.272452, 0.276699, 0.289537, 0.324649, 0.433534, 0.84336", \
                 "0.344806, 0.346024, 0.350267, 0.363114, 0.398286, 0.507172, 0.917", \
                 "0.480356, 0.481573, 0.485819, 0.498655, 0.533768, 0.642667, 1.05249", \
                 "0.700396, 0.701611, 0.705867, 0.7187, 0.75381, 0.86274, 1.27259");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.2122696, 0.213553, 0.2180574, 0.2320841, 0.274808, 0.4272961, 1.0149426", \
                 "0.2170741, 0.2183577, 0.2228596, 0.2368911, 0.2796084, 0.4320909, 1.0197351", \
                 "0.2281996, 0.2294843, 0.2339951, 0.2480462, 0.2908038, 0.4432493, 1.0308856", \
                 "0.252388, 0.2536728, 0.2581855, 0.272251, 0.3150669, 0.4675025, 1.0551355", \
                 "0.29011, 0.291396, 0.295912, 0.309988, 0.352853, 0.505293, 1.092929", \
                 "0.336972, 0.338261, 0.342782, 0.356864, 0.399754, 0.552192, 1.139828", \
                 "0.379362, 0.380653, 0.385186, 0.399288, 0.442172, 0.594618, 1.182263");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.018853, 0.019634, 0.022415, 0.031748, 0.064814, 0.198121, 0.73667", \
                 "0.018894, 0.019687, 0.022478, 0.031811, 0.064843, 0.198127, 0.73667", \
                 "0.018889, 0.019673, 0.022495, 0.031851, 0.064995, 0.198146, 0.73668", \
                 "0.018907, 0.019682, 0.022481, 0.031876, 0.065118, 0.198163, 0.73669", \
                 "0.018906, 0.019696, 0.022477, 0.031889, 0.065113, 0.198158, 0.73669", \
                 "0.018924, 0.019706, 0.022492, 0.031899, 0.065107, 0.198181, 0.73669", \
                 "0.018978, 0.019749, 0.022585, 0.031984, 0.06517, 0.19818, 0.73669");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0202214, 0.0211386, 0.0245901, 0.0375137, 0.0891738, 0.3024588, 1.139392", \
                 "0.020286, 0.021231, 0.0246791, 0.0375662, 0.0891876, 0.3024619, 1.139393", \
                 "0.0203001, 0.0212047, 0.0246936, 0.0376185, 0.0892761, 0.302472, 1.139399", \
                 "0.0203139, 0.0212327, 0.0247063, 0.0376252, 0.0892603, 0.3024803, 1.1394", \
                 "0.020325, 0.021233, 0.024721, 0.037687, 0.089276, 0.302483, 1.1394", \
                 "0.020317, 0.021283, 0.024754, 0.037683, 0.089308, 0.302486, 1.1394", \
                 "0.020428, 0.021341, 0.024846, 0.037773, 0.089344, 0.302492, 1.1394");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1199617, 0.1211767, 0.1254215, 0.1382397, 0.1732211, 0.2821326, 0.6919686", \
                 "0.1246936, 0.125907, 0.1301452, 0.1429638, 0.1779458, 0.2868533, 0.6966881", \
                 "0.1358301, 0.1370471, 0.1412861, 0.1540686, 0.1889802, 0.2978644, 0.7076906", \
                 "0.1554731, 0.1566889, 0.1609347, 0.1737609, 0.2088584, 0.3177472, 0.7275755", \
                 "0.1805159, 0.181737, 0.1859838, 0.1988256, 0.2339477, 0.342866, 0.752699", \
                 "0.205663, 0.206877, 0.211129, 0.223965, 0.259079, 0.368044, 0.777901", \
                 "0.211382, 0.212607, 0.216874, 0.229736, 0.264883, 0.373954, 0.783854");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.187406, 0.188693, 0.193206, 0.207266, 0.250098, 0.402836, 0.99083", \
                 "0.192016, 0.193302, 0.197811, 0.211873, 0.254698, 0.40743, 0.99543", \
                 "0.203649, 0.204937, 0.209458, 0.223546, 0.26641, 0.419136, 1.00718", \
                 "0.229717, 0.231006, 0.235528, 0.249629, 0.292587, 0.445316, 1.03341", \
                 "0.286359, 0.287652, 0.292191, 0.306315, 0.349274, 0.502029, 1.09018", \
                 "0.389184, 0.390517, 0.395172, 0.409511, 0.452629, 0.60541, 1.19364", \
                 "0.565975, 0.567401, 0.572335, 0.58718, 0.63062, 0.78327, 1.37124");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0188376, 0.0196176, 0.0223995, 0.0317331, 0.0648068, 0.1981219, 0.7366708", \
                 "0.0188845, 0.0196725, 0.0224769, 0.0317968, 0.0648354, 0.1981287, 0.7366728", \
                 "0.0188727, 0.0196791, 0.0224813, 0.0318581, 0.0650279, 0.1981638, 0.7366843", \
                 "0.0188637, 0.0196808, 0.0224849, 0.0318733, 0.065111, 0.1981716, 0.736689", \
                 "0.0189609, 0.0197609, 0.0225585, 0.031975, 0.0651393, 0.1981863, 0.736687", \
                 "0.019025, 0.019779, 0.0226, 0.03203, 0.065228, 0.198213, 0.736695", \
                 "0.019309, 0.020107, 0.022886, 0.03231, 0.065345, 0.19827, 0.736689");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.020224, 0.021139, 0.024591, 0.037512, 0.089172, 0.302459, 1.13939", \
                 "0.020266, 0.021234, 0.024695, 0.037567, 0.089186, 0.302463, 1.13939", \
                 "0.020286, 0.021209, 0.024706, 0.037667, 0.089267, 0.302476, 1.1394", \
                 "0.02028, 0.021241, 0.024707, 0.037674, 0.089323, 0.30248, 1.1394", \
                 "0.020456, 0.021373, 0.02485, 0.037763, 0.089347, 0.302473, 1.1394", \
                 "0.021419, 0.022326, 0.025717, 0.03848, 0.089707, 0.302527, 1.1394", \
                 "0.023517, 0.024434, 0.027757, 0.040131, 0.09049, 0.30263, 1.13941");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08389766032, 0.08636087719, 0.0959109703, 0.1327160657, 0.2731411742, 0.8089665384, 2.878812524", \
                 "0.08390498764, 0.08637198451, 0.09592634362, 0.132725247, 0.2731458555, 0.8089681597, 2.878812705", \
                 "0.08389793546, 0.08636147632, 0.09591158743, 0.1327204448, 0.2731615733, 0.8089736175, 2.878816543", \
                 "0.08387350539, 0.08634221226, 0.09588947937, 0.1326936027, 0.2731532712, 0.8089609955, 2.878805901", \
                 "0.08377802461, 0.08624070147, 0.09579576258, 0.13260543, 0.2730474585, 0.8088605827, 2.878716828", \
                 "0.08359100245, 0.08605371531, 0.09561358242, 0.1324219718, 0.2728605083, 0.8086500525, 2.878516558", \
                 "0.08328706112, 0.08575252799, 0.0952917491, 0.1320812745, 0.272447631, 0.8082704752, 2.878179821");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07606734039, 0.07393737126, 0.06560673237, 0.03296705375, -0.09898574576, -0.6277231316, -2.694874998", \
                 "0.07610087362, 0.07390945249, 0.0656620816, 0.03297862698, -0.09899107453, -0.6277231863, -2.694876457", \
                 "0.07604763085, 0.07390045371, 0.06557971482, 0.0330369302, -0.0989287933, -0.6277071831, -2.6948604", \
                 "0.07608296464, 0.07394309551, 0.06559269261, 0.03300805799, -0.09901733551, -0.6277553333, -2.694891882", \
                 "0.07597146072, 0.07386375759, 0.0654771927, 0.03283517408, -0.09909379343, -0.6278136472, -2.694949566", \
                 "0.07565692379, 0.07358889266, 0.06524804776, 0.03258954114, -0.09945388836, -0.6281629421, -2.695261997", \
                 "0.07535268745, 0.07320320632, 0.06495288342, 0.0321155648, -0.0999057967, -0.6285463425, -2.695581461");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02932341444, 0.02932251893, 0.02932275662, 0.02932287438, 0.02932425418, 0.02932721805, 0.02932437323", \
                 "0.02930726907, 0.02930439177, 0.02929999266, 0.02930407941, 0.02930211661, 0.02930159029, 0.02930436326", \
                 "0.02921760577, 0.02921746627, 0.02921870655, 0.02921589031, 0.02919074351, 0.02919125759, 0.02919113256", \
                 "0.02884633197, 0.02884301367, 0.02884882236, 0.02885538051, 0.02883044251, 0.02882978839, 0.02882901716", \
                 "0.02854280333, 0.02854131742, 0.02853616051, 0.02853310307, 0.02852299886, 0.02852213954, 0.02852239072", \
                 "0.02835246873, 0.02835449823, 0.02834249412, 0.02833937367, 0.02832703747, 0.02832753355, 0.02832794672", \
                 "0.02837094231, 0.0283664738, 0.02837141489, 0.02836061025, 0.02837152285, 0.02836995972, 0.0283703639");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02381341824, 0.02380383233, 0.02383841942, 0.02380928538, 0.02381575738, 0.02382789585, 0.02382863483", \
                 "0.02381354181, 0.02388632391, 0.0238055598, 0.02384473395, 0.02386666255, 0.02386202863, 0.0238719116", \
                 "0.02385365455, 0.02386918585, 0.02390303673, 0.02373442609, 0.02375445029, 0.02380700057, 0.02381528334", \
                 "0.02357129697, 0.02357726487, 0.02363187696, 0.02354622111, 0.02365267231, 0.02365065559, 0.02363026256", \
                 "0.02300812013, 0.02297086462, 0.02308291291, 0.02306706107, 0.02306355026, 0.02304294674, 0.02302415032", \
                 "0.02269320033, 0.02261513523, 0.02264569752, 0.02257952667, 0.02263194727, 0.02269600135, 0.02267494592", \
                 "0.02281062459, 0.02282306168, 0.02271564137, 0.02278559013, 0.02265814033, 0.0227803308, 0.02278331078");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08396331618, 0.08642662502, 0.09597658163, 0.1327827831, 0.2732126399, 0.8090426023, 2.878886848", \
                 "0.08394116047, 0.08640968916, 0.09595892596, 0.1327636144, 0.2731853703, 0.8090095716, 2.878848597", \
                 "0.08391416527, 0.08637783388, 0.09593473782, 0.1327357361, 0.2731969096, 0.8090081483, 2.878868413", \
                 "0.08375201099, 0.08620626551, 0.09576295302, 0.1325695464, 0.2729948946, 0.8088046885, 2.878660452", \
                 "0.08336820776, 0.08582746596, 0.09537029201, 0.1321327446, 0.2724757499, 0.8083389931, 2.878283134", \
                 "0.08289068535, 0.08533242894, 0.09481277508, 0.1314271352, 0.2716018962, 0.8075230801, 2.877679614", \
                 "0.08260100528, 0.08501553245, 0.09440076488, 0.1307655131, 0.2705488114, 0.8065945306, 2.877108712");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0764478908, 0.07432460164, 0.06602077225, 0.03340547369, -0.09853352344, -0.6273076931, -2.694470785", \
                 "0.07641771447, 0.07433335916, 0.06605258797, 0.03338991243, -0.09853736773, -0.6273390244, -2.694496663", \
                 "0.07614167033, 0.07402018094, 0.06566179287, 0.0330755812, -0.09901742739, -0.6277674986, -2.694944505", \
                 "0.0757933649, 0.07368532142, 0.06539673693, 0.03268454034, -0.09923275744, -0.6279536556, -2.695099002", \
                 "0.07549935579, 0.07333315399, 0.06500628204, 0.03230306264, -0.09973841003, -0.6283685809, -2.695472908", \
                 "0.07509287715, 0.07295770674, 0.06460883688, 0.03173869701, -0.100458024, -0.6289179881, -2.695875821", \
                 "0.07471849648, 0.07250776166, 0.06411059609, 0.03095479033, -0.1013685234, -0.6295989762, -2.696253358");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.03525280223, 0.03525274672, 0.03525614109, 0.03526662387, 0.03530310265, 0.0353832906, 0.0354875303", \
                 "0.03442886783, 0.03442443506, 0.03442661604, 0.03443457565, 0.03447078687, 0.03455181603, 0.03466270318", \
                 "0.03375930181, 0.03375806299, 0.03374863154, 0.03375613761, 0.03370412611, 0.03377839822, 0.0338787589", \
                 "0.03331205628, 0.03332275132, 0.03331824937, 0.03332625565, 0.03334402976, 0.03341659593, 0.03351529776", \
                 "0.03299426506, 0.03299332446, 0.03298520304, 0.03299226013, 0.03301081547, 0.03307509604, 0.03317452863", \
                 "0.03304429613, 0.03304760576, 0.03305018879, 0.0330572283, 0.03307236386, 0.03310968564, 0.03316696851", \
                 "0.03549978018, 0.03549872146, 0.03549522042, 0.03549390171, 0.03549899246, 0.03549128321, 0.0354648553");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02955542423, 0.02954668192, 0.02956037949, 0.02956985427, 0.02963482525, 0.0297860538, 0.0300167741", \
                 "0.02930344523, 0.02924848826, 0.02921718024, 0.02926089145, 0.02929653927, 0.02948832423, 0.02971017958", \
                 "0.02881919821, 0.02879893699, 0.02888505134, 0.02873381541, 0.02881359991, 0.02891970682, 0.0291725581", \
                 "0.02818938588, 0.02815982212, 0.02814758197, 0.02826144805, 0.02830029656, 0.02839350693, 0.02861645376", \
                 "0.02778185926, 0.02781660546, 0.02782990764, 0.02781958213, 0.02792885567, 0.02800575604, 0.02824051983", \
                 "0.02885711813, 0.02884921376, 0.02884520339, 0.0288767481, 0.02897578346, 0.02903785704, 0.02922969711", \
                 "0.03340857798, 0.03346206466, 0.03342571902, 0.03350521491, 0.03334149086, 0.03355611941, 0.0337249069");
        }
      }
    }
  }
}
