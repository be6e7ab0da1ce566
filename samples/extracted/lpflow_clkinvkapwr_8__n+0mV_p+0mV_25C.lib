library("yaps_lpflow_clkinvkapwr_8__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkinvkapwr_8 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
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
      pin Y: max_capacitance 1.42457 pF is the largest characterised load: its worst transition there, 1.36105 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 16.2656;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    leakage_power() {
      value : 0.03248404046;
      when : "A";
    }
    leakage_power() {
      value : 0.0004380870666;
      when : "!A";
    }
    cell_leakage_power : 0.01646106376;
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
      capacitance : 0.02414594167;
      rise_capacitance : 0.02414969444;
      fall_capacitance : 0.02414218889;
      max_transition : 1.5;
    }
    pin("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.36105;
      max_capacitance : 1.42457;
      timing() {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0198282, 0.0209247, 0.0248623, 0.0385556, 0.0876598, 0.2707199, 0.9592706", \
                 "0.0237812, 0.0248675, 0.0288287, 0.0427672, 0.092244, 0.2754822, 0.9640911", \
                 "0.0321741, 0.0336645, 0.0386918, 0.0532772, 0.1030374, 0.286586, 0.9753106", \
                 "0.0426499, 0.0449312, 0.0526325, 0.0747309, 0.1287069, 0.3125528, 1.0014765", \
                 "0.0531598, 0.0567089, 0.0686832, 0.1029983, 0.1831691, 0.372796, 1.061814", \
                 "0.056829, 0.062293, 0.080769, 0.134102, 0.258829, 0.512564, 1.201334", \
                 "0.036886, 0.045052, 0.072882, 0.154075, 0.347292, 0.740945, 1.525362");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.018454, 0.019493, 0.023229, 0.036267, 0.083301, 0.258872, 0.91934", \
                 "0.024136, 0.025133, 0.028796, 0.041893, 0.089134, 0.264825, 0.92533", \
                 "0.036179, 0.037566, 0.042187, 0.055478, 0.102746, 0.278613, 0.9392", \
                 "0.055052, 0.057266, 0.064606, 0.084916, 0.134745, 0.310765, 0.97149", \
                 "0.084809, 0.088401, 0.100359, 0.133331, 0.206346, 0.385025, 1.04585", \
                 "0.132592, 0.138228, 0.157148, 0.21048, 0.328844, 0.556929, 1.2174", \
                 "0.214434, 0.22285, 0.251431, 0.334168, 0.5251, 0.89092, 1.61384");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0114677, 0.0126786, 0.0172852, 0.034749, 0.1007743, 0.3495822, 1.2864767", \
                 "0.0116271, 0.0127544, 0.0173178, 0.0347898, 0.1007898, 0.349587, 1.286476", \
                 "0.0173826, 0.0184216, 0.0217545, 0.0361977, 0.1008619, 0.3496116, 1.2864778", \
                 "0.0285521, 0.0300403, 0.0351416, 0.0503406, 0.1038548, 0.34961, 1.286482", \
                 "0.048227, 0.0505384, 0.0583066, 0.0804042, 0.1349106, 0.3508866, 1.286479", \
                 "0.08212, 0.085783, 0.098012, 0.132202, 0.211285, 0.401785, 1.286482", \
                 "0.142719, 0.148221, 0.166841, 0.220085, 0.3422, 0.594303, 1.335682");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.012109, 0.013384, 0.018204, 0.036423, 0.104995, 0.363079, 1.33477", \
                 "0.012294, 0.013486, 0.018224, 0.036442, 0.105005, 0.363083, 1.33477", \
                 "0.0186, 0.019318, 0.022444, 0.037575, 0.105053, 0.363097, 1.33477", \
                 "0.030338, 0.031688, 0.036297, 0.050108, 0.106949, 0.363095, 1.33477", \
                 "0.051833, 0.053942, 0.060937, 0.080774, 0.131756, 0.36328, 1.33477", \
                 "0.088171, 0.091654, 0.103317, 0.135154, 0.206625, 0.399423, 1.33477", \
                 "0.151031, 0.156419, 0.174788, 0.227267, 0.342253, 0.57079, 1.36105");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.07249261265, 0.07509558308, 0.08448792153, 0.1175997829, 0.2379945633, 0.6884464469, 2.383394201", \
                 "0.07089127292, 0.07341113735, 0.08269131061, 0.1161457515, 0.23728602, 0.6881094074, 2.383186138", \
                 "0.06984464362, 0.07225476745, 0.08124930771, 0.1144569362, 0.2359867535, 0.6874866259, 2.382802504", \
                 "0.06964760253, 0.07195329936, 0.08064758162, 0.1132624972, 0.2347520034, 0.6870184796, 2.38284857", \
                 "0.07090642449, 0.07311233293, 0.08147361878, 0.1133027191, 0.2337603033, 0.686127945, 2.382643367", \
                 "0.07562805249, 0.07768333873, 0.08557851638, 0.1162461523, 0.2348029653, 0.6855126594, 2.382218904", \
                 "0.08931511958, 0.09110013581, 0.09812041267, 0.1266807364, 0.2416822992, 0.6881711013, 2.382557566");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("-0.01667859715, -0.01853955472, -0.02592635547, -0.05609781773, -0.1746771897, -0.6244785103, -2.319257695", \
                 "-0.01951938448, -0.02138298265, -0.02863958939, -0.05803847546, -0.1755402468, -0.624853969, -2.319474821", \
                 "-0.02193302918, -0.02390739575, -0.03141030369, -0.06067885176, -0.1769528107, -0.6253261985, -2.319608432", \
                 "-0.02312222307, -0.02522157444, -0.03315532858, -0.06322612585, -0.1791869748, -0.6262401256, -2.319859845", \
                 "-0.02255564871, -0.02478146987, -0.03313295362, -0.06431379828, -0.1815310329, -0.6278214228, -2.320368128", \
                 "-0.01848126291, -0.02087505467, -0.02975933482, -0.06229274628, -0.1819102881, -0.6295659294, -2.321213805", \
                 "-0.005273958817, -0.007964161986, -0.01780627973, -0.0527455424, -0.1764369702, -0.6286217247, -2.321753632");
        }
      }
    }
  }
}
