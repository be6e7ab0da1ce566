library("yaps_lpflow_clkbufkapwr_2__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkbufkapwr_2 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    /*
      pin X: max_capacitance 0.281318717 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    leakage_power() {
      value : 0.002817009126;
      when : "A";
    }
    leakage_power() {
      value : 0.005468862863;
      when : "!A";
    }
    cell_leakage_power : 0.004142935994;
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
      capacitance : 0.002238519444;
      rise_capacitance : 0.002238887222;
      fall_capacitance : 0.002238151667;
      max_transition : 1.5;
    }
    pin("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.2813187169;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.074437, 0.078792, 0.089221, 0.113122, 0.172548, 0.33819, 0.81341", \
                 "0.080052, 0.084394, 0.094812, 0.118722, 0.178152, 0.343792, 0.81901", \
                 "0.093576, 0.097907, 0.108292, 0.132144, 0.191584, 0.357236, 0.83246", \
                 "0.125483, 0.129786, 0.140143, 0.164124, 0.223688, 0.389433, 0.86471", \
                 "0.188358, 0.193302, 0.204692, 0.229918, 0.290201, 0.456021, 0.93133", \
                 "0.289472, 0.29597, 0.310376, 0.339244, 0.402151, 0.568952, 1.04407", \
                 "0.450423, 0.45917, 0.478509, 0.515573, 0.58532, 0.75296, 1.22889");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0624782, 0.0671779, 0.0790383, 0.109236, 0.1921488, 0.4288186, 1.1084856", \
                 "0.0670458, 0.0717398, 0.08358, 0.113773, 0.1967007, 0.4333702, 1.1130331", \
                 "0.0779806, 0.082654, 0.0944533, 0.1246495, 0.2076255, 0.4443515, 1.1240326", \
                 "0.1017967, 0.106584, 0.1184991, 0.1487167, 0.2317868, 0.4686505, 1.1483985", \
                 "0.136286, 0.1417445, 0.1546946, 0.1857715, 0.269137, 0.506049, 1.185871", \
                 "0.175943, 0.183032, 0.198683, 0.23203, 0.315654, 0.552907, 1.232683", \
                 "0.204423, 0.214137, 0.235233, 0.275548, 0.361484, 0.598162, 1.278299");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01691, 0.020236, 0.029168, 0.053862, 0.126881, 0.344142, 0.9722", \
                 "0.016964, 0.020288, 0.029245, 0.053904, 0.126891, 0.344146, 0.9722", \
                 "0.016953, 0.020303, 0.029341, 0.054139, 0.126925, 0.344164, 0.97221", \
                 "0.017168, 0.020538, 0.029485, 0.054243, 0.126979, 0.34417, 0.97221", \
                 "0.021595, 0.024784, 0.033253, 0.056947, 0.127868, 0.344206, 0.97221", \
                 "0.03092, 0.034575, 0.043145, 0.064999, 0.132315, 0.345579, 0.97221", \
                 "0.045492, 0.050329, 0.060952, 0.083019, 0.14329, 0.34838, 0.97385");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0190498, 0.023686, 0.036966, 0.0763511, 0.1931771, 0.5311772, 1.5027897", \
                 "0.0190983, 0.0237404, 0.037017, 0.0763575, 0.1931807, 0.5311798, 1.5027926", \
                 "0.0191201, 0.0237841, 0.0370843, 0.0764301, 0.1931892, 0.5311918, 1.502794", \
                 "0.0203263, 0.0248069, 0.0377604, 0.0766831, 0.1932185, 0.5311916, 1.502797", \
                 "0.0249362, 0.0291155, 0.0412113, 0.0785957, 0.1937107, 0.531197, 1.502796", \
                 "0.034276, 0.038516, 0.04959, 0.083398, 0.195019, 0.531822, 1.502798", \
                 "0.049403, 0.054767, 0.066956, 0.097001, 0.199384, 0.532616, 1.503555");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01116706971, 0.01280899648, 0.01743096153, 0.030307546, 0.06657750994, 0.1702995495, 0.4682236846", \
                 "0.01103542596, 0.01267343918, 0.01728441783, 0.03016335626, 0.06644300402, 0.1701668319, 0.4680889303", \
                 "0.01082186812, 0.01244685528, 0.0170325365, 0.02991241973, 0.06623616288, 0.169993431, 0.467928149", \
                 "0.0105272832, 0.0121253595, 0.0166649601, 0.02948261866, 0.06584976822, 0.1696775702, 0.4676456469", \
                 "0.01039742034, 0.01196702116, 0.01645911386, 0.02925336169, 0.06563812081, 0.1695413571, 0.4675640769", \
                 "0.01063930215, 0.01217827406, 0.0166111853, 0.02932920554, 0.06568125773, 0.1696308147, 0.4677201588", \
                 "0.01175468906, 0.01325729823, 0.01761959785, 0.03023637548, 0.06650103698, 0.1704464201, 0.4685957897");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01490117606, 0.01355131843, 0.009537784928, -0.002569674678, -0.03834222553, -0.1418601801, -0.4397131586", \
                 "0.01477781505, 0.01342897243, 0.009408313982, -0.002692336528, -0.03846131559, -0.1419806929, -0.439833692", \
                 "0.01462752698, 0.01326245904, 0.009223073294, -0.002898955627, -0.03864504163, -0.1421492403, -0.4399972171", \
                 "0.01439876138, 0.0130022644, 0.008915462329, -0.003196111841, -0.03886607783, -0.1423013374, -0.440119074", \
                 "0.01428415185, 0.01285240273, 0.008696696733, -0.003446910097, -0.03904484695, -0.1423697246, -0.4401284729", \
                 "0.01454461815, 0.01306872097, 0.008833558224, -0.003409577821, -0.03899968951, -0.1422313334, -0.4399097535", \
                 "0.01567944661, 0.01414678949, 0.009810343155, -0.002562954846, -0.03824028223, -0.1414250628, -0.4390140603");
        }
      }
    }
  }
}
