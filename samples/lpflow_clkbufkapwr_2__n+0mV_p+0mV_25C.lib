library("yaps_lpflow_clkbufkapwr_2__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkbufkapwr_2 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    leakage_power() {
      value : 0.0098387928;
      when : "A";
    }
    leakage_power() {
      value : 0.006551739;
      when : "!A";
    }
    cell_leakage_power : 0.0081952659;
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
      capacitance : 0.001708659167;
      rise_capacitance : 0.001708958333;
      fall_capacitance : 0.00170836;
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
          values("0.06516688, 0.06937092, 0.07936248, 0.1023976, 0.1608674, 0.325272, 0.7971006", \
                 "0.07082614, 0.075023, 0.08500969, 0.1080543, 0.166536, 0.3309432, 0.8027713", \
                 "0.08436338, 0.08853786, 0.0984821, 0.1215257, 0.1800531, 0.3444915, 0.8163322", \
                 "0.1161566, 0.1203081, 0.130221, 0.1533098, 0.2119708, 0.3765183, 0.8484103", \
                 "0.175689, 0.1805854, 0.1916527, 0.2160374, 0.2754857, 0.4400648, 0.9119905", \
                 "0.2707463, 0.277259, 0.2913483, 0.3191089, 0.3805001, 0.5459885, 1.017745", \
                 "0.422681, 0.4314698, 0.4504504, 0.4860597, 0.5531754, 0.7187915, 1.191311");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.05386241, 0.05846386, 0.07003662, 0.09983714, 0.1823397, 0.417957, 1.094616", \
                 "0.05844813, 0.06304411, 0.07459381, 0.1043953, 0.1869272, 0.4225513, 1.099208", \
                 "0.06938931, 0.07394641, 0.08541509, 0.1151833, 0.1978132, 0.4335193, 1.110206", \
                 "0.09179054, 0.09652545, 0.1082191, 0.1380151, 0.2207205, 0.4565753, 1.133339", \
                 "0.1224608, 0.1279602, 0.1406646, 0.171121, 0.254088, 0.4899674, 1.166801", \
                 "0.1558853, 0.1631487, 0.178716, 0.2112437, 0.2941451, 0.5303517, 1.207152", \
                 "0.1750628, 0.1850642, 0.2062043, 0.2456771, 0.3302276, 0.5657678, 1.242902");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01448252, 0.01772994, 0.02647597, 0.05098409, 0.1239822, 0.3396788, 0.9616886", \
                 "0.01447982, 0.01772243, 0.02645765, 0.05097607, 0.1239797, 0.3396783, 0.9616891", \
                 "0.0144521, 0.0177188, 0.02650057, 0.0510062, 0.1239854, 0.3396792, 0.9616891", \
                 "0.01482714, 0.01804359, 0.02676856, 0.05113818, 0.1240069, 0.3396796, 0.961689", \
                 "0.01953427, 0.02260915, 0.03072645, 0.05401982, 0.1250252, 0.3397032, 0.9616886", \
                 "0.02843788, 0.03207018, 0.04026273, 0.06134183, 0.1287485, 0.3411334, 0.9617094", \
                 "0.04227161, 0.04711065, 0.05736826, 0.07836504, 0.1381972, 0.3433844, 0.9634808");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01648523, 0.0209853, 0.03414266, 0.07359641, 0.1899484, 0.5254562, 1.489794", \
                 "0.01649023, 0.02097305, 0.03415668, 0.07360208, 0.1899468, 0.5254559, 1.489794", \
                 "0.01651937, 0.02100144, 0.03419795, 0.07361656, 0.1899481, 0.5254558, 1.489794", \
                 "0.01805758, 0.02244224, 0.03509445, 0.07386569, 0.1899571, 0.5254556, 1.489794", \
                 "0.02281708, 0.02680053, 0.03845739, 0.07556689, 0.1904745, 0.5254588, 1.489794", \
                 "0.03193147, 0.0361329, 0.04671409, 0.07991724, 0.1915528, 0.526155, 1.4898", \
                 "0.04661685, 0.05197485, 0.06387572, 0.0930034, 0.195315, 0.5269621, 1.490615");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.009707380696, 0.01137522275, 0.01604497429, 0.02896088666, 0.06524182742, 0.1689664711, 0.4668918392", \
                 "0.009577633612, 0.01124129841, 0.01589876045, 0.02881419725, 0.06510867617, 0.1688362173, 0.4667604213", \
                 "0.009332619857, 0.0109760397, 0.01559239765, 0.02849364182, 0.0648401708, 0.1686084823, 0.4665475272", \
                 "0.009050692524, 0.01065029676, 0.01521726362, 0.0280891721, 0.0644911904, 0.1683376717, 0.4663153012", \
                 "0.00894882789, 0.01052424859, 0.01502884941, 0.02784392253, 0.06425732673, 0.1681804202, 0.4662157847", \
                 "0.009232806384, 0.01077392304, 0.01521409664, 0.02794834904, 0.06432464264, 0.1682969226, 0.4664021128", \
                 "0.01041817406, 0.01191833316, 0.01628350634, 0.02891282882, 0.0652009442, 0.1691711935, 0.4673409956");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01317595514, 0.01184669981, 0.007872908953, -0.004223650543, -0.0400067338, -0.143535031, -0.4413907682", \
                 "0.01305255197, 0.01171995999, 0.007741387069, -0.004348506307, -0.04012453825, -0.1436502134, -0.4415064038", \
                 "0.01287968312, 0.01153141584, 0.007521532994, -0.004570767522, -0.0403102681, -0.1438127324, -0.4416603167", \
                 "0.01263041372, 0.01124409012, 0.007180740261, -0.004901226275, -0.04055004214, -0.1439749119, -0.4417869646", \
                 "0.01253151585, 0.01110539569, 0.006968611767, -0.005158716929, -0.04073454675, -0.1440521603, -0.441804199", \
                 "0.012818219, 0.01134332928, 0.007120019721, -0.005100496775, -0.04067312566, -0.1438933844, -0.441563192", \
                 "0.01399834328, 0.0124619976, 0.00813107846, -0.004223693736, -0.0398750836, -0.1430457379, -0.4406255279");
        }
      }
    }
  }
}
