library("yaps_lpflow_inputisolatch_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputisolatch_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
      pin Q: max_capacitance 0.140338503 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__inputisolatch";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.007176784167;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.008087480685;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.008075240476;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.007216652276;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.008156075815;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.007219300158;
      when : "!D&!SLEEP_B&Q";
    }
    cell_leakage_power : 0.007655255596;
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
      capacitance : 0.00178401;
      rise_capacitance : 0.001791005;
      fall_capacitance : 0.001777015;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.2153320312, 0.380859375, 0.638671875", \
                 "0.09814453125, 0.2504882812, 0.5009765625", \
                 "0.03955078125, 0.15234375, 0.3515625");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.00732421875, 0.1010742188, 0.1831054688", \
                 "-0.1977539062, -0.0966796875, -0.01904296875", \
                 "-0.4145507812, -0.328125, -0.2578125");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.1669921875, -0.3310546875, -0.57421875", \
                 "-0.04833984375, -0.2065429688, -0.4379882812", \
                 "0.0732421875, -0.0703125, -0.2900390625");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.02490234375, -0.07763671875, -0.146484375", \
                 "0.2153320312, 0.1201171875, 0.05419921875", \
                 "0.4379882812, 0.3515625, 0.2915039062");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002231405751, -0.002250214394, -0.002272823588, -0.002285991214, -0.002291817752, -0.00229646654, -0.0023002625");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002239323909, 0.002244283546, 0.002263457932, 0.002276697026, 0.002287444348, 0.00229419586, 0.00229895962");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002231405751, -0.002250214394, -0.002272823588, -0.002285991214, -0.002291817752, -0.00229646654, -0.0023002625");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002239323909, 0.002244283546, 0.002263457932, 0.002276697026, 0.002287444348, 0.00229419586, 0.00229895962");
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
      max_capacitance : 0.140338503;
      timing() {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.270521, 0.281974, 0.305523, 0.348751, 0.422649, 0.566237, 0.89909", \
                 "0.275796, 0.287251, 0.310801, 0.354032, 0.427939, 0.571535, 0.90439", \
                 "0.287322, 0.298755, 0.322278, 0.365523, 0.439475, 0.583123, 0.91604", \
                 "0.311079, 0.322538, 0.346078, 0.389324, 0.463304, 0.607002, 0.93999", \
                 "0.364003, 0.375453, 0.398973, 0.442175, 0.516149, 0.65987, 0.99288", \
                 "0.479506, 0.49147, 0.515897, 0.560176, 0.634867, 0.778925, 1.11201", \
                 "0.691278, 0.705099, 0.73317, 0.78319, 0.8645, 1.01428, 1.34986");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.1204042, 0.1294224, 0.1499273, 0.19678, 0.3075575, 0.5917906, 1.3346926", \
                 "0.1244647, 0.1334829, 0.153987, 0.2008365, 0.3116158, 0.5958461, 1.3387451", \
                 "0.1329842, 0.142024, 0.1625523, 0.2093613, 0.3201192, 0.6043506, 1.3472506", \
                 "0.1524592, 0.1614941, 0.1820385, 0.2287713, 0.3395043, 0.6237965, 1.3667485", \
                 "0.1925045, 0.2018688, 0.2228599, 0.269928, 0.380683, 0.665077, 1.408166", \
                 "0.252659, 0.26312, 0.285785, 0.334631, 0.446174, 0.730806, 1.474048", \
                 "0.31781, 0.331073, 0.358189, 0.411639, 0.525101, 0.809692, 1.553318");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.049021, 0.05612, 0.070905, 0.097551, 0.153662, 0.301134, 0.71454", \
                 "0.049041, 0.056141, 0.070924, 0.097573, 0.15368, 0.301143, 0.71454", \
                 "0.049075, 0.056218, 0.071046, 0.09769, 0.153779, 0.301186, 0.71455", \
                 "0.049078, 0.0562, 0.071081, 0.097728, 0.153835, 0.301186, 0.71455", \
                 "0.049094, 0.056224, 0.071109, 0.097788, 0.153867, 0.301201, 0.71455", \
                 "0.052476, 0.05968, 0.074414, 0.100486, 0.155373, 0.30177, 0.71467", \
                 "0.063419, 0.071473, 0.08765, 0.11445, 0.16822, 0.31085, 0.71816");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0337926, 0.0423328, 0.0642308, 0.1198961, 0.2688616, 0.6707336, 1.72852", \
                 "0.0338643, 0.0423911, 0.0642604, 0.1199036, 0.2688644, 0.670736, 1.72852", \
                 "0.033907, 0.0425685, 0.0644022, 0.1199751, 0.2688817, 0.6707433, 1.728523", \
                 "0.034008, 0.0425955, 0.0645141, 0.1199963, 0.2688934, 0.6707461, 1.728523", \
                 "0.0359616, 0.0444518, 0.0660549, 0.1208978, 0.269078, 0.670755, 1.728527", \
                 "0.041972, 0.050341, 0.071437, 0.124682, 0.270711, 0.671126, 1.728562", \
                 "0.055665, 0.064484, 0.084763, 0.13423, 0.274233, 0.671944, 1.729092");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.276935, 0.288409, 0.311967, 0.355139, 0.428909, 0.57226, 0.90482", \
                 "0.28164, 0.293111, 0.31667, 0.35984, 0.433614, 0.57696, 0.90954", \
                 "0.29223, 0.303665, 0.327175, 0.370342, 0.444139, 0.5875, 0.92008", \
                 "0.314066, 0.325513, 0.349029, 0.392167, 0.465973, 0.60933, 0.9419", \
                 "0.346257, 0.357715, 0.381224, 0.424363, 0.498165, 0.64152, 0.9741", \
                 "0.38518, 0.39664, 0.42019, 0.46333, 0.53717, 0.68057, 1.01315", \
                 "0.41793, 0.4294, 0.45292, 0.49606, 0.5699, 0.71333, 1.04594");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.214207, 0.223228, 0.243699, 0.290499, 0.401247, 0.685515, 1.428487", \
                 "0.218962, 0.227984, 0.248454, 0.295247, 0.405991, 0.690258, 1.433229", \
                 "0.230073, 0.239151, 0.259708, 0.306473, 0.417198, 0.701453, 1.444422", \
                 "0.252727, 0.261799, 0.28239, 0.329141, 0.439861, 0.724115, 1.467081", \
                 "0.28502, 0.294098, 0.314722, 0.361477, 0.472202, 0.756457, 1.499419", \
                 "0.323037, 0.332106, 0.3527, 0.399452, 0.51018, 0.794441, 1.5374", \
                 "0.351256, 0.360318, 0.380887, 0.42764, 0.538379, 0.822648, 1.565606");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.049061, 0.056145, 0.07085, 0.097465, 0.153639, 0.30112, 0.71453", \
                 "0.049081, 0.056165, 0.070868, 0.09749, 0.153659, 0.30113, 0.71453", \
                 "0.049125, 0.056213, 0.07099, 0.097593, 0.153762, 0.30118, 0.71454", \
                 "0.049119, 0.056249, 0.070988, 0.097644, 0.153791, 0.30118, 0.71455", \
                 "0.049108, 0.056222, 0.070981, 0.097637, 0.153816, 0.30118, 0.71454", \
                 "0.04919, 0.0563, 0.07111, 0.09776, 0.15387, 0.30124, 0.71456", \
                 "0.04924, 0.05637, 0.07117, 0.09783, 0.15393, 0.30128, 0.71458");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.033903, 0.042423, 0.06429, 0.119958, 0.268897, 0.670732, 1.728518", \
                 "0.033986, 0.042485, 0.06432, 0.119967, 0.268901, 0.670734, 1.728519", \
                 "0.034066, 0.04266, 0.064469, 0.120035, 0.268919, 0.670741, 1.728522", \
                 "0.034104, 0.042674, 0.064565, 0.120023, 0.268925, 0.670745, 1.728522", \
                 "0.034038, 0.04263, 0.064525, 0.120045, 0.268914, 0.670745, 1.728521", \
                 "0.034101, 0.042651, 0.06456, 0.120035, 0.268922, 0.670744, 1.728523", \
                 "0.034064, 0.042691, 0.064593, 0.120029, 0.268926, 0.67074, 1.728522");
        }
      }
      internal_power() {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.02010419782, 0.02147117592, 0.02503201594, 0.03426858814, 0.05816927347, 0.1203169284, 0.2827969445", \
                 "0.02004886931, 0.02141576523, 0.02497654669, 0.03421359818, 0.05811509049, 0.1202631102, 0.282741923", \
                 "0.0200171789, 0.02138242578, 0.02493935317, 0.03417252314, 0.05807287235, 0.1202227325, 0.2827029852", \
                 "0.01996166492, 0.02132771953, 0.024891445, 0.03410851148, 0.05800330846, 0.1201677531, 0.2826605139", \
                 "0.01986925129, 0.02122463959, 0.02475309168, 0.0339402545, 0.05781768261, 0.1200081258, 0.2825341619", \
                 "0.01987946791, 0.02121367309, 0.02471000228, 0.03384884239, 0.05768960678, 0.1198913353, 0.2824611101", \
                 "0.02035828121, 0.02166888115, 0.02512275775, 0.03420158701, 0.05798296096, 0.1201588807, 0.2827591726");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01864015144, 0.01733062386, 0.0139422262, 0.005090218961, -0.01829312237, -0.08003481287, -0.2422746535", \
                 "0.01858236269, 0.01727386641, 0.01388527015, 0.005033067018, -0.01835031405, -0.08009231487, -0.2423323319", \
                 "0.01850075558, 0.01719020094, 0.01379812105, 0.004944432199, -0.01843999945, -0.08018328092, -0.242424307", \
                 "0.01841475356, 0.01710437899, 0.0137154322, 0.004859882536, -0.01852622828, -0.08026821678, -0.242508353", \
                 "0.01834040653, 0.01703084803, 0.01363692852, 0.00476685656, -0.01862839371, -0.08036410721, -0.2425966288", \
                 "0.01838903713, 0.01706470819, 0.0136418363, 0.004730918285, -0.01868674906, -0.08041388542, -0.2426263611", \
                 "0.01890949127, 0.01754733097, 0.01406368267, 0.005075587026, -0.01841210426, -0.08014620343, -0.2423369784");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01895030146, 0.02031439998, 0.02386725633, 0.03308631524, 0.05697510376, 0.1191330581, 0.281630341", \
                 "0.01895002564, 0.02031409567, 0.02386702584, 0.03308566882, 0.05697394539, 0.119132162, 0.2816293208", \
                 "0.01895180628, 0.0203130414, 0.02386829491, 0.03308628138, 0.0569737451, 0.1191308835, 0.2816283566", \
                 "0.01895414048, 0.02032111319, 0.02387421404, 0.03309213632, 0.056978857, 0.1191353351, 0.2816323542", \
                 "0.0189593427, 0.02032729528, 0.02389289011, 0.0331102852, 0.05699753945, 0.1191533143, 0.2816487466", \
                 "0.01895318785, 0.02031850787, 0.0238722421, 0.03308822539, 0.05697319018, 0.119127651, 0.2816201631", \
                 "0.01892632874, 0.02029029617, 0.0238419381, 0.03305386095, 0.05693825594, 0.1190912925, 0.2815803445");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01676506906, 0.01545788622, 0.01207594737, 0.00323480852, -0.02015220632, -0.08191279551, -0.2441723312", \
                 "0.01676407486, 0.01545748651, 0.01207522026, 0.003233632724, -0.02015321205, -0.08191406958, -0.2441735113", \
                 "0.01673516676, 0.01542722634, 0.01204409545, 0.003203372041, -0.02018511898, -0.08194547145, -0.2442054343", \
                 "0.0166556312, 0.01534783325, 0.01196383148, 0.003121233077, -0.02026884842, -0.08202987761, -0.2442898116", \
                 "0.01656471342, 0.01525584136, 0.01187455471, 0.003028056643, -0.02036220931, -0.08212246786, -0.2443818602", \
                 "0.01648956385, 0.01518252791, 0.01179488776, 0.00294200179, -0.02045219288, -0.08221075031, -0.2444692344", \
                 "0.01643614232, 0.01512528329, 0.01173635454, 0.002873461109, -0.0205304794, -0.08228595717, -0.2445384538");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.001822180278;
      rise_capacitance : 0.001822467778;
      fall_capacitance : 0.001821892778;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        related_output_pin : "Q";
        timing_type : "min_pulse_width";
        rise_constraint("constraint_3_0_1") {
          index_1("0.01, 0.5, 1.5");
          values("0.2207682292, 0.8333333333, 2.5");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!D&!Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009206501013, 0.009140197087, 0.009001901683, 0.008817709026, 0.008714953236, 0.008872675235, 0.009686450314");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01392028503, 0.01380159157, 0.01365778546, 0.01352828347, 0.01346479072, 0.01365259305, 0.01440386277");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "D&Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009062192577, 0.00900227767, 0.008878876703, 0.008705349828, 0.008604108748, 0.008756762187, 0.009558094216");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01385245392, 0.01372958743, 0.01358416958, 0.01345057841, 0.01338942981, 0.01358222091, 0.0143403515");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!D&Q|D&!Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009134346795, 0.009071237378, 0.008940389193, 0.008761529427, 0.008659530992, 0.008814718711, 0.009622272265");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01388636948, 0.0137655895, 0.01362097752, 0.01348943094, 0.01342711026, 0.01361740698, 0.01437210714");
        }
      }
    }
  }
}
