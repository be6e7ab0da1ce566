library("yaps_lpflow_inputiso0p_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
      capacitance : 0.001058550278;
      rise_capacitance : 0.001064995556;
      fall_capacitance : 0.001052105;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001236430333, -0.001197203001, -0.001191305983, -0.00118779024, -0.001186279563, -0.001185632852, -0.001185359774");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001163891267, 0.001165886319, 0.001177412477, 0.00118154148, 0.001183160337, 0.001183918288, 0.001184294506");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001089609722;
      rise_capacitance : 0.001089351667;
      fall_capacitance : 0.001089867778;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0008185969067, 0.0006659519058, 0.000640017125, 0.0005522960183, 0.000579652444, 0.0008295087542, 0.001620590184");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004334590187, 0.004196988866, 0.004125619925, 0.004091857418, 0.004147172884, 0.004360537614, 0.005012077104");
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
          values("0.1025877, 0.1088878, 0.1216178, 0.1464904, 0.1993238, 0.3284971, 0.6667408", \
                 "0.1083551, 0.1146534, 0.1273895, 0.1522695, 0.2051077, 0.3342819, 0.6725254", \
                 "0.1220174, 0.1282783, 0.1409822, 0.1658629, 0.2187126, 0.3478918, 0.6861381", \
                 "0.1544121, 0.1606546, 0.1733012, 0.1981765, 0.2510616, 0.3802726, 0.7185362", \
                 "0.2279884, 0.2345411, 0.2474782, 0.2726266, 0.3257198, 0.4550281, 0.7933324", \
                 "0.3569326, 0.3654875, 0.3815962, 0.4103214, 0.4662063, 0.5965472, 0.934742", \
                 "0.5671091, 0.578697, 0.600378, 0.6368313, 0.6993544, 0.8320912, 1.170847");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.07256735, 0.08047695, 0.09879269, 0.1426846, 0.2546954, 0.5483916, 1.322903", \
                 "0.0770571, 0.08498077, 0.1032701, 0.1471523, 0.2591951, 0.5528974, 1.327406", \
                 "0.08528202, 0.0931968, 0.1114291, 0.1553061, 0.2674002, 0.5611616, 1.335691", \
                 "0.1022694, 0.1102446, 0.1285679, 0.1724175, 0.2845732, 0.5784598, 1.353055", \
                 "0.1298359, 0.1383949, 0.1573904, 0.2017085, 0.3141168, 0.6081419, 1.382869", \
                 "0.1617744, 0.1717143, 0.1924238, 0.2377149, 0.3501918, 0.6446595, 1.419481", \
                 "0.1750299, 0.1882991, 0.2139317, 0.2628864, 0.3757293, 0.6699056, 1.445233");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02046878, 0.02424902, 0.03365505, 0.05601748, 0.1152081, 0.2797705, 0.7235369", \
                 "0.02044561, 0.02425823, 0.03365274, 0.05601776, 0.1152084, 0.27977, 0.7235368", \
                 "0.02028647, 0.02448317, 0.03351997, 0.05599726, 0.1152035, 0.2797555, 0.7235326", \
                 "0.02036516, 0.02453542, 0.03359542, 0.05600894, 0.1152043, 0.2797613, 0.7235311", \
                 "0.02223479, 0.02617766, 0.03496468, 0.05680116, 0.1155079, 0.2798206, 0.7235428", \
                 "0.03176484, 0.0359035, 0.04463578, 0.06483459, 0.120591, 0.281499, 0.7236917", \
                 "0.0471884, 0.05260304, 0.0627685, 0.08254646, 0.1329328, 0.2865001, 0.7256453");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02318029, 0.03110026, 0.05228135, 0.1104071, 0.2679296, 0.6858848, 1.789562", \
                 "0.02326121, 0.03103089, 0.05223103, 0.1104206, 0.267944, 0.6858873, 1.789564", \
                 "0.02316892, 0.03119051, 0.05229766, 0.1103935, 0.2679449, 0.6858855, 1.789564", \
                 "0.02361028, 0.03174045, 0.05269512, 0.1105031, 0.2679476, 0.6858832, 1.789564", \
                 "0.02651541, 0.03428708, 0.05472039, 0.1117294, 0.2682931, 0.6858882, 1.789564", \
                 "0.03308335, 0.04043089, 0.05961704, 0.1140059, 0.2691441, 0.6863983, 1.789565", \
                 "0.04635339, 0.05452201, 0.07249482, 0.1214286, 0.270889, 0.6870561, 1.790209");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1057141, 0.1117976, 0.1241968, 0.1486618, 0.201065, 0.329913, 0.6679166", \
                 "0.1104242, 0.1165502, 0.1289323, 0.1533999, 0.2058043, 0.334652, 0.6726542", \
                 "0.119539, 0.1256364, 0.1380337, 0.1624977, 0.214904, 0.3437525, 0.681755", \
                 "0.132761, 0.1388499, 0.1512182, 0.1756794, 0.2280911, 0.3569438, 0.694948", \
                 "0.1474766, 0.1535273, 0.1659062, 0.1903942, 0.2428421, 0.3717167, 0.7097196", \
                 "0.1575105, 0.1635857, 0.1759711, 0.2004775, 0.2529696, 0.3818528, 0.7198675", \
                 "0.1412151, 0.147363, 0.1597731, 0.1844007, 0.2370241, 0.365965, 0.7039887");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1185498, 0.1264624, 0.1447129, 0.1885864, 0.3006811, 0.594456, 1.368999", \
                 "0.123636, 0.1315349, 0.1497987, 0.1936666, 0.3057641, 0.5995375, 1.374081", \
                 "0.1372901, 0.145202, 0.1634557, 0.2073135, 0.3194199, 0.6131937, 1.387737", \
                 "0.1693585, 0.1772903, 0.1955223, 0.2393705, 0.3514896, 0.6452784, 1.419826", \
                 "0.2301134, 0.2380027, 0.2562905, 0.3001881, 0.4123357, 0.7062014, 1.48079", \
                 "0.3305838, 0.3385884, 0.3569304, 0.4008595, 0.5130965, 0.8070815, 1.581741", \
                 "0.5007231, 0.5089397, 0.5274897, 0.5716342, 0.6840586, 0.9781266, 1.752892");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01899498, 0.02320633, 0.03247776, 0.05499409, 0.114495, 0.2793076, 0.7231819", \
                 "0.01920725, 0.02311734, 0.03248026, 0.05507881, 0.1145265, 0.2793062, 0.7231814", \
                 "0.01924552, 0.02302895, 0.03250107, 0.05511775, 0.1145392, 0.2792992, 0.7231789", \
                 "0.01922493, 0.02298773, 0.03247253, 0.0550956, 0.1145296, 0.2793018, 0.7231802", \
                 "0.01903461, 0.02330991, 0.03257831, 0.05512349, 0.1145656, 0.2793318, 0.7231822", \
                 "0.01938046, 0.02324313, 0.03271745, 0.05529461, 0.1146393, 0.2793218, 0.7231878", \
                 "0.01983864, 0.02379626, 0.03306757, 0.05553191, 0.1147724, 0.2793702, 0.7231882");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02321138, 0.03131777, 0.05239379, 0.1104248, 0.2679431, 0.6858817, 1.789564", \
                 "0.02330391, 0.03126108, 0.05239576, 0.1104464, 0.2679344, 0.685884, 1.789563", \
                 "0.02340316, 0.03115398, 0.05235094, 0.1104614, 0.2679464, 0.6858871, 1.789564", \
                 "0.02345386, 0.0312575, 0.05235937, 0.1104614, 0.2679513, 0.6858874, 1.789564", \
                 "0.02334377, 0.03149343, 0.05260287, 0.1105785, 0.2679567, 0.6858816, 1.789564", \
                 "0.02426282, 0.03197465, 0.05301503, 0.1108516, 0.2680618, 0.6859103, 1.789563", \
                 "0.0255223, 0.03323604, 0.0539295, 0.1114785, 0.2683288, 0.6859177, 1.789576");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009112026225, 0.01054095557, 0.01424200818, 0.02375778194, 0.04839867788, 0.1130530008, 0.2835603679", \
                 "0.009058228146, 0.01048279966, 0.01417861372, 0.02369297317, 0.04833948165, 0.1129957571, 0.2835024177", \
                 "0.009005080124, 0.01042544334, 0.01411163109, 0.02362049368, 0.04828194857, 0.1129521894, 0.2834637466", \
                 "0.008855099198, 0.0102730753, 0.01393470028, 0.02342475499, 0.04810366434, 0.112804378, 0.2833320351", \
                 "0.008774779841, 0.01016003371, 0.01378934403, 0.02324097491, 0.04793369607, 0.1126812909, 0.2832452897", \
                 "0.008794368367, 0.01015445736, 0.01373904884, 0.0231501662, 0.04782505712, 0.1126102522, 0.2832224205", \
                 "0.009200227166, 0.01053180001, 0.01406817224, 0.02341898425, 0.04804355268, 0.112832354, 0.2834927892");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.007381893225, 0.006156056569, 0.002856252181, -0.006150508655, -0.03042477472, -0.09489287222, -0.2653136951", \
                 "0.007330259826, 0.006089945739, 0.002778417403, -0.006230826945, -0.03050047047, -0.09496968979, -0.265391896", \
                 "0.007226682464, 0.00599511468, 0.002682169833, -0.00632666738, -0.03059612989, -0.0950638255, -0.2654848485", \
                 "0.007141700078, 0.005903448584, 0.002571448963, -0.006459259733, -0.03071226858, -0.0951594021, -0.265570753", \
                 "0.007089566741, 0.005822796007, 0.002444513728, -0.00660474499, -0.03082099563, -0.09522403795, -0.265608994", \
                 "0.007247802427, 0.005941245418, 0.002509062505, -0.006585242141, -0.03079965802, -0.09515855356, -0.2655066063", \
                 "0.007908022286, 0.00654693193, 0.003036190762, -0.006135742434, -0.0303950448, -0.09473480009, -0.2650447955");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009198605811, 0.01061652852, 0.01429574755, 0.02380074451, 0.04846304493, 0.1131355889, 0.2836500754", \
                 "0.009188527713, 0.01060625602, 0.01428292265, 0.02378727161, 0.04844935604, 0.1131219902, 0.2836364822", \
                 "0.00916185195, 0.01058003746, 0.01425752309, 0.02376154805, 0.04842397447, 0.1130972389, 0.2836117411", \
                 "0.009099748894, 0.010515103, 0.01419257243, 0.02369351939, 0.04835871782, 0.1130359608, 0.2835513836", \
                 "0.00898975395, 0.01040854966, 0.01407553229, 0.02356463525, 0.04823890567, 0.1129345632, 0.2834602832", \
                 "0.008943131444, 0.01034218115, 0.01398508338, 0.02345737434, 0.04813866477, 0.1128612326, 0.2834057175", \
                 "0.00889399092, 0.01027565443, 0.01389721766, 0.02334731462, 0.04803292504, 0.1127845988, 0.2833543056");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006836749491, 0.005633648999, 0.002338294627, -0.006692779009, -0.03100732299, -0.09551370865, -0.2659632555", \
                 "0.006824280273, 0.005623375781, 0.00234824441, -0.006669219427, -0.0309858316, -0.09549433568, -0.2659446205", \
                 "0.00670290615, 0.005491669658, 0.002203648486, -0.00681733615, -0.03113080013, -0.09563886469, -0.2660890907", \
                 "0.006582555094, 0.005371039602, 0.002081110431, -0.006937798806, -0.03124798498, -0.09575438043, -0.2662042528", \
                 "0.00645243759, 0.005240014897, 0.001932850726, -0.007095110711, -0.03139556249, -0.09589591475, -0.2663438168", \
                 "0.006315116504, 0.005094842212, 0.001789208041, -0.007242367796, -0.03153356037, -0.09602379639, -0.266466878", \
                 "0.00618887784, 0.004954687748, 0.001626895577, -0.00740737126, -0.03167374724, -0.09614007924, -0.2665717667");
        }
      }
    }
  }
}
