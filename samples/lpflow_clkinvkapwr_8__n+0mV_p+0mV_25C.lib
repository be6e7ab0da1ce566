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
      value : 0.0033387012;
      when : "A";
    }
    leakage_power() {
      value : 0.029602242;
      when : "!A";
    }
    cell_leakage_power : 0.0164704716;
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
      capacitance : 0.01798095833;
      rise_capacitance : 0.01798399444;
      fall_capacitance : 0.01797792222;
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
          values("0.01578779, 0.01683914, 0.02065449, 0.03400024, 0.08186099, 0.2602586, 0.9312919", \
                 "0.01991641, 0.02095, 0.02475385, 0.03831765, 0.08658711, 0.2651958, 0.936296", \
                 "0.02695445, 0.02858408, 0.03396406, 0.04893904, 0.09749675, 0.2764488, 0.9476829", \
                 "0.03537046, 0.03790194, 0.04626343, 0.06934151, 0.1232227, 0.3024344, 0.9738836", \
                 "0.04258618, 0.04656588, 0.05968166, 0.09572156, 0.176831, 0.3628401, 1.03436", \
                 "0.04135665, 0.04749219, 0.06776751, 0.1238766, 0.2503803, 0.5027498, 1.174311", \
                 "0.01438974, 0.02357808, 0.05408182, 0.1395103, 0.3356941, 0.7280669, 1.499634");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.01435645, 0.01531125, 0.01889553, 0.03146773, 0.07708763, 0.2476144, 0.8892136", \
                 "0.02030268, 0.02124623, 0.02470043, 0.03729566, 0.08311142, 0.2537595, 0.8953999", \
                 "0.03079566, 0.03237035, 0.03745171, 0.05106484, 0.09693344, 0.2677619, 0.9094833", \
                 "0.04729762, 0.04987124, 0.05812135, 0.07967743, 0.1291136, 0.3000251, 0.9418717", \
                 "0.07324299, 0.07742721, 0.09090808, 0.1261899, 0.2004509, 0.3746724, 1.016554", \
                 "0.115671, 0.122138, 0.1432906, 0.2002059, 0.3212428, 0.5477891, 1.188986", \
                 "0.1903003, 0.1998521, 0.2315007, 0.3193403, 0.5146474, 0.8804735, 1.587756");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.008416946, 0.009551507, 0.01389565, 0.03039101, 0.09273962, 0.3277034, 1.212439", \
                 "0.00908119, 0.01004489, 0.01397376, 0.03038237, 0.09273859, 0.3277037, 1.212439", \
                 "0.01455866, 0.01568924, 0.01939888, 0.03224519, 0.09274082, 0.3277043, 1.212439", \
                 "0.0243248, 0.02603533, 0.03160413, 0.04691115, 0.09628944, 0.3277048, 1.212439", \
                 "0.04148433, 0.04420365, 0.05296644, 0.07614816, 0.1288319, 0.3293534, 1.212439", \
                 "0.07147648, 0.07574737, 0.0895506, 0.1260188, 0.2052482, 0.3824813, 1.212439", \
                 "0.126672, 0.1330287, 0.1538945, 0.2106198, 0.3346367, 0.5792709, 1.265135");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.009062143, 0.01022396, 0.01476603, 0.03189228, 0.09638825, 0.339247, 1.253661", \
                 "0.01014721, 0.01112833, 0.01500155, 0.03189351, 0.0963868, 0.3392482, 1.253662", \
                 "0.01643552, 0.0175092, 0.02048902, 0.03360036, 0.09638924, 0.3392462, 1.253661", \
                 "0.02716469, 0.02860649, 0.03348666, 0.04727783, 0.09874439, 0.3392472, 1.253662", \
                 "0.04644569, 0.04889015, 0.05667946, 0.07710954, 0.1250628, 0.3395824, 1.253662", \
                 "0.07907192, 0.08308499, 0.09613194, 0.1300775, 0.2007768, 0.3778382, 1.253661", \
                 "0.1372863, 0.1432782, 0.1634089, 0.2191029, 0.3357961, 0.5542935, 1.282331");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.05269950003, 0.05527924502, 0.06467695454, 0.09781705913, 0.2182321775, 0.6686814454, 2.363639073", \
                 "0.05177700316, 0.05424838455, 0.06348976767, 0.09691131667, 0.2180214943, 0.6688541873, 2.363938672", \
                 "0.05129886754, 0.05366290593, 0.06255975824, 0.09561990324, 0.2171879216, 0.6686368069, 2.363978028", \
                 "0.05145567329, 0.05373610889, 0.0623418202, 0.0947450012, 0.2159551256, 0.668007819, 2.363812909", \
                 "0.05304240853, 0.05521213692, 0.06347191884, 0.09507111363, 0.215158848, 0.6670318835, 2.363401423", \
                 "0.05823566494, 0.06022323873, 0.06793902284, 0.09831802644, 0.2164572698, 0.6665544325, 2.362808095", \
                 "0.07274072743, 0.07439935662, 0.08108985353, 0.1091493951, 0.2236648803, 0.669470366, 2.363015246");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("-0.01116114477, -0.01289936758, -0.02000350546, -0.04957522447, -0.1676920291, -0.6173599124, -2.312101264", \
                 "-0.01338235964, -0.01516210305, -0.02233630413, -0.05144185013, -0.1685978129, -0.6177423157, -2.312313074", \
                 "-0.01521075626, -0.01719370707, -0.02477758816, -0.05406669096, -0.1701395776, -0.6182917169, -2.312491508", \
                 "-0.01602948391, -0.01815743011, -0.0261587096, -0.0563980522, -0.1724765188, -0.6193502622, -2.312826455", \
                 "-0.01515259487, -0.01740891168, -0.02582980536, -0.05718794337, -0.174746163, -0.6211161529, -2.313491766", \
                 "-0.01062310826, -0.01307713347, -0.02210922076, -0.05489360496, -0.174878968, -0.6229672199, -2.314610325", \
                 "0.003395821026, 0.0005954362188, -0.009540434466, -0.04495063707, -0.1691237937, -0.6219204856, -2.315524493");
        }
      }
    }
  }
}
