library("yaps_lpflow_isobufsrckapwr_16__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrckapwr_16 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
      value : 0.0199981008;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.0200307438;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.01658239452;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.083565576;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.03504420378;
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
      capacitance : 0.002056363889;
      rise_capacitance : 0.002056570556;
      fall_capacitance : 0.002056157222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-3.751973011e-06, -1.735591429e-06, -1.253990702e-06, -4.567733825e-07, -5.738209638e-07, -3.446737852e-07, -2.336950953e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.997567189e-06, 5.383377711e-07, 1.536996577e-07, 1.588256815e-07, 7.046401619e-08, 3.945280282e-08, 2.19564387e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009049988947, 0.008976736056, 0.008830333058, 0.008631864385, 0.008513713091, 0.008757884707, 0.009938025734");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01763387161, 0.01744300096, 0.01723056514, 0.01709445638, 0.01712296729, 0.01751029831, 0.01881082873");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-3.751973011e-06, -1.735591429e-06, -1.253990702e-06, -4.567733825e-07, -5.738209638e-07, -3.446737852e-07, -2.336950953e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("1.997567189e-06, 5.383377711e-07, 1.536996577e-07, 1.588256815e-07, 7.046401619e-08, 3.945280282e-08, 2.19564387e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009049988947, 0.008976736056, 0.008830333058, 0.008631864385, 0.008513713091, 0.008757884707, 0.009938025734");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01763387161, 0.01744300096, 0.01723056514, 0.01709445638, 0.01712296729, 0.01751029831, 0.01881082873");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008100247222;
      rise_capacitance : 0.008101966667;
      fall_capacitance : 0.008098527778;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-8.57805929e-06, -1.989446143e-06, -7.322335129e-07, -3.072879218e-07, -1.302494553e-07, -5.606153551e-08, -2.41013619e-08");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("6.557434299e-07, -1.779417823e-06, -8.289304129e-07, -3.709064018e-07, -1.635663033e-07, -7.118534251e-08, -3.08613519e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01256745124, -0.0127701739, -0.0128356074, -0.01286897064, -0.01289254015, -0.01291061727, -0.01292513001");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01257679916, 0.0127089773, 0.0128076138, 0.01285705776, 0.01288717865, 0.01290826413, 0.01292410659");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-8.57805929e-06, -1.989446143e-06, -7.322335129e-07, -3.072879218e-07, -1.302494553e-07, -5.606153551e-08, -2.41013619e-08");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("6.557434299e-07, -1.779417823e-06, -8.289304129e-07, -3.709064018e-07, -1.635663033e-07, -7.118534251e-08, -3.08613519e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01256745124, -0.0127701739, -0.0128356074, -0.01286897064, -0.01289254015, -0.01291061727, -0.01292513001");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01257679916, 0.0127089773, 0.0128076138, 0.01285705776, 0.01288717865, 0.01290826413, 0.01292410659");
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
          values("0.2206663, 0.2218822, 0.2261208, 0.2389359, 0.2739194, 0.3828343, 0.7926713", \
                 "0.2261653, 0.2273706, 0.231614, 0.2444294, 0.2794105, 0.3883254, 0.7981625", \
                 "0.2394253, 0.2406328, 0.2448764, 0.2576901, 0.2926721, 0.4015872, 0.8114241", \
                 "0.2712514, 0.2724598, 0.2767034, 0.2895167, 0.3244987, 0.4334137, 0.8432506", \
                 "0.3448163, 0.346032, 0.3502756, 0.3630829, 0.3980647, 0.50698, 0.916817", \
                 "0.4803688, 0.4815786, 0.4858226, 0.4986382, 0.53362, 0.6425486, 1.05239", \
                 "0.7004015, 0.7016187, 0.705863, 0.718682, 0.7536776, 0.8626396, 1.272492");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.2121856, 0.2134724, 0.2179783, 0.2320114, 0.2747284, 0.4272086, 1.014854", \
                 "0.217065, 0.2183517, 0.2228576, 0.2368906, 0.2796078, 0.432088, 1.019733", \
                 "0.2282036, 0.2294902, 0.2339962, 0.2480294, 0.2907465, 0.4432266, 1.030872", \
                 "0.2523965, 0.2536819, 0.258189, 0.2722226, 0.3149385, 0.4674198, 1.055065", \
                 "0.2901225, 0.2914052, 0.2959155, 0.3099504, 0.3526685, 0.5051494, 1.092796", \
                 "0.3369865, 0.3382713, 0.3427867, 0.3568293, 0.3995549, 0.5520367, 1.139685", \
                 "0.3793739, 0.3806636, 0.3851906, 0.3992566, 0.4419974, 0.5944852, 1.182143");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01892147, 0.01969055, 0.02250249, 0.03182829, 0.06485293, 0.1981279, 0.736673", \
                 "0.01893795, 0.01970996, 0.02248211, 0.03182579, 0.06485032, 0.1981279, 0.7366724", \
                 "0.01893048, 0.01972229, 0.02247056, 0.0318194, 0.06484693, 0.1981272, 0.736672", \
                 "0.01893013, 0.01972426, 0.0224714, 0.03181771, 0.06484609, 0.1981271, 0.736672", \
                 "0.01893623, 0.01973105, 0.02248368, 0.03180226, 0.0648509, 0.1981249, 0.7366726", \
                 "0.01897122, 0.01971663, 0.02252845, 0.031866, 0.06488003, 0.1981331, 0.7366731", \
                 "0.0190157, 0.01977297, 0.0225928, 0.03193195, 0.06493543, 0.1981514, 0.7366735");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02038313, 0.02128799, 0.0247242, 0.03758075, 0.08919071, 0.3024622, 1.139393", \
                 "0.02038324, 0.02128807, 0.0247243, 0.03758094, 0.08919072, 0.3024622, 1.139393", \
                 "0.02038472, 0.02128891, 0.02472562, 0.03758415, 0.08919072, 0.3024624, 1.139393", \
                 "0.02037672, 0.02127657, 0.02472078, 0.03759555, 0.08918926, 0.3024628, 1.139393", \
                 "0.02033874, 0.02127456, 0.02470052, 0.03760031, 0.0891902, 0.3024626, 1.139393", \
                 "0.0203849, 0.02129597, 0.02475422, 0.03761248, 0.08920545, 0.302465, 1.139393", \
                 "0.02049417, 0.02140761, 0.02485132, 0.03768524, 0.08924635, 0.3024688, 1.139393");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1198719, 0.121088, 0.1253352, 0.1381519, 0.1731366, 0.2820429, 0.6918769", \
                 "0.124681, 0.1258954, 0.1301417, 0.1429583, 0.1779431, 0.2868504, 0.6966847", \
                 "0.1358224, 0.137038, 0.1412824, 0.1540938, 0.1890774, 0.2979862, 0.7078205", \
                 "0.155484, 0.1566962, 0.1609386, 0.1737437, 0.2087208, 0.3176367, 0.7274741", \
                 "0.1805216, 0.1817445, 0.1859885, 0.1988064, 0.2338067, 0.3427561, 0.7525982", \
                 "0.2056667, 0.2068894, 0.2111325, 0.2239431, 0.258944, 0.367936, 0.7778038", \
                 "0.2113888, 0.2126126, 0.2168809, 0.2297154, 0.2647626, 0.3738586, 0.7837695");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1873479, 0.1886314, 0.1931496, 0.2072146, 0.2500427, 0.4027727, 0.9907667", \
                 "0.1920038, 0.1932888, 0.1978069, 0.2118717, 0.2546971, 0.4074292, 0.9954264", \
                 "0.2036548, 0.204941, 0.2094597, 0.2235281, 0.2663662, 0.4191287, 1.007182", \
                 "0.2297258, 0.231015, 0.2355319, 0.2496028, 0.2924433, 0.4452237, 1.03332", \
                 "0.2863683, 0.2876582, 0.2921939, 0.3062874, 0.349136, 0.5019407, 1.090108", \
                 "0.3891881, 0.3905218, 0.3951736, 0.4094887, 0.4524936, 0.6053276, 1.193577", \
                 "0.5659731, 0.5674018, 0.5723331, 0.5871657, 0.6305185, 0.7832092, 1.371198");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01891913, 0.01971352, 0.02246544, 0.03178555, 0.06484194, 0.1981259, 0.7366733", \
                 "0.01891928, 0.01971397, 0.02246505, 0.03178672, 0.06484116, 0.1981265, 0.7366732", \
                 "0.01892019, 0.01971453, 0.02246653, 0.03178653, 0.06484226, 0.198126, 0.7366733", \
                 "0.01892468, 0.01971989, 0.02247129, 0.03180048, 0.06484647, 0.1981278, 0.7366731", \
                 "0.01899509, 0.01979003, 0.02256142, 0.03188087, 0.06491256, 0.1981485, 0.7366732", \
                 "0.01904217, 0.01983594, 0.02262384, 0.03195683, 0.06498027, 0.1981683, 0.7366795", \
                 "0.01933718, 0.02014442, 0.02291687, 0.03222303, 0.0651704, 0.1982197, 0.7366794");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02031712, 0.02125001, 0.02469643, 0.0375822, 0.08918417, 0.3024604, 1.139393", \
                 "0.02033224, 0.02126317, 0.02468758, 0.0375902, 0.0891847, 0.3024613, 1.139393", \
                 "0.02034993, 0.02125956, 0.02470935, 0.03757367, 0.08918936, 0.3024621, 1.139393", \
                 "0.02037993, 0.02128666, 0.02472273, 0.03757701, 0.08919224, 0.3024628, 1.139393", \
                 "0.02049928, 0.02139576, 0.02485695, 0.03769021, 0.08923333, 0.3024646, 1.139393", \
                 "0.0214956, 0.02238625, 0.0257664, 0.0384102, 0.08956209, 0.3025104, 1.139393", \
                 "0.02358436, 0.02444696, 0.02778239, 0.04003496, 0.09030546, 0.30261, 1.1394");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08391660009, 0.08637297692, 0.0959220079, 0.1327308828, 0.2731513094, 0.8089752262, 2.878818843", \
                 "0.08391724613, 0.08637362296, 0.09592265394, 0.1327315648, 0.2731518114, 0.8089759082, 2.878820425", \
                 "0.08390167689, 0.08636300372, 0.0959160127, 0.1327145196, 0.2731387262, 0.808961023, 2.87880554", \
                 "0.08388704729, 0.08634401812, 0.0958946691, 0.132703994, 0.2731226206, 0.8089452774, 2.878792134", \
                 "0.08377538301, 0.08623728584, 0.09578858482, 0.1325944717, 0.2730053583, 0.8088283751, 2.878680632", \
                 "0.08359734131, 0.08606334814, 0.09561327913, 0.132403218, 0.2728070846, 0.8086315414, 2.878498558", \
                 "0.08329910164, 0.08575817848, 0.09529738146, 0.1320737483, 0.2724286909, 0.8082731277, 2.878181544");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07602830855, 0.07390868938, 0.06564416436, 0.03292317925, -0.09899322617, -0.6277239414, -2.694873875", \
                 "0.0760541562, 0.07393302503, 0.06566299201, 0.0329402069, -0.09900717652, -0.6277203417, -2.694872309", \
                 "0.0760605492, 0.07393871603, 0.06566648701, 0.0329438819, -0.09899262951, -0.6277207707, -2.694873368", \
                 "0.07600954169, 0.07385487652, 0.0655975515, 0.03295915039, -0.09897455303, -0.6277378842, -2.694884488", \
                 "0.07590177272, 0.07377954356, 0.06551833054, 0.03284765543, -0.09908406799, -0.6278326212, -2.694977389", \
                 "0.07566738118, 0.07354338802, 0.065264283, 0.03249199789, -0.09948506753, -0.6281454927, -2.695261982", \
                 "0.07540449599, 0.07323730282, 0.06486772981, 0.03215948869, -0.09997743472, -0.6285461319, -2.695578129");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02931318139, 0.02932053529, 0.02932163518, 0.02931903314, 0.02931790013, 0.02931889841, 0.02932100898", \
                 "0.02930259718, 0.02930997987, 0.02931112656, 0.02930857672, 0.02930741492, 0.02930836999, 0.02931047157", \
                 "0.02922014997, 0.02921661927, 0.02921661396, 0.02921745172, 0.02921858311, 0.02921772379, 0.02922062457", \
                 "0.0288405747, 0.02884817159, 0.02884634108, 0.02884342044, 0.02884152424, 0.02884219671, 0.02884443149", \
                 "0.02854727376, 0.02855167925, 0.02854670774, 0.0285446619, 0.0285432535, 0.02854447497, 0.02854713995", \
                 "0.02835644109, 0.02834984318, 0.02834764187, 0.02834691363, 0.02835019063, 0.0283481487, 0.02835139508", \
                 "0.02835974031, 0.02836124601, 0.0283641459, 0.02836268506, 0.02836378405, 0.02836355473, 0.0283648085");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02388275653, 0.02386145623, 0.02380719172, 0.02389325228, 0.02383342307, 0.02382781715, 0.02383234692", \
                 "0.02388970108, 0.02386512477, 0.02381555826, 0.02390830582, 0.02389282322, 0.02385805189, 0.02386582347", \
                 "0.02384773209, 0.02382376419, 0.02377443528, 0.02386548184, 0.02383613023, 0.02382397411, 0.02383277889", \
                 "0.0236517399, 0.02368048499, 0.02362584968, 0.02358823044, 0.02355349864, 0.02360113131, 0.02360036189", \
                 "0.02309537076, 0.02308138025, 0.02303031974, 0.0230318109, 0.0229849345, 0.02301960537, 0.02302035335", \
                 "0.02270162229, 0.02267719898, 0.02262759647, 0.02272109103, 0.02267354143, 0.0226578501, 0.02266475588", \
                 "0.02275579851, 0.02279304321, 0.0228362541, 0.02271072466, 0.02277375085, 0.02278557253, 0.0227810141");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08398208816, 0.08644460496, 0.0959937697, 0.1327991244, 0.2732241192, 0.8090547939, 2.878899011", \
                 "0.08394685089, 0.08640983565, 0.09595963022, 0.1327641204, 0.2731874941, 0.8090160078, 2.878860045", \
                 "0.08390999331, 0.08637654198, 0.09592966621, 0.1327287913, 0.2731557627, 0.8089822944, 2.878830291", \
                 "0.0837599623, 0.08622148878, 0.09577452173, 0.1325791165, 0.272993483, 0.8088162295, 2.878669624", \
                 "0.08337012134, 0.08583103545, 0.09536819149, 0.1321153617, 0.2724527309, 0.8083255066, 2.878269798", \
                 "0.08288932861, 0.08533424022, 0.09481042829, 0.131421962, 0.2715511809, 0.8075214974, 2.877681062", \
                 "0.08260508261, 0.08501773779, 0.09440108002, 0.1307573858, 0.2705311962, 0.8065884278, 2.877110321");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07646271397, 0.07434172876, 0.0660751055, 0.03339686021, -0.09854950101, -0.6273071183, -2.694472615", \
                 "0.07644302292, 0.07432160567, 0.06605426225, 0.03337335245, -0.09857135388, -0.6273269201, -2.694491499", \
                 "0.07606056461, 0.07394497928, 0.06569752551, 0.03306199265, -0.09883686999, -0.6276222283, -2.694783316", \
                 "0.07589638268, 0.07374260116, 0.06535404411, 0.03275157493, -0.09923695064, -0.6279685121, -2.695116281", \
                 "0.07540336003, 0.07327989014, 0.06500230218, 0.03225822234, -0.09974241038, -0.6284037287, -2.695498581", \
                 "0.07511216148, 0.0729764511, 0.06464585117, 0.03172162085, -0.1004592622, -0.6289106118, -2.695879363", \
                 "0.07474845385, 0.07258633703, 0.06413677326, 0.030992829, -0.1014572066, -0.6295894409, -2.696252186");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.03524946077, 0.03525023263, 0.03525738129, 0.03526840718, 0.03530393925, 0.03538271733, 0.03549050413", \
                 "0.03443494426, 0.03443426132, 0.03444242929, 0.03446291286, 0.03448520301, 0.03456227128, 0.03466745719", \
                 "0.03376003357, 0.03375422789, 0.03375547394, 0.03376482551, 0.03379717671, 0.03386592235, 0.03396655359", \
                 "0.03330023069, 0.03330174387, 0.0332971191, 0.03330407939, 0.03333438352, 0.03340600189, 0.03351241829", \
                 "0.03299400618, 0.03298780709, 0.03298686987, 0.03299401997, 0.03301980453, 0.03307797189, 0.0331731142", \
                 "0.03304666699, 0.03304719413, 0.0330514777, 0.03305123002, 0.03306502423, 0.03309977355, 0.03316105308", \
                 "0.035496938, 0.03549775519, 0.03549551964, 0.03549458326, 0.03549413561, 0.03548168115, 0.03545907105");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02942262857, 0.02940135403, 0.02936565369, 0.02947139558, 0.02953659165, 0.02965662213, 0.02989159153", \
                 "0.02928992686, 0.02926861772, 0.02923123309, 0.02933501706, 0.02939390481, 0.02950981888, 0.02974301719", \
                 "0.02888636077, 0.02887033109, 0.02881570334, 0.02884265711, 0.02884369191, 0.02901751795, 0.02923919559", \
                 "0.02805794489, 0.02808473007, 0.0281929455, 0.02812237439, 0.02821421332, 0.02836427389, 0.02858840129", \
                 "0.02789698578, 0.02788086869, 0.02783505747, 0.02787167177, 0.02786969853, 0.02803224969, 0.0282424912", \
                 "0.02884268059, 0.02882536973, 0.0287896033, 0.02889665362, 0.02894470183, 0.02902054875, 0.02922718368", \
                 "0.0333788024, 0.03337862959, 0.03338697804, 0.03343062766, 0.03347501801, 0.03353600715, 0.03371599785");
        }
      }
    }
  }
}
