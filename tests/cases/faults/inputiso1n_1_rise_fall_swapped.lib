library("yaps_lpflow_inputiso1n_1__nP0mV_pP0mV_25C") {
  /*
    PLANTED FAULT (tests/cases/faults/make_faults.py): cell_rise and cell_fall of A->X swapped
    Yaps characterised model of lpflow_inputiso1n_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
  cell("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
    area : 7.5072;
    cell_footprint : "sky130_fd_sc_hd__inputiso1n";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0098430534;
      when : "!A&SLEEP_B";
    }
    leakage_power() {
      value : 0.0099844938;
      when : "!A&!SLEEP_B";
    }
    leakage_power() {
      value : 0.0066922506;
      when : "A&SLEEP_B";
    }
    leakage_power() {
      value : 0.0099802872;
      when : "A&!SLEEP_B";
    }
    cell_leakage_power : 0.00912502125;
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
      capacitance : 0.001076785556;
      rise_capacitance : 0.001076942222;
      fall_capacitance : 0.001076628889;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.00134600679, -0.001362450929, -0.001369267335, -0.001372940006, -0.001375504014, -0.001377445859, -0.001379014196");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00134216937, 0.001355220571, 0.001366073145, 0.001371458074, 0.001374896706, 0.001377185041, 0.001378878844");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.00134600679, -0.001362450929, -0.001369267335, -0.001372940006, -0.001375504014, -0.001377445859, -0.001379014196");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00134216937, 0.001355220571, 0.001366073145, 0.001371458074, 0.001374896706, 0.001377185041, 0.001378878844");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001090079167;
      rise_capacitance : 0.001090087222;
      fall_capacitance : 0.001090071111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0008438018316, 0.0007799364779, 0.0006929579086, 0.0006019064347, 0.0006083197444, 0.0008381793572, 0.001605687382");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004779950752, 0.004653466818, 0.004574833409, 0.004548376375, 0.004602150564, 0.004831236537, 0.005514287464");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0008438018316, 0.0007799364779, 0.0006929579086, 0.0006019064347, 0.0006083197444, 0.0008381793572, 0.001605687382");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004779950752, 0.004653466818, 0.004574833409, 0.004548376375, 0.004602150564, 0.004831236537, 0.005514287464");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A) | (!SLEEP_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.169383;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1742015, 0.183012, 0.2004999, 0.2331574, 0.2958266, 0.4317099, 0.7710872", \
                 "0.1781863, 0.1869703, 0.2044451, 0.2370955, 0.2997708, 0.43566, 0.7750428", \
                 "0.1892625, 0.1980296, 0.2154765, 0.2481057, 0.3107931, 0.446721, 0.7861543", \
                 "0.2150076, 0.2237743, 0.2412113, 0.2738256, 0.3365318, 0.4725095, 0.8120086", \
                 "0.2735899, 0.2823538, 0.2997596, 0.3323687, 0.3951254, 0.5311636, 0.8707142", \
                 "0.3874727, 0.3973471, 0.4166845, 0.4519467, 0.5175426, 0.6552073, 0.9948269", \
                 "0.5872708, 0.5992836, 0.6225855, 0.6638359, 0.736525, 0.879952, 1.2217");
        }
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.05117675, 0.05821213, 0.07541025, 0.1186677, 0.2305302, 0.5242217, 1.298782", \
                 "0.05610229, 0.06312056, 0.08027911, 0.1235314, 0.2354248, 0.5291334, 1.303699", \
                 "0.06752278, 0.07445402, 0.09149195, 0.1347212, 0.2467447, 0.5405644, 1.315179", \
                 "0.08882695, 0.09586584, 0.1129526, 0.1561025, 0.2682423, 0.5622515, 1.336974", \
                 "0.1169483, 0.1244422, 0.1418134, 0.1850178, 0.2973059, 0.5914457, 1.366313", \
                 "0.145805, 0.1547826, 0.1735264, 0.2168495, 0.3288903, 0.6233624, 1.398327", \
                 "0.152428, 0.164607, 0.1880504, 0.2337219, 0.3452439, 0.639331, 1.414702");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.03055723, 0.03591652, 0.04743821, 0.07257083, 0.1320128, 0.2897675, 0.7272028", \
                 "0.03055114, 0.03593522, 0.04742811, 0.07258143, 0.1320172, 0.2897682, 0.7272025", \
                 "0.03055094, 0.03593553, 0.04743066, 0.07258608, 0.1320194, 0.2897686, 0.7272025", \
                 "0.03055259, 0.03593875, 0.04744373, 0.07260624, 0.1320291, 0.2897702, 0.7272027", \
                 "0.03082575, 0.03618301, 0.04768033, 0.07277715, 0.1321031, 0.289787, 0.7272035", \
                 "0.03682608, 0.04247333, 0.05423343, 0.0791707, 0.137264, 0.2920274, 0.7274268", \
                 "0.04915547, 0.05559443, 0.06853994, 0.09430485, 0.1513457, 0.3015799, 0.7310427");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01902477, 0.02714195, 0.04926509, 0.1089247, 0.2671853, 0.6851814, 1.788843", \
                 "0.01901639, 0.02713793, 0.04926333, 0.1089233, 0.2671847, 0.6851813, 1.788843", \
                 "0.01901365, 0.02714721, 0.04925352, 0.1089161, 0.2671824, 0.6851803, 1.788843", \
                 "0.02012528, 0.02800717, 0.04967519, 0.1089592, 0.2671798, 0.6851795, 1.788843", \
                 "0.02311788, 0.03041766, 0.05108016, 0.1096905, 0.2674866, 0.6851917, 1.788846", \
                 "0.03018776, 0.03677377, 0.05517171, 0.1109197, 0.2680513, 0.685693, 1.788868", \
                 "0.04310291, 0.0505185, 0.06717514, 0.1163498, 0.2689692, 0.6863359, 1.789499");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1766615, 0.1854803, 0.2029589, 0.2355478, 0.2980634, 0.4337076, 0.7727983", \
                 "0.1805386, 0.1893362, 0.2068056, 0.239392, 0.3019106, 0.4375572, 0.7766492", \
                 "0.1883155, 0.1970983, 0.2145394, 0.247112, 0.309627, 0.4452741, 0.7843671", \
                 "0.199712, 0.2084786, 0.2258998, 0.2584513, 0.3209601, 0.4566064, 0.7956991", \
                 "0.2127374, 0.2215128, 0.2389363, 0.2715075, 0.3340309, 0.4696831, 0.8087751", \
                 "0.2198917, 0.2286656, 0.2460797, 0.2786283, 0.3411674, 0.4768492, 0.8159636", \
                 "0.199199, 0.207973, 0.2253938, 0.2579429, 0.3205344, 0.4562801, 0.7953985");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1030922, 0.110083, 0.1271894, 0.1704339, 0.2823211, 0.5759625, 1.350442", \
                 "0.1080968, 0.1150887, 0.1321936, 0.1754388, 0.2873271, 0.5809683, 1.355447", \
                 "0.1216222, 0.12861, 0.1457174, 0.1889585, 0.3008526, 0.5944956, 1.368972", \
                 "0.1538715, 0.160851, 0.177951, 0.2211816, 0.3331022, 0.6267645, 1.40124", \
                 "0.2150589, 0.2220553, 0.239129, 0.2823504, 0.3943491, 0.68811, 1.462628", \
                 "0.31604, 0.3231189, 0.3402146, 0.3834161, 0.4954885, 0.7893885, 1.563987", \
                 "0.4855914, 0.4929534, 0.5102389, 0.5534501, 0.6655841, 0.9595859, 1.734288");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.03056097, 0.03593267, 0.04743003, 0.0725791, 0.1320147, 0.2897688, 0.7272029", \
                 "0.03055162, 0.03592798, 0.04743757, 0.07258592, 0.1320223, 0.2897691, 0.727202", \
                 "0.03055978, 0.03592289, 0.04743882, 0.07257859, 0.1320208, 0.28977, 0.7272028", \
                 "0.03055182, 0.03591894, 0.04744304, 0.0725891, 0.1320245, 0.28977, 0.7272022", \
                 "0.03063988, 0.03599522, 0.04752726, 0.07266919, 0.1320675, 0.2897828, 0.7272033", \
                 "0.03065457, 0.0360247, 0.04754007, 0.07268788, 0.1321156, 0.2898345, 0.7272276", \
                 "0.03074187, 0.03612706, 0.04764462, 0.07281248, 0.1322365, 0.2898996, 0.7272311");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01924339, 0.02727485, 0.04925498, 0.1087892, 0.2670221, 0.6850365, 1.788716", \
                 "0.01925153, 0.02727145, 0.04925245, 0.10879, 0.2670215, 0.6850366, 1.788716", \
                 "0.01926146, 0.02729481, 0.04925246, 0.10879, 0.2670215, 0.6850366, 1.788716", \
                 "0.01926516, 0.02731217, 0.04926732, 0.1087889, 0.2670232, 0.685036, 1.788716", \
                 "0.01956032, 0.0275529, 0.04941987, 0.1088473, 0.2670299, 0.6850357, 1.788716", \
                 "0.02037473, 0.02818964, 0.04977881, 0.1089841, 0.2670724, 0.6850446, 1.788716", \
                 "0.02225805, 0.02970099, 0.05065194, 0.10934, 0.2671928, 0.6850482, 1.78872");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008258681926, 0.009708829109, 0.01342471172, 0.02291491089, 0.04752424185, 0.1121741221, 0.2826943426", \
                 "0.00824887465, 0.009694609431, 0.01340030403, 0.02288927397, 0.04750612111, 0.1121600449, 0.2826814448", \
                 "0.008170494463, 0.009598369529, 0.01327832646, 0.02276612507, 0.04741651274, 0.1120975617, 0.2826307293", \
                 "0.008045221721, 0.009446975235, 0.01309949233, 0.02257460009, 0.04725870371, 0.1119869748, 0.2825461438", \
                 "0.007958013388, 0.009340514779, 0.01295888182, 0.02240305011, 0.04709169511, 0.1118655028, 0.2824647852", \
                 "0.008056017421, 0.009414202793, 0.01299345467, 0.02239412048, 0.04705800675, 0.111855273, 0.282501731", \
                 "0.00865081581, 0.009981729853, 0.01351495636, 0.02285759208, 0.04747113839, 0.1122572853, 0.2829397205");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008255808046, 0.006983367569, 0.003620604383, -0.005384967389, -0.02960223771, -0.09403608882, -0.264446424", \
                 "0.00813063535, 0.006856667151, 0.003493395448, -0.005512481966, -0.02972963753, -0.09416320205, -0.2645735306", \
                 "0.008017974703, 0.006740759549, 0.003376396323, -0.005633774528, -0.02985230722, -0.09428477317, -0.2646948963", \
                 "0.007935408041, 0.006659279595, 0.003289732447, -0.005730248885, -0.02994804199, -0.09437464117, -0.2647813355", \
                 "0.007872822988, 0.006585911059, 0.003194123199, -0.005847401789, -0.03005606711, -0.09445905785, -0.2648504197", \
                 "0.007891575001, 0.006576319373, 0.003138796312, -0.005951541337, -0.03016411761, -0.09453312629, -0.2648968907", \
                 "0.00827500983, 0.006908564293, 0.003397600058, -0.005773165623, -0.03002964145, -0.09437973552, -0.2647117876");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00794213774, 0.009375698696, 0.01307303632, 0.02257738388, 0.04721008101, 0.1118549928, 0.2823553949", \
                 "0.007938127237, 0.009371692154, 0.0130690548, 0.02257344322, 0.04720641539, 0.1118512606, 0.2823516707", \
                 "0.007911757389, 0.009345301605, 0.01304239029, 0.02254660069, 0.0471808757, 0.1118260054, 0.2823260546", \
                 "0.007847232209, 0.009279519125, 0.01297372475, 0.02247502365, 0.04711626034, 0.1117659571, 0.2822658369", \
                 "0.007739618738, 0.009160479795, 0.0128372634, 0.0223319275, 0.04699398047, 0.1116688704, 0.2821792467", \
                 "0.007618125872, 0.009024307388, 0.01267902605, 0.02215976121, 0.04684083388, 0.1115512215, 0.2820822859", \
                 "0.007506289773, 0.008896452729, 0.01252800827, 0.02198890959, 0.04667799695, 0.111422343, 0.2819809569");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00777464072, 0.006501189776, 0.003140471619, -0.005869662219, -0.03009546687, -0.09453552123, -0.2649535359", \
                 "0.007729283317, 0.006456485054, 0.003095394296, -0.005916121222, -0.03014159125, -0.09458140264, -0.2649989699", \
                 "0.007643140689, 0.006367155705, 0.003004231288, -0.00600796949, -0.03023457856, -0.09467389232, -0.2650912731", \
                 "0.007557076169, 0.006279701405, 0.002914938108, -0.00609895107, -0.03032466446, -0.09476359488, -0.2651804807", \
                 "0.007478258378, 0.006201965595, 0.002833613097, -0.006183075801, -0.03040778497, -0.09484548222, -0.2652615492", \
                 "0.007411355732, 0.006133543928, 0.00276411719, -0.006257757868, -0.03048330638, -0.09491745236, -0.2653317973", \
                 "0.007357144455, 0.006078304851, 0.002700373294, -0.006333092865, -0.03055602543, -0.09498155966, -0.2653899203");
        }
      }
    }
  }
}
