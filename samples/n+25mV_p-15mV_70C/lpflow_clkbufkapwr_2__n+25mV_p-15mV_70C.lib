library("yaps_lpflow_clkbufkapwr_2__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_clkbufkapwr_2 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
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
    /*
      pin X: max_capacitance 0.281992 pF is the largest characterised load: its worst transition there, 1.391654 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    leakage_power() {
      value : 0.005688537141;
      when : "A";
    }
    leakage_power() {
      value : 0.00914227756;
      when : "!A";
    }
    cell_leakage_power : 0.007415407351;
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
      capacitance : 0.0017498325;
      rise_capacitance : 0.001750032778;
      fall_capacitance : 0.001749632222;
      max_transition : 1.5;
    }
    pin("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.391654;
      max_capacitance : 0.281992;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.064192, 0.068634, 0.079276, 0.104108, 0.167984, 0.348213, 0.86543", \
                 "0.069372, 0.073799, 0.084418, 0.109254, 0.173138, 0.353368, 0.87059", \
                 "0.081894, 0.086296, 0.096876, 0.121685, 0.185598, 0.365864, 0.8831", \
                 "0.110805, 0.11522, 0.125803, 0.150713, 0.214765, 0.395163, 0.91247", \
                 "0.159909, 0.165131, 0.177013, 0.20347, 0.26852, 0.448933, 0.96627", \
                 "0.231567, 0.238315, 0.253153, 0.282899, 0.349742, 0.531133, 1.04836", \
                 "0.336545, 0.345194, 0.364406, 0.401406, 0.4733, 0.6547, 1.1728");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0560013, 0.0605345, 0.0717056, 0.0996275, 0.1758961, 0.39348, 1.0182956", \
                 "0.0604082, 0.0649345, 0.0760864, 0.1039974, 0.1802768, 0.3978624, 1.0226751", \
                 "0.0712051, 0.0757064, 0.086816, 0.1147701, 0.1910904, 0.4087319, 1.0335666", \
                 "0.0941407, 0.0988323, 0.1101668, 0.1381651, 0.2145459, 0.4323145, 1.0572125", \
                 "0.1263297, 0.1319458, 0.1445857, 0.1736265, 0.2503624, 0.468117, 1.09306", \
                 "0.164531, 0.171962, 0.18785, 0.219733, 0.296818, 0.514868, 1.139773", \
                 "0.201684, 0.211549, 0.232843, 0.272546, 0.352845, 0.570575, 1.195786");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.015044, 0.018605, 0.028208, 0.055376, 0.136498, 0.375081, 1.06233", \
                 "0.015088, 0.01868, 0.02828, 0.055414, 0.136506, 0.375084, 1.06234", \
                 "0.015106, 0.018715, 0.028372, 0.055602, 0.136533, 0.375104, 1.06234", \
                 "0.015855, 0.019347, 0.028868, 0.055847, 0.1366, 0.375112, 1.06235", \
                 "0.020789, 0.024272, 0.03336, 0.059234, 0.137879, 0.375138, 1.06234", \
                 "0.029486, 0.033608, 0.042884, 0.066617, 0.141549, 0.376755, 1.06239", \
                 "0.042041, 0.047381, 0.058892, 0.082429, 0.15011, 0.3788, 1.06433");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0167717, 0.0210237, 0.0332098, 0.0695826, 0.1777813, 0.4908401, 1.3907245", \
                 "0.0168127, 0.0210889, 0.0332701, 0.069592, 0.1777834, 0.4908416, 1.3907243", \
                 "0.0168318, 0.0211118, 0.033349, 0.0696848, 0.1778073, 0.4908511, 1.3907287", \
                 "0.018616, 0.0226738, 0.0343952, 0.0700507, 0.1778287, 0.4908575, 1.39073", \
                 "0.0240518, 0.027884, 0.038642, 0.0724029, 0.1784774, 0.4908615, 1.390728", \
                 "0.033316, 0.037731, 0.048113, 0.078197, 0.18009, 0.491626, 1.390765", \
                 "0.046951, 0.052889, 0.065639, 0.093438, 0.185787, 0.492839, 1.391654");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.009964100593, 0.01162301375, 0.01628865031, 0.02921231202, 0.06550273551, 0.1692325573, 0.4671600694", \
                 "0.009788775168, 0.01144417382, 0.01609409512, 0.02901795483, 0.06531836148, 0.1690503012, 0.4669767653", \
                 "0.00953803183, 0.01117467089, 0.0157936878, 0.0287400522, 0.06509087505, 0.1688607265, 0.4668013153", \
                 "0.009318860769, 0.01091159027, 0.0154616976, 0.02831639898, 0.06470915571, 0.1685498896, 0.4665258426", \
                 "0.00942460758, 0.01097796334, 0.01545167813, 0.02825144603, 0.06465203528, 0.1685663292, 0.466595777", \
                 "0.0102640295, 0.01177085687, 0.01615504039, 0.02883371868, 0.06517583637, 0.1691267446, 0.4672188593", \
                 "0.01291221731, 0.01435170686, 0.01862152378, 0.03113611011, 0.06733210597, 0.1712508353, 0.4693924795");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01348153909, 0.01215633917, 0.008193392226, -0.003863766001, -0.03961237551, -0.1431207452, -0.440970145", \
                 "0.01334663951, 0.0120193685, 0.00804665116, -0.004010787686, -0.03974969754, -0.1432561223, -0.4411047491", \
                 "0.01317085591, 0.01181848607, 0.007811747102, -0.004259475784, -0.03996406503, -0.1434397156, -0.4412760389", \
                 "0.01296009157, 0.01156529339, 0.007496211241, -0.004584132245, -0.04018548285, -0.1435709041, -0.4413650955", \
                 "0.01306387746, 0.01161713614, 0.007450453312, -0.004686231795, -0.04022995, -0.1435088056, -0.4412387489", \
                 "0.01391389382, 0.01240123901, 0.008116309508, -0.004150873618, -0.03973266759, -0.142930052, -0.4405761466", \
                 "0.01652678705, 0.01491596996, 0.01047105826, -0.001996560086, -0.03771619085, -0.1409008325, -0.4384659718");
        }
      }
    }
  }
}
