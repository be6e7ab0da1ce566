library("yaps_lpflow_inputiso1n_1__nP0mV_pP0mV_25C") {
  /*
    PLANTED FAULT (tests/cases/faults/make_faults.py): cell_rise and cell_fall of A->X swapped
    Yaps characterised model of lpflow_inputiso1n_1 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
      capacitance : 0.001077525833;
      rise_capacitance : 0.001078822222;
      fall_capacitance : 0.001076229444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.0008139982251, -0.0008835884249, -0.00095066398, -0.001000893746, -0.001036765036, -0.001063363606, -0.001084058643");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0007830789549, 0.0008387413951, 0.00092993552, 0.0009932663143, 0.001033151804, 0.001061890094, 0.001083443217");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001089734444;
      rise_capacitance : 0.001089239444;
      fall_capacitance : 0.001090229444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.0007202123122, -0.0007675716781, -0.0008372325949, -0.0009418716665, -0.0009373870931, -0.000715036664, 3.926223464e-05");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.005834808808, 0.005681566422, 0.005626336105, 0.005613239814, 0.005673882947, 0.005900130736, 0.006580081481");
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
          values("0.1736538, 0.1824632, 0.199964, 0.2326297, 0.2953099, 0.4311789, 0.7705409", \
                 "0.1779221, 0.1867293, 0.2041855, 0.236872, 0.2995575, 0.4354455, 0.7748255", \
                 "0.1891212, 0.1978988, 0.2153454, 0.247997, 0.3106978, 0.4466187, 0.7860452", \
                 "0.2149908, 0.2237463, 0.2411795, 0.2738176, 0.3365344, 0.4725065, 0.8119989", \
                 "0.2736102, 0.2823667, 0.2997604, 0.3323932, 0.3951573, 0.5311886, 0.8707311", \
                 "0.3874538, 0.3973217, 0.4166649, 0.4519487, 0.5175672, 0.6552312, 0.9948421", \
                 "0.5872716, 0.5992579, 0.6225746, 0.6638207, 0.7365333, 0.8799702, 1.221711");
        }
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.05096814, 0.05801974, 0.07510501, 0.1182875, 0.2301156, 0.5238013, 1.29836", \
                 "0.0560706, 0.06308511, 0.08013781, 0.1233126, 0.235193, 0.5289102, 1.303479", \
                 "0.06780251, 0.07468774, 0.09158982, 0.1347525, 0.2467266, 0.5405306, 1.315139", \
                 "0.08900383, 0.09607498, 0.113095, 0.1561885, 0.2682986, 0.5622965, 1.337014", \
                 "0.1169985, 0.1245685, 0.1419568, 0.1851084, 0.2973638, 0.5914937, 1.366356", \
                 "0.1457836, 0.1547895, 0.1736223, 0.2169351, 0.3289432, 0.6234036, 1.398362", \
                 "0.1524231, 0.1645777, 0.1880587, 0.2337916, 0.3452886, 0.6393632, 1.414729");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.03088294, 0.03623751, 0.04771385, 0.07280283, 0.1321292, 0.2898084, 0.7272146", \
                 "0.03078286, 0.03620547, 0.04767875, 0.07278201, 0.1321487, 0.2897919, 0.7272112", \
                 "0.03086096, 0.03624239, 0.04769351, 0.07279397, 0.1321441, 0.2898045, 0.7272142", \
                 "0.03080339, 0.03618076, 0.04770546, 0.07281936, 0.1321536, 0.2898047, 0.7272086", \
                 "0.03102149, 0.03642351, 0.0479148, 0.07297974, 0.1322343, 0.289816, 0.727212", \
                 "0.03706281, 0.04273343, 0.0544804, 0.07939069, 0.1373904, 0.292074, 0.7274389", \
                 "0.04934727, 0.05575144, 0.06870147, 0.09446915, 0.1514703, 0.3016339, 0.731057");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0196748, 0.02757008, 0.04941081, 0.1089521, 0.2671961, 0.6851894, 1.788845", \
                 "0.01946419, 0.02757681, 0.04938399, 0.1089616, 0.2672047, 0.6851908, 1.788846", \
                 "0.01965497, 0.02749736, 0.04938507, 0.1089317, 0.2672028, 0.6851861, 1.788846", \
                 "0.02083864, 0.02854592, 0.04986782, 0.1090207, 0.2671993, 0.6851888, 1.788844", \
                 "0.02404838, 0.03112497, 0.05142601, 0.1097367, 0.2675035, 0.6851979, 1.78885", \
                 "0.03060784, 0.0373713, 0.05561655, 0.1110475, 0.2680622, 0.6857002, 1.788871", \
                 "0.04339209, 0.05080458, 0.06751642, 0.1165441, 0.2689925, 0.6863469, 1.789502");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1759802, 0.1847689, 0.2022531, 0.23486, 0.2973885, 0.4330267, 0.772109", \
                 "0.1805497, 0.1893355, 0.2068304, 0.2394158, 0.3019502, 0.4375877, 0.7766702", \
                 "0.1882347, 0.1970283, 0.214455, 0.2470549, 0.309577, 0.4452174, 0.7843015", \
                 "0.1997882, 0.2085305, 0.2259563, 0.2585253, 0.3210461, 0.4566856, 0.7957695", \
                 "0.2127966, 0.2215571, 0.2389837, 0.2715576, 0.3340975, 0.4697439, 0.8088271", \
                 "0.2199547, 0.2286957, 0.2461282, 0.2786862, 0.3412409, 0.4769158, 0.8160214", \
                 "0.1992293, 0.2080188, 0.2254267, 0.2580026, 0.3206022, 0.4563413, 0.7954516");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1029584, 0.1099234, 0.1269629, 0.1701302, 0.28199, 0.575623, 1.350102", \
                 "0.1080731, 0.1150499, 0.1320668, 0.1752492, 0.2871046, 0.5807391, 1.355217", \
                 "0.1217977, 0.128818, 0.1458312, 0.1890063, 0.3008647, 0.5945003, 1.368975", \
                 "0.1541126, 0.1611332, 0.1781315, 0.2212939, 0.3331829, 0.6268364, 1.401309", \
                 "0.2153364, 0.2223283, 0.2393319, 0.2824989, 0.3944762, 0.6882252, 1.46274", \
                 "0.3162285, 0.323344, 0.3403815, 0.3835312, 0.495571, 0.7894611, 1.564056", \
                 "0.4856596, 0.4931003, 0.5104021, 0.5535453, 0.6656529, 0.9596421, 1.734339");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.03082333, 0.03617168, 0.04769024, 0.07279682, 0.1321469, 0.2898104, 0.727213", \
                 "0.03088268, 0.03620143, 0.04770913, 0.07281044, 0.1321377, 0.2898123, 0.7272147", \
                 "0.0307896, 0.03621963, 0.04767441, 0.07278554, 0.1321543, 0.2897974, 0.7272087", \
                 "0.0308177, 0.0361735, 0.04769319, 0.07280169, 0.1321497, 0.2898113, 0.7272132", \
                 "0.03087474, 0.03615555, 0.04777631, 0.07287221, 0.1321975, 0.2898261, 0.7272149", \
                 "0.03093941, 0.03624614, 0.04778112, 0.07290109, 0.1322456, 0.2898759, 0.7272386", \
                 "0.03098422, 0.03641848, 0.0478722, 0.07300164, 0.1323672, 0.2899228, 0.7272397");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02010812, 0.02770445, 0.04939058, 0.1088198, 0.2670529, 0.6850455, 1.78872", \
                 "0.02010837, 0.02775269, 0.04942549, 0.1087986, 0.2670472, 0.6850428, 1.788719", \
                 "0.01993877, 0.02777699, 0.04943089, 0.1088323, 0.2670378, 0.6850465, 1.788718", \
                 "0.01984744, 0.02780615, 0.04942409, 0.1088394, 0.2670431, 0.6850474, 1.788719", \
                 "0.02038253, 0.02795905, 0.04953421, 0.1088943, 0.2670605, 0.6850471, 1.78872", \
                 "0.02132294, 0.02873582, 0.0500263, 0.1090048, 0.2670987, 0.6850544, 1.78872", \
                 "0.02299454, 0.03040328, 0.05090529, 0.1094122, 0.2672173, 0.6850597, 1.788723");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0073928667, 0.008839866881, 0.01255278836, 0.02203279241, 0.04662983822, 0.1112636234, 0.2817637314", \
                 "0.007451776289, 0.00889732172, 0.01259810392, 0.02208009864, 0.04668963631, 0.1113314136, 0.2818345865", \
                 "0.00745024748, 0.00887693243, 0.01255197083, 0.0220288424, 0.04666368768, 0.111326129, 0.2818381314", \
                 "0.007330519609, 0.008717458821, 0.01237610212, 0.02184645869, 0.04651966107, 0.1112316383, 0.2817706605", \
                 "0.007277724333, 0.008658861775, 0.01227719692, 0.02171331064, 0.04639266728, 0.1111512278, 0.2817309653", \
                 "0.007395694231, 0.008751425971, 0.01232822506, 0.02172428487, 0.04638059871, 0.1111637813, 0.2817917983", \
                 "0.0079967319, 0.009327099386, 0.01285851408, 0.02219803375, 0.04680556428, 0.1115808239, 0.2822470165");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.00912440892, 0.007850820701, 0.004497104181, -0.004503999375, -0.02871619276, -0.09313571515, -0.2635290068", \
                 "0.008967470069, 0.0076956149, 0.004329334303, -0.004670201581, -0.02887907771, -0.09330038381, -0.2636953553", \
                 "0.00882315878, 0.00754669733, 0.004174318128, -0.004828998104, -0.02903853162, -0.0934581673, -0.2638511673", \
                 "0.008689264549, 0.007414619361, 0.004040362055, -0.004975936571, -0.02918543679, -0.09359950701, -0.2639900266", \
                 "0.008600847093, 0.007308800935, 0.003913988675, -0.005123529796, -0.02932397956, -0.09371527145, -0.2640914025", \
                 "0.008595594931, 0.007280227471, 0.003845095961, -0.005245144828, -0.02945224299, -0.09381109898, -0.264161213", \
                 "0.00897255564, 0.007604469326, 0.004095119225, -0.005075538714, -0.02932814058, -0.09367217296, -0.2639930069");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.007860344185, 0.009296966998, 0.01299383117, 0.02249654147, 0.04712773613, 0.1117732396, 0.2822743977", \
                 "0.007875373281, 0.009305674493, 0.01300289327, 0.02250517157, 0.04713636623, 0.1117815818, 0.2822825653", \
                 "0.007846296329, 0.009281822941, 0.01297789692, 0.02248042721, 0.04711306188, 0.1117585118, 0.2822589651", \
                 "0.007777478478, 0.00921115469, 0.01290318767, 0.02240285596, 0.04704236663, 0.111692587, 0.2821927004", \
                 "0.007694718789, 0.009088609601, 0.01276683298, 0.02226237927, 0.04692345394, 0.1115982808, 0.2821088703", \
                 "0.007551898204, 0.008960027016, 0.01261286499, 0.02209363329, 0.04677261795, 0.1114827251, 0.2820136984", \
                 "0.007446457967, 0.008833710379, 0.01246510135, 0.02192493565, 0.04661326231, 0.1113571555, 0.28191569");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008304305905, 0.007032594718, 0.003673381494, -0.005342362209, -0.02956957735, -0.09401012173, -0.264428366", \
                 "0.008279306781, 0.007002690593, 0.00363896657, -0.005368079533, -0.02959408687, -0.09403551308, -0.2644537394", \
                 "0.008183118629, 0.006906435841, 0.003532759617, -0.005478093486, -0.02970287682, -0.09414277454, -0.2645607588", \
                 "0.008104075158, 0.00682894037, 0.003458050546, -0.005557145957, -0.02978217769, -0.09422142152, -0.2646388907", \
                 "0.008029723629, 0.006747703841, 0.003380298817, -0.005633778086, -0.02986113902, -0.09429969472, -0.2647163322", \
                 "0.007969705204, 0.006694001616, 0.003320613392, -0.005703842311, -0.02992822065, -0.09436285571, -0.2647776044", \
                 "0.007925118413, 0.006648151225, 0.003272928801, -0.005765221302, -0.02998869424, -0.09441401608, -0.26482262");
        }
      }
    }
  }
}
