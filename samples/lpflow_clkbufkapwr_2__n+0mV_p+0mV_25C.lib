library("yaps_lpflow_clkbufkapwr_2__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkbufkapwr_2 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    /*
      pin X: max_capacitance 0.281992 pF is the largest characterised load: its worst transition there, 1.490618 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    leakage_power() {
      value : 0.002818356486;
      when : "A";
    }
    leakage_power() {
      value : 0.005470978358;
      when : "!A";
    }
    cell_leakage_power : 0.004144667422;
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
      capacitance : 0.001708661667;
      rise_capacitance : 0.001708794444;
      fall_capacitance : 0.001708528889;
      max_transition : 1.5;
    }
    pin("X") {
      direction : "output";
      function : "(A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.490618;
      max_capacitance : 0.281992;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.065281, 0.069483, 0.079472, 0.102512, 0.16099, 0.325398, 0.79723", \
                 "0.070864, 0.075049, 0.085013, 0.108058, 0.16654, 0.330948, 0.80277", \
                 "0.08438, 0.088545, 0.098481, 0.121481, 0.179967, 0.344398, 0.81624", \
                 "0.116156, 0.120308, 0.130224, 0.153336, 0.21196, 0.37649, 0.84838", \
                 "0.175692, 0.18059, 0.191651, 0.216085, 0.275539, 0.4401, 0.91202", \
                 "0.270743, 0.27726, 0.291342, 0.319124, 0.380547, 0.546018, 1.01776", \
                 "0.42268, 0.431473, 0.450438, 0.486034, 0.55321, 0.71882, 1.19133");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0539148, 0.0585168, 0.0700982, 0.0999178, 0.1824285, 0.4180482, 1.0947076", \
                 "0.0584459, 0.0630419, 0.0745961, 0.1043987, 0.1869304, 0.4225551, 1.0992121", \
                 "0.0693599, 0.0739231, 0.0854257, 0.1152855, 0.1978938, 0.4335899, 1.1102726", \
                 "0.091772, 0.0965096, 0.1082262, 0.1380663, 0.2207575, 0.4565975, 1.1333555", \
                 "0.1224633, 0.1279559, 0.1406693, 0.1711967, 0.2541473, 0.490009, 1.166836", \
                 "0.155888, 0.163151, 0.178714, 0.21131, 0.294196, 0.530386, 1.207181", \
                 "0.175059, 0.185058, 0.206202, 0.245694, 0.330275, 0.565797, 1.242923");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.014338, 0.017598, 0.026383, 0.050942, 0.123971, 0.339675, 0.96168", \
                 "0.014385, 0.017667, 0.02647, 0.050982, 0.123982, 0.339678, 0.96169", \
                 "0.014399, 0.017695, 0.026497, 0.05115, 0.12401, 0.3397, 0.96169", \
                 "0.014741, 0.018019, 0.026789, 0.051311, 0.124069, 0.339708, 0.9617", \
                 "0.019441, 0.022547, 0.030763, 0.054215, 0.125112, 0.339728, 0.9617", \
                 "0.028419, 0.032053, 0.040307, 0.061597, 0.128895, 0.34116, 0.96172", \
                 "0.042285, 0.047137, 0.057429, 0.07859, 0.13835, 0.34342, 0.96349");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.0163267, 0.0208829, 0.0341004, 0.0735949, 0.1899444, 0.525454, 1.4897937", \
                 "0.0163565, 0.0209192, 0.0341427, 0.0736066, 0.1899493, 0.5254559, 1.4897949", \
                 "0.0163923, 0.0209741, 0.0342022, 0.0736192, 0.1899745, 0.5254663, 1.489797", \
                 "0.017973, 0.0223619, 0.0351085, 0.0739451, 0.1899874, 0.5254705, 1.489799", \
                 "0.0227252, 0.0267254, 0.0384746, 0.0757071, 0.1905011, 0.5254732, 1.489799", \
                 "0.031935, 0.036103, 0.04679, 0.080105, 0.191595, 0.526171, 1.489805", \
                 "0.04664, 0.052027, 0.063996, 0.093251, 0.195401, 0.526969, 1.490618");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.009733374493, 0.01140139506, 0.01606976565, 0.02898622664, 0.06526735839, 0.1689916276, 0.466916663", \
                 "0.00958054525, 0.01124383128, 0.01589377725, 0.02880940664, 0.06510380151, 0.1688312861, 0.4667555234", \
                 "0.0093305703, 0.01097416829, 0.01559361362, 0.02854692097, 0.06489554804, 0.1686644632, 0.4666034403", \
                 "0.009046691615, 0.0106529486, 0.01521728621, 0.02807786818, 0.06447756215, 0.1683225995, 0.4662996713", \
                 "0.008947679188, 0.01052352986, 0.01502921969, 0.0278483482, 0.06425776847, 0.1681804305, 0.4662155455", \
                 "0.009232625561, 0.01077371625, 0.0152147553, 0.02795064677, 0.06432688026, 0.1682975042, 0.4664022623", \
                 "0.01041845511, 0.0119187911, 0.01628472281, 0.0289149631, 0.06520219757, 0.1691721823, 0.4673413669");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00143719, 0.00413104, 0.0118742, 0.0341309, 0.0981054, 0.281992");
          values("0.01319496043, 0.01186655106, 0.007889552431, -0.004202842778, -0.03998418273, -0.1435105232, -0.4413668731", \
                 "0.01305574243, 0.01172834772, 0.007742457628, -0.004348019501, -0.04012262997, -0.1436490529, -0.4415053756", \
                 "0.01288303482, 0.01153498565, 0.007517655678, -0.004584374211, -0.04032866314, -0.1438313365, -0.4416791701", \
                 "0.01263231915, 0.01124546378, 0.007180661693, -0.004914963436, -0.04056730135, -0.1439920167, -0.4418047075", \
                 "0.01253171733, 0.01110605324, 0.006967300126, -0.005154985702, -0.04073058241, -0.1440502436, -0.4418032409", \
                 "0.01281714988, 0.01134432219, 0.007118413259, -0.00509906989, -0.04067124516, -0.1438928551, -0.441563782", \
                 "0.01399805589, 0.01246342106, 0.008131267309, -0.004222668799, -0.03987344395, -0.1430453646, -0.4406257864");
        }
      }
    }
  }
}
