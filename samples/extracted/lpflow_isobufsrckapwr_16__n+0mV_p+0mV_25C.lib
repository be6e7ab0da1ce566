library("yaps_lpflow_isobufsrckapwr_16__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrckapwr_16 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
    ngspice controls: .option method=gear; largest transient step 5e-12 s, at most 1/20 of the fastest edge; constraint searches: largest step 5e-12 s, 12 bisections.
    The transistor netlist is the kit's layout (libs.ref/sky130_fd_sc_hd/mag) after DRC and LVS, extracted by Magic with the wiring's resistance and capacitance (docs/layout.md).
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
      pin X: max_capacitance 1.71937 pF is the largest characterised load: its worst transition there, 1.208252 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 38.7872;
    cell_footprint : "sky130_fd_sc_hd__isobufsrckapwr";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.05454137142;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.05456916169;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.04674226006;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.01605113542;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.04297598215;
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
      capacitance : 0.002601552222;
      rise_capacitance : 0.002601788333;
      fall_capacitance : 0.002601316111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-2.758701187e-05, -2.762880019e-05, -2.788854055e-05, -2.042493188e-05, -2.709870652e-05, -2.696559522e-05, -2.682563701e-05");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.665696013e-05, 2.664472781e-05, 2.667885545e-05, 2.779516012e-05, 2.649175748e-05, 2.650970478e-05, 2.647563899e-05");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008474810265, 0.00839774088, 0.008259381835, 0.008052196721, 0.007948240283, 0.008151236845, 0.009251163861");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02218683424, 0.0220063311, 0.02178303203, 0.02161224652, 0.02161904408, 0.02195993864, 0.02317820918");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-2.758701187e-05, -2.762880019e-05, -2.788854055e-05, -2.042493188e-05, -2.709870652e-05, -2.696559522e-05, -2.682563701e-05");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.665696013e-05, 2.664472781e-05, 2.667885545e-05, 2.779516012e-05, 2.649175748e-05, 2.650970478e-05, 2.647563899e-05");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008474810265, 0.00839774088, 0.008259381835, 0.008052196721, 0.007948240283, 0.008151236845, 0.009251163861");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02218683424, 0.0220063311, 0.02178303203, 0.02161224652, 0.02161904408, 0.02195993864, 0.02317820918");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.009365383333;
      rise_capacitance : 0.009366572222;
      fall_capacitance : 0.009364194444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-7.048512768e-05, -6.9988808e-05, -6.996889467e-05, -7.07921958e-05, -7.074600726e-05, -7.073425526e-05, -7.07306601e-05");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("7.117046232e-05, 7.1603728e-05, 7.156411533e-05, 7.06495542e-05, 7.068785874e-05, 7.070877274e-05, 7.07201259e-05");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01230326296, -0.01256938039, -0.01282064293, -0.01300746344, -0.01311846608, -0.01320274089, -0.01326919506");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01232904224, 0.01253986541, 0.01277210807, 0.01295441896, 0.01309459012, 0.01319258151, 0.01326466254");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-7.048512768e-05, -6.9988808e-05, -6.996889467e-05, -7.07921958e-05, -7.074600726e-05, -7.073425526e-05, -7.07306601e-05");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("7.117046232e-05, 7.1603728e-05, 7.156411533e-05, 7.06495542e-05, 7.068785874e-05, 7.070877274e-05, 7.07201259e-05");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01230326296, -0.01256938039, -0.01282064293, -0.01300746344, -0.01311846608, -0.01320274089, -0.01326919506");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01232904224, 0.01253986541, 0.01277210807, 0.01295441896, 0.01309459012, 0.01319258151, 0.01326466254");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.208252;
      max_capacitance : 1.71937;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.247477, 0.24873, 0.253168, 0.26688, 0.304535, 0.419429, 0.84722", \
                 "0.252942, 0.254193, 0.258631, 0.272344, 0.310001, 0.424891, 0.85268", \
                 "0.266221, 0.267471, 0.271912, 0.285627, 0.323298, 0.438169, 0.86595", \
                 "0.297971, 0.299223, 0.303664, 0.317407, 0.35516, 0.470022, 0.8978", \
                 "0.372001, 0.373256, 0.377702, 0.391451, 0.429218, 0.544083, 0.97186", \
                 "0.513456, 0.514709, 0.519154, 0.532902, 0.570654, 0.685538, 1.11332", \
                 "0.743402, 0.744661, 0.749111, 0.762846, 0.80062, 0.91554, 1.34332");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.2371263, 0.2384509, 0.2431751, 0.2581868, 0.3034504, 0.460649, 1.0648446", \
                 "0.2419335, 0.2432588, 0.2479833, 0.262998, 0.3082551, 0.4654482, 1.0696411", \
                 "0.2531348, 0.2544626, 0.259192, 0.2742252, 0.3194991, 0.4766506, 1.0808356", \
                 "0.278177, 0.2795059, 0.2842373, 0.299287, 0.3445894, 0.5017395, 1.1059205", \
                 "0.31969, 0.321017, 0.325756, 0.340816, 0.386188, 0.543327, 1.147511", \
                 "0.372688, 0.374018, 0.378757, 0.393829, 0.439226, 0.596374, 1.200556", \
                 "0.424448, 0.42578, 0.430526, 0.445611, 0.491016, 0.648171, 1.25236");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.022395, 0.023215, 0.026211, 0.036599, 0.073679, 0.221102, 0.81759", \
                 "0.022478, 0.023307, 0.026297, 0.036678, 0.073712, 0.221107, 0.81759", \
                 "0.022483, 0.023287, 0.026339, 0.036814, 0.073875, 0.221125, 0.8176", \
                 "0.02248, 0.023304, 0.026291, 0.036776, 0.073923, 0.221146, 0.8176", \
                 "0.022461, 0.023311, 0.026319, 0.036804, 0.073904, 0.221141, 0.8176", \
                 "0.022483, 0.02332, 0.026319, 0.036775, 0.073928, 0.221155, 0.8176", \
                 "0.022519, 0.02339, 0.026416, 0.03685, 0.07403, 0.22115, 0.8176");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0239636, 0.0249719, 0.0287819, 0.0429329, 0.0977417, 0.322365, 1.208243", \
                 "0.0240658, 0.0250898, 0.028862, 0.0429831, 0.0977577, 0.3223672, 1.208247", \
                 "0.0240658, 0.0250929, 0.028923, 0.0431237, 0.097803, 0.3223686, 1.208251", \
                 "0.0240458, 0.0250915, 0.0288845, 0.0431223, 0.0978434, 0.3223829, 1.208251", \
                 "0.024064, 0.025086, 0.028941, 0.043079, 0.097864, 0.322375, 1.208252", \
                 "0.024105, 0.025128, 0.028916, 0.043089, 0.097878, 0.322384, 1.208249", \
                 "0.024198, 0.02521, 0.029026, 0.043174, 0.097918, 0.322385, 1.208252");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1352474, 0.1364999, 0.1409404, 0.1546583, 0.1923132, 0.307205, 0.7349986", \
                 "0.1399411, 0.1411957, 0.1456316, 0.1593505, 0.1970088, 0.311897, 0.7396891", \
                 "0.1511213, 0.1523682, 0.1568095, 0.1705227, 0.2081983, 0.323067, 0.7508456", \
                 "0.1715367, 0.1727938, 0.1772347, 0.1909727, 0.2287367, 0.3436073, 0.7713885", \
                 "0.1982581, 0.1995136, 0.2039691, 0.2177226, 0.2554987, 0.370412, 0.798194", \
                 "0.226045, 0.227302, 0.231754, 0.245496, 0.283287, 0.398236, 0.82604", \
                 "0.235901, 0.237162, 0.241625, 0.255383, 0.293217, 0.408263, 0.836104");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.208282, 0.209611, 0.214348, 0.229407, 0.274826, 0.432388, 1.03711", \
                 "0.21309, 0.214417, 0.219155, 0.234216, 0.279627, 0.43718, 1.04189", \
                 "0.225101, 0.226429, 0.231171, 0.246251, 0.291674, 0.449224, 1.05401", \
                 "0.251459, 0.25279, 0.257538, 0.272644, 0.31817, 0.475756, 1.08062", \
                 "0.308499, 0.309835, 0.31459, 0.329706, 0.375236, 0.532843, 1.13778", \
                 "0.413705, 0.415066, 0.419905, 0.435197, 0.480905, 0.638594, 1.24364", \
                 "0.593787, 0.595212, 0.600252, 0.615951, 0.66201, 0.8196, 1.42433");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0223937, 0.0232124, 0.0262075, 0.0365945, 0.0736803, 0.2211003, 0.8175864", \
                 "0.0224621, 0.0232991, 0.0262787, 0.0366727, 0.0737108, 0.2211125, 0.8175833", \
                 "0.0224799, 0.0232832, 0.0263218, 0.036798, 0.073876, 0.221131, 0.817599", \
                 "0.0224619, 0.0233098, 0.0263332, 0.0368043, 0.0739742, 0.2211469, 0.817596", \
                 "0.022538, 0.02336, 0.0264198, 0.036827, 0.0740098, 0.221154, 0.817602", \
                 "0.022587, 0.023437, 0.026461, 0.036894, 0.074079, 0.221179, 0.817604", \
                 "0.02286, 0.023689, 0.026716, 0.037149, 0.074213, 0.221246, 0.817609");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.023961, 0.024963, 0.028777, 0.042931, 0.097742, 0.322364, 1.20824", \
                 "0.024057, 0.025089, 0.028859, 0.042983, 0.097757, 0.322368, 1.20824", \
                 "0.024082, 0.025072, 0.02889, 0.04312, 0.097841, 0.322375, 1.20825", \
                 "0.02408, 0.025095, 0.02888, 0.043123, 0.097863, 0.322379, 1.20825", \
                 "0.024177, 0.025196, 0.029028, 0.043196, 0.097908, 0.322373, 1.20825", \
                 "0.024964, 0.025977, 0.029778, 0.043824, 0.098223, 0.322434, 1.20825", \
                 "0.026882, 0.027856, 0.031575, 0.045273, 0.09902, 0.32257, 1.20826");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08789939774, 0.09034817861, 0.09984761971, 0.1364882851, 0.2764084936, 0.8113887578, 2.88083352", \
                 "0.08790806009, 0.09035631896, 0.09985498607, 0.1364984054, 0.2764137539, 0.8113970782, 2.88084076", \
                 "0.08790921651, 0.09035117538, 0.09984860049, 0.1365200819, 0.2764174304, 0.8113908546, 2.880835617", \
                 "0.08787404327, 0.09033565814, 0.09982928524, 0.1364805706, 0.2763950191, 0.8113675434, 2.880813746", \
                 "0.08779568545, 0.09025852432, 0.09975630942, 0.1363968668, 0.2763006953, 0.8112753796, 2.880725004", \
                 "0.08763775978, 0.09009150864, 0.09958191376, 0.1362399131, 0.2761477016, 0.8111015059, 2.880557431", \
                 "0.08736322431, 0.08981114118, 0.0993126523, 0.1359257597, 0.2758259882, 0.8108226324, 2.880303398");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08881636177, 0.08665622463, 0.07825873374, 0.04528924112, -0.08730731038, -0.6165156121, -2.68381411", \
                 "0.08885696256, 0.08670067743, 0.07825753854, 0.04531934792, -0.08729468158, -0.6165128473, -2.683811633", \
                 "0.08879907312, 0.08669036199, 0.0782394471, 0.04530280448, -0.08728732103, -0.6165093028, -2.683810015", \
                 "0.08883774718, 0.08666747605, 0.07830159315, 0.04535035254, -0.08725743096, -0.6165174287, -2.683820138", \
                 "0.08875765498, 0.08659348586, 0.07821275295, 0.04520715234, -0.08728485516, -0.6165622049, -2.683855067", \
                 "0.08853857248, 0.08638685934, 0.07797923446, 0.04494177383, -0.08763328567, -0.6168178814, -2.684077568", \
                 "0.08832287303, 0.08610409191, 0.07772011903, 0.0446041604, -0.0880427551, -0.6171122589, -2.684352289");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.03975579992, 0.03975563161, 0.0397558693, 0.03975744326, 0.03975928207, 0.03976440419, 0.03976250458", \
                 "0.0397436898, 0.03974045969, 0.03973954718, 0.03973959834, 0.03974091515, 0.03974025208, 0.03974367866", \
                 "0.03968986645, 0.03970144674, 0.03970340523, 0.03967455559, 0.0396905676, 0.03968940233, 0.03969339952", \
                 "0.03943064361, 0.0394161977, 0.039425952, 0.03942566476, 0.03940813556, 0.03940745629, 0.03941140666", \
                 "0.03912306323, 0.03911015633, 0.03911468161, 0.03911578217, 0.03912522238, 0.03912446391, 0.03912858707", \
                 "0.03895556044, 0.03895198294, 0.03896336802, 0.03894167339, 0.03897774639, 0.03897880052, 0.03898243047", \
                 "0.03900691314, 0.03900743423, 0.03899987252, 0.03901928448, 0.03900499888, 0.03900457161, 0.03900519377");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01476989894, 0.01476932383, 0.01476659872, 0.01476635648, 0.01476338209, 0.01476836561, 0.0147682354", \
                 "0.01476014898, 0.01475385887, 0.01480433096, 0.01476798072, 0.01478133953, 0.01479293986, 0.01479765524", \
                 "0.01483635205, 0.01477852434, 0.01485022743, 0.01481976499, 0.0148056576, 0.01480625813, 0.01481087812", \
                 "0.01462243881, 0.0146262143, 0.014599299, 0.01455924616, 0.01458906596, 0.01464474829, 0.01465473046", \
                 "0.01414029443, 0.01415035373, 0.01413014341, 0.01419804737, 0.01403386858, 0.01412367171, 0.01412095127", \
                 "0.01381825804, 0.01381210654, 0.01381974222, 0.01385582039, 0.01379843739, 0.01382776592, 0.01380690687", \
                 "0.01390787262, 0.01397307131, 0.0139186988, 0.01401067596, 0.01395949756, 0.01391861709, 0.01394683865");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08796697285, 0.09041597265, 0.09991549697, 0.1365570833, 0.2764811742, 0.8114637469, 2.880905723", \
                 "0.08795934321, 0.09040884731, 0.099907579, 0.1365512522, 0.2764683216, 0.8114507128, 2.880890888", \
                 "0.08793827502, 0.09038165854, 0.09988924605, 0.1365527363, 0.2764483827, 0.8114230302, 2.880878325", \
                 "0.08780942464, 0.09025347387, 0.09975755041, 0.1364062406, 0.2763312191, 0.8113117995, 2.880769433", \
                 "0.08748514742, 0.08992914208, 0.09941681819, 0.1360357834, 0.2759238454, 0.8109472493, 2.880447179", \
                 "0.08702823685, 0.0894627807, 0.09890388838, 0.1354119096, 0.2751726862, 0.8102903802, 2.87992152", \
                 "0.08670986235, 0.0891160017, 0.09847959878, 0.1347635291, 0.2742622007, 0.8095539169, 2.879440818");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08912705044, 0.08697028224, 0.07857521456, 0.04562487687, -0.08697553219, -0.6162139795, -2.683510187", \
                 "0.08914835574, 0.08694968384, 0.07857373154, 0.04560870472, -0.08698247185, -0.6162106607, -2.683519865", \
                 "0.08894904603, 0.08676743755, 0.07835309106, 0.04539918736, -0.0872258863, -0.6164546728, -2.683773976", \
                 "0.08866600639, 0.08648639562, 0.07812741616, 0.04514874032, -0.08748886914, -0.6166693868, -2.683965705", \
                 "0.08832181329, 0.08616038194, 0.07781110206, 0.04471127925, -0.08789004077, -0.6170102749, -2.684281199", \
                 "0.08801384388, 0.08583412373, 0.07739293341, 0.04435196068, -0.08844020273, -0.6174334048, -2.684618443", \
                 "0.08769443314, 0.08554542049, 0.07704549356, 0.04366486993, -0.08925927652, -0.6179706363, -2.684921981");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.04894381363, 0.04894547196, 0.04895079452, 0.04897338751, 0.04904297761, 0.049207484, 0.04944050545", \
                 "0.04811283209, 0.04810988664, 0.04811466728, 0.04813569845, 0.04820492206, 0.04836379477, 0.04860004422", \
                 "0.0473452268, 0.04735359941, 0.04734489711, 0.04733003117, 0.04737765666, 0.04752688891, 0.04775828041", \
                 "0.04679919155, 0.04680398671, 0.04680687151, 0.0468195067, 0.04685458353, 0.0469949411, 0.04721203017", \
                 "0.04639936194, 0.0464056507, 0.04641137594, 0.0464189788, 0.0464492089, 0.04657356777, 0.04677998226", \
                 "0.04636824254, 0.04636828189, 0.04637383031, 0.04637314463, 0.04641635885, 0.0465034455, 0.04667317216", \
                 "0.04846100183, 0.04846427851, 0.04846249069, 0.04846567207, 0.04846389348, 0.04848056065, 0.0485171978");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02003744803, 0.02003566656, 0.02004013412, 0.02005975171, 0.02012245321, 0.0202753586, 0.02050121605", \
                 "0.01974050129, 0.01977346404, 0.01975907648, 0.01978938845, 0.01983299626, 0.01997814937, 0.02020743822", \
                 "0.0194190476, 0.01945104701, 0.01947033471, 0.01944514577, 0.01948155726, 0.01961337631, 0.01985735701", \
                 "0.01895570255, 0.01897813411, 0.01893496231, 0.0189558289, 0.01908490173, 0.0191609867, 0.01938239577", \
                 "0.01870573194, 0.0187061689, 0.01863971054, 0.0187466734, 0.0187715683, 0.01885035657, 0.01908291786", \
                 "0.01969143254, 0.01970124949, 0.01971419951, 0.01961716343, 0.01974928685, 0.0198150057, 0.02003895556", \
                 "0.02412440783, 0.02408173591, 0.02407886809, 0.02416985527, 0.02421291648, 0.02422604485, 0.0244048568");
        }
      }
    }
  }
}
