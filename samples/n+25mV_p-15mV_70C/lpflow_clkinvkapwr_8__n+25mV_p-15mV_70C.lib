library("yaps_lpflow_clkinvkapwr_8__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_clkinvkapwr_8 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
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
  cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") {
    /*
      pin Y: max_capacitance 1.42457 pF is the largest characterised load: its worst transition there, 1.379802 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 16.2656;
    cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
    leakage_power() {
      value : 0.05038346459;
      when : "A";
    }
    leakage_power() {
      value : 0.00596013551;
      when : "!A";
    }
    cell_leakage_power : 0.02817180005;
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
      capacitance : 0.01847659167;
      rise_capacitance : 0.01847786111;
      fall_capacitance : 0.01847532222;
      max_transition : 1.5;
    }
    pin("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.379802;
      max_capacitance : 1.42457;
      timing() {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0172818, 0.0184482, 0.0226717, 0.0374236, 0.0900138, 0.2856233, 1.0212146", \
                 "0.0212298, 0.0223639, 0.0265467, 0.0414831, 0.0945412, 0.2904123, 1.0260891", \
                 "0.0289287, 0.0305967, 0.0361456, 0.0519074, 0.1051989, 0.3014837, 1.0373286", \
                 "0.0386494, 0.0412169, 0.0497246, 0.0734851, 0.1307748, 0.3273758, 1.0635035", \
                 "0.0497054, 0.053571, 0.0664738, 0.1027965, 0.1865483, 0.38762, 1.123875", \
                 "0.060337, 0.066038, 0.085097, 0.139257, 0.266879, 0.528774, 1.263629", \
                 "0.065496, 0.073748, 0.101372, 0.180402, 0.370274, 0.770335, 1.58884");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.013608, 0.014524, 0.017837, 0.029476, 0.071609, 0.22907, 0.82151", \
                 "0.019071, 0.019974, 0.023163, 0.034777, 0.077069, 0.234628, 0.82709", \
                 "0.027217, 0.028816, 0.033966, 0.047557, 0.089783, 0.247467, 0.83999", \
                 "0.038713, 0.041287, 0.049585, 0.071451, 0.119694, 0.277408, 0.87002", \
                 "0.054364, 0.058333, 0.071335, 0.106406, 0.181703, 0.34664, 0.93919", \
                 "0.076355, 0.082205, 0.101549, 0.155462, 0.275993, 0.505576, 1.09892", \
                 "0.108142, 0.116532, 0.144566, 0.224125, 0.41036, 0.77812, 1.46867");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.0091742, 0.0104593, 0.0152944, 0.0335706, 0.1025083, 0.362126, 1.339658", \
                 "0.0095996, 0.0107472, 0.0153083, 0.0336194, 0.102524, 0.362129, 1.3396588", \
                 "0.0150959, 0.0162999, 0.0202102, 0.0350186, 0.102595, 0.3621536, 1.3396655", \
                 "0.0250548, 0.0268747, 0.0328247, 0.0492041, 0.1051918, 0.3621622, 1.339666", \
                 "0.041903, 0.0447364, 0.0539566, 0.0787799, 0.1353099, 0.3627946, 1.339668", \
                 "0.071885, 0.07605, 0.089782, 0.127542, 0.212602, 0.409659, 1.339666", \
                 "0.129096, 0.135005, 0.154703, 0.210203, 0.339672, 0.603564, 1.379802");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.008675, 0.009791, 0.014029, 0.030027, 0.090234, 0.316867, 1.17015", \
                 "0.010296, 0.011116, 0.014591, 0.030057, 0.090245, 0.316871, 1.17016", \
                 "0.016941, 0.01799, 0.021471, 0.032871, 0.090312, 0.316883, 1.17017", \
                 "0.02778, 0.029332, 0.034437, 0.04859, 0.094758, 0.316894, 1.17017", \
                 "0.046196, 0.048772, 0.057059, 0.078958, 0.127435, 0.319058, 1.17016", \
                 "0.077701, 0.081561, 0.094478, 0.130012, 0.205235, 0.371703, 1.17017", \
                 "0.136474, 0.141916, 0.160537, 0.214448, 0.337042, 0.56652, 1.22318");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("0.05469471078, 0.05731280648, 0.06676073562, 0.09996995162, 0.2204104844, 0.6708841242, 2.365817693", \
                 "0.05360832355, 0.05610750944, 0.06534364159, 0.09869226759, 0.2197818119, 0.6705825424, 2.365653307", \
                 "0.05322365027, 0.05558415337, 0.06444901931, 0.09739160671, 0.2186142665, 0.6700233681, 2.365270425", \
                 "0.05409328107, 0.05632104137, 0.06477469911, 0.09690792911, 0.2177397459, 0.6696144805, 2.365311715", \
                 "0.0577895326, 0.0598514859, 0.06778853644, 0.09869870424, 0.2179005256, 0.6691380656, 2.365167185", \
                 "0.06864024341, 0.07042743211, 0.07750893545, 0.1064067771, 0.2222721058, 0.6702015122, 2.36520907", \
                 "0.09703714555, 0.09841967984, 0.104141501, 0.1294703242, 0.2390637023, 0.6789569512, 2.367976094");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00188259, 0.00708829, 0.0266887, 0.100488, 0.378354, 1.42457");
          values("-0.01150634082, -0.01330118992, -0.02044038318, -0.05000349598, -0.1680458164, -0.6176503794, -2.312367448", \
                 "-0.01420846565, -0.01605564076, -0.02324967461, -0.05224513941, -0.1690427419, -0.6179862152, -2.312492409", \
                 "-0.01606326913, -0.01808149643, -0.02568309349, -0.05500229369, -0.1707466477, -0.6185647809, -2.312628763", \
                 "-0.01621834053, -0.01838958763, -0.02653124589, -0.05702519269, -0.1732132917, -0.6197681831, -2.313026874", \
                 "-0.0134297102, -0.0157887189, -0.02451291836, -0.05652505356, -0.1748888324, -0.6215256022, -2.313741173", \
                 "-0.003373605786, -0.006031693492, -0.01572066235, -0.05004093755, -0.1722749288, -0.6222850372, -2.314607476", \
                 "0.02454237775, 0.02145404144, 0.01031025139, -0.02799765021, -0.1574840251, -0.6160748432, -2.313554962");
        }
      }
    }
  }
}
