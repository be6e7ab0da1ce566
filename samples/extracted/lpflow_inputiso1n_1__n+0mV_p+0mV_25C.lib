library("yaps_lpflow_inputiso1n_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso1n_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
    /*
      pin X: max_capacitance 0.140578871 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso1n";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.006869604885;
      when : "!A&SLEEP_B";
    }
    leakage_power() {
      value : 0.004312400437;
      when : "!A&!SLEEP_B";
    }
    leakage_power() {
      value : 0.004405713294;
      when : "A&SLEEP_B";
    }
    leakage_power() {
      value : 0.004309227974;
      when : "A&!SLEEP_B";
    }
    cell_leakage_power : 0.004974236648;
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
      capacitance : 0.002172455833;
      rise_capacitance : 0.002172470556;
      fall_capacitance : 0.002172441111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002472278272, -0.002507301691, -0.002522379276, -0.002529289996, -0.002531817941, -0.002534067423, -0.002536040912");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002495722808, 0.002507517389, 0.002518375824, 0.002523986624, 0.002529534739, 0.002533055157, 0.002535599488");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002472278272, -0.002507301691, -0.002522379276, -0.002529289996, -0.002531817941, -0.002534067423, -0.002536040912");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002495722808, 0.002507517389, 0.002518375824, 0.002523986624, 0.002529534739, 0.002533055157, 0.002535599488");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001542167778;
      rise_capacitance : 0.001542143889;
      fall_capacitance : 0.001542191667;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0004797618691, 0.0004185337537, 0.000328295952, 0.0002291849687, 0.0002111640997, 0.0003993629131, 0.001103808949");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.006904896069, 0.006766790854, 0.006659305452, 0.006605284469, 0.00664823014, 0.006849671193, 0.007478497843");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0004797618691, 0.0004185337537, 0.000328295952, 0.0002291849687, 0.0002111640997, 0.0003993629131, 0.001103808949");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.006904896069, 0.006766790854, 0.006659305452, 0.006605284469, 0.00664823014, 0.006849671193, 0.007478497843");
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
      max_capacitance : 0.1405788715;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.195311, 0.203844, 0.221552, 0.255516, 0.320806, 0.460137, 0.80358", \
                 "0.19937, 0.207897, 0.225604, 0.259571, 0.324871, 0.464214, 0.80766", \
                 "0.210293, 0.218787, 0.236407, 0.270368, 0.335696, 0.475069, 0.81856", \
                 "0.235728, 0.244232, 0.261884, 0.295833, 0.361176, 0.500589, 0.84413", \
                 "0.294257, 0.30275, 0.320379, 0.354314, 0.41969, 0.559152, 0.90273", \
                 "0.412301, 0.421673, 0.440904, 0.477119, 0.544971, 0.685715, 1.02939", \
                 "0.621114, 0.632377, 0.655237, 0.6972, 0.77217, 0.91924, 1.26539");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.060419, 0.0673199, 0.0844462, 0.1277705, 0.2401301, 0.5353286, 1.3139586", \
                 "0.0652366, 0.0721141, 0.0892083, 0.1325286, 0.2449053, 0.5401131, 1.3187431", \
                 "0.0766008, 0.0834588, 0.1005698, 0.1438409, 0.2563173, 0.5516036, 1.3302686", \
                 "0.0991408, 0.1060614, 0.1231499, 0.1663967, 0.2789822, 0.5744425, 1.3532025", \
                 "0.1299569, 0.137231, 0.154645, 0.198006, 0.310737, 0.60633, 1.38522", \
                 "0.163507, 0.171901, 0.190491, 0.234086, 0.346646, 0.642555, 1.421538", \
                 "0.17787, 0.189046, 0.211743, 0.257704, 0.369887, 0.665458, 1.444824");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.036302, 0.041598, 0.053325, 0.079157, 0.139737, 0.298781, 0.7407", \
                 "0.036329, 0.041634, 0.053361, 0.079187, 0.139758, 0.298786, 0.7407", \
                 "0.036347, 0.041679, 0.053573, 0.079314, 0.139852, 0.298815, 0.7407", \
                 "0.036344, 0.041684, 0.053555, 0.079428, 0.139873, 0.298834, 0.74071", \
                 "0.036461, 0.041806, 0.053645, 0.07953, 0.139937, 0.298846, 0.7407", \
                 "0.042229, 0.047742, 0.059729, 0.085315, 0.144373, 0.30069, 0.74092", \
                 "0.054737, 0.060918, 0.073926, 0.10035, 0.15883, 0.31093, 0.74468");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0240434, 0.032262, 0.054455, 0.1143075, 0.2733735, 0.6935364, 1.802904", \
                 "0.0241091, 0.0323026, 0.0544605, 0.1143095, 0.2733768, 0.6935379, 1.802906", \
                 "0.0241076, 0.0323482, 0.0545097, 0.1143371, 0.2733909, 0.6935453, 1.802908", \
                 "0.025034, 0.0330761, 0.0548986, 0.1144012, 0.2734003, 0.6935442, 1.802909", \
                 "0.0278848, 0.0354816, 0.0564841, 0.115111, 0.2736678, 0.693556, 1.802914", \
                 "0.034911, 0.041644, 0.060659, 0.116587, 0.274235, 0.694023, 1.802935", \
                 "0.048714, 0.05582, 0.072749, 0.122337, 0.275235, 0.694643, 1.803532");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.2023873, 0.2109171, 0.2286086, 0.2625127, 0.3276786, 0.4668139, 0.8100166", \
                 "0.2066184, 0.2151381, 0.2328246, 0.2667289, 0.3318974, 0.4710333, 0.8142381", \
                 "0.2157457, 0.2242453, 0.2418428, 0.2757444, 0.3409207, 0.4800546, 0.8232536", \
                 "0.2305091, 0.2390241, 0.2567098, 0.2906151, 0.3557906, 0.4949235, 0.8381205", \
                 "0.2489393, 0.2574523, 0.275129, 0.309039, 0.37422, 0.513355, 0.856553", \
                 "0.264517, 0.273029, 0.290715, 0.324615, 0.38982, 0.528987, 0.872208", \
                 "0.257007, 0.26552, 0.283193, 0.317101, 0.382344, 0.521565, 0.864792");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.127681, 0.134572, 0.151679, 0.195088, 0.307598, 0.602842, 1.38144", \
                 "0.132591, 0.139475, 0.156568, 0.199972, 0.312478, 0.607721, 1.38631", \
                 "0.145902, 0.15281, 0.16991, 0.213268, 0.325753, 0.620993, 1.39959", \
                 "0.17834, 0.185269, 0.202464, 0.245863, 0.358356, 0.653598, 1.43219", \
                 "0.24567, 0.252597, 0.269746, 0.31308, 0.425634, 0.720956, 1.49958", \
                 "0.358352, 0.365344, 0.38255, 0.425894, 0.53851, 0.833955, 1.61265", \
                 "0.544628, 0.551847, 0.56922, 0.61258, 0.72527, 1.02081, 1.79961");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0363029, 0.0415987, 0.0533225, 0.079156, 0.1397339, 0.298777, 0.7406942", \
                 "0.0363413, 0.0416398, 0.0533658, 0.0791932, 0.1397499, 0.2987842, 0.740696", \
                 "0.0363461, 0.0416834, 0.0535675, 0.0793476, 0.139836, 0.2988083, 0.740703", \
                 "0.0363488, 0.04168, 0.0535727, 0.0794174, 0.1398511, 0.2988243, 0.740705", \
                 "0.0364257, 0.0417498, 0.0535769, 0.079451, 0.139874, 0.298832, 0.740703", \
                 "0.036427, 0.04176, 0.053673, 0.079525, 0.13998, 0.298877, 0.740732", \
                 "0.036497, 0.04185, 0.053729, 0.079627, 0.140071, 0.298931, 0.740737");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.024405, 0.03252, 0.054539, 0.114232, 0.27323, 0.693396, 1.80278", \
                 "0.024489, 0.032571, 0.054546, 0.114237, 0.273234, 0.693398, 1.80278", \
                 "0.024482, 0.032603, 0.054651, 0.114265, 0.273249, 0.693403, 1.80279", \
                 "0.02451, 0.032629, 0.054644, 0.114267, 0.273264, 0.693406, 1.80278", \
                 "0.024739, 0.032858, 0.054796, 0.114296, 0.273267, 0.693409, 1.80279", \
                 "0.02551, 0.033498, 0.055222, 0.114458, 0.27332, 0.69342, 1.80278", \
                 "0.027422, 0.035024, 0.056178, 0.114849, 0.27346, 0.69342, 1.80279");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009286092432, 0.01070966873, 0.01438409629, 0.02383553981, 0.04842230091, 0.1130600862, 0.2835719647", \
                 "0.009270783113, 0.01069177506, 0.01436099473, 0.02381305463, 0.04840503206, 0.1130449105, 0.283557573", \
                 "0.009213048984, 0.01062494035, 0.0142960768, 0.02375510295, 0.04837648286, 0.113038406, 0.283560289", \
                 "0.009083401684, 0.01047633902, 0.0141028127, 0.02355130231, 0.04820392174, 0.1129074387, 0.2834514513", \
                 "0.008989873347, 0.01036514961, 0.01397281772, 0.02339300975, 0.0480568108, 0.1128043383, 0.2833841551", \
                 "0.009066561646, 0.01042198771, 0.01399433554, 0.02338082328, 0.04802410407, 0.1127958071, 0.2834191765", \
                 "0.009627843636, 0.01096010389, 0.0144917281, 0.02382464925, 0.04842216526, 0.1131859886, 0.2838427369");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009930841092, 0.008645675509, 0.005262255734, -0.003772276631, -0.02800102737, -0.09243403214, -0.2628432963", \
                 "0.009813055073, 0.008531520723, 0.005146261567, -0.003887991727, -0.02811595252, -0.09254829267, -0.2629572773", \
                 "0.009699849084, 0.008414556193, 0.005025250597, -0.004012598495, -0.0282426595, -0.09267417997, -0.2630833449", \
                 "0.009613710484, 0.008329574781, 0.004939749981, -0.004104599872, -0.0283344521, -0.09276212699, -0.2631683189", \
                 "0.009544240047, 0.008253354508, 0.004845361341, -0.004217054534, -0.02843921156, -0.09284521138, -0.2632373976", \
                 "0.009551160706, 0.008237516713, 0.00479236456, -0.0043126944, -0.02854144059, -0.09291499674, -0.2632800365", \
                 "0.009912143016, 0.008559930255, 0.005052639515, -0.004128956727, -0.02840000882, -0.0927579154, -0.2630915042");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009055617589, 0.01046650377, 0.0141325871, 0.02361492247, 0.04825405622, 0.1129109803, 0.2834176201", \
                 "0.009053487852, 0.01046525063, 0.01413111418, 0.02361330284, 0.04825186672, 0.112909769, 0.2834162478", \
                 "0.009044591302, 0.01045521522, 0.01410996035, 0.02359110771, 0.048229243, 0.1128871505, 0.2833946627", \
                 "0.008999766056, 0.01041190035, 0.0140770133, 0.02355311922, 0.04819332973, 0.1128529355, 0.2833597926", \
                 "0.008888254765, 0.01029089478, 0.01392907018, 0.02339855769, 0.04805235388, 0.1127315856, 0.2832475315", \
                 "0.008771009699, 0.01016503239, 0.01380323084, 0.0232643955, 0.04793278303, 0.1126438112, 0.2831793944", \
                 "0.008667292499, 0.01004849379, 0.01366641578, 0.0231095592, 0.04778587555, 0.112528087, 0.2830901765");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009484695829, 0.008202774633, 0.004818165262, -0.004218635215, -0.02844885184, -0.09288246601, -0.2632956772", \
                 "0.009457197612, 0.008175723174, 0.004790896001, -0.004247014356, -0.02847755372, -0.09291083611, -0.2633236438", \
                 "0.009388360522, 0.008107903261, 0.004721920125, -0.004318147892, -0.02854747478, -0.09298128217, -0.263394198", \
                 "0.009311024756, 0.008027284113, 0.004646705116, -0.004398621422, -0.02862763061, -0.0930608588, -0.2634733392", \
                 "0.009235541365, 0.007950054182, 0.004565138084, -0.004475072494, -0.02870758772, -0.09313901605, -0.2635502953", \
                 "0.009173971379, 0.007889724755, 0.004498857497, -0.004546743361, -0.02877631793, -0.09320423754, -0.2636138683", \
                 "0.009126298493, 0.007840893209, 0.004444212672, -0.004612178106, -0.02884289135, -0.09326254498, -0.2636656427");
        }
      }
    }
  }
}
