library("yaps_lpflow_inputisolatch_1__nP25mV_pM15mV_70C") {
  /*
    Yaps characterised model of lpflow_inputisolatch_1 at dVthn = +25 mV, dVthp = -15 mV, T = 70 C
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
  lu_table_template("constraint_3_0_1") {
    variable_1 : related_pin_transition;
    index_1("1, 2, 3");
  }
  lu_table_template("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6, 7");
    index_2("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template("vio_3_3_1") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1("1, 2, 3");
    index_2("1, 2, 3");
  }
  cell("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    /*
      pin SLEEP_B: min_pulse_width at slew 0.5, 1.5 ns is the pulse's own ramp (slew / slew threshold span): a pulse that wide already sets the latch, and none is narrower than its edges
      pin Q: max_capacitance 0.151859196 pF is the load at which its worst transition reaches 1.5 ns, the largest characterised slew
    */
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__inputisolatch";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.01477492659;
      when : "D&SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.01417567157;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.01404565683;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.01423291641;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power() {
      value : 0.01483932352;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power() {
      value : 0.01446022208;
      when : "!D&!SLEEP_B&Q";
    }
    cell_leakage_power : 0.01442145283;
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
      capacitance : 0.001310562778;
      rise_capacitance : 0.001318037778;
      fall_capacitance : 0.001303087778;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.1918945312, 0.3295898438, 0.5200195312", \
                 "0.1142578125, 0.2416992188, 0.4248046875", \
                 "0.1040039062, 0.1889648438, 0.3369140625");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.01611328125, 0.1274414062, 0.2138671875", \
                 "-0.1274414062, -0.0263671875, 0.05859375", \
                 "-0.2666015625, -0.1787109375, -0.09814453125");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        fall_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.1494140625, -0.2841796875, -0.4584960938", \
                 "-0.07177734375, -0.2021484375, -0.369140625", \
                 "-0.0087890625, -0.123046875, -0.28125");
        }
        rise_constraint("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.00146484375, -0.10546875, -0.1772460938", \
                 "0.140625, 0.046875, -0.0234375", \
                 "0.28125, 0.1977539062, 0.1318359375");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002133024887, -0.002134921448, -0.002151245708, -0.002165432305, -0.002173173118, -0.002178694739, -0.002182859648");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002163418153, 0.002140039672, 0.002146817512, 0.002159554955, 0.002169734582, 0.002176338661, 0.002181094552");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.002133024887, -0.002134921448, -0.002151245708, -0.002165432305, -0.002173173118, -0.002178694739, -0.002182859648");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.002163418153, 0.002140039672, 0.002146817512, 0.002159554955, 0.002169734582, 0.002176338661, 0.002181094552");
        }
      }
    }
    pin("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.151859196;
      timing() {
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.232811, 0.244674, 0.268774, 0.311905, 0.386232, 0.535659, 0.89402", \
                 "0.237669, 0.249532, 0.273635, 0.316772, 0.391112, 0.540548, 0.89891", \
                 "0.24772, 0.259578, 0.283637, 0.326794, 0.401187, 0.550671, 0.90909", \
                 "0.267828, 0.279696, 0.303776, 0.346925, 0.421343, 0.570874, 0.92936", \
                 "0.312459, 0.32431, 0.348371, 0.391459, 0.465866, 0.615424, 0.97393", \
                 "0.40289, 0.415635, 0.441264, 0.486516, 0.562862, 0.713365, 1.07195", \
                 "0.558837, 0.573505, 0.602954, 0.65422, 0.73756, 0.89412, 1.25512");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.1109823, 0.1203103, 0.1405566, 0.1846428, 0.2864937, 0.5472556, 1.2287966", \
                 "0.1149042, 0.1242334, 0.1444788, 0.1885644, 0.2904145, 0.5511741, 1.2327111", \
                 "0.1231212, 0.1324725, 0.1527553, 0.1968155, 0.298642, 0.5594016, 1.2409376", \
                 "0.1422728, 0.1516091, 0.1718874, 0.215894, 0.3177032, 0.5785115, 1.2600895", \
                 "0.1808783, 0.1907257, 0.211682, 0.2562207, 0.358121, 0.619025, 1.300711", \
                 "0.238333, 0.249719, 0.272944, 0.319819, 0.422768, 0.683956, 1.365751", \
                 "0.303245, 0.31799, 0.346908, 0.399822, 0.505442, 0.766663, 1.448878");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.04154, 0.049545, 0.065484, 0.093224, 0.153622, 0.317053, 0.77521", \
                 "0.041571, 0.049572, 0.065508, 0.093246, 0.153645, 0.317059, 0.77521", \
                 "0.041591, 0.049641, 0.065647, 0.093393, 0.153738, 0.317088, 0.77522", \
                 "0.041587, 0.049621, 0.065665, 0.093428, 0.153787, 0.317098, 0.77521", \
                 "0.041621, 0.049682, 0.065726, 0.093526, 0.153864, 0.317118, 0.77521", \
                 "0.046646, 0.054978, 0.07129, 0.098689, 0.157423, 0.31861, 0.77548", \
                 "0.057369, 0.066788, 0.084779, 0.11324, 0.171, 0.32812, 0.77916");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0286846, 0.0369605, 0.0575152, 0.1083556, 0.2456024, 0.618159, 1.599023", \
                 "0.0287713, 0.0370164, 0.057557, 0.1083677, 0.2456036, 0.6181601, 1.599024", \
                 "0.0288553, 0.0371497, 0.0577393, 0.1084456, 0.2456238, 0.6181641, 1.599026", \
                 "0.0288684, 0.037221, 0.0578582, 0.1084807, 0.2456423, 0.6181627, 1.599027", \
                 "0.0312463, 0.0395659, 0.0598608, 0.1097305, 0.2459111, 0.618189, 1.599026", \
                 "0.037912, 0.046428, 0.066454, 0.114428, 0.247936, 0.618655, 1.599066", \
                 "0.051138, 0.061187, 0.081916, 0.126244, 0.252575, 0.619724, 1.599724");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.232061, 0.243952, 0.268061, 0.311165, 0.385382, 0.53458, 0.89266", \
                 "0.236607, 0.248495, 0.272603, 0.315707, 0.389929, 0.53913, 0.89722", \
                 "0.246691, 0.258552, 0.282568, 0.32568, 0.399922, 0.54913, 0.90722", \
                 "0.265108, 0.276988, 0.301058, 0.34415, 0.418391, 0.56759, 0.92568", \
                 "0.290732, 0.302603, 0.32666, 0.369741, 0.443987, 0.59319, 0.95128", \
                 "0.3213, 0.33318, 0.35726, 0.40037, 0.47464, 0.62389, 0.98199", \
                 "0.34965, 0.36154, 0.38563, 0.42872, 0.50304, 0.65235, 1.01048");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.166255, 0.17558, 0.195778, 0.239844, 0.341667, 0.602446, 1.284023", \
                 "0.170878, 0.180205, 0.200401, 0.244465, 0.346282, 0.607059, 1.288635", \
                 "0.181565, 0.190924, 0.211192, 0.255238, 0.357028, 0.617792, 1.299364", \
                 "0.200443, 0.209807, 0.230125, 0.274171, 0.375961, 0.636718, 1.318286", \
                 "0.225308, 0.234682, 0.255013, 0.299093, 0.400889, 0.661646, 1.343212", \
                 "0.253382, 0.262743, 0.283057, 0.327126, 0.428922, 0.689675, 1.371237", \
                 "0.271487, 0.280846, 0.301143, 0.345211, 0.447015, 0.707779, 1.389336");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.041656, 0.049638, 0.065478, 0.093187, 0.153624, 0.31704, 0.77521", \
                 "0.041688, 0.049669, 0.065506, 0.093214, 0.153642, 0.31705, 0.7752", \
                 "0.041712, 0.049719, 0.065597, 0.093363, 0.153756, 0.31709, 0.77521", \
                 "0.041706, 0.049725, 0.065634, 0.093403, 0.153793, 0.3171, 0.77521", \
                 "0.041717, 0.049743, 0.065652, 0.093393, 0.153768, 0.3171, 0.77522", \
                 "0.0418, 0.04983, 0.06576, 0.09354, 0.15386, 0.31716, 0.77522", \
                 "0.04191, 0.04992, 0.0659, 0.09368, 0.15398, 0.31722, 0.77525");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.028704, 0.036947, 0.057499, 0.108395, 0.245623, 0.618156, 1.599021", \
                 "0.028769, 0.037001, 0.057541, 0.108408, 0.245624, 0.618159, 1.599023", \
                 "0.028857, 0.037126, 0.05768, 0.108484, 0.245646, 0.618164, 1.599023", \
                 "0.028877, 0.037171, 0.057823, 0.108502, 0.245636, 0.618167, 1.599025", \
                 "0.028804, 0.037145, 0.057735, 0.108498, 0.245658, 0.618163, 1.599028", \
                 "0.028818, 0.037172, 0.057816, 0.108498, 0.24565, 0.618163, 1.599025", \
                 "0.02886, 0.037183, 0.057824, 0.108534, 0.24565, 0.618163, 1.599025");
        }
      }
      internal_power() {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0177359152, 0.01909367243, 0.02264727179, 0.03188401471, 0.05578031678, 0.1179228972, 0.280406912", \
                 "0.01765995614, 0.01901763908, 0.02257088645, 0.03180779721, 0.05570522112, 0.1178472139, 0.2803306579", \
                 "0.01761369889, 0.01897170656, 0.02252355423, 0.03175729526, 0.05565246594, 0.1177963086, 0.2802805195", \
                 "0.01755750784, 0.01891449053, 0.02246892681, 0.03168498506, 0.05557613211, 0.1177341914, 0.2802294137", \
                 "0.0175513793, 0.0188917749, 0.02239886001, 0.03157165318, 0.055444185, 0.1176262305, 0.2801498571", \
                 "0.01788538656, 0.01919380679, 0.02265613788, 0.0317593378, 0.05557905048, 0.1177655926, 0.2803254571", \
                 "0.01930230588, 0.02056650055, 0.02395545375, 0.03295877965, 0.05667931761, 0.1188175542, 0.2813939191");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.0162732028, 0.01490119325, 0.01144153307, 0.002544723372, -0.02086240576, -0.08261910745, -0.2448626372", \
                 "0.01624369886, 0.01487253104, 0.01141324733, 0.002515664965, -0.02089133808, -0.08264787192, -0.2448914521", \
                 "0.01617683953, 0.01480544438, 0.01134357153, 0.002446859001, -0.02096065146, -0.08271844768, -0.2449638204", \
                 "0.01608564874, 0.01471408541, 0.01125399909, 0.002351520317, -0.02106040617, -0.08281694533, -0.2450611706", \
                 "0.01602150584, 0.01464738246, 0.01117934301, 0.002254990718, -0.02116624392, -0.08291277391, -0.2451459336", \
                 "0.0164073054, 0.01499589647, 0.01146759978, 0.002466694003, -0.0210073506, -0.08275600441, -0.2449769383", \
                 "0.01801909074, 0.01653634393, 0.01288830621, 0.003750399427, -0.01983699435, -0.08162712194, -0.2438449214");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01651100771, 0.01786796161, 0.02141834302, 0.03064412643, 0.05452949891, 0.1166771864, 0.2791714266", \
                 "0.01650757517, 0.01786452486, 0.02141450083, 0.03064039939, 0.05452504177, 0.1166725231, 0.2791668696", \
                 "0.01650394699, 0.01785899512, 0.02139538752, 0.03061812117, 0.05450188231, 0.1166483876, 0.2791425839", \
                 "0.01649428057, 0.01785240033, 0.02140191905, 0.03062998036, 0.05451340197, 0.1166580861, 0.279151209", \
                 "0.01649567466, 0.01784948939, 0.02138128409, 0.03060224653, 0.05448436181, 0.1166272727, 0.2791186366", \
                 "0.01649306495, 0.01784989206, 0.02140418879, 0.03063009608, 0.05451321109, 0.1166531949, 0.2791401536", \
                 "0.01647611944, 0.01783242539, 0.02138429309, 0.03060233985, 0.05448392081, 0.1166202009, 0.2791009508");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values("0.01449893434, 0.01312800411, 0.009672050928, 0.0007834300392, -0.0226276715, -0.08440261009, -0.2466660478", \
                 "0.01449819585, 0.01312704476, 0.009670795729, 0.0007823611518, -0.02262914852, -0.08440413422, -0.2466678622", \
                 "0.01445096, 0.01307287272, 0.009600163617, 0.0007135574944, -0.02269752887, -0.08447316086, -0.2467377271", \
                 "0.01435216758, 0.01298264928, 0.009540059596, 0.0006444255913, -0.02276878859, -0.08454452649, -0.2468094575", \
                 "0.01425932933, 0.01288470878, 0.009431670636, 0.0005370139462, -0.02287826447, -0.08465202778, -0.2469156678", \
                 "0.01417700776, 0.01280589921, 0.00934702912, 0.0004452638827, -0.0229738383, -0.08474753, -0.2470066087", \
                 "0.01413903544, 0.01276493973, 0.009297709028, 0.0003810728796, -0.02304640777, -0.08481119234, -0.2470648217");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.001257041667;
      rise_capacitance : 0.001257137222;
      fall_capacitance : 0.001256946111;
      max_transition : 1.5;
      timing() {
        related_pin : "SLEEP_B";
        related_output_pin : "Q";
        timing_type : "min_pulse_width";
        rise_constraint("constraint_3_0_1") {
          index_1("0.01, 0.5, 1.5");
          values("0.1904947917, 0.8333333333, 2.5");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!D&!Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00598540649, 0.005875095725, 0.005683886388, 0.00554954853, 0.005617950811, 0.006218920637, 0.008098725125");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009451451335, 0.009309115121, 0.009169622262, 0.009063584427, 0.009193265244, 0.009780284422, 0.01150777115");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "D&Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.005915551258, 0.005820120005, 0.00565053809, 0.00552648072, 0.005591253647, 0.00617894243, 0.008035892733");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.00933249925, 0.009184820902, 0.009040396653, 0.008929533252, 0.009064856586, 0.009666606953, 0.0114153636");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!D&Q|D&!Q";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.005950478874, 0.005847607865, 0.005667212239, 0.005538014625, 0.005604602229, 0.006198931533, 0.008067308929");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009391975293, 0.009246968011, 0.009105009457, 0.00899655884, 0.009129060915, 0.009723445687, 0.01146156737");
        }
      }
    }
  }
}
