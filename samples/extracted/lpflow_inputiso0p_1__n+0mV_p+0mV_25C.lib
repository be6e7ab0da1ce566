library("yaps_lpflow_inputiso0p_1__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_inputiso0p_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
  power_lut_template("power_inputs_1") {
    variable_1 : input_transition_time;
    index_1("1, 2, 3, 4, 5, 6, 7");
  }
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
  cell("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
    /*
      pin X: max_capacitance 0.141111374 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso0p";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.008363884585;
      when : "!SLEEP&A";
    }
    leakage_power() {
      value : 0.002805330968;
      when : "!SLEEP&!A";
    }
    leakage_power() {
      value : 0.006815598086;
      when : "SLEEP&A";
    }
    leakage_power() {
      value : 0.00676553813;
      when : "SLEEP&!A";
    }
    cell_leakage_power : 0.006187587942;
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
      capacitance : 0.001896780833;
      rise_capacitance : 0.00190339;
      fall_capacitance : 0.001890171667;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002036335817, -0.002031773534, -0.002031035588, -0.002030813082, -0.002029942032, -0.002029547304, -0.002029341839");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002030679763, 0.002025640126, 0.002025894772, 0.002026426158, 0.002027634708, 0.002028188736, 0.002028502921");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002036335817, -0.002031773534, -0.002031035588, -0.002030813082, -0.002029942032, -0.002029547304, -0.002029341839");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002030679763, 0.002025640126, 0.002025894772, 0.002026426158, 0.002027634708, 0.002028188736, 0.002028502921");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001751141111;
      rise_capacitance : 0.001751142778;
      fall_capacitance : 0.001751139444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001226770258, 0.001161175361, 0.00106530476, 0.000970443718, 0.0009530524368, 0.001145190057, 0.001850666416");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.006460761118, 0.006324397781, 0.00620461238, 0.006137689318, 0.006163715477, 0.006345404637, 0.006937668556");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.001226770258, 0.001161175361, 0.00106530476, 0.000970443718, 0.0009530524368, 0.001145190057, 0.001850666416");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.006460761118, 0.006324397781, 0.00620461238, 0.006137689318, 0.006163715477, 0.006345404637, 0.006937668556");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(!SLEEP&A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.1411113743;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.11914, 0.125334, 0.138344, 0.1643, 0.218849, 0.349682, 0.69082", \
                 "0.124533, 0.130731, 0.143754, 0.169725, 0.224278, 0.355108, 0.69624", \
                 "0.137956, 0.144134, 0.157116, 0.183036, 0.237598, 0.368414, 0.70955", \
                 "0.170186, 0.176353, 0.189323, 0.215277, 0.269873, 0.400707, 0.74185", \
                 "0.244959, 0.251201, 0.264269, 0.290388, 0.345153, 0.476086, 0.81726", \
                 "0.381674, 0.389644, 0.405608, 0.435184, 0.492817, 0.624825, 0.96593", \
                 "0.604015, 0.614804, 0.636136, 0.67362, 0.73877, 0.87424, 1.21601");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0856582, 0.0934255, 0.111755, 0.155801, 0.2678512, 0.5617156, 1.3369206", \
                 "0.0898729, 0.0976379, 0.1159588, 0.1600061, 0.2720758, 0.5659391, 1.3411331", \
                 "0.098112, 0.1058752, 0.1241819, 0.1682217, 0.280327, 0.5742356, 1.3494356", \
                 "0.1158853, 0.1236679, 0.1419645, 0.1859916, 0.2982059, 0.5922635, 1.3675255", \
                 "0.1464357, 0.1546548, 0.1735647, 0.2180692, 0.330508, 0.624745, 1.400143", \
                 "0.184637, 0.19393, 0.21431, 0.259856, 0.372504, 0.667108, 1.442634", \
                 "0.209011, 0.221094, 0.245725, 0.29477, 0.408045, 0.702453, 1.478394");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.024298, 0.028329, 0.037846, 0.060763, 0.1202, 0.284975, 0.73227", \
                 "0.024365, 0.028405, 0.037908, 0.060803, 0.120215, 0.284979, 0.73228", \
                 "0.024363, 0.028438, 0.038018, 0.061032, 0.120278, 0.284992, 0.73228", \
                 "0.024384, 0.028483, 0.038096, 0.061076, 0.120345, 0.285009, 0.73229", \
                 "0.025505, 0.02943, 0.038806, 0.061571, 0.120501, 0.28503, 0.73229", \
                 "0.035418, 0.03954, 0.048546, 0.069727, 0.125646, 0.28668, 0.73242", \
                 "0.052062, 0.057263, 0.067684, 0.08847, 0.13967, 0.29279, 0.7343");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0283612, 0.0364624, 0.0578061, 0.1157859, 0.2731082, 0.6913915, 1.796164", \
                 "0.0284183, 0.0365234, 0.0578301, 0.1157925, 0.2731112, 0.6913932, 1.796167", \
                 "0.0284564, 0.0365576, 0.0578956, 0.1158168, 0.2731276, 0.691401, 1.796169", \
                 "0.0289148, 0.036954, 0.0581243, 0.115921, 0.2731395, 0.6914054, 1.796168", \
                 "0.0314585, 0.0393753, 0.0601413, 0.1170537, 0.2734209, 0.691407, 1.796169", \
                 "0.037788, 0.0453, 0.064888, 0.119578, 0.274293, 0.691806, 1.796169", \
                 "0.051824, 0.059547, 0.077652, 0.127223, 0.276345, 0.692395, 1.796685");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1289456, 0.1349776, 0.1477347, 0.1733526, 0.227539, 0.3580797, 0.6989986", \
                 "0.1335924, 0.1396227, 0.152381, 0.1780017, 0.2321881, 0.3627264, 0.7036461", \
                 "0.143917, 0.1499371, 0.1626694, 0.1882446, 0.2424273, 0.3729508, 0.7138656", \
                 "0.1611934, 0.1672168, 0.1799791, 0.2056861, 0.2598777, 0.3904006, 0.7313155", \
                 "0.1829482, 0.1889748, 0.2017448, 0.2274823, 0.281712, 0.412249, 0.753164", \
                 "0.204034, 0.210057, 0.222814, 0.248555, 0.302827, 0.433387, 0.774315", \
                 "0.204944, 0.210998, 0.223809, 0.249634, 0.304023, 0.434643, 0.775582");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.153299, 0.161077, 0.179403, 0.223507, 0.335821, 0.629954, 1.4053", \
                 "0.158184, 0.165961, 0.184283, 0.228379, 0.340688, 0.63482, 1.41016", \
                 "0.171393, 0.179172, 0.197497, 0.24155, 0.35384, 0.647965, 1.42331", \
                 "0.203696, 0.211489, 0.22984, 0.274018, 0.386303, 0.680431, 1.45578", \
                 "0.27237, 0.280177, 0.298547, 0.34273, 0.455029, 0.749207, 1.52458", \
                 "0.38873, 0.3966, 0.415047, 0.459282, 0.571662, 0.865945, 1.64139", \
                 "0.581695, 0.589743, 0.608416, 0.65283, 0.76541, 1.05978, 1.83533");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0230241, 0.0271215, 0.0367663, 0.0598608, 0.1195078, 0.2844979, 0.7319205", \
                 "0.0231015, 0.0271921, 0.0368204, 0.0599037, 0.1195243, 0.2845006, 0.7319232", \
                 "0.0230909, 0.0272263, 0.0369337, 0.0601025, 0.1195961, 0.2845174, 0.7319295", \
                 "0.0231003, 0.0272264, 0.0369677, 0.0601367, 0.119649, 0.2845327, 0.7319383", \
                 "0.0231996, 0.0272984, 0.037001, 0.0602236, 0.1196798, 0.28454, 0.731937", \
                 "0.023246, 0.027399, 0.037136, 0.060365, 0.119715, 0.284544, 0.731941", \
                 "0.023677, 0.027788, 0.037509, 0.060617, 0.119883, 0.284595, 0.731941");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.028687, 0.036766, 0.058049, 0.115901, 0.273127, 0.691391, 1.79616", \
                 "0.028764, 0.036807, 0.058071, 0.115905, 0.273129, 0.691393, 1.79617", \
                 "0.028773, 0.03686, 0.058128, 0.115947, 0.273142, 0.6914, 1.79617", \
                 "0.028758, 0.036856, 0.058138, 0.115948, 0.273143, 0.691401, 1.79617", \
                 "0.028944, 0.036995, 0.058254, 0.115987, 0.273157, 0.691404, 1.79617", \
                 "0.02953, 0.037569, 0.058738, 0.116339, 0.273279, 0.69142, 1.79617", \
                 "0.031002, 0.038861, 0.059759, 0.11702, 0.2736, 0.69146, 1.79618");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01028864796, 0.01169448559, 0.01535604058, 0.02482603583, 0.04942573545, 0.114047046, 0.2845358326", \
                 "0.01024935433, 0.01165482805, 0.01531575806, 0.02478774184, 0.04939276689, 0.1140148895, 0.2845006778", \
                 "0.01019316247, 0.0115949341, 0.01524632027, 0.0247102348, 0.04932945622, 0.1139635074, 0.2844524874", \
                 "0.01006678842, 0.01145792261, 0.01508900175, 0.02453733442, 0.04918453585, 0.1138553088, 0.2843592554", \
                 "0.009939989652, 0.01131658892, 0.01492567278, 0.02435655301, 0.04902203938, 0.1137454226, 0.2842854142", \
                 "0.009932486926, 0.01128880825, 0.01486362542, 0.02425817431, 0.04891017868, 0.1136744502, 0.2842659363", \
                 "0.01029900968, 0.01163187734, 0.01516529068, 0.02450492218, 0.04911150593, 0.113879898, 0.2845216811");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.009555771657, 0.008306934185, 0.004965952064, -0.004081069209, -0.02837707935, -0.0928578427, -0.2632854464", \
                 "0.009476716214, 0.008231805849, 0.004891962918, -0.004152224901, -0.02844753939, -0.09293037015, -0.2633587195", \
                 "0.009384301505, 0.008133659743, 0.004787518913, -0.004259804356, -0.0285504002, -0.09303382127, -0.2634638368", \
                 "0.009288920398, 0.008034131631, 0.004674643289, -0.004381233204, -0.02865607967, -0.0931248215, -0.2635499837", \
                 "0.009209534172, 0.007932927503, 0.004542495719, -0.004521331732, -0.02875985708, -0.09318593768, -0.2635890703", \
                 "0.009330479806, 0.008024151853, 0.004585452804, -0.004520241885, -0.02875299662, -0.09312603513, -0.2634919617", \
                 "0.009942453445, 0.008592800182, 0.005087793038, -0.004095028697, -0.02836798171, -0.09271955214, -0.2630423046");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01032380858, 0.01171785006, 0.01535954524, 0.02482943099, 0.04949072943, 0.114176447, 0.2846986073", \
                 "0.01031851109, 0.01171377856, 0.01535544097, 0.02482509542, 0.0494858229, 0.1141722479, 0.2846942618", \
                 "0.0103130785, 0.01170752768, 0.01534540973, 0.02480820799, 0.04946807146, 0.11415435, 0.284677083", \
                 "0.01027320696, 0.0116683441, 0.0153092462, 0.02477704791, 0.04943708941, 0.1141251, 0.2846487212", \
                 "0.01019394022, 0.0115865453, 0.01522439712, 0.02469934627, 0.0493624168, 0.1140626721, 0.2845941628", \
                 "0.01012315281, 0.01150682701, 0.01512694739, 0.02457264636, 0.04923864909, 0.1139629207, 0.284512733", \
                 "0.01008011538, 0.01145256479, 0.01505436278, 0.02448007275, 0.04914605281, 0.1138948448, 0.2844693883");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00880538978, 0.007574478121, 0.004257990697, -0.004773575651, -0.02907230079, -0.09356587395, -0.2640097645", \
                 "0.008794964814, 0.007566321155, 0.00424762333, -0.004783737997, -0.0290825796, -0.09357661243, -0.2640199225", \
                 "0.008722735117, 0.007488391037, 0.004170366593, -0.004875116273, -0.02917354856, -0.09366684476, -0.2641103663", \
                 "0.008610314044, 0.007374613484, 0.0040538192, -0.004970864668, -0.02926717673, -0.09376018407, -0.2642036388", \
                 "0.008484890439, 0.00724930004, 0.003923601656, -0.005108734193, -0.02939855834, -0.09388733527, -0.2643292384", \
                 "0.008363452111, 0.007123443251, 0.003781727208, -0.005252609881, -0.02953035405, -0.0940069081, -0.2644435835", \
                 "0.008248307403, 0.006993856427, 0.003639631642, -0.005404241129, -0.02965971677, -0.09411528514, -0.2645406924");
        }
      }
    }
  }
}
