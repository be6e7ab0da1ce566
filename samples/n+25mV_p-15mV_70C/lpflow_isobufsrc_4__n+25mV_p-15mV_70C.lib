library("yaps_lpflow_isobufsrc_4__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_isobufsrc_4 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
    /*
      pin X: max_capacitance 0.254527 pF is the largest characterised load: its worst transition there, 1.268283 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.01508569832;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.01890357714;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.01109891241;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.02107369123;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.01654046978;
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
      capacitance : 0.002096922222;
      rise_capacitance : 0.002097032222;
      fall_capacitance : 0.002096812222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009196119723, 0.009090440347, 0.008917155024, 0.008718944631, 0.008728339784, 0.009406090007, 0.01190687541");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01782055404, 0.01762102789, 0.01740223622, 0.01729251563, 0.01750094398, 0.01839080387, 0.02105446965");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009196119723, 0.009090440347, 0.008917155024, 0.008718944631, 0.008728339784, 0.009406090007, 0.01190687541");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01782055404, 0.01762102789, 0.01740223622, 0.01729251563, 0.01750094398, 0.01839080387, 0.02105446965");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008279688889;
      rise_capacitance : 0.008280872222;
      fall_capacitance : 0.008278505556;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01254187163, -0.0130669833, -0.01332569798, -0.01340436965, -0.01343229283, -0.01345215831, -0.01346780612");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01312062217, 0.0131916777, 0.01331036902, 0.01337859715, 0.01342070837, 0.01344734589, 0.01346538508");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01254187163, -0.0130669833, -0.01332569798, -0.01340436965, -0.01343229283, -0.01345215831, -0.01346780612");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01312062217, 0.0131916777, 0.01331036902, 0.01337859715, 0.01342070837, 0.01344734589, 0.01346538508");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.268283;
      max_capacitance : 0.254527;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.1035, 0.105603, 0.110931, 0.123105, 0.148783, 0.20577, 0.35284", \
                 "0.108508, 0.110611, 0.115942, 0.128126, 0.153818, 0.210813, 0.35788", \
                 "0.12081, 0.122908, 0.128224, 0.140381, 0.166037, 0.223037, 0.37011", \
                 "0.150363, 0.152452, 0.157751, 0.169903, 0.195634, 0.252692, 0.39979", \
                 "0.215507, 0.21774, 0.223358, 0.236083, 0.262432, 0.319873, 0.46705", \
                 "0.3203, 0.323091, 0.330132, 0.345926, 0.376983, 0.438588, 0.58706", \
                 "0.478478, 0.482002, 0.490919, 0.511072, 0.55062, 0.62175, 0.77387");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0840406, 0.0875903, 0.0973787, 0.1241597, 0.1975024, 0.4002884, 0.9690606", \
                 "0.0888181, 0.0923657, 0.1021447, 0.1289024, 0.2022327, 0.4050469, 0.9738291", \
                 "0.100068, 0.1036047, 0.1133393, 0.1399681, 0.2131497, 0.4160584, 0.9849886", \
                 "0.1251023, 0.1285901, 0.1381966, 0.1645609, 0.2374672, 0.4405105, 1.0098195", \
                 "0.1650452, 0.1686469, 0.178398, 0.204662, 0.277183, 0.479955, 1.049549", \
                 "0.215369, 0.219477, 0.230107, 0.256962, 0.328851, 0.531067, 1.100408", \
                 "0.264646, 0.269965, 0.283378, 0.314061, 0.386562, 0.587186, 1.155891");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.024243, 0.02554, 0.02896, 0.037651, 0.060164, 0.123473, 0.31217", \
                 "0.024289, 0.025601, 0.029006, 0.037709, 0.060195, 0.123488, 0.31218", \
                 "0.024289, 0.025644, 0.029061, 0.03783, 0.060408, 0.123575, 0.31219", \
                 "0.024353, 0.025684, 0.029161, 0.037946, 0.060511, 0.123613, 0.3122", \
                 "0.028041, 0.029342, 0.032615, 0.040875, 0.062295, 0.124227, 0.31228", \
                 "0.039951, 0.041433, 0.045269, 0.054129, 0.074473, 0.132008, 0.31453", \
                 "0.058344, 0.060189, 0.064928, 0.075846, 0.098, 0.15033, 0.32201");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0410719, 0.0454492, 0.0578495, 0.0930883, 0.1928596, 0.4739863, 1.2674508", \
                 "0.041096, 0.0454707, 0.057865, 0.0930931, 0.192865, 0.4739889, 1.2674519", \
                 "0.0410991, 0.0454841, 0.0578765, 0.0931102, 0.1928963, 0.4739971, 1.2674555", \
                 "0.0414567, 0.0457864, 0.0580862, 0.0931755, 0.1929049, 0.474006, 1.267459", \
                 "0.044895, 0.0489682, 0.0605863, 0.094549, 0.1932079, 0.473999, 1.267458", \
                 "0.053428, 0.057185, 0.067708, 0.098846, 0.194673, 0.474613, 1.267476", \
                 "0.069227, 0.073441, 0.084328, 0.112341, 0.199984, 0.476026, 1.268283");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0170124, 0.0180425, 0.0208269, 0.0281625, 0.0475127, 0.1000037, 0.2462372", \
                 "0.0219876, 0.0229569, 0.0256458, 0.0329096, 0.052269, 0.1047799, 0.2510242", \
                 "0.0322888, 0.0335568, 0.0368283, 0.0445741, 0.0635946, 0.1160868, 0.2623393", \
                 "0.0459445, 0.04786, 0.0528615, 0.0647514, 0.0897227, 0.1427144, 0.2888927", \
                 "0.0614326, 0.064328, 0.0719635, 0.090333, 0.1292556, 0.2024906, 0.350418", \
                 "0.072747, 0.07717, 0.088829, 0.117015, 0.177549, 0.292011, 0.491272", \
                 "0.062426, 0.069067, 0.086749, 0.129821, 0.223074, 0.401388, 0.712736");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.055509, 0.059054, 0.068788, 0.09522, 0.167593, 0.369436, 0.93784", \
                 "0.059768, 0.063276, 0.072974, 0.099509, 0.172319, 0.374633, 0.94331", \
                 "0.070097, 0.073559, 0.08314, 0.109492, 0.182367, 0.385223, 0.95441", \
                 "0.090326, 0.094386, 0.105103, 0.131824, 0.204485, 0.407491, 0.97728", \
                 "0.12179, 0.127388, 0.141904, 0.176897, 0.256716, 0.459802, 1.02997", \
                 "0.169722, 0.178144, 0.199843, 0.250598, 0.357754, 0.582125, 1.15276", \
                 "0.259267, 0.27094, 0.301227, 0.373206, 0.52627, 0.82539, 1.43804");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0137113, 0.0148647, 0.0180494, 0.0267587, 0.0508522, 0.1189164, 0.3120063", \
                 "0.0139096, 0.0149781, 0.0179735, 0.0265986, 0.0508369, 0.118922, 0.3120111", \
                 "0.0195432, 0.0204312, 0.0226248, 0.0293991, 0.0512674, 0.1189563, 0.3120357", \
                 "0.0311348, 0.0324226, 0.0358185, 0.0438594, 0.0618041, 0.1205275, 0.312035", \
                 "0.0511691, 0.0532264, 0.0584838, 0.0707752, 0.09644, 0.1472018, 0.3145162", \
                 "0.086054, 0.089332, 0.097777, 0.117172, 0.156672, 0.229887, 0.37122", \
                 "0.148173, 0.153568, 0.167353, 0.198708, 0.261025, 0.373485, 0.56886");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.040302, 0.044799, 0.057441, 0.092979, 0.192856, 0.473986, 1.26745", \
                 "0.040374, 0.044861, 0.057485, 0.092998, 0.192862, 0.473988, 1.26746", \
                 "0.040649, 0.045098, 0.057636, 0.093044, 0.192882, 0.473997, 1.26745", \
                 "0.047454, 0.051326, 0.062562, 0.095364, 0.192956, 0.474004, 1.26745", \
                 "0.068592, 0.072903, 0.084634, 0.115742, 0.20239, 0.474033, 1.26746", \
                 "0.111201, 0.116361, 0.130316, 0.165968, 0.253594, 0.495449, 1.26745", \
                 "0.181128, 0.187676, 0.205813, 0.25302, 0.36335, 0.61209, 1.30495");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01982212711, 0.02140497508, 0.02585294089, 0.03826966642, 0.07257846019, 0.1676551819, 0.4344701861", \
                 "0.01981174423, 0.0213933844, 0.02583942241, 0.03824635414, 0.07255048231, 0.1676424644, 0.4344628417", \
                 "0.01979841028, 0.02137458204, 0.02579407545, 0.03813884419, 0.07238184076, 0.1675294573, 0.4344273768", \
                 "0.01963852961, 0.02118579877, 0.02553742138, 0.03775416332, 0.07186259369, 0.1670902868, 0.4341782792", \
                 "0.01959051972, 0.02110390388, 0.0253814907, 0.03745524783, 0.071411715, 0.1666025711, 0.4338708121", \
                 "0.0198014887, 0.02127971706, 0.02547084807, 0.03736794781, 0.07106692678, 0.1660661927, 0.4333908566", \
                 "0.0204519217, 0.02188570447, 0.02597248228, 0.03765572762, 0.07100408998, 0.1656406001, 0.4328219697");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01085944219, 0.009525845556, 0.005736447967, -0.005244520695, -0.03751884293, -0.1310037744, -0.3970160348", \
                 "0.01088475169, 0.009558727655, 0.005773848066, -0.005216035997, -0.03748013243, -0.1309588449, -0.3969743344", \
                 "0.01088932468, 0.00954820764, 0.005749322251, -0.005240974012, -0.03752025344, -0.1309803161, -0.3969830706", \
                 "0.01066264241, 0.00930047617, 0.005459819981, -0.005592675281, -0.03780640951, -0.1311562492, -0.397067524", \
                 "0.01037147232, 0.008954928083, 0.004974791695, -0.006260491768, -0.0385161174, -0.1316263591, -0.3973196213", \
                 "0.01072102384, 0.009204513, 0.005008846411, -0.006601324852, -0.03917888048, -0.1322445884, -0.397711594", \
                 "0.01199847226, 0.01035256123, 0.005840692238, -0.006328049622, -0.03954245966, -0.1329159117, -0.398286468");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02637128539, 0.02797001493, 0.03241764603, 0.04467063233, 0.07850184819, 0.1731117931, 0.4397238935", \
                 "0.02563220377, 0.02720936099, 0.03162813828, 0.04394084639, 0.07799094704, 0.1728347358, 0.4395797196", \
                 "0.02504113955, 0.02658718882, 0.03093538765, 0.04312622784, 0.07716054451, 0.1722571082, 0.4392275195", \
                 "0.02462074488, 0.02615030179, 0.03045463948, 0.04253717329, 0.07643423887, 0.1715728563, 0.4388248159", \
                 "0.02445166881, 0.02595618941, 0.0302057516, 0.04218514202, 0.07590353677, 0.1708320885, 0.4381793772", \
                 "0.02612605548, 0.02753010554, 0.03155326319, 0.04312588811, 0.0763065292, 0.1706644813, 0.4375949312", \
                 "0.03488017742, 0.03605823528, 0.03952592374, 0.04997293924, 0.08140445477, 0.1736845943, 0.4387427025");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01724434759, 0.01579001253, 0.01166544603, -4.78728708e-05, -0.03328054941, -0.1273939283, -0.3936173923", \
                 "0.01713734317, 0.01569934739, 0.01161446388, -4.258741151e-05, -0.03317874496, -0.127229748, -0.3934244118", \
                 "0.01665886895, 0.01523736442, 0.01119618805, -0.0003375081552, -0.03333969509, -0.1272465118, -0.3933740311", \
                 "0.01614117168, 0.01471152319, 0.01066333168, -0.0008417503148, -0.03370010213, -0.1274603193, -0.3934689689", \
                 "0.01655108001, 0.01506793721, 0.010894277, -0.0008397557848, -0.03389944763, -0.1276485717, -0.3935709984", \
                 "0.01973357688, 0.01816554434, 0.01376646239, 0.001509956512, -0.0324314996, -0.1269900653, -0.3932946538", \
                 "0.02980701782, 0.02812063848, 0.02340005854, 0.01033762504, -0.02531457723, -0.1224008023, -0.3908856801");
        }
      }
    }
  }
}
