library("yaps_lpflow_inputiso1n_1__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_inputiso1n_1 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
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
  cell("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
    /*
      pin X: max_capacitance 0.151951996 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso1n";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0103113346;
      when : "!A&SLEEP_B";
    }
    leakage_power() {
      value : 0.007477320325;
      when : "!A&!SLEEP_B";
    }
    leakage_power() {
      value : 0.007695484874;
      when : "A&SLEEP_B";
    }
    leakage_power() {
      value : 0.007200611982;
      when : "A&!SLEEP_B";
    }
    cell_leakage_power : 0.008171187945;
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
      capacitance : 0.001093314444;
      rise_capacitance : 0.001093401667;
      fall_capacitance : 0.001093227222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.00134792139, -0.001391865984, -0.001414512823, -0.001422656081, -0.001425200791, -0.001427154041, -0.001428744582");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00139182675, 0.001400405796, 0.001411903517, 0.001418437459, 0.001423313429, 0.001426301179, 0.001428389298");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.00134792139, -0.001391865984, -0.001414512823, -0.001422656081, -0.001425200791, -0.001427154041, -0.001428744582");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00139182675, 0.001400405796, 0.001411903517, 0.001418437459, 0.001423313429, 0.001426301179, 0.001428389298");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001104921944;
      rise_capacitance : 0.001104958889;
      fall_capacitance : 0.001104885;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0008773809361, 0.0007936084195, 0.0006960879982, 0.0006300287896, 0.0007175290726, 0.00119966805, 0.002621301587");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004859651256, 0.004725094979, 0.004643837558, 0.00464662169, 0.004789890113, 0.00526112271, 0.006577779167");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0008773809361, 0.0007936084195, 0.0006960879982, 0.0006300287896, 0.0007175290726, 0.00119966805, 0.002621301587");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004859651256, 0.004725094979, 0.004643837558, 0.00464662169, 0.004789890113, 0.00526112271, 0.006577779167");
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
      max_capacitance : 0.1519519961;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.170041, 0.179052, 0.197378, 0.232139, 0.299517, 0.447803, 0.82186", \
                 "0.17376, 0.18274, 0.201056, 0.235818, 0.303204, 0.451498, 0.82556", \
                 "0.183612, 0.192586, 0.210834, 0.24557, 0.312976, 0.461306, 0.83542", \
                 "0.206193, 0.215176, 0.233445, 0.268169, 0.335604, 0.483983, 0.85816", \
                 "0.257242, 0.26626, 0.284569, 0.319333, 0.386853, 0.535306, 0.90952", \
                 "0.350069, 0.360228, 0.380691, 0.41871, 0.489775, 0.640335, 1.0145", \
                 "0.510577, 0.52257, 0.546643, 0.590536, 0.66879, 0.82491, 1.20119");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0529451, 0.0596673, 0.0757984, 0.1158542, 0.2191987, 0.4904183, 1.2056486", \
                 "0.0577658, 0.0644722, 0.0805651, 0.1206058, 0.2239658, 0.4951951, 1.2104261", \
                 "0.0691279, 0.0757923, 0.0918636, 0.1318582, 0.2352976, 0.5066006, 1.2218676", \
                 "0.0912094, 0.0979919, 0.1141064, 0.1540419, 0.2575941, 0.5290645, 1.2444245", \
                 "0.1207976, 0.1281809, 0.1448171, 0.1849098, 0.288602, 0.560185, 1.275665", \
                 "0.152383, 0.161543, 0.180065, 0.22072, 0.324143, 0.596067, 1.311612", \
                 "0.167152, 0.179534, 0.203316, 0.247676, 0.350972, 0.622498, 1.338478");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.030834, 0.036835, 0.049663, 0.077324, 0.143116, 0.319707, 0.80821", \
                 "0.030857, 0.036882, 0.049702, 0.07736, 0.143134, 0.319712, 0.80822", \
                 "0.030858, 0.0369, 0.049853, 0.077539, 0.143221, 0.319737, 0.80822", \
                 "0.030857, 0.036889, 0.049846, 0.077602, 0.143275, 0.319751, 0.80822", \
                 "0.031679, 0.037604, 0.050409, 0.077991, 0.143449, 0.319793, 0.80823", \
                 "0.038043, 0.044505, 0.058058, 0.085844, 0.149972, 0.32272, 0.80849", \
                 "0.049653, 0.056918, 0.071863, 0.100908, 0.16407, 0.33206, 0.81221");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0188659, 0.026387, 0.0467774, 0.1021781, 0.2497992, 0.6398468, 1.6697293", \
                 "0.0189194, 0.0264324, 0.0467916, 0.1021826, 0.2498015, 0.639849, 1.66973", \
                 "0.0188946, 0.0264751, 0.0468818, 0.1022044, 0.2498172, 0.6398518, 1.669732", \
                 "0.0201509, 0.027499, 0.0474505, 0.1023175, 0.2498129, 0.6398576, 1.669733", \
                 "0.0239127, 0.0306106, 0.0494862, 0.1032569, 0.2501644, 0.639872, 1.669738", \
                 "0.031858, 0.038252, 0.055001, 0.10528, 0.250805, 0.640431, 1.669766", \
                 "0.044778, 0.052655, 0.068998, 0.112925, 0.25245, 0.641214, 1.670498");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1737135, 0.1827309, 0.2010492, 0.2357465, 0.302978, 0.4510406, 0.8248296", \
                 "0.1776166, 0.1865997, 0.204908, 0.2396031, 0.3068368, 0.4548998, 0.8286901", \
                 "0.1857166, 0.194702, 0.2129738, 0.2476495, 0.3148882, 0.4629436, 0.8367286", \
                 "0.1978711, 0.2068549, 0.2251623, 0.2598625, 0.327091, 0.4751445, 0.8489275", \
                 "0.2124468, 0.2214282, 0.2397221, 0.27444, 0.341697, 0.489759, 0.863541", \
                 "0.224096, 0.233076, 0.25136, 0.286058, 0.35333, 0.501426, 0.875234", \
                 "0.216876, 0.225867, 0.244164, 0.278873, 0.346233, 0.494418, 0.868234");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.102286, 0.108971, 0.12502, 0.165038, 0.268348, 0.539481, 1.25461", \
                 "0.106905, 0.11359, 0.129621, 0.16963, 0.272936, 0.544067, 1.25919", \
                 "0.119528, 0.126241, 0.14236, 0.18234, 0.285621, 0.556747, 1.27188", \
                 "0.149231, 0.155947, 0.172072, 0.21207, 0.315379, 0.586524, 1.30166", \
                 "0.201584, 0.208338, 0.224481, 0.264518, 0.3679, 0.639126, 1.35428", \
                 "0.283697, 0.290551, 0.306745, 0.346767, 0.450221, 0.721565, 1.43678", \
                 "0.418827, 0.425993, 0.442436, 0.482488, 0.58603, 0.85744, 1.57275");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0308301, 0.0368325, 0.0496649, 0.0773313, 0.1431213, 0.319708, 0.8082113", \
                 "0.0308606, 0.0368822, 0.0497031, 0.077364, 0.1431391, 0.319712, 0.8082132", \
                 "0.0308593, 0.0368948, 0.0498465, 0.0775339, 0.143231, 0.3197312, 0.808221", \
                 "0.0308614, 0.0369001, 0.0498307, 0.0775954, 0.1432529, 0.3197409, 0.808223", \
                 "0.0309346, 0.0369531, 0.049955, 0.0776656, 0.143305, 0.319753, 0.80822", \
                 "0.030963, 0.036995, 0.049978, 0.077706, 0.143353, 0.319805, 0.808248", \
                 "0.031119, 0.037144, 0.050137, 0.077903, 0.143541, 0.319902, 0.808255");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.019045, 0.026488, 0.046744, 0.102019, 0.249607, 0.63968, 1.66959", \
                 "0.019118, 0.026561, 0.046764, 0.102023, 0.249612, 0.639681, 1.66959", \
                 "0.019118, 0.026576, 0.04688, 0.102048, 0.249624, 0.639691, 1.66959", \
                 "0.019154, 0.026626, 0.046874, 0.102058, 0.249641, 0.63969, 1.66959", \
                 "0.019588, 0.026961, 0.047108, 0.102126, 0.249658, 0.639688, 1.66959", \
                 "0.020518, 0.027755, 0.047634, 0.102317, 0.249708, 0.6397, 1.66959", \
                 "0.022537, 0.029424, 0.0487, 0.102771, 0.24982, 0.63971, 1.66959");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008477587491, 0.009923734232, 0.01364028555, 0.0231357006, 0.04774887628, 0.1124008123, 0.2829214802", \
                 "0.008470963253, 0.009910609751, 0.0136198395, 0.02311451136, 0.0477331904, 0.1123878398, 0.2829093913", \
                 "0.00841165304, 0.009839026146, 0.01353510453, 0.02303695129, 0.04768503789, 0.1123625384, 0.2828940573", \
                 "0.008309610223, 0.009705267752, 0.01335587088, 0.0228334026, 0.04751653225, 0.1122399179, 0.2827960489", \
                 "0.008304274509, 0.009673392018, 0.01327873427, 0.02271773581, 0.04740390857, 0.1121731975, 0.2827675277", \
                 "0.008646016427, 0.009982649007, 0.01353183021, 0.02290564043, 0.04755663522, 0.1123458884, 0.2829849779", \
                 "0.009893481214, 0.01119025104, 0.01467055767, 0.02395147336, 0.04851975343, 0.1132827715, 0.2839516463");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008538111951, 0.007232510312, 0.003839680826, -0.005179087444, -0.02939137112, -0.09381675114, -0.2642228269", \
                 "0.008420806793, 0.007114792331, 0.003722037124, -0.005297951337, -0.02950990846, -0.09393531201, -0.2643410279", \
                 "0.00830215166, 0.006994980066, 0.003596855072, -0.005428960971, -0.02964203169, -0.0940669156, -0.2644727761", \
                 "0.008210646043, 0.006903139892, 0.003502096865, -0.005534550776, -0.02974788293, -0.09416446062, -0.2645654679", \
                 "0.008164672449, 0.006843218178, 0.003408854027, -0.005659111555, -0.02986673443, -0.09425746141, -0.2646407628", \
                 "0.008372073887, 0.007004458647, 0.003503176465, -0.005636456285, -0.02987122806, -0.09423797067, -0.2645981613", \
                 "0.009434258554, 0.007992051183, 0.004379958387, -0.004880925557, -0.02919167609, -0.09356395117, -0.2639017717");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008141615804, 0.009572233208, 0.01327403792, 0.02278141211, 0.04740926479, 0.1120511042, 0.2825508212", \
                 "0.008134589861, 0.009565358645, 0.01326657476, 0.02277372179, 0.04740132931, 0.1120429557, 0.2825428744", \
                 "0.008106495073, 0.009539321977, 0.01323898037, 0.02273953328, 0.04736683282, 0.1120085276, 0.2825080856", \
                 "0.008032879684, 0.009463253009, 0.01315552204, 0.02266401007, 0.04730126829, 0.1119496041, 0.282449869", \
                 "0.007927479141, 0.009347029245, 0.0130217895, 0.02252721051, 0.04718566859, 0.1118561805, 0.2823654237", \
                 "0.007825759715, 0.009227094179, 0.01288395019, 0.02236885318, 0.0470458626, 0.1117476799, 0.2822742035", \
                 "0.007736334037, 0.0091190727, 0.01274625662, 0.022208188, 0.04689411624, 0.1116273603, 0.282177262");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.007993958744, 0.006690796988, 0.003298006825, -0.005726528171, -0.02994686147, -0.09437930468, -0.2647929346", \
                 "0.007954728461, 0.006645933785, 0.003252383121, -0.005772499635, -0.02999388053, -0.09442591631, -0.264839147", \
                 "0.007863672013, 0.006563016217, 0.003175741073, -0.005836673083, -0.03005982194, -0.0944925977, -0.2649059986", \
                 "0.007775964064, 0.006471415409, 0.003075648585, -0.005948654931, -0.03017177643, -0.09460371941, -0.265016546", \
                 "0.007703645901, 0.006396604245, 0.002998538462, -0.006033985294, -0.03025572313, -0.09468470715, -0.2650964363", \
                 "0.007639082975, 0.006331736579, 0.002930025614, -0.006105267081, -0.03032821218, -0.0947534942, -0.2651624285", \
                 "0.007603818757, 0.00629323866, 0.002880678736, -0.006168775278, -0.03039012306, -0.09480538627, -0.2652070058");
        }
      }
    }
  }
}
