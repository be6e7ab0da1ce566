library("yaps_lpflow_inputiso0p_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
  cell("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0067487382;
      when : "!SLEEP&A";
    }
    leakage_power() {
      value : 0.0115122564;
      when : "!SLEEP&!A";
    }
    leakage_power() {
      value : 0.0033077592;
      when : "SLEEP&A";
    }
    leakage_power() {
      value : 0.0032912244;
      when : "SLEEP&!A";
    }
    cell_leakage_power : 0.00621499455;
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
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001410253379, -0.001386528577, -0.001388043989, -0.001387443894, -0.001387069766, -0.001386891281, -0.00138681675");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001384988347, 0.001375999283, 0.001382763331, 0.001384787046, 0.001385501374, 0.001385849059, 0.00138604347");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001410253379, -0.001386528577, -0.001388043989, -0.001387443894, -0.001387069766, -0.001386891281, -0.00138681675");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001384988347, 0.001375999283, 0.001382763331, 0.001384787046, 0.001385501374, 0.001385849059, 0.00138604347");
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
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001390785719, 0.001346523522, 0.00138594848, 0.001274582338, 0.001298203877, 0.001547390698, 0.002338087337");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.003635137499, 0.003484545342, 0.00341118896, 0.003381886618, 0.003430034957, 0.003643306378, 0.004294741517");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001390785719, 0.001346523522, 0.00138594848, 0.001274582338, 0.001298203877, 0.001547390698, 0.002338087337");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.003635137499, 0.003484545342, 0.00341118896, 0.003381886618, 0.003430034957, 0.003643306378, 0.004294741517");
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
          values("0.009514663723, 0.01093947432, 0.01464341475, 0.02416017957, 0.04880132273, 0.1134556164, 0.2839631239", \
                 "0.009461570316, 0.01089131796, 0.01458524126, 0.02409956974, 0.04874654594, 0.1134031649, 0.2839101678", \
                 "0.009435563442, 0.01086008155, 0.01454445854, 0.02405359642, 0.04871524316, 0.1133857021, 0.2838975632", \
                 "0.009296268439, 0.01071240371, 0.01437373758, 0.02386284687, 0.04854146144, 0.1132420527, 0.2837698581", \
                 "0.009215101775, 0.01059711549, 0.01422508779, 0.02367721345, 0.04837034697, 0.1131178119, 0.283681956", \
                 "0.009227101701, 0.01058951863, 0.01417480216, 0.02358526332, 0.04826030825, 0.1130455774, 0.2836578927", \
                 "0.009636794815, 0.01096823683, 0.01450394347, 0.02385461914, 0.0484791782, 0.1132679663, 0.2839286636");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006975260137, 0.005736792355, 0.002423155224, -0.006593304935, -0.03086246863, -0.09533020729, -0.2657516393", \
                 "0.006881930736, 0.005656065302, 0.002347202182, -0.006665628676, -0.03093963928, -0.09540849082, -0.2658302371", \
                 "0.006804529182, 0.005566321687, 0.002250232817, -0.006767846785, -0.0310345681, -0.09549984256, -0.2659206678", \
                 "0.006716746579, 0.005468376408, 0.002124471358, -0.006894960567, -0.03114409972, -0.09559361395, -0.2660058949", \
                 "0.006623854175, 0.005376459566, 0.00200295495, -0.007033548471, -0.03125307387, -0.09565643206, -0.2660416939", \
                 "0.006815150841, 0.005505657847, 0.002071850745, -0.00701934936, -0.03123585421, -0.09559453199, -0.2659421846", \
                 "0.007473346915, 0.006110205668, 0.002602019465, -0.006572463504, -0.03083022094, -0.09517059463, -0.2654801679");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009634157298, 0.01104710886, 0.01472768349, 0.02423269859, 0.04889486318, 0.1135673409, 0.2840819633", \
                 "0.009624262972, 0.01104555735, 0.01472182171, 0.02422539518, 0.04888732199, 0.113559918, 0.2840745532", \
                 "0.009601899035, 0.01101728546, 0.01469660945, 0.02420044086, 0.04886261158, 0.1135357624, 0.2840503964", \
                 "0.009529618862, 0.01094132302, 0.01461867314, 0.02412044607, 0.04878588811, 0.113463213, 0.2839788263", \
                 "0.009436728276, 0.0108551333, 0.01451746925, 0.02400565146, 0.04867959706, 0.1133750992, 0.2839008946", \
                 "0.009380803287, 0.01077693619, 0.01442168758, 0.0238938057, 0.04857523173, 0.1132977178, 0.2838423318", \
                 "0.009326255578, 0.01071209536, 0.01433189983, 0.02378176725, 0.04846729458, 0.1132190292, 0.2837888856");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00642978666, 0.005223013414, 0.001950826473, -0.007068274514, -0.03138342196, -0.09589111117, -0.266341127", \
                 "0.006379594852, 0.005180110652, 0.001901066108, -0.00712212412, -0.03143173117, -0.09593620125, -0.2663853028", \
                 "0.006276885575, 0.005067906736, 0.001775801391, -0.007254784856, -0.0315688442, -0.09607473957, -0.2665244342", \
                 "0.006158740502, 0.004947029442, 0.001652266398, -0.00737644425, -0.03168591377, -0.0961903069, -0.2666396963", \
                 "0.006012729036, 0.004790349556, 0.001496755972, -0.007524814436, -0.03182902472, -0.09633100185, -0.2667794331", \
                 "0.005890537047, 0.004657663027, 0.001340718403, -0.007680915185, -0.03196769859, -0.0964582138, -0.2669021635", \
                 "0.005763368338, 0.004516023578, 0.001178944874, -0.007843888774, -0.03210612954, -0.09657418343, -0.267006782");
        }
      }
    }
  }
}
