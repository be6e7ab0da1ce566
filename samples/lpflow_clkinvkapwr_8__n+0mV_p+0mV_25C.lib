library("yaps_lpflow_clkinvkapwr_8__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkinvkapwr_8 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
    area : 16.2656;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    leakage_power() {
      value : 0.0033387264;
      when : "A";
    }
    leakage_power() {
      value : 0.029738916;
      when : "!A";
    }
    cell_leakage_power : 0.0165388212;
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
      capacitance : 0.01798124167;
      rise_capacitance : 0.01800311667;
      fall_capacitance : 0.01795936667;
      max_transition : 1.5;
    }
    pin("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 1.42457;
      timing() {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.01139558, 0.01269533, 0.01669966, 0.0302712, 0.07822846, 0.2566307, 0.9276642", \
                 "0.01520713, 0.01644718, 0.02087069, 0.034726, 0.08311359, 0.261721, 0.932817", \
                 "0.01975025, 0.02192387, 0.02869945, 0.04549782, 0.09418153, 0.2731573, 0.9443901", \
                 "0.0244897, 0.02789173, 0.03832158, 0.06424434, 0.1199804, 0.2992201, 0.9706736", \
                 "0.02581445, 0.03118074, 0.04751171, 0.0879343, 0.1725627, 0.3596641, 1.031186", \
                 "0.01582077, 0.02403243, 0.04911694, 0.1118456, 0.2437981, 0.4993511, 1.171154", \
                 "-0.0232322, -0.01112161, 0.02622459, 0.121203, 0.3254983, 0.7228476, 1.496497");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.01079355, 0.01164568, 0.01540846, 0.02809366, 0.07379959, 0.244412, 0.8860196", \
                 "0.01638932, 0.01764898, 0.02149454, 0.0341512, 0.07994422, 0.2505676, 0.8921987", \
                 "0.02435681, 0.02651987, 0.03303548, 0.04813537, 0.09398398, 0.2647947, 0.9065074", \
                 "0.03689189, 0.04055406, 0.05108523, 0.07545309, 0.126277, 0.297165, 0.9390046", \
                 "0.05669652, 0.06246531, 0.07947729, 0.1193538, 0.1969338, 0.3718585, 1.013734", \
                 "0.09060343, 0.09923706, 0.1253941, 0.1891397, 0.3156114, 0.5450008, 1.186186", \
                 "0.1538913, 0.1662896, 0.2046693, 0.3020201, 0.5054856, 0.8761036, 1.584968");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.005176553, 0.005780766, 0.01057188, 0.02677081, 0.08894977, 0.323875, 1.208589", \
                 "0.007090253, 0.007513214, 0.01100684, 0.02684038, 0.088983, 0.3238785, 1.208589", \
                 "0.01135263, 0.01244962, 0.01713828, 0.02952691, 0.08895016, 0.3238696, 1.208588", \
                 "0.01831617, 0.02069004, 0.02743341, 0.04433976, 0.09308221, 0.3238792, 1.208589", \
                 "0.03113447, 0.03489313, 0.04606898, 0.07202124, 0.1265098, 0.3256923, 1.208586", \
                 "0.05535956, 0.06122549, 0.07849987, 0.1193989, 0.201734, 0.3796774, 1.208589", \
                 "0.1038681, 0.1120234, 0.1372766, 0.200146, 0.3291467, 0.5764035, 1.261792");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.005698928, 0.006403132, 0.01127998, 0.02811495, 0.09252046, 0.3352976, 1.249705", \
                 "0.008465404, 0.008702629, 0.01229196, 0.0281714, 0.09248642, 0.3353078, 1.249704", \
                 "0.01358555, 0.01455081, 0.01873539, 0.03062841, 0.09247368, 0.3353084, 1.249705", \
                 "0.02159603, 0.0237058, 0.02959146, 0.04483418, 0.09527568, 0.3353077, 1.249705", \
                 "0.0363009, 0.03984599, 0.04991056, 0.07315987, 0.1224904, 0.3357298, 1.249702", \
                 "0.06262423, 0.06803244, 0.08456848, 0.1233789, 0.1973874, 0.3746584, 1.249703", \
                 "0.1135438, 0.1210185, 0.145245, 0.2077119, 0.3302822, 0.5514835, 1.278703");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0461653763, 0.04836337231, 0.05952032958, 0.09347923665, 0.2144022724, 0.6649159537, 2.359900568", \
                 "0.04619084558, 0.04843364359, 0.05799482886, 0.09223417593, 0.2136203517, 0.6644873729, 2.359571167", \
                 "0.04765064392, 0.04998900393, 0.05843211921, 0.09153365027, 0.21340237, 0.6649055113, 2.360251565", \
                 "0.0481109361, 0.05040816611, 0.05899762138, 0.09132256045, 0.2124948062, 0.6645980675, 2.360409961", \
                 "0.05023170529, 0.0523279113, 0.06043716257, 0.09190659764, 0.2118793774, 0.6637601586, 2.360138153", \
                 "0.05624645698, 0.05804433099, 0.06537528026, 0.09538005533, 0.213340057, 0.6633544183, 2.359605333", \
                 "0.07207730216, 0.07342413217, 0.07940151744, 0.1066220525, 0.2206904902, 0.6663436315, 2.359839286");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("-0.0254304697, -0.02694383969, -0.03342020442, -0.06255538335, -0.1806126974, -0.6302684249, -2.324999248", \
                 "-0.02786198242, -0.02958327041, -0.03628053114, -0.06429859407, -0.1807504269, -0.6297699715, -2.324341319", \
                 "-0.02866689008, -0.03063373407, -0.03800858679, -0.06682901773, -0.182318504, -0.6303383663, -2.324524035", \
                 "-0.0286316139, -0.03074944189, -0.03870348062, -0.06893917955, -0.1846812418, -0.6313962985, -2.324842205", \
                 "-0.02699756471, -0.0293183967, -0.03787525543, -0.06937464436, -0.1869146726, -0.6331679574, -2.325496614", \
                 "-0.02149606502, -0.02412822501, -0.03353596174, -0.06672569467, -0.186900131, -0.6350047517, -2.326615575", \
                 "-0.005988170442, -0.009087482634, -0.01992522756, -0.05623347669, -0.1809435098, -0.6339077345, -2.32752635");
        }
      }
    }
  }
}
