library("yaps_lpflow_clkbufkapwr_2__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkbufkapwr_2 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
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
  cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    leakage_power() {
      value : 0.0065987982;
      when : "A";
    }
    leakage_power() {
      value : 0.0033117426;
      when : "!A";
    }
    cell_leakage_power : 0.0049552704;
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
      capacitance : 0.0017087425;
      rise_capacitance : 0.001709086667;
      fall_capacitance : 0.001708398333;
      max_transition : 1.5;
    }
    pin("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.281992;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0645441, 0.06877797, 0.07882369, 0.1018663, 0.1602848, 0.3246751, 0.7964986", \
                 "0.07045567, 0.07467953, 0.08471724, 0.1077728, 0.1662062, 0.3306009, 0.8024249", \
                 "0.08420439, 0.08841917, 0.09840068, 0.1214534, 0.1799417, 0.3443672, 0.816204", \
                 "0.1160987, 0.1203032, 0.1302555, 0.153343, 0.211959, 0.3764903, 0.8483772", \
                 "0.1755779, 0.180502, 0.1916515, 0.2161035, 0.2755386, 0.4400998, 0.912019", \
                 "0.2707069, 0.277189, 0.2913005, 0.3191244, 0.3805466, 0.546018, 1.01777", \
                 "0.422686, 0.4314466, 0.4504086, 0.4860338, 0.5532065, 0.718817, 1.19133");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0535855, 0.05822696, 0.06978543, 0.09948622, 0.1819347, 0.4175383, 1.094193", \
                 "0.05837404, 0.06299152, 0.07452554, 0.1042221, 0.1866993, 0.4223206, 1.098977", \
                 "0.06961701, 0.07420271, 0.08565567, 0.1153357, 0.1979176, 0.4336089, 1.11029", \
                 "0.09186108, 0.09665281, 0.1083259, 0.138097, 0.2207575, 0.4565971, 1.133355", \
                 "0.1224306, 0.1279625, 0.140755, 0.1712253, 0.2541473, 0.490009, 1.166836", \
                 "0.1558496, 0.1630921, 0.1787034, 0.2113265, 0.294196, 0.5303857, 1.207181", \
                 "0.1750342, 0.1850281, 0.2061762, 0.2456935, 0.330275, 0.5657969, 1.242923");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01515717, 0.01845592, 0.02695274, 0.05125344, 0.1240283, 0.3397009, 0.9616964", \
                 "0.01517166, 0.01846459, 0.02696281, 0.05125684, 0.1240296, 0.3397013, 0.9616962", \
                 "0.01494067, 0.01833623, 0.02691823, 0.0512292, 0.1240359, 0.3397038, 0.9616997", \
                 "0.01551578, 0.01858005, 0.02725971, 0.05132379, 0.1240689, 0.3397077, 0.9617005", \
                 "0.02023412, 0.02312854, 0.03126375, 0.05425398, 0.1251117, 0.3397287, 0.9617", \
                 "0.02873917, 0.03243869, 0.04061317, 0.06170727, 0.1288949, 0.3411636, 0.9617203", \
                 "0.04246149, 0.04729682, 0.05756, 0.07858971, 0.1383503, 0.3434161, 0.9634922");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01738266, 0.02169472, 0.03453696, 0.0736317, 0.1899804, 0.5254708, 1.4898", \
                 "0.01733346, 0.02176155, 0.03454602, 0.07365844, 0.189983, 0.5254708, 1.489799", \
                 "0.01730388, 0.02166016, 0.03454548, 0.07362852, 0.1899801, 0.5254706, 1.4898", \
                 "0.01888029, 0.02293771, 0.03556613, 0.07393214, 0.1899874, 0.5254702, 1.4898", \
                 "0.02369712, 0.02750226, 0.0389634, 0.07573266, 0.1905015, 0.5254728, 1.4898", \
                 "0.03244693, 0.03651491, 0.0471853, 0.08019309, 0.1915943, 0.5261711, 1.489805", \
                 "0.0468939, 0.05228355, 0.06420821, 0.09325118, 0.1954006, 0.5269689, 1.490618");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.009606794356, 0.01128034889, 0.01595642455, 0.02887016576, 0.065149214, 0.168874375, 0.4668004475", \
                 "0.009564813112, 0.01121141625, 0.01586128247, 0.02876839751, 0.06506080607, 0.1687912986, 0.4667173867", \
                 "0.009371000537, 0.01101523523, 0.01565941759, 0.02857743884, 0.06492728288, 0.1686962283, 0.4666353899", \
                 "0.009079522584, 0.01062570966, 0.01520671436, 0.028077455, 0.06447754964, 0.1683225782, 0.4662998047", \
                 "0.00895116501, 0.01053314311, 0.01503830373, 0.02784977235, 0.06425777223, 0.1681804074, 0.466215677", \
                 "0.009241662024, 0.0107753202, 0.01521867152, 0.02795127638, 0.06432688004, 0.1682974771, 0.46640239", \
                 "0.0104224514, 0.01192293216, 0.01628534072, 0.02891497478, 0.06520218818, 0.1691721461, 0.4673413054");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0131771228, 0.01182611429, 0.007846400533, -0.004258958263, -0.04004781772, -0.1435739053, -0.4414290994", \
                 "0.01304106923, 0.01169440593, 0.007697612869, -0.004405457047, -0.04018658569, -0.1437139507, -0.4415707772", \
                 "0.01290461384, 0.01152380849, 0.007508197694, -0.004589098182, -0.04033623922, -0.1438404051, -0.4416879408", \
                 "0.01260528158, 0.01123843758, 0.007170458481, -0.004917875736, -0.04056730126, -0.1439920164, -0.4418047074", \
                 "0.01255756509, 0.01111521487, 0.006976795287, -0.005164510049, -0.04073058225, -0.1440502433, -0.4418032407", \
                 "0.01282845524, 0.01135065798, 0.007123234881, -0.005099392835, -0.04067124358, -0.1438928552, -0.4415637822", \
                 "0.01400277938, 0.01246578156, 0.00813551474, -0.004222669716, -0.03987344434, -0.1430453648, -0.4406257868");
        }
      }
    }
  }
}
