library("yaps_lpflow_clkbufkapwr_2__nP0mV_pP0mV_25C") {
  /*
    PLANTED FAULT (tests/cases/faults/make_faults.py): A->X internal power booked to VPWR instead of KAPWR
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
      value : 0.0098729766;
      when : "A";
    }
    leakage_power() {
      value : 0.0065688336;
      when : "!A";
    }
    cell_leakage_power : 0.0082209051;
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
      capacitance : 0.001707145278;
      rise_capacitance : 0.001707531111;
      fall_capacitance : 0.001706759444;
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
          values("0.05556963, 0.06038207, 0.07095971, 0.09406336, 0.1523406, 0.3167137, 0.7885333", \
                 "0.06147817, 0.06627251, 0.07682652, 0.09994052, 0.158237, 0.3226161, 0.7944368", \
                 "0.07524235, 0.08003356, 0.09052896, 0.1136494, 0.1719965, 0.3364163, 0.8082525", \
                 "0.1068689, 0.1116435, 0.1221373, 0.1453158, 0.203807, 0.3683365, 0.8402224", \
                 "0.1631711, 0.1690515, 0.181009, 0.2056606, 0.2650801, 0.4296111, 0.9015192", \
                 "0.2526738, 0.2606499, 0.276091, 0.3042363, 0.3652791, 0.5306688, 1.00246", \
                 "0.3968135, 0.4074425, 0.4282845, 0.4645171, 0.5307822, 0.695956, 1.168442");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.04510086, 0.05030565, 0.0623666, 0.09218254, 0.1746262, 0.4102044, 1.086847", \
                 "0.04986061, 0.05505088, 0.06703052, 0.09685326, 0.1793662, 0.4149626, 1.091607", \
                 "0.06116014, 0.06626765, 0.07813756, 0.1078941, 0.1904939, 0.4261703, 1.102843", \
                 "0.08181074, 0.08731789, 0.09963965, 0.1295643, 0.2122594, 0.4480896, 1.124838", \
                 "0.1088265, 0.11551, 0.1292463, 0.1599613, 0.2429124, 0.4787715, 1.155583", \
                 "0.1363284, 0.1453854, 0.162648, 0.1958093, 0.2786251, 0.5147925, 1.191583", \
                 "0.1469188, 0.1592966, 0.182993, 0.2237924, 0.308235, 0.5437014, 1.220788");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01132376, 0.01504464, 0.02355172, 0.0477471, 0.1208828, 0.336783, 0.9587825", \
                 "0.01133693, 0.01505059, 0.02356315, 0.04775106, 0.1208834, 0.3367832, 0.9587826", \
                 "0.01159437, 0.01473542, 0.02347407, 0.04778452, 0.1208725, 0.3367765, 0.9587848", \
                 "0.01218384, 0.01520919, 0.0238377, 0.0479201, 0.1209174, 0.3367836, 0.9587862", \
                 "0.01669332, 0.02002933, 0.02811774, 0.05099999, 0.1220637, 0.3368096, 0.9587853", \
                 "0.02444143, 0.02876594, 0.03731764, 0.0580237, 0.1253753, 0.3382986, 0.9588199", \
                 "0.03680783, 0.04258014, 0.05353677, 0.07426515, 0.1339098, 0.3402326, 0.9606708");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01291814, 0.01725426, 0.02994452, 0.06903844, 0.1854812, 0.5209772, 1.485306", \
                 "0.01263953, 0.01727616, 0.02994617, 0.06905703, 0.1854857, 0.5209777, 1.485305", \
                 "0.01280228, 0.01718651, 0.02994845, 0.06902649, 0.1854817, 0.5209771, 1.485306", \
                 "0.0148861, 0.01922884, 0.03118294, 0.06947044, 0.185493, 0.5209779, 1.485306", \
                 "0.01944798, 0.02342271, 0.03465927, 0.07123716, 0.1860329, 0.5209783, 1.485304", \
                 "0.02749563, 0.03230188, 0.04320709, 0.07563013, 0.1870693, 0.5217248, 1.485328", \
                 "0.04037202, 0.04701574, 0.06003009, 0.08882353, 0.1907381, 0.5225509, 1.48616");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.007645231109, 0.009369969181, 0.01412154704, 0.02708398513, 0.06335619134, 0.167068281, 0.4649879396", \
                 "0.007551193352, 0.009249853024, 0.01397981468, 0.02694198277, 0.06323940699, 0.1669615406, 0.4648828195", \
                 "0.007338146327, 0.009021387199, 0.01370250586, 0.02664750195, 0.06299980816, 0.1667604798, 0.4646941791", \
                 "0.007098256627, 0.008698659699, 0.01324038996, 0.02616906005, 0.06258708426, 0.1664314379, 0.4644049181", \
                 "0.007022385847, 0.008599221519, 0.01312208958, 0.02596635767, 0.06239021388, 0.1663135335, 0.4643446153", \
                 "0.007373278551, 0.008908199423, 0.01334805148, 0.02609562357, 0.06248761979, 0.1664625634, 0.4645634866", \
                 "0.008666540879, 0.01013538375, 0.01448249621, 0.0271129963, 0.06341254451, 0.1673899001, 0.4655568838");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01044388911, 0.009160549981, 0.005301610039, -0.00671730947, -0.04248806746, -0.1460174946, -0.4438758436", \
                 "0.01031818215, 0.009052438024, 0.005162644281, -0.006860098427, -0.04263312801, -0.1461672388, -0.4440274199", \
                 "0.01020029933, 0.008902545799, 0.004974003457, -0.007054193252, -0.04278441884, -0.1462902948, -0.4441405971", \
                 "0.009979633627, 0.008633532099, 0.004615961757, -0.007404561552, -0.04303100814, -0.1464536557, -0.4442672029", \
                 "0.01001238205, 0.008581923519, 0.004456200177, -0.007622383932, -0.04316096712, -0.1464766011, -0.4442329031", \
                 "0.01035941375, 0.008876920823, 0.004662248681, -0.007542187828, -0.04308334861, -0.1462984328, -0.443973332", \
                 "0.01166940348, 0.01008415755, 0.005719000009, -0.0066232931, -0.04225574089, -0.1454168395, -0.443001776");
        }
      }
    }
  }
}
