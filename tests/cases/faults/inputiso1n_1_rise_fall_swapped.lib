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
      value : 0.0098772318;
      when : "!A&SLEEP_B";
    }
    leakage_power() {
      value : 0.0100183608;
      when : "!A&!SLEEP_B";
    }
    leakage_power() {
      value : 0.0067090284;
      when : "A&SLEEP_B";
    }
    leakage_power() {
      value : 0.010014147;
      when : "A&!SLEEP_B";
    }
    cell_leakage_power : 0.009154692;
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
      capacitance : 0.001076615556;
      rise_capacitance : 0.001076674444;
      fall_capacitance : 0.001076556667;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP_B";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.0009062493096, -0.0009889504088, -0.001030845062, -0.001058708529, -0.001079712089, -0.001096497663, -0.001110490894");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.0009939487704, 0.001002528011, 0.001043314558, 0.001057909131, 0.001079035291, 0.001096078917, 0.001110117626");
        }
      }
    }
    pin("SLEEP_B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.001090637222;
      rise_capacitance : 0.001091975556;
      fall_capacitance : 0.001089298889;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.0007569221828, -0.0008074780318, -0.0008847338932, -0.0009722378149, -0.0009421226582, -0.0006916193747, 0.0001030028226");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.004774199177, 0.004638357168, 0.004607664067, 0.004618233325, 0.004690043502, 0.004939113805, 0.005664165283");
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
          values("0.1456962, 0.155156, 0.1725851, 0.2039152, 0.2640178, 0.3974534, 0.7361982", \
                 "0.1498533, 0.1592787, 0.1767059, 0.2080084, 0.2681196, 0.4015684, 0.7403279", \
                 "0.1609549, 0.1703444, 0.1877055, 0.2189743, 0.2790834, 0.4125552, 0.7513438", \
                 "0.1864273, 0.1958291, 0.2131614, 0.2444209, 0.3045366, 0.4380419, 0.7768695", \
                 "0.2439031, 0.2534804, 0.2709239, 0.302273, 0.3625056, 0.4960898, 0.8349598", \
                 "0.3505585, 0.361483, 0.3812752, 0.4157634, 0.4792985, 0.6149342, 0.9538051", \
                 "0.5386935, 0.5521514, 0.5762962, 0.6169567, 0.6872483, 0.8275661, 1.168155");
        }
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.04191177, 0.04924187, 0.06651382, 0.1097438, 0.2215228, 0.5151472, 1.289664", \
                 "0.04700044, 0.05435073, 0.0715449, 0.1148198, 0.2266703, 0.5203377, 1.294869", \
                 "0.05843283, 0.06558692, 0.08263946, 0.1258599, 0.237841, 0.5315992, 1.306168", \
                 "0.07761538, 0.08508123, 0.10231, 0.1455135, 0.257629, 0.551586, 1.326259", \
                 "0.1015238, 0.1097232, 0.127354, 0.1705219, 0.2828338, 0.5769277, 1.351745", \
                 "0.1233085, 0.1335129, 0.1528735, 0.1960916, 0.3080823, 0.6025448, 1.377452", \
                 "0.118605, 0.1326698, 0.1573488, 0.2029301, 0.3142486, 0.6082762, 1.383608");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02482472, 0.03037939, 0.04163978, 0.06621053, 0.1253326, 0.2847224, 0.7245838", \
                 "0.02461148, 0.0303931, 0.04164668, 0.06625917, 0.1253444, 0.2847142, 0.7245781", \
                 "0.02475468, 0.03040895, 0.04161118, 0.06625607, 0.1253179, 0.2847133, 0.724582", \
                 "0.02475989, 0.03023422, 0.04170269, 0.06625613, 0.1253788, 0.2847287, 0.7245828", \
                 "0.02592917, 0.03119924, 0.04237125, 0.06667458, 0.1255607, 0.2847738, 0.7245859", \
                 "0.03170449, 0.03772013, 0.04946522, 0.07381637, 0.1314715, 0.2875081, 0.7248143", \
                 "0.04386512, 0.05076234, 0.06377031, 0.08872057, 0.1446428, 0.2956618, 0.7282183");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01444425, 0.02211934, 0.0439037, 0.1036446, 0.2619175, 0.6799062, 1.783565", \
                 "0.0145815, 0.02202012, 0.04387404, 0.1036375, 0.2619204, 0.6799056, 1.783565", \
                 "0.01423285, 0.02213741, 0.04391678, 0.1036459, 0.2619154, 0.6799062, 1.783565", \
                 "0.01580226, 0.02349952, 0.04463378, 0.1037373, 0.2619172, 0.6799025, 1.783565", \
                 "0.01898107, 0.02591731, 0.04596501, 0.1044251, 0.2622944, 0.6799245, 1.78357", \
                 "0.02551457, 0.03242684, 0.05017425, 0.1055443, 0.2628242, 0.6804744, 1.783595", \
                 "0.03726794, 0.04543477, 0.0620642, 0.1106548, 0.2636795, 0.6811231, 1.784262");
        }
      }
      timing() {
        related_pin : "SLEEP_B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.1485429, 0.1580555, 0.1755449, 0.2068418, 0.2668599, 0.4001604, 0.7387442", \
                 "0.1537791, 0.1632426, 0.1806754, 0.211973, 0.2719828, 0.4052806, 0.7438621", \
                 "0.1599974, 0.1694246, 0.18684, 0.2180948, 0.2781077, 0.4114089, 0.7499941", \
                 "0.1693624, 0.1787521, 0.1961022, 0.2273425, 0.2873476, 0.4206495, 0.7592337", \
                 "0.1789566, 0.1883709, 0.205721, 0.2369667, 0.2970003, 0.4303155, 0.7688974", \
                 "0.1808724, 0.1902892, 0.2076034, 0.2388334, 0.2988735, 0.432214, 0.770818", \
                 "0.1519779, 0.1613898, 0.1787356, 0.2099599, 0.2700717, 0.4034868, 0.7420916");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.0851823, 0.09257794, 0.109804, 0.1530812, 0.2648866, 0.5584589, 1.332906", \
                 "0.09042049, 0.09779568, 0.11503, 0.1582964, 0.2701077, 0.5636784, 1.338125", \
                 "0.1044859, 0.1117923, 0.12907, 0.1723368, 0.2841698, 0.5777364, 1.352176", \
                 "0.1360825, 0.1433936, 0.1605895, 0.2038551, 0.3157544, 0.6093714, 1.383823", \
                 "0.1925082, 0.1999175, 0.2170867, 0.2603612, 0.372338, 0.6660512, 1.440535", \
                 "0.2857223, 0.2932668, 0.3105069, 0.3537556, 0.4658192, 0.7596797, 1.534244", \
                 "0.4446131, 0.4526001, 0.4701464, 0.5133804, 0.625515, 0.9194811, 1.694147");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.02466932, 0.03036738, 0.04165927, 0.06626134, 0.125357, 0.2847213, 0.724581", \
                 "0.02474084, 0.03027597, 0.0416781, 0.06623964, 0.1253647, 0.2847267, 0.7245832", \
                 "0.02461277, 0.03039728, 0.04164477, 0.066266, 0.1253515, 0.2847181, 0.7245797", \
                 "0.02482106, 0.03038717, 0.04164297, 0.06623972, 0.1253263, 0.2847182, 0.7245823", \
                 "0.02485415, 0.03031425, 0.04175983, 0.06628485, 0.1254295, 0.2847533, 0.724586", \
                 "0.02493724, 0.03043496, 0.04175013, 0.06632802, 0.1254667, 0.2847911, 0.7246095", \
                 "0.02501723, 0.03063052, 0.0418929, 0.0665192, 0.1255922, 0.2848667, 0.7246091");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01498808, 0.02239664, 0.04401345, 0.1035491, 0.2618064, 0.6798013, 1.783476", \
                 "0.01493376, 0.02243954, 0.0440475, 0.1035302, 0.2618012, 0.6797988, 1.783476", \
                 "0.0147, 0.02243833, 0.04406035, 0.1035528, 0.2617892, 0.6798022, 1.783474", \
                 "0.01466556, 0.02248402, 0.04403657, 0.1035748, 0.2617994, 0.6798041, 1.783476", \
                 "0.01540607, 0.02269363, 0.04417123, 0.1036287, 0.2618179, 0.679803, 1.783477", \
                 "0.01626688, 0.02357491, 0.04460093, 0.1037846, 0.2618467, 0.6798131, 1.783476", \
                 "0.01827627, 0.02531261, 0.04563985, 0.1041227, 0.2619613, 0.679809, 1.78348");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.004818051029, 0.006308823027, 0.010065674, 0.0195628781, 0.04415241412, 0.1087776098, 0.279273403", \
                 "0.004799127992, 0.00628393274, 0.01003584986, 0.01954552606, 0.04415597798, 0.1087918297, 0.2792912276", \
                 "0.004650417807, 0.006106647501, 0.00981977448, 0.01932371205, 0.0439656817, 0.1086246095, 0.2791330164", \
                 "0.004605656415, 0.006005105157, 0.009666755241, 0.01916077605, 0.04384187707, 0.1085506288, 0.2790849747", \
                 "0.004509971498, 0.005904340389, 0.009537764161, 0.01899218759, 0.04367991143, 0.1084375868, 0.2790128261", \
                 "0.004646046442, 0.006007332777, 0.009591867808, 0.01899942135, 0.04366529124, 0.1084501814, 0.2790745977", \
                 "0.005289259678, 0.006614086675, 0.01014580357, 0.01949250472, 0.04410881821, 0.1088886482, 0.2795530392");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.008070017429, 0.006803333427, 0.003474855202, -0.005485205501, -0.02970300968, -0.09414732519, -0.2645601452", \
                 "0.007956056192, 0.00669697874, 0.00337805846, -0.005597896336, -0.02981148862, -0.09425437125, -0.264668056", \
                 "0.007921343607, 0.006657143301, 0.00332457888, -0.005658738155, -0.0298737329, -0.09431390829, -0.2647254294", \
                 "0.007852080615, 0.006587770557, 0.003253738641, -0.005742027748, -0.02995565153, -0.09438734716, -0.2647944699", \
                 "0.007817520098, 0.006532660989, 0.003159253561, -0.005861904611, -0.03005517517, -0.09446146418, -0.2648527261", \
                 "0.007884894442, 0.006556512777, 0.003125344408, -0.005950330051, -0.03014833656, -0.09451457684, -0.2648773383", \
                 "0.008394369478, 0.006989750275, 0.003464219767, -0.005695278678, -0.02993793479, -0.09428163578, -0.2646111906");
        }
      }
      internal_power() {
        related_pin : "SLEEP_B";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.01093209712, 0.01240081933, 0.0161440479, 0.02567068019, 0.05028954481, 0.1149195685, 0.2854133564", \
                 "0.01079800403, 0.01227160964, 0.01601860561, 0.0255468579, 0.05016725252, 0.1147973483, 0.2852909611", \
                 "0.01072915156, 0.01219445377, 0.01593902694, 0.02546826922, 0.05009139985, 0.1147208479, 0.2852128499", \
                 "0.01065906341, 0.01212290942, 0.01584947539, 0.02537441567, 0.0500144483, 0.1146558667, 0.2851504075", \
                 "0.01061548543, 0.01207560904, 0.01576575382, 0.0252862301, 0.04994995073, 0.1146155436, 0.2851187583", \
                 "0.0107434356, 0.01217050221, 0.01584967958, 0.02535330786, 0.05004005049, 0.1147438755, 0.2852680108", \
                 "0.01136692761, 0.01276568922, 0.01641622859, 0.02589764487, 0.0505955835, 0.1153355166, 0.285886851");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
          values("0.006003421723, 0.004733181133, 0.001410045304, -0.007562163613, -0.03179497139, -0.09624999651, -0.266676745", \
                 "0.005923744431, 0.004671941242, 0.001343243413, -0.007622697904, -0.03184728868, -0.09630245406, -0.2667300563", \
                 "0.005757843159, 0.004490644569, 0.00115990374, -0.007829815577, -0.03205589135, -0.0965092835, -0.2669354905", \
                 "0.005575654608, 0.004306756819, 0.0009821179896, -0.008000593927, -0.0322310923, -0.09668244826, -0.2671076699", \
                 "0.005529983234, 0.004265095845, 0.0009368552157, -0.008052612101, -0.03227916307, -0.09672931981, -0.2671538595", \
                 "0.005731438197, 0.004466946807, 0.001123843578, -0.007870069739, -0.03209390631, -0.09654075986, -0.266963423", \
                 "0.006495981808, 0.005221856818, 0.001861696789, -0.007137593128, -0.0313583373, -0.09579529444, -0.2662117428");
        }
      }
    }
  }
}
