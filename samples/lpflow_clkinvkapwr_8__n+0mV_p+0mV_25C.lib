library("yaps_lpflow_clkinvkapwr_8__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkinvkapwr_8 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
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
  cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
    /*
      pin Y: max_capacitance 1.42457 pF is the largest characterised load: its worst transition there, 1.28234 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 16.2656;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    leakage_power() {
      value : 0.03249350632;
      when : "A";
    }
    leakage_power() {
      value : 0.0004428129738;
      when : "!A";
    }
    cell_leakage_power : 0.01646815965;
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      capacitance : 0.01798107778;
      rise_capacitance : 0.01798284444;
      fall_capacitance : 0.01797931111;
      max_transition : 1.5;
    }
    pin("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.28234;
      max_capacitance : 1.42457;
      timing() {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0158304, 0.0168872, 0.0207115, 0.0340828, 0.0819679, 0.2603757, 0.9314126", \
                 "0.0199373, 0.0209695, 0.024772, 0.0383236, 0.086592, 0.2652006, 0.9363011", \
                 "0.0269738, 0.028599, 0.0339841, 0.0489324, 0.0974141, 0.2763462, 0.9475756", \
                 "0.0353807, 0.0379121, 0.046269, 0.0693323, 0.123186, 0.3023795, 0.9738215", \
                 "0.0425906, 0.0465646, 0.0596712, 0.0957044, 0.17681, 0.362819, 1.034334", \
                 "0.041351, 0.047484, 0.067753, 0.123858, 0.25037, 0.502739, 1.174301", \
                 "0.014388, 0.023577, 0.054076, 0.139501, 0.335686, 0.728062, 1.499631");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.014417, 0.015407, 0.018993, 0.031593, 0.077229, 0.247762, 0.88936", \
                 "0.020327, 0.02126, 0.024724, 0.037295, 0.083116, 0.253765, 0.8954", \
                 "0.030811, 0.032389, 0.037466, 0.051057, 0.096824, 0.267627, 0.90934", \
                 "0.047309, 0.049882, 0.05813, 0.079673, 0.129069, 0.299953, 0.9418", \
                 "0.073245, 0.077426, 0.090902, 0.126173, 0.200428, 0.37465, 1.01652", \
                 "0.115668, 0.122132, 0.143277, 0.200196, 0.321229, 0.547787, 1.18897", \
                 "0.190298, 0.199848, 0.231497, 0.319331, 0.51464, 0.88047, 1.58775");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0082586, 0.0094162, 0.0137926, 0.0303352, 0.0927273, 0.3276997, 1.2124378", \
                 "0.0089448, 0.0099425, 0.0139254, 0.0303712, 0.0927444, 0.3277043, 1.2124386", \
                 "0.0143983, 0.0155351, 0.0193153, 0.0322912, 0.0928244, 0.3277306, 1.2124445", \
                 "0.0242585, 0.0259916, 0.0315835, 0.0469463, 0.0964465, 0.3277394, 1.212449", \
                 "0.0414835, 0.0442172, 0.0529968, 0.0762322, 0.1289829, 0.3293907, 1.212446", \
                 "0.071524, 0.075786, 0.089618, 0.126105, 0.205318, 0.382524, 1.212449", \
                 "0.126734, 0.133094, 0.153936, 0.210666, 0.334673, 0.579309, 1.265144");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.008978, 0.010183, 0.014725, 0.031862, 0.096376, 0.339244, 1.25366", \
                 "0.010011, 0.010961, 0.014912, 0.031896, 0.096387, 0.339247, 1.25367", \
                 "0.016283, 0.017347, 0.020412, 0.033653, 0.096446, 0.339261, 1.25366", \
                 "0.027082, 0.028544, 0.033444, 0.047335, 0.098852, 0.33927, 1.25366", \
                 "0.046462, 0.048891, 0.056708, 0.077229, 0.125209, 0.339615, 1.25366", \
                 "0.079117, 0.083141, 0.096232, 0.130202, 0.20086, 0.377878, 1.25367", \
                 "0.137357, 0.143353, 0.163477, 0.219159, 0.335846, 0.55434, 1.28234");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.05298494883, 0.05559931326, 0.06503656712, 0.09823789205, 0.2186990025, 0.6691887851, 2.364128254", \
                 "0.0519028929, 0.05440065693, 0.06362054999, 0.09692854472, 0.2180404361, 0.668873846, 2.363958608", \
                 "0.0513115196, 0.05368929023, 0.06260182069, 0.09556568242, 0.2168018566, 0.6682812073, 2.363563136", \
                 "0.05145972391, 0.05373912814, 0.06234282, 0.09473580633, 0.2157448943, 0.6677785532, 2.363574751", \
                 "0.05304254047, 0.0552118495, 0.06347086476, 0.09507319029, 0.2150783229, 0.6669448769, 2.363301283", \
                 "0.05823444365, 0.06022217769, 0.06793798534, 0.09831846908, 0.2164630947, 0.6665209277, 2.362767451", \
                 "0.07274084012, 0.07439956115, 0.08109047581, 0.1091508585, 0.2236658202, 0.6694713818, 2.362998458");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("-0.01064342037, -0.01245880194, -0.01968920428, -0.04951190215, -0.1678000719, -0.6175052563, -2.31225057", \
                 "-0.0132047559, -0.01506527247, -0.02228815441, -0.05149122388, -0.1686468841, -0.6177913126, -2.312362097", \
                 "-0.0152251438, -0.01721204197, -0.02476636871, -0.05407118858, -0.1701340868, -0.6182728121, -2.31246938", \
                 "-0.01603040489, -0.01815665546, -0.0261591948, -0.05640140787, -0.1724817391, -0.6193415338, -2.312816642", \
                 "-0.01515103733, -0.0174051743, -0.02583620904, -0.05718879171, -0.1747430349, -0.6211116529, -2.313488766", \
                 "-0.01062400555, -0.01307962911, -0.02211220226, -0.05489242252, -0.1748772885, -0.6229646383, -2.314608365", \
                 "0.00339502652, 0.0005945679512, -0.009540929992, -0.04494979106, -0.1691220636, -0.6219181252, -2.315522968");
        }
      }
    }
  }
}
