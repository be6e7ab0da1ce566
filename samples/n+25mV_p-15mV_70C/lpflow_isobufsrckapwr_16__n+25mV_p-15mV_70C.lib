library("yaps_lpflow_isobufsrckapwr_16__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_isobufsrckapwr_16 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16") {
    /*
      pin X: max_capacitance 1.71937 pF is the largest characterised load: its worst transition there, 1.06396 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 38.7872;
    cell_footprint : "sky130_fd_sc_hd__isobufsrckapwr";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.08524393066;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.0890640655;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.08125493715;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.04979510242;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.07633950893;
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
      capacitance : 0.002096965556;
      rise_capacitance : 0.00209713;
      fall_capacitance : 0.002096801111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-1.109863392e-06, -1.356826121e-06, -1.701765388e-06, 2.879448959e-06, -4.850412952e-07, -3.343750713e-07, -3.03352542e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.74371628e-07, 2.208249191e-07, 1.628531718e-07, 6.369401899e-08, 1.251969368e-07, 5.532140074e-08, 3.3579972e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009196116904, 0.009090139272, 0.008916171966, 0.008719256426, 0.008728159848, 0.009405830229, 0.01190665049");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01782119724, 0.01762130551, 0.01740228277, 0.01729237383, 0.01750091885, 0.01839078547, 0.02105445533");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-1.109863392e-06, -1.356826121e-06, -1.701765388e-06, 2.879448959e-06, -4.850412952e-07, -3.343750713e-07, -3.03352542e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.74371628e-07, 2.208249191e-07, 1.628531718e-07, 6.369401899e-08, 1.251969368e-07, 5.532140074e-08, 3.3579972e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009196116904, 0.009090139272, 0.008916171966, 0.008719256426, 0.008728159848, 0.009405830229, 0.01190665049");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01782119724, 0.01762130551, 0.01740228277, 0.01729237383, 0.01750091885, 0.01839078547, 0.02105445533");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.0082802;
      rise_capacitance : 0.008280694444;
      fall_capacitance : 0.008279705556;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.352867447e-06, 4.578988471e-07, -8.768025021e-07, -1.758817052e-06, -7.513627637e-07, -3.229913963e-07, -1.39523283e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.222895467e-06, 1.041161127e-06, -8.732577621e-07, -1.948320332e-06, -8.501392037e-07, -3.669178763e-07, -1.60724331e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01254201934, -0.01306790341, -0.01332722508, -0.01340604599, -0.01343301922, -0.01345247258, -0.01346794317");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01311944846, 0.01319029319, 0.01330892832, 0.01337683801, 0.01341993338, 0.01344701182, 0.01346524083");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.352867447e-06, 4.578988471e-07, -8.768025021e-07, -1.758817052e-06, -7.513627637e-07, -3.229913963e-07, -1.39523283e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.222895467e-06, 1.041161127e-06, -8.732577621e-07, -1.948320332e-06, -8.501392037e-07, -3.669178763e-07, -1.60724331e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01254201934, -0.01306790341, -0.01332722508, -0.01340604599, -0.01343301922, -0.01345247258, -0.01346794317");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01311944846, 0.01319029319, 0.01330892832, 0.01337683801, 0.01341993338, 0.01344701182, 0.01346524083");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.06396;
      max_capacitance : 1.71937;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.215858, 0.217107, 0.221501, 0.234986, 0.27238, 0.391096, 0.84035", \
                 "0.220902, 0.222152, 0.226536, 0.240024, 0.27742, 0.39613, 0.84538", \
                 "0.233186, 0.234436, 0.238832, 0.25233, 0.289767, 0.40845, 0.8577", \
                 "0.262705, 0.263955, 0.268354, 0.281878, 0.319417, 0.438093, 0.88734", \
                 "0.32934, 0.33059, 0.334997, 0.348523, 0.386096, 0.504773, 0.95402", \
                 "0.441729, 0.442981, 0.447384, 0.4609, 0.498422, 0.617116, 1.06637", \
                 "0.611634, 0.612881, 0.617285, 0.6308, 0.66832, 0.78705, 1.23632");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.2149752, 0.2162995, 0.2209128, 0.2349738, 0.275891, 0.4170651, 0.9596916", \
                 "0.2197489, 0.2210695, 0.2256832, 0.2397492, 0.2806648, 0.421831, 0.9644551", \
                 "0.2308859, 0.2322092, 0.2368289, 0.2509208, 0.2918948, 0.4330176, 0.9756316", \
                 "0.255598, 0.2569244, 0.2615476, 0.2756462, 0.316668, 0.4577765, 1.0003865", \
                 "0.295936, 0.297263, 0.301889, 0.316006, 0.357083, 0.498196, 1.040812", \
                 "0.348614, 0.349943, 0.354578, 0.368708, 0.409805, 0.550925, 1.093541", \
                 "0.406509, 0.407844, 0.4125, 0.426663, 0.46777, 0.608905, 1.151527");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.019179, 0.020042, 0.02313, 0.033417, 0.069827, 0.21796, 0.81346", \
                 "0.019235, 0.02011, 0.023181, 0.033486, 0.069857, 0.217965, 0.81346", \
                 "0.019219, 0.020114, 0.023218, 0.033538, 0.069985, 0.217984, 0.81348", \
                 "0.019241, 0.020108, 0.02318, 0.033591, 0.070032, 0.217988, 0.81347", \
                 "0.019228, 0.020096, 0.023225, 0.033574, 0.070079, 0.217999, 0.81348", \
                 "0.019266, 0.020152, 0.023265, 0.033615, 0.070117, 0.218003, 0.81348", \
                 "0.019337, 0.020211, 0.023316, 0.033707, 0.07018, 0.21802, 0.81348");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0215851, 0.0224911, 0.0258253, 0.0379384, 0.0853452, 0.2830692, 1.063951", \
                 "0.0216649, 0.0225502, 0.0259429, 0.03802, 0.0853628, 0.2830718, 1.063952", \
                 "0.0216798, 0.0225498, 0.0259348, 0.0381139, 0.0854544, 0.2830851, 1.063958", \
                 "0.0216418, 0.0225775, 0.0259498, 0.0381062, 0.0855014, 0.2830834, 1.063956", \
                 "0.0217, 0.022607, 0.025963, 0.038117, 0.085526, 0.283089, 1.06396", \
                 "0.021731, 0.022634, 0.026018, 0.038169, 0.085559, 0.283095, 1.06396", \
                 "0.021878, 0.022812, 0.026172, 0.038293, 0.085645, 0.283107, 1.06396");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1210068, 0.122255, 0.1266529, 0.1401463, 0.1775441, 0.2962515, 0.7455066", \
                 "0.1257092, 0.1269572, 0.1313475, 0.1448416, 0.1822392, 0.3009416, 0.7501961", \
                 "0.1368962, 0.1381394, 0.1425366, 0.1560325, 0.1934416, 0.312115, 0.7613626", \
                 "0.1578724, 0.1591197, 0.1635196, 0.1770283, 0.2145252, 0.3332054, 0.7824555", \
                 "0.1859428, 0.1871944, 0.1915987, 0.2051175, 0.2426325, 0.361358, 0.810617", \
                 "0.218158, 0.219407, 0.223812, 0.23732, 0.274844, 0.393614, 0.842909", \
                 "0.242818, 0.244078, 0.248514, 0.262073, 0.299666, 0.418559, 0.867911");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.186257, 0.187582, 0.192205, 0.206298, 0.247321, 0.388734, 0.93169", \
                 "0.190466, 0.191792, 0.196407, 0.210508, 0.25153, 0.392941, 0.9359", \
                 "0.20051, 0.201839, 0.206467, 0.220595, 0.261677, 0.40308, 0.9461", \
                 "0.222709, 0.224036, 0.228672, 0.24281, 0.283985, 0.425394, 0.96845", \
                 "0.269052, 0.270394, 0.275059, 0.289261, 0.330481, 0.471907, 1.01501", \
                 "0.346607, 0.347995, 0.352816, 0.3673, 0.408708, 0.550083, 1.09309", \
                 "0.477921, 0.479413, 0.484543, 0.499641, 0.54154, 0.68285, 1.22556");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0191684, 0.0200321, 0.0231185, 0.0334025, 0.0698194, 0.2179607, 0.8134655", \
                 "0.0192163, 0.020095, 0.0232084, 0.0334681, 0.0698517, 0.2179647, 0.8134671", \
                 "0.0192312, 0.0200786, 0.0231879, 0.0335448, 0.0700172, 0.2179944, 0.8134767", \
                 "0.0192088, 0.0200889, 0.0231861, 0.0335279, 0.0700414, 0.2179928, 0.813477", \
                 "0.0193093, 0.0201892, 0.0232833, 0.0336281, 0.0701166, 0.2180144, 0.813477", \
                 "0.019393, 0.020255, 0.023354, 0.033776, 0.070173, 0.21803, 0.813484", \
                 "0.019818, 0.020696, 0.023802, 0.034185, 0.070546, 0.218116, 0.81349");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.021585, 0.022484, 0.025832, 0.037937, 0.085344, 0.283069, 1.06395", \
                 "0.021667, 0.022571, 0.025938, 0.038016, 0.085358, 0.283072, 1.06395", \
                 "0.021661, 0.022589, 0.025953, 0.03809, 0.085465, 0.283079, 1.06396", \
                 "0.021677, 0.022559, 0.025955, 0.038107, 0.085524, 0.28309, 1.06396", \
                 "0.021997, 0.022915, 0.02624, 0.038353, 0.085574, 0.283085, 1.06396", \
                 "0.023137, 0.02406, 0.027384, 0.039306, 0.086104, 0.28317, 1.06396", \
                 "0.025343, 0.026266, 0.02955, 0.041224, 0.08712, 0.28331, 1.06397");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08781826827, 0.09023016694, 0.09962466727, 0.1361471236, 0.2764291205, 0.8122319393, 2.882073968", \
                 "0.08781986293, 0.0902344616, 0.09963594594, 0.1361590683, 0.2764394451, 0.812235064, 2.882074213", \
                 "0.08782918458, 0.09023366724, 0.09964125358, 0.136180108, 0.2764822648, 0.8122606036, 2.882094353", \
                 "0.08778880715, 0.09021053382, 0.09959641215, 0.1361463545, 0.2764747913, 0.8122408902, 2.882077159", \
                 "0.0876792115, 0.09009046217, 0.0994853585, 0.1360096509, 0.2763256677, 0.8121009465, 2.881945496", \
                 "0.08747127596, 0.08988814263, 0.09928581096, 0.1358094553, 0.2760874921, 0.811843691, 2.88170228", \
                 "0.0871975134, 0.08960430006, 0.0989884144, 0.1354762748, 0.2756707916, 0.8114687504, 2.8813763");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07700256603, 0.0748328887, 0.06643384904, 0.03359778741, -0.09821240978, -0.626586385, -2.693561848", \
                 "0.07705687728, 0.07481806195, 0.06647905229, 0.03361653066, -0.09821478053, -0.6265872797, -2.693561968", \
                 "0.07699009596, 0.07485447463, 0.06642685096, 0.03369079733, -0.09824260986, -0.626606631, -2.69356323", \
                 "0.07698120091, 0.07485319358, 0.06642814391, 0.03365474028, -0.09819761291, -0.6265643161, -2.693549193", \
                 "0.07693497726, 0.07469014993, 0.06634278826, 0.03349805063, -0.09835768655, -0.6267240117, -2.693673788", \
                 "0.07662149426, 0.07449379293, 0.06600432126, 0.03319351364, -0.09876165555, -0.6270342727, -2.693959317", \
                 "0.07633601246, 0.07419074313, 0.06575924947, 0.03277970984, -0.09916734135, -0.6274445485, -2.694259433");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02910442389, 0.02910548124, 0.02910462757, 0.02910505995, 0.02910746629, 0.02910794574, 0.02910559438", \
                 "0.02910354899, 0.02910139154, 0.02908936527, 0.02908895345, 0.0290888686, 0.02908746885, 0.02908992168", \
                 "0.02901779826, 0.02902478841, 0.02901411754, 0.02900462832, 0.02899046207, 0.02899234012, 0.02899136396", \
                 "0.02871943414, 0.02870723809, 0.02872168442, 0.0287047504, 0.02867803275, 0.0286740032, 0.02867361924", \
                 "0.02849158446, 0.02849488641, 0.02849646814, 0.02850347772, 0.02848560887, 0.02848634392, 0.02848500956", \
                 "0.02851446865, 0.0285091036, 0.02850234413, 0.02850268291, 0.02852910306, 0.02853247871, 0.02853129375", \
                 "0.02891886873, 0.02892108168, 0.02891660821, 0.0289194796, 0.02894829374, 0.0289487156, 0.02894780783");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02555276415, 0.0255469221, 0.02551538383, 0.02554356501, 0.02553155155, 0.0255346806, 0.02553809104", \
                 "0.02553703655, 0.0256113773, 0.02551378083, 0.02557559501, 0.02558458216, 0.02557298721, 0.02558216844", \
                 "0.02558137146, 0.02553993081, 0.02554632034, 0.02545017012, 0.02565300647, 0.02558888752, 0.02556230456", \
                 "0.02526925354, 0.02521591309, 0.02523993362, 0.025186807, 0.02530540515, 0.0252336002, 0.02525598804", \
                 "0.02466660246, 0.02475381501, 0.02465524474, 0.02470541472, 0.02474174027, 0.02473757032, 0.02471186936", \
                 "0.02469676441, 0.02463391816, 0.02471135549, 0.02462293627, 0.02477314062, 0.02468392247, 0.02469365991", \
                 "0.02543816949, 0.02539801404, 0.02535924517, 0.02537803216, 0.0252846839, 0.02543097956, 0.02541286199");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08790866567, 0.09032069284, 0.09971453673, 0.1362378002, 0.2765229437, 0.8123271454, 2.882166008", \
                 "0.08788450553, 0.09030459673, 0.09969689229, 0.1362213428, 0.276506305, 0.8123052853, 2.882143787", \
                 "0.0878574972, 0.09025929995, 0.09966702111, 0.1361928387, 0.2764959783, 0.8122814553, 2.882133096", \
                 "0.08764412703, 0.09005343561, 0.09945572015, 0.1359910566, 0.2762835692, 0.8120629201, 2.881910959", \
                 "0.08731061674, 0.08970844096, 0.0990878097, 0.1355365421, 0.2758429008, 0.8116882982, 2.881647034", \
                 "0.08706229199, 0.08944652568, 0.09874276788, 0.1349971281, 0.274901526, 0.8107890194, 2.880951686", \
                 "0.08730069443, 0.0896518075, 0.09883596155, 0.1347817401, 0.274215957, 0.8101511196, 2.880627333");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07733026969, 0.07516739887, 0.06676763076, 0.03397424427, -0.09781970223, -0.6262367726, -2.69322577", \
                 "0.07734644879, 0.07513254799, 0.06673304956, 0.0339799101, -0.09782910374, -0.6262592075, -2.693245253", \
                 "0.07710529075, 0.0748748115, 0.06651914265, 0.03368170829, -0.09813143011, -0.6265640751, -2.693565206", \
                 "0.07673818752, 0.07455580411, 0.06616669064, 0.03330592505, -0.09849544834, -0.6268573594, -2.693835938", \
                 "0.07637476197, 0.07422636219, 0.06581418893, 0.03283470737, -0.098966806, -0.6273315926, -2.694214919", \
                 "0.07609339007, 0.07391320175, 0.06539046995, 0.03241362622, -0.09979816388, -0.6278624826, -2.694569057", \
                 "0.07594693923, 0.0736898183, 0.06515461035, 0.03175416491, -0.1006267202, -0.6284745656, -2.694816565");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.03558591141, 0.03558622859, 0.03559033551, 0.03560261588, 0.03564528723, 0.03573336114, 0.03584155135", \
                 "0.03482509358, 0.03481641098, 0.03482054271, 0.03483177248, 0.03486801047, 0.03494824394, 0.03505986353", \
                 "0.03407483044, 0.03408609943, 0.03407493857, 0.03408809294, 0.03407219644, 0.03414757497, 0.03424784126", \
                 "0.03356473887, 0.03356741076, 0.03356215419, 0.03356644404, 0.03360694884, 0.03367838076, 0.03377548979", \
                 "0.03326577155, 0.03327437374, 0.03326402415, 0.03328324296, 0.0332981937, 0.03335811789, 0.03344545164", \
                 "0.03444876276, 0.03445016526, 0.03445116812, 0.03445363431, 0.03445847603, 0.03446665865, 0.03447567515", \
                 "0.04193432582, 0.04193473957, 0.04193252795, 0.04192940436, 0.04191451262, 0.04188957718, 0.04182626821");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.03132462741, 0.03131425619, 0.03130091571, 0.03134079908, 0.03139986843, 0.03155584914, 0.03178603615", \
                 "0.03124244918, 0.03128937758, 0.03125695131, 0.03122651288, 0.03130161467, 0.03147218834, 0.03169615853", \
                 "0.03086149204, 0.03092453983, 0.03085576277, 0.03089731214, 0.03082193644, 0.03100167897, 0.03124635026", \
                 "0.03037502007, 0.03038428536, 0.03036022059, 0.03045055224, 0.03045758244, 0.03054286176, 0.03078676259", \
                 "0.03057744095, 0.03052449214, 0.03050712795, 0.03066689616, 0.0304847253, 0.03078258069, 0.03098324244", \
                 "0.03334881696, 0.03333503646, 0.03338653112, 0.03328215651, 0.03347504063, 0.03354912845, 0.03372968315", \
                 "0.04286521022, 0.04291706257, 0.04286184455, 0.04291331136, 0.04279765742, 0.04303399018, 0.04318274821");
        }
      }
    }
  }
}
