library("yaps_lpflow_isobufsrc_4__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrc_4 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
    /*
      pin X: max_capacitance 0.254527 pF is the largest characterised load: its worst transition there, 1.40468 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.01100455976;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.01103140079;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.003207784038;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.004339741067;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.007395871415;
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
      capacitance : 0.002595738889;
      rise_capacitance : 0.002596022222;
      fall_capacitance : 0.002595455556;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008467241441, 0.008389808045, 0.008251428303, 0.008043886274, 0.007940001653, 0.008144009242, 0.00924556212");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02207379568, 0.02189294329, 0.0216700161, 0.02150013907, 0.02150851685, 0.02185135484, 0.0230725062");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008467241441, 0.008389808045, 0.008251428303, 0.008043886274, 0.007940001653, 0.008144009242, 0.00924556212");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02207379568, 0.02189294329, 0.0216700161, 0.02150013907, 0.02150851685, 0.02185135484, 0.0230725062");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.009679636111;
      rise_capacitance : 0.0096808;
      fall_capacitance : 0.009678472222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01245149652, -0.0127100418, -0.01294090617, -0.01310944804, -0.01320850986, -0.01328437559, -0.0133445934");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01248229788, 0.0126804468, 0.01289182983, 0.01305698096, 0.01318466694, 0.01327425721, 0.0133400826");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01245149652, -0.0127100418, -0.01294090617, -0.01310944804, -0.01320850986, -0.01328437559, -0.0133445934");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01248229788, 0.0126804468, 0.01289182983, 0.01305698096, 0.01318466694, 0.01327425721, 0.0133400826");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.40468;
      max_capacitance : 0.254527;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.118358, 0.120574, 0.126151, 0.13873, 0.164724, 0.220372, 0.35858", \
                 "0.123788, 0.126005, 0.131588, 0.144173, 0.170182, 0.225838, 0.36405", \
                 "0.137063, 0.139274, 0.144838, 0.157399, 0.183358, 0.239029, 0.37723", \
                 "0.16884, 0.171045, 0.1766, 0.189157, 0.215164, 0.270872, 0.4091", \
                 "0.242473, 0.24471, 0.25033, 0.263007, 0.289238, 0.345168, 0.48348", \
                 "0.375774, 0.378639, 0.385823, 0.401669, 0.432357, 0.492107, 0.63165", \
                 "0.591634, 0.595401, 0.604854, 0.625847, 0.66593, 0.73649, 0.88132");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0913008, 0.0952477, 0.106171, 0.136193, 0.2186421, 0.4469229, 1.0874636", \
                 "0.0961095, 0.1000534, 0.1109695, 0.1409718, 0.2234088, 0.4517157, 1.0922661", \
                 "0.1074057, 0.1113405, 0.1222165, 0.1520894, 0.2343505, 0.4627386, 1.1034316", \
                 "0.132694, 0.1365793, 0.147329, 0.1769714, 0.2590008, 0.4875585, 1.1286475", \
                 "0.1738763, 0.1778322, 0.1886482, 0.2181559, 0.299862, 0.528257, 1.169705", \
                 "0.225109, 0.22943, 0.240851, 0.270616, 0.351761, 0.579758, 1.221089", \
                 "0.269393, 0.274892, 0.288801, 0.321413, 0.402451, 0.629061, 1.270026");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.026356, 0.027626, 0.03095, 0.039354, 0.060866, 0.119701, 0.29401", \
                 "0.026412, 0.027675, 0.031012, 0.039409, 0.06091, 0.119715, 0.294", \
                 "0.026433, 0.027716, 0.031025, 0.039559, 0.061142, 0.119826, 0.29403", \
                 "0.026479, 0.027729, 0.031102, 0.039638, 0.061204, 0.119878, 0.29404", \
                 "0.028071, 0.029309, 0.032509, 0.040699, 0.061864, 0.120089, 0.29408", \
                 "0.040029, 0.041453, 0.045071, 0.053393, 0.072888, 0.126971, 0.296", \
                 "0.059715, 0.061533, 0.066192, 0.076647, 0.09777, 0.14715, 0.30493");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0452609, 0.0501332, 0.0639346, 0.1030848, 0.2136574, 0.5250562, 1.4040065", \
                 "0.0452833, 0.0501472, 0.0639463, 0.1030926, 0.2136631, 0.5250573, 1.4040071", \
                 "0.0452923, 0.0501661, 0.0639451, 0.1031106, 0.2136914, 0.5250686, 1.404012", \
                 "0.0454892, 0.0503207, 0.0640635, 0.1031269, 0.2136814, 0.5250733, 1.404014", \
                 "0.04815, 0.0527561, 0.0659342, 0.1040858, 0.2139054, 0.525076, 1.404012", \
                 "0.055452, 0.059652, 0.07163, 0.107273, 0.214994, 0.525555, 1.404011", \
                 "0.071689, 0.075924, 0.087142, 0.118475, 0.218695, 0.526627, 1.40468");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0170006, 0.0180031, 0.0207045, 0.0277523, 0.0460666, 0.0953541, 0.2324492", \
                 "0.0221155, 0.023033, 0.0255844, 0.0324901, 0.0507829, 0.1000812, 0.2371822", \
                 "0.0322373, 0.0334622, 0.0366322, 0.0441406, 0.0620399, 0.1112971, 0.2483986", \
                 "0.0453401, 0.0471866, 0.0520122, 0.0634815, 0.0876006, 0.1377354, 0.2747531", \
                 "0.0590655, 0.0619212, 0.0693736, 0.0872312, 0.1249347, 0.1958918, 0.335828", \
                 "0.064509, 0.068928, 0.080613, 0.108656, 0.168263, 0.279849, 0.473467", \
                 "0.035647, 0.042617, 0.06085, 0.105091, 0.199582, 0.376773, 0.681115");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.063526, 0.067503, 0.078436, 0.108149, 0.189597, 0.416908, 1.05712", \
                 "0.068142, 0.072072, 0.082956, 0.112808, 0.194765, 0.422583, 1.06307", \
                 "0.080263, 0.084131, 0.094864, 0.124501, 0.206546, 0.434971, 1.07602", \
                 "0.106179, 0.110228, 0.121134, 0.150646, 0.2324, 0.461046, 1.10279", \
                 "0.151157, 0.156712, 0.171275, 0.207196, 0.292083, 0.52058, 1.16269", \
                 "0.226322, 0.234977, 0.257158, 0.30871, 0.418751, 0.659175, 1.3017", \
                 "0.354201, 0.367507, 0.401752, 0.481452, 0.64441, 0.9566, 1.6231");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0131676, 0.0142951, 0.0173921, 0.0257593, 0.0487144, 0.1136274, 0.2980878", \
                 "0.0134281, 0.0144249, 0.017313, 0.0255452, 0.0486692, 0.113627, 0.2980913", \
                 "0.0189249, 0.0198326, 0.0221137, 0.028527, 0.0492165, 0.1136713, 0.2981078", \
                 "0.0299255, 0.0312031, 0.0345508, 0.0425583, 0.060319, 0.1157824, 0.2981229", \
                 "0.0492798, 0.0512868, 0.056403, 0.0683733, 0.0936402, 0.1439071, 0.3017666", \
                 "0.083238, 0.086523, 0.094849, 0.113922, 0.152341, 0.223925, 0.362564", \
                 "0.143468, 0.148947, 0.162863, 0.194318, 0.255843, 0.364912, 0.555636");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.044757, 0.049718, 0.063698, 0.103045, 0.213658, 0.525056, 1.404", \
                 "0.044822, 0.049776, 0.063734, 0.103054, 0.213663, 0.525057, 1.404", \
                 "0.044966, 0.049894, 0.063815, 0.103075, 0.213684, 0.525068, 1.40402", \
                 "0.049009, 0.053501, 0.066364, 0.103745, 0.213697, 0.525072, 1.40401", \
                 "0.067042, 0.071721, 0.084559, 0.118145, 0.218599, 0.525072, 1.40401", \
                 "0.107615, 0.112934, 0.127319, 0.164399, 0.258875, 0.536462, 1.40401", \
                 "0.18527, 0.192165, 0.210874, 0.258018, 0.36727, 0.62921, 1.42204");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02245968608, 0.02404015983, 0.02847888432, 0.04086232002, 0.07511799298, 0.1701608035, 0.4369675374", \
                 "0.02244923387, 0.02402952205, 0.02846705331, 0.04084343194, 0.07509421843, 0.1701497125, 0.4369608322", \
                 "0.02244516127, 0.02402051834, 0.02843904719, 0.04075998114, 0.07494462141, 0.1700425188, 0.4369182827", \
                 "0.0222744684, 0.02382718975, 0.02819144032, 0.04041001025, 0.07448876894, 0.1696677716, 0.4367203606", \
                 "0.0220899448, 0.02361608088, 0.02792342156, 0.04003724715, 0.07401151458, 0.1691801476, 0.4364113904", \
                 "0.0220670521, 0.02356633146, 0.02780678666, 0.03979258095, 0.07358831826, 0.1686301046, 0.4359471873", \
                 "0.0222845429, 0.02375338623, 0.0279191418, 0.03975176491, 0.0733098502, 0.1681201364, 0.4353786203");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.007576152438, 0.006244892912, 0.002461804199, -0.008515963256, -0.04078285376, -0.1342570874, -0.4002669688", \
                 "0.007602653874, 0.006276846187, 0.002487750154, -0.008482798941, -0.04074548645, -0.1342240574, -0.4002376311", \
                 "0.00760894225, 0.006287443225, 0.002486201513, -0.008481708783, -0.04077150321, -0.1342281282, -0.4002355993", \
                 "0.007507541102, 0.006167758575, 0.002352626441, -0.008684602574, -0.04092613432, -0.1343209102, -0.400267273", \
                 "0.007146220964, 0.005762907597, 0.001849972284, -0.00930424539, -0.04152791754, -0.1346932361, -0.4004445516", \
                 "0.00708791056, 0.005637238676, 0.001571905283, -0.009835172434, -0.04224455256, -0.1352611922, -0.4007515593", \
                 "0.007616160741, 0.006076260332, 0.001799261883, -0.00997283099, -0.04280307632, -0.1359421406, -0.4012306933");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.03172874493, 0.0333341397, 0.03779315253, 0.05005276958, 0.08388677247, 0.1785269885, 0.445206132", \
                 "0.03085938833, 0.03243894645, 0.03686409176, 0.04917774216, 0.08323711697, 0.1781007147, 0.4448996169", \
                 "0.03018758409, 0.03173586086, 0.03608951378, 0.04829045934, 0.08234537769, 0.1774481828, 0.4444643044", \
                 "0.0297075413, 0.03123546823, 0.03554437157, 0.04763332011, 0.08155183185, 0.1767277937, 0.4440183441", \
                 "0.02935707601, 0.03087607787, 0.03515281472, 0.0471706879, 0.08093740743, 0.1759280916, 0.4433333843", \
                 "0.02947680751, 0.03096080728, 0.03516182169, 0.04705271639, 0.08063812032, 0.1753697549, 0.442568889", \
                 "0.03228843952, 0.03363869253, 0.03753453125, 0.04887694688, 0.08174452176, 0.1757466625, 0.4423013254");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01356834513, 0.0121069017, 0.007967030131, -0.003769872819, -0.03702619173, -0.1311540565, -0.3973826484", \
                 "0.01324894613, 0.01180074765, 0.007693252161, -0.004004255036, -0.03718209823, -0.1312618563, -0.3974694069", \
                 "0.01273383189, 0.01130937266, 0.00725653058, -0.004305643264, -0.03738020031, -0.131333953, -0.3974813486", \
                 "0.0121054907, 0.01068555583, 0.006653847771, -0.004829290893, -0.03768867135, -0.1314677851, -0.3974937555", \
                 "0.01189754941, 0.01044224027, 0.00634063412, -0.005250278302, -0.03812224797, -0.1317334902, -0.3975885529", \
                 "0.01312221991, 0.01161396088, 0.007366587092, -0.004544289014, -0.03789905268, -0.1318057909, -0.3976489386", \
                 "0.01795138912, 0.01636048533, 0.01189558325, -0.0005458115197, -0.03494649204, -0.1302116801, -0.3969667358");
        }
      }
    }
  }
}
