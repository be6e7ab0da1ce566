library("yaps_lpflow_isobufsrckapwr_16__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrckapwr_16 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16") {
    area : 38.7872;
    cell_footprint : "sky130_fd_sc_hd__isobufsrckapwr";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0200831958;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.020115864;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.01665074772;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.083973132;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.03520573488;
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
      capacitance : 0.002056954722;
      rise_capacitance : 0.002057221111;
      fall_capacitance : 0.002056688333;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-1.131359435e-05, -4.084518372e-06, -1.172961071e-05, -5.397053791e-07, -3.674443331e-07, -2.480969148e-07, -1.524791898e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.156246345e-05, 3.475746228e-06, 1.739518295e-07, -1.501480291e-07, 8.39745889e-08, 4.515922921e-08, 2.64885822e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001516237002, -0.001554276099, -0.001726707257, -0.001940450577, -0.002081164406, -0.001883484106, -0.0007734055414");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02208226538, 0.02186478932, 0.02170777516, 0.02161412082, 0.02167071219, 0.02206559509, 0.02338421896");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008108286111;
      rise_capacitance : 0.008113288889;
      fall_capacitance : 0.008103283333;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-7.298586337e-05, -1.565018688e-05, -4.92658998e-06, -2.102811075e-06, -9.010227041e-07, -3.891973096e-07, -1.684204893e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.018211863e-05, -1.852577328e-05, -5.43960798e-06, -2.471139675e-06, -1.084322644e-06, -4.533595696e-07, -2.031477813e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.008271533563, -0.009142541924, -0.009515602175, -0.009771116062, -0.00996495714, -0.01012033048, -0.01024985451");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009054380837, 0.009219175276, 0.009617231425, 0.009758703938, 0.00994463406, 0.01011265772, 0.01024537389");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 1.71937;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1975335, 0.1991645, 0.2044508, 0.2185653, 0.2540239, 0.3626941, 0.7725034", \
                 "0.2032617, 0.2048889, 0.2101749, 0.22429, 0.2597498, 0.36842, 0.7782292", \
                 "0.2167762, 0.2183717, 0.2236508, 0.2377778, 0.2732253, 0.3818939, 0.7917045", \
                 "0.2487287, 0.2503788, 0.2556496, 0.2697764, 0.3052126, 0.4138797, 0.82369", \
                 "0.3220152, 0.3236601, 0.3289317, 0.3430577, 0.3784933, 0.4871606, 0.89697", \
                 "0.4532537, 0.4549303, 0.4602228, 0.4743081, 0.5097594, 0.6184434, 1.028257", \
                 "0.6666279, 0.6682845, 0.6735545, 0.6877064, 0.7231553, 0.8318744, 1.241699");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1804034, 0.1821455, 0.1876796, 0.2028965, 0.245949, 0.3983752, 0.9859766", \
                 "0.185432, 0.1871989, 0.1927334, 0.2079419, 0.2509979, 0.4034184, 0.9910208", \
                 "0.1968467, 0.1985638, 0.2041011, 0.219321, 0.2623799, 0.4148013, 1.002403", \
                 "0.2207127, 0.2224179, 0.2279642, 0.2431851, 0.2862536, 0.4386674, 1.026272", \
                 "0.2569325, 0.2586865, 0.2642112, 0.2794174, 0.3224686, 0.4748938, 1.062496", \
                 "0.30107, 0.3027803, 0.3083387, 0.3235835, 0.3666639, 0.5190832, 1.106693", \
                 "0.3385659, 0.3402878, 0.3458787, 0.3611708, 0.4042834, 0.5567125, 1.144333");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01485078, 0.01584934, 0.01929725, 0.02879273, 0.06153251, 0.1949746, 0.7337705", \
                 "0.0148863, 0.01581444, 0.0193108, 0.02878229, 0.0615381, 0.1949719, 0.733771", \
                 "0.0151118, 0.01586984, 0.01920139, 0.02865558, 0.06155198, 0.1949834, 0.7337722", \
                 "0.01503169, 0.01598743, 0.01898538, 0.02868021, 0.06152472, 0.19499, 0.733771", \
                 "0.01505121, 0.01597781, 0.01898453, 0.02868097, 0.06152964, 0.1949897, 0.7337712", \
                 "0.01462262, 0.01609687, 0.01909056, 0.02882947, 0.06151763, 0.1949977, 0.7337692", \
                 "0.01510097, 0.01606493, 0.01940128, 0.02878149, 0.06161943, 0.1950159, 0.7337718");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0159209, 0.0166112, 0.02055206, 0.03323994, 0.08456333, 0.2979517, 1.134904", \
                 "0.01579791, 0.01679494, 0.02041327, 0.03326271, 0.08454546, 0.2979489, 1.134906", \
                 "0.01590872, 0.01647522, 0.02057714, 0.03320625, 0.08456585, 0.2979559, 1.134903", \
                 "0.01570358, 0.0166984, 0.02049589, 0.03328277, 0.0845504, 0.2979616, 1.134905", \
                 "0.01578384, 0.01661623, 0.0204342, 0.03323029, 0.08455387, 0.2979477, 1.134905", \
                 "0.01583771, 0.01672881, 0.02059555, 0.03331154, 0.08458394, 0.2979645, 1.134906", \
                 "0.01590777, 0.01692823, 0.02069234, 0.03346768, 0.08463532, 0.2979723, 1.134906");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1034711, 0.1051324, 0.1104214, 0.1245256, 0.159976, 0.2686323, 0.6784402", \
                 "0.1086911, 0.1103319, 0.1156166, 0.1297334, 0.1651914, 0.2738489, 0.6836559", \
                 "0.1192507, 0.1209063, 0.1261886, 0.1402872, 0.1757412, 0.2844017, 0.6942086", \
                 "0.1364558, 0.1380924, 0.1433746, 0.1574805, 0.1929303, 0.3016016, 0.7114138", \
                 "0.1567222, 0.1583565, 0.1636395, 0.1777782, 0.2132324, 0.3219353, 0.7317492", \
                 "0.1742376, 0.1758995, 0.1811811, 0.1953123, 0.2307571, 0.3394995, 0.7493364", \
                 "0.1678859, 0.1695001, 0.1748243, 0.1889864, 0.2244877, 0.3333366, 0.7432111");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1557682, 0.1574928, 0.1630351, 0.1782769, 0.2214087, 0.3739946, 0.9618231", \
                 "0.160499, 0.1622666, 0.1678063, 0.1830375, 0.2261656, 0.3787527, 0.9665821", \
                 "0.1721557, 0.1738671, 0.1794135, 0.1946586, 0.2378012, 0.3904029, 0.9782662", \
                 "0.1977632, 0.1995287, 0.2050782, 0.2203072, 0.2634444, 0.4160526, 1.003933", \
                 "0.2510627, 0.2528637, 0.2584718, 0.2737707, 0.3169352, 0.4695842, 1.05754", \
                 "0.3446829, 0.3465174, 0.3523021, 0.3679139, 0.4112715, 0.5639365, 1.151939", \
                 "0.5082807, 0.5102433, 0.5164982, 0.5328001, 0.5765705, 0.7291459, 1.316945");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01456327, 0.0160172, 0.01911447, 0.02877727, 0.06146984, 0.194986, 0.7337674", \
                 "0.01475113, 0.01590522, 0.01923445, 0.02877746, 0.06150342, 0.1949782, 0.7337704", \
                 "0.01461721, 0.01600157, 0.01915352, 0.02878514, 0.06147818, 0.1949848, 0.7337683", \
                 "0.01477466, 0.0158815, 0.01924514, 0.02877417, 0.06151112, 0.194977, 0.7337709", \
                 "0.01512892, 0.01599061, 0.01911938, 0.02873635, 0.06152723, 0.1950153, 0.733772", \
                 "0.01508147, 0.01608237, 0.01908169, 0.02880299, 0.06165107, 0.1950312, 0.7337793", \
                 "0.01538067, 0.01612352, 0.0196409, 0.02901017, 0.0618646, 0.195067, 0.7337794");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01591501, 0.01651087, 0.02057199, 0.03321262, 0.08456491, 0.2979569, 1.134904", \
                 "0.01581322, 0.01678139, 0.0204287, 0.03326112, 0.08454984, 0.2979463, 1.134905", \
                 "0.01587302, 0.01651511, 0.02057214, 0.03318172, 0.08456312, 0.2979597, 1.134905", \
                 "0.01562316, 0.01687079, 0.02027389, 0.0332867, 0.08453238, 0.2979514, 1.134906", \
                 "0.01591167, 0.01705725, 0.02055647, 0.0334453, 0.08461877, 0.2979519, 1.134905", \
                 "0.01698768, 0.01766609, 0.02166733, 0.03410733, 0.08497334, 0.2980086, 1.134906", \
                 "0.01851093, 0.02002544, 0.02356861, 0.03588871, 0.08567101, 0.2980803, 1.134913");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.06049124777, 0.0629807446, 0.07264087157, 0.1097242464, 0.2506007569, 0.7864212533, 2.856124289", \
                 "0.06054648818, 0.06300039901, 0.07267307199, 0.1097873708, 0.2506401753, 0.7864617517, 2.856165687", \
                 "0.06051199653, 0.06297683336, 0.07267564233, 0.1097564252, 0.2506162317, 0.7864365481, 2.856140483", \
                 "0.0605253621, 0.06298227893, 0.07259079991, 0.1097361488, 0.2505796833, 0.7864039597, 2.856111675", \
                 "0.06053288468, 0.06302959952, 0.07273357449, 0.1098491514, 0.2507348238, 0.7865558602, 2.856262855", \
                 "0.06012675992, 0.06258657476, 0.07218548373, 0.1093124546, 0.2501373591, 0.7859654155, 2.855699411", \
                 "0.05976743075, 0.06228311758, 0.07187633856, 0.1089256214, 0.2496978759, 0.7855649923, 2.855353708");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.06910143977, 0.0669149326, 0.05868449957, 0.02648094243, -0.1047119711, -0.6333621007, -2.700534517", \
                 "0.06934433018, 0.06722712301, 0.05890481799, 0.02647923085, -0.1046919747, -0.6332685923, -2.700470259", \
                 "0.06923645253, 0.06703466336, 0.05867855433, 0.02647935319, -0.1046662203, -0.6333329099, -2.700510979", \
                 "0.0690218661, 0.06688907093, 0.05865813391, 0.02651577677, -0.1047941007, -0.6333822743, -2.700552405", \
                 "0.06879756668, 0.06667596752, 0.05847885249, 0.02639821735, -0.1048627362, -0.6334211378, -2.700588245", \
                 "0.06898412792, 0.06675865076, 0.05834569773, 0.02597909659, -0.1052681049, -0.6337869785, -2.700952267", \
                 "0.06834993875, 0.06621714358, 0.05799677256, 0.02568102142, -0.1058019981, -0.6342133217, -2.701272734");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.04337732223, 0.04337710607, 0.04337719546, 0.04337724709, 0.04337729188, 0.0433773461, 0.0433774951", \
                 "0.04332848755, 0.04332848739, 0.04332836078, 0.04332844841, 0.0433284932, 0.04332856543, 0.04332869642", \
                 "0.04306244599, 0.04306244583, 0.04306240922, 0.04306255085, 0.04306261364, 0.04306266786, 0.04306279886", \
                 "0.04252341438, 0.04252343222, 0.04252335961, 0.04252339324, 0.04252351003, 0.04252356426, 0.04252367725", \
                 "0.04221454407, 0.04221454391, 0.0422147593, 0.04221493693, 0.04221507172, 0.04221519795, 0.04221523894", \
                 "0.04235092891, 0.04235092876, 0.04235083815, 0.04235087178, 0.04235097057, 0.04235097079, 0.04235108379", \
                 "0.04366231076, 0.0436623106, 0.04366238199, 0.04366230762, 0.04366235241, 0.04366233463, 0.04366244763");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02419924023, 0.02419925807, 0.02419923946, 0.02419920109, 0.02419910188, 0.0241990481, 0.0241989271", \
                 "0.02411172355, 0.02411168739, 0.02411170478, 0.02411166641, 0.0241115492, 0.02411145943, 0.02411135642", \
                 "0.02391917599, 0.02391917583, 0.02391917522, 0.02391911885, 0.02391905564, 0.02391896586, 0.02391906086", \
                 "0.02356113438, 0.02356203422, 0.02356073761, 0.02356068124, 0.02356069003, 0.02356061826, 0.02356049725", \
                 "0.02313929607, 0.02313929591, 0.0231392773, 0.02313923893, 0.02313922972, 0.02313917595, 0.02313905494", \
                 "0.02335439491, 0.02335439476, 0.02335441215, 0.02335439178, 0.02335432857, 0.02335434679, 0.02335424379", \
                 "0.02500253876, 0.0250025566, 0.02500228599, 0.02500257162, 0.02500259841, 0.02500258063, 0.02500247763");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.06058338795, 0.06306088018, 0.07265452068, 0.1097939115, 0.2506616507, 0.7864890564, 2.856194473", \
                 "0.06048256976, 0.06296342797, 0.07264111039, 0.1097122819, 0.2505943302, 0.786410575, 2.856106271", \
                 "0.06053165489, 0.06303463503, 0.07267453526, 0.1097664783, 0.2506477876, 0.7864708716, 2.856154868", \
                 "0.060295426, 0.06276987603, 0.07245689878, 0.1095190501, 0.2503804837, 0.7862111243, 2.85592086", \
                 "0.06001284625, 0.06249188602, 0.07217372472, 0.109237294, 0.2499529742, 0.7858691073, 2.85569944", \
                 "0.05945526999, 0.06187976941, 0.07145490227, 0.1082546055, 0.248736868, 0.7847667477, 2.854829996", \
                 "0.05930368771, 0.06169845079, 0.07111628079, 0.1076074952, 0.2476580515, 0.7838284935, 2.854264694");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07015717395, 0.06797174818, 0.05956270668, 0.02724990748, -0.1039592113, -0.6326203416, -2.699833775", \
                 "0.06925537376, 0.06716133397, 0.05902501039, 0.02698737789, -0.1043007978, -0.632927459, -2.700117637", \
                 "0.06897273689, 0.06684604503, 0.05860791326, 0.02638606833, -0.1049025404, -0.6334992324, -2.700683632", \
                 "0.069034642, 0.06690813003, 0.05851629478, 0.02612271014, -0.1050435023, -0.6336005437, -2.700796878", \
                 "0.06858059425, 0.06646967002, 0.05826764472, 0.02581222603, -0.1055359918, -0.6340151727, -2.70115445", \
                 "0.06836510799, 0.06614598541, 0.05773524827, 0.02527179746, -0.106154678, -0.6345264843, -2.701557568", \
                 "0.06799613971, 0.06585295879, 0.05754422679, 0.02464900524, -0.1072006085, -0.6351829845, -2.7019201");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.05876805733, 0.0587693172, 0.05877412268, 0.05879170665, 0.05884740872, 0.05897586151, 0.05916056279", \
                 "0.05825532668, 0.05825646055, 0.05826101403, 0.05827759002, 0.0583319241, 0.05845643489, 0.05863566418", \
                 "0.05805885518, 0.05806002504, 0.05806450653, 0.05808068653, 0.05813350863, 0.05825789346, 0.05843993078", \
                 "0.05778908583, 0.0577895717, 0.05779365717, 0.05780850518, 0.05785715131, 0.0579746062, 0.05815055955", \
                 "0.05759628017, 0.05759725204, 0.05760072553, 0.05761343153, 0.0576552737, 0.05776092068, 0.05792868412", \
                 "0.05788768279, 0.05788816866, 0.05789007613, 0.05789738215, 0.05792270035, 0.05799299542, 0.05811881899", \
                 "0.06109493726, 0.06109506313, 0.06109565661, 0.0610976706, 0.06110529476, 0.06112886182, 0.06117958954");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("-0.006934239469, -0.006934223403, -0.006934178919, -0.006934107149, -0.006934046675, -0.006934052687, -0.006934161013", \
                 "-0.00734751292, -0.007347513053, -0.007347511768, -0.007347493979, -0.007347460499, -0.007347459307, -0.00734756222", \
                 "-0.007923532422, -0.007923534355, -0.007923542068, -0.007923556671, -0.007923571768, -0.007923590338, -0.007923702223", \
                 "-0.00854281857, -0.008542820503, -0.008542822831, -0.008542832025, -0.008542848893, -0.008542883602, -0.00854299905", \
                 "-0.008740894631, -0.008740894763, -0.008740897071, -0.00874090267, -0.008740915898, -0.008740948719, -0.008741064084", \
                 "-0.007511276213, -0.007511276344, -0.007511276866, -0.007511280648, -0.007511288454, -0.007511319382, -0.007511434613", \
                 "-0.002678497539, -0.002678497671, -0.002678498186, -0.002678500197, -0.002678509845, -0.002678542576, -0.002678661263");
        }
      }
    }
  }
}
