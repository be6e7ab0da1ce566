library("yaps_test_tt_025C_1v80") {
  /*
    Written by the Yaps writer test.
    Values are made up.
  */
  define(yaps_version, library, string);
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
  yaps_version : "test";
  voltage_map("VPWR", 1.8);
  voltage_map("KAPWR", 1.8);
  voltage_map("VGND", 0);
  voltage_map("VPB", 1.8);
  voltage_map("VNB", 0);
  operating_conditions("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template("del_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("0.01, 1.5");
    index_2("0.0005, 0.5");
  }
  lu_table_template("vio_2_2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1("0.01, 1.5");
    index_2("0.01, 1.5");
  }
  power_lut_template("pwr_out_2_2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1("0.01, 1.5");
    index_2("0.0005, 0.5");
  }
  power_lut_template("pwr_in_3") {
    variable_1 : input_transition_time;
    index_1("0.01, 0.1, 1.5");
  }
  lu_table_template("constraint_3") {
    variable_1 : related_pin_transition;
    index_1("0.01, 0.1, 1.5");
  }
  cell("yaps_test__isobuf_1") {
    area : 12.5;
    cell_footprint : "yaps_test__isobuf";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0123;
      when : "A&!SLEEP";
    }
    leakage_power() {
      value : 0.00456;
      when : "!A&SLEEP";
    }
    cell_leakage_power : 0.0084;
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
      capacitance : 0.0021;
      rise_capacitance : 0.002205;
      fall_capacitance : 0.001995;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("0.0031234567, 0.0131234567, 0.0231234567");
        }
        fall_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("-0.0018765433, 0.0081234567, 0.0181234567");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.0042;
      rise_capacitance : 0.00441;
      fall_capacitance : 0.00399;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        rise_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("0.0031234567, 0.0131234567, 0.0231234567");
        }
        fall_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("-0.0018765433, 0.0081234567, 0.0181234567");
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
      max_capacitance : 0.5;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.3001234567, 0.3101234567", \
                 "0.4001234567, 0.4101234567");
        }
        cell_rise("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.2001234567, 0.2101234567", \
                 "0.3001234567, 0.3101234567");
        }
        fall_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.0501234567, 0.0601234567", \
                 "0.1501234567, 0.1601234567");
        }
        rise_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.0401234567, 0.0501234567", \
                 "0.1401234567, 0.1501234567");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("1.300123457, 1.310123457", \
                 "1.400123457, 1.410123457");
        }
        cell_rise("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("1.200123457, 1.210123457", \
                 "1.300123457, 1.310123457");
        }
        fall_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("1.050123457, 1.060123457", \
                 "1.150123457, 1.160123457");
        }
        rise_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("1.040123457, 1.050123457", \
                 "1.140123457, 1.150123457");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("pwr_out_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.1001234567, 0.1101234567", \
                 "0.2001234567, 0.2101234567");
        }
        fall_power("pwr_out_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("-0.4998765433, -0.4898765433", \
                 "-0.3998765433, -0.3898765433");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("pwr_out_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("1.100123457, 1.110123457", \
                 "1.200123457, 1.210123457");
        }
        fall_power("pwr_out_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("-1.499876543, -1.489876543", \
                 "-1.399876543, -1.389876543");
        }
      }
    }
  }
  cell("yaps_test__inputisolatch_1") {
    /*
      pin Q: max_capacitance 0.2 pF is the largest characterised load
    */
    area : 13.75;
    cell_footprint : "yaps_test__inputisolatch";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.004;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.01;
      when : "!D&SLEEP_B&!Q";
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
    latch("IQ", "IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
    }
    pin("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
      capacitance : 0.0016;
      rise_capacitance : 0.00168;
      fall_capacitance : 0.00152;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        fall_constraint("vio_2_2") {
          index_1("0.01, 1.5");
          index_2("0.01, 1.5");
          values("-0.1298765433, -0.1198765433", \
                 "-0.0298765433, -0.0198765433");
        }
        rise_constraint("vio_2_2") {
          index_1("0.01, 1.5");
          index_2("0.01, 1.5");
          values("0.1101234567, 0.1201234567", \
                 "0.2101234567, 0.2201234567");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        fall_constraint("vio_2_2") {
          index_1("0.01, 1.5");
          index_2("0.01, 1.5");
          values("-0.1298765433, -0.1198765433", \
                 "-0.0298765433, -0.0198765433");
        }
        rise_constraint("vio_2_2") {
          index_1("0.01, 1.5");
          index_2("0.01, 1.5");
          values("0.1101234567, 0.1201234567", \
                 "0.2101234567, 0.2201234567");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("0.0031234567, 0.0131234567, 0.0231234567");
        }
        fall_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("-0.0018765433, 0.0081234567, 0.0181234567");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.0017;
      rise_capacitance : 0.001785;
      fall_capacitance : 0.001615;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        related_output_pin : "Q";
        timing_type : "min_pulse_width";
        rise_constraint("constraint_3") {
          index_1("0.01, 0.1, 1.5");
          values("0.2001234567, 0.2101234567, 0.2201234567");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("0.0031234567, 0.0131234567, 0.0231234567");
        }
        fall_power("pwr_in_3") {
          index_1("0.01, 0.1, 1.5");
          values("-0.0018765433, 0.0081234567, 0.0181234567");
        }
      }
    }
    pin("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.2;
      timing() {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.3501234567, 0.3601234567", \
                 "0.4501234567, 0.4601234567");
        }
        cell_rise("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.2501234567, 0.2601234567", \
                 "0.3501234567, 0.3601234567");
        }
        fall_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.0551234567, 0.0651234567", \
                 "0.1551234567, 0.1651234567");
        }
        rise_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.0451234567, 0.0551234567", \
                 "0.1451234567, 0.1551234567");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.3501234567, 0.3601234567", \
                 "0.4501234567, 0.4601234567");
        }
        cell_rise("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.2501234567, 0.2601234567", \
                 "0.3501234567, 0.3601234567");
        }
        fall_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.0551234567, 0.0651234567", \
                 "0.1551234567, 0.1651234567");
        }
        rise_transition("del_2_2") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.5");
          values("0.0451234567, 0.0551234567", \
                 "0.1451234567, 0.1551234567");
        }
      }
    }
  }
}
