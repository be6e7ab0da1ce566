library("yaps_lpflow_clkinvkapwr_8__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_clkinvkapwr_8 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
    area : 16.2656;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    leakage_power() {
      value : 9.8717922e-05;
      when : "A";
    }
    leakage_power() {
      value : 0.02636226;
      when : "!A";
    }
    cell_leakage_power : 0.01323048896;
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
      capacitance : 0.01797856389;
      rise_capacitance : 0.01797979444;
      fall_capacitance : 0.01797733333;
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
          values("0.01550552, 0.01662107, 0.02031698, 0.03358716, 0.08139527, 0.2597815, 0.9308112", \
                 "0.01974926, 0.02077001, 0.02457651, 0.03809687, 0.08629415, 0.2648746, 0.9359644", \
                 "0.02676402, 0.02846364, 0.03385222, 0.04886129, 0.0973812, 0.2763108, 0.9475376", \
                 "0.03531357, 0.03779625, 0.04619226, 0.06927506, 0.123186, 0.3023795, 0.9738217", \
                 "0.04256332, 0.04653323, 0.05962947, 0.09567893, 0.17681, 0.3628188, 1.034334", \
                 "0.04134439, 0.04747294, 0.06774647, 0.1238583, 0.2503697, 0.5027385, 1.174301", \
                 "0.01438767, 0.02357746, 0.05407649, 0.1395014, 0.3356857, 0.7280621, 1.499631");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.01406915, 0.01490998, 0.01851024, 0.03090234, 0.07655658, 0.247181, 0.888792", \
                 "0.02008933, 0.02099725, 0.02447545, 0.03696498, 0.08273697, 0.253356, 0.8949858", \
                 "0.03062273, 0.03220897, 0.03732277, 0.05096693, 0.0967729, 0.2675818, 0.9092946", \
                 "0.04719257, 0.0497859, 0.05802586, 0.07962117, 0.1290685, 0.2999526, 0.9417918", \
                 "0.0732024, 0.07739774, 0.09086193, 0.1261517, 0.2004283, 0.3746503, 1.016521", \
                 "0.1156634, 0.1221192, 0.1432695, 0.2001956, 0.3212289, 0.5477872, 1.188973", \
                 "0.1902979, 0.1998485, 0.2314968, 0.3193313, 0.5146381, 0.8804677, 1.587752");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.00877467, 0.01004659, 0.01438478, 0.03060172, 0.09281715, 0.3277332, 1.212448", \
                 "0.009720375, 0.01057446, 0.01437797, 0.0306702, 0.09283472, 0.3277383, 1.212449", \
                 "0.01508725, 0.01648598, 0.0198026, 0.03259282, 0.09281878, 0.3277278, 1.212447", \
                 "0.02472318, 0.02639218, 0.03187646, 0.0471787, 0.09644654, 0.3277397, 1.212449", \
                 "0.04168983, 0.04437429, 0.05315778, 0.07630632, 0.1289829, 0.3293906, 1.212445", \
                 "0.07158402, 0.07583708, 0.08965586, 0.1261053, 0.2053184, 0.3825238, 1.212449", \
                 "0.1267344, 0.133094, 0.1539358, 0.2106663, 0.3346734, 0.5793091, 1.265143");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.009528695, 0.01042925, 0.01516608, 0.03205003, 0.09647235, 0.3392597, 1.253668", \
                 "0.01080662, 0.01165182, 0.01547906, 0.03209139, 0.0964504, 0.339271, 1.253666", \
                 "0.01738819, 0.0184025, 0.02096206, 0.03402497, 0.09643155, 0.3392711, 1.253668", \
                 "0.02761562, 0.02925906, 0.03399668, 0.04759526, 0.09885196, 0.3392702, 1.253668", \
                 "0.04672608, 0.04920383, 0.056935, 0.07735445, 0.1252091, 0.3396153, 1.253665", \
                 "0.07921616, 0.08320262, 0.09623321, 0.1302019, 0.2008604, 0.3778774, 1.253666", \
                 "0.1373571, 0.1433529, 0.1634772, 0.219159, 0.3358501, 0.554336, 1.282342");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.05224627443, 0.05454830282, 0.06391567334, 0.09691356893, 0.2174055041, 0.6679312972, 2.362913483", \
                 "0.05120189056, 0.05343287475, 0.06239432547, 0.09581992807, 0.2168436823, 0.6676307129, 2.362698375", \
                 "0.05111850394, 0.05348232993, 0.06210448784, 0.09510197124, 0.2166589304, 0.6680821585, 2.363413868", \
                 "0.05145729329, 0.05373207869, 0.0623732536, 0.0946733018, 0.2157448838, 0.667778535, 2.363574704", \
                 "0.05303779513, 0.05521217832, 0.06346638384, 0.09507667383, 0.2150783106, 0.6669448571, 2.363301235", \
                 "0.05823457414, 0.06022313073, 0.06793858004, 0.09831847284, 0.2164630784, 0.6665209039, 2.362767399", \
                 "0.07274085343, 0.07439955642, 0.08109047093, 0.1091508531, 0.2236657947, 0.6694713488, 2.362998397");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("-0.01220662977, -0.01369727338, -0.02054093326, -0.04999941247, -0.1678793983, -0.6174224084, -2.312121918", \
                 "-0.01456978544, -0.01622439465, -0.02278660473, -0.05154248273, -0.1685247455, -0.6176214205, -2.312185328", \
                 "-0.01465487846, -0.01677045507, -0.02489171356, -0.05411477976, -0.1701410086, -0.6182690693, -2.312463588", \
                 "-0.01598716051, -0.01812855631, -0.0261791108, -0.056382052, -0.1724817316, -0.619341534, -2.312816642", \
                 "-0.01513713467, -0.01742282748, -0.02584836336, -0.05718891177, -0.1747430472, -0.6211116547, -2.313488766", \
                 "-0.01062568046, -0.01307656827, -0.02211377116, -0.05489243676, -0.1748772868, -0.6229646441, -2.314608363", \
                 "0.003395027227, 0.0005945686199, -0.009540931265, -0.04494979107, -0.1691220531, -0.6219181402, -2.315522957");
        }
      }
    }
  }
}
