library("yaps_lpflow_isobufsrc_4__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrc_4 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
    /*
      pin X: max_capacitance 0.254527 pF is the largest characterised load: its worst transition there, 1.362479 ns, stays under the largest characterised slew (1.5 ns)
    */
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.01101114512;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.01103631093;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.003214876802;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.004347319379;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.007402413058;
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
      capacitance : 0.002056498611;
      rise_capacitance : 0.002056632778;
      fall_capacitance : 0.002056364444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009074234082, 0.008985721631, 0.008829532742, 0.008633615947, 0.008515420007, 0.008758550062, 0.009938358366");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.017659882, 0.01745345839, 0.0172294059, 0.01708002235, 0.01712307761, 0.01751076026, 0.01881105823");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009074234082, 0.008985721631, 0.008829532742, 0.008633615947, 0.008515420007, 0.008758550062, 0.009938358366");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.017659882, 0.01745345839, 0.0172294059, 0.01708002235, 0.01712307761, 0.01751076026, 0.01881105823");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008100683333;
      rise_capacitance : 0.008101172222;
      fall_capacitance : 0.008100194444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01248729799, -0.01274721227, -0.01283573687, -0.01287691883, -0.01289610519, -0.0129121884, -0.01292581472");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01260781961, 0.01272630313, 0.01280544673, 0.01285021297, 0.01288455861, 0.0129071448, 0.01292350648");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01248729799, -0.01274721227, -0.01283573687, -0.01287691883, -0.01289610519, -0.0129121884, -0.01292581472");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01260781961, 0.01272630313, 0.01280544673, 0.01285021297, 0.01288455861, 0.0129071448, 0.01292350648");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.362479;
      max_capacitance : 0.254527;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.106455, 0.108513, 0.113672, 0.125265, 0.149369, 0.202035, 0.33576", \
                 "0.111823, 0.113882, 0.119043, 0.130647, 0.154769, 0.207442, 0.34117", \
                 "0.125095, 0.127148, 0.132288, 0.143859, 0.167922, 0.220609, 0.35433", \
                 "0.156942, 0.158985, 0.164119, 0.175687, 0.199818, 0.252541, 0.38628", \
                 "0.229634, 0.231776, 0.23712, 0.248985, 0.273448, 0.326436, 0.46026", \
                 "0.357036, 0.359805, 0.366686, 0.381784, 0.410795, 0.467538, 0.6025", \
                 "0.563596, 0.567234, 0.576313, 0.596374, 0.63443, 0.7012, 0.84029");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0825827, 0.0864023, 0.097004, 0.1262149, 0.2064319, 0.4283977, 1.0511056", \
                 "0.0873869, 0.0912037, 0.101799, 0.1309807, 0.2111767, 0.4331805, 1.0559081", \
                 "0.0986629, 0.1024586, 0.1129922, 0.1420116, 0.2220298, 0.4441627, 1.0670946", \
                 "0.1231724, 0.1269196, 0.1373203, 0.1660943, 0.2458643, 0.4681435, 1.0915095", \
                 "0.1607886, 0.1645876, 0.1750088, 0.2035842, 0.283007, 0.505067, 1.128767", \
                 "0.206349, 0.210488, 0.221419, 0.250054, 0.328773, 0.550409, 1.173925", \
                 "0.241777, 0.247085, 0.26046, 0.29167, 0.369867, 0.589994, 1.213059");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02406, 0.025221, 0.028269, 0.036057, 0.056389, 0.112993, 0.28151", \
                 "0.02411, 0.025262, 0.028332, 0.036119, 0.056427, 0.113009, 0.28151", \
                 "0.024137, 0.025308, 0.028338, 0.036223, 0.056653, 0.113106, 0.28153", \
                 "0.024185, 0.025341, 0.028455, 0.036323, 0.05667, 0.113144, 0.28154", \
                 "0.026758, 0.027863, 0.03074, 0.038076, 0.057747, 0.113507, 0.28159", \
                 "0.038785, 0.040121, 0.043464, 0.051164, 0.069169, 0.120631, 0.28361", \
                 "0.058375, 0.060083, 0.064411, 0.074153, 0.09368, 0.13983, 0.29161");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0416841, 0.0464557, 0.0599508, 0.0981095, 0.2055276, 0.5079716, 1.3617572", \
                 "0.0417004, 0.0464626, 0.0599621, 0.0981136, 0.205534, 0.5079744, 1.3617574", \
                 "0.0417069, 0.0464643, 0.0599569, 0.0981336, 0.2055612, 0.5079879, 1.361761", \
                 "0.0419865, 0.0466954, 0.0600858, 0.09815, 0.2055729, 0.5079924, 1.361764", \
                 "0.0445584, 0.0490193, 0.0618515, 0.0990808, 0.2058096, 0.507986, 1.361763", \
                 "0.051704, 0.055729, 0.06726, 0.101897, 0.206834, 0.50853, 1.361763", \
                 "0.067741, 0.071815, 0.082531, 0.112591, 0.210194, 0.509658, 1.362479");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0151563, 0.0161017, 0.0186559, 0.0253556, 0.0429153, 0.0904494, 0.2229497", \
                 "0.0203342, 0.0211914, 0.0235953, 0.0301505, 0.0476921, 0.0952378, 0.2277447", \
                 "0.0299022, 0.0311308, 0.034306, 0.0417721, 0.059054, 0.1065342, 0.2390389", \
                 "0.0420922, 0.0439579, 0.048825, 0.0603294, 0.0843381, 0.1331215, 0.2655245", \
                 "0.0543804, 0.0572796, 0.0648503, 0.0828511, 0.1205407, 0.1908584, 0.326894", \
                 "0.057564, 0.062096, 0.073957, 0.102383, 0.162169, 0.273071, 0.464185", \
                 "0.025178, 0.032336, 0.050994, 0.095935, 0.190968, 0.367501, 0.668634");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.057871, 0.061702, 0.072278, 0.101154, 0.180394, 0.401403, 1.02374", \
                 "0.062634, 0.066408, 0.076894, 0.105802, 0.185485, 0.407038, 1.02971", \
                 "0.074606, 0.078324, 0.088665, 0.117323, 0.196966, 0.419057, 1.04232", \
                 "0.099926, 0.10405, 0.114788, 0.143412, 0.222707, 0.444834, 1.06873", \
                 "0.143949, 0.149565, 0.164192, 0.199858, 0.283066, 0.505043, 1.12916", \
                 "0.21715, 0.225996, 0.248578, 0.300595, 0.410002, 0.645245, 1.26975", \
                 "0.344448, 0.357892, 0.392411, 0.472448, 0.63531, 0.94432, 1.59491");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0116238, 0.0126864, 0.0155959, 0.0234535, 0.0450705, 0.1061673, 0.2796209", \
                 "0.0122011, 0.0131159, 0.0157125, 0.0232992, 0.0450394, 0.106169, 0.2796241", \
                 "0.017935, 0.0187994, 0.0210247, 0.0267559, 0.0457987, 0.1061991, 0.2796502", \
                 "0.0287169, 0.0299804, 0.0332626, 0.0410281, 0.0576578, 0.1087338, 0.2796618", \
                 "0.0475909, 0.0495932, 0.0547656, 0.066672, 0.0912425, 0.1381671, 0.2839845", \
                 "0.080753, 0.084077, 0.092519, 0.111664, 0.149716, 0.219047, 0.347173", \
                 "0.139679, 0.14529, 0.159488, 0.191188, 0.252437, 0.359586, 0.54317");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.041447, 0.046272, 0.059867, 0.098105, 0.205529, 0.507972, 1.36176", \
                 "0.041501, 0.046317, 0.059897, 0.098116, 0.205534, 0.507975, 1.36176", \
                 "0.041678, 0.046466, 0.059979, 0.098131, 0.205543, 0.507983, 1.36176", \
                 "0.046523, 0.050853, 0.063221, 0.09916, 0.205563, 0.507993, 1.36176", \
                 "0.064929, 0.069502, 0.082011, 0.114671, 0.211172, 0.507984, 1.36176", \
                 "0.105544, 0.110882, 0.125214, 0.161679, 0.253333, 0.520515, 1.36176", \
                 "0.180269, 0.187383, 0.206499, 0.254139, 0.3624, 0.617, 1.38159");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01934432665, 0.02093262014, 0.02539031285, 0.03780886421, 0.07210747652, 0.1671762904, 0.4339874979", \
                 "0.01933095058, 0.02091876347, 0.02537347538, 0.03778001354, 0.07206977345, 0.1671573739, 0.4339778263", \
                 "0.01930714002, 0.02088488011, 0.02531286922, 0.03764544898, 0.07186614649, 0.1670199996, 0.4339360554", \
                 "0.0190633584, 0.02061717649, 0.02498715339, 0.03721880716, 0.07131852847, 0.1665468673, 0.4336603582", \
                 "0.01888475415, 0.02041428665, 0.02472612355, 0.03684978812, 0.07083949163, 0.1660427601, 0.4333367391", \
                 "0.0188449814, 0.02034638169, 0.0245916996, 0.03658694676, 0.07039642347, 0.1654626147, 0.4328302842", \
                 "0.01903701292, 0.02050765661, 0.02467839332, 0.03652122368, 0.07009439099, 0.1649245879, 0.4322170066");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01028511493, 0.008969142619, 0.005217001126, -0.005731025111, -0.038030791, -0.1315643715, -0.3976113958", \
                 "0.01030692742, 0.008989092109, 0.005248834216, -0.005699778821, -0.03799395031, -0.1315237653, -0.3975762957", \
                 "0.01031703426, 0.008988103754, 0.00523490926, -0.005734326376, -0.03802410407, -0.1315434574, -0.3975872667", \
                 "0.0101434062, 0.008808298088, 0.005009363795, -0.005997275842, -0.03826344833, -0.1316707643, -0.3976419128", \
                 "0.009735516154, 0.008358099047, 0.004455815953, -0.006685137883, -0.03890727697, -0.1320772971, -0.3978425739", \
                 "0.0096600458, 0.008207606492, 0.004145895599, -0.007248068038, -0.03964341573, -0.1326663075, -0.3981722778", \
                 "0.01016719486, 0.008618995555, 0.004336158258, -0.007442017178, -0.04025710687, -0.1333829442, -0.3986851077");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02533761558, 0.02693732849, 0.03139187413, 0.04366973003, 0.07754108571, 0.1721813264, 0.4388075738", \
                 "0.02458460491, 0.02615673269, 0.03056856747, 0.04287061093, 0.07694623144, 0.1718343869, 0.4386093426", \
                 "0.02407158607, 0.02561209216, 0.02994736758, 0.04211117124, 0.07612566381, 0.1712301758, 0.4382470743", \
                 "0.02372675938, 0.02525025324, 0.02953729779, 0.04159579598, 0.0754483629, 0.170554696, 0.437843488", \
                 "0.02346239497, 0.02497801524, 0.02924167367, 0.04123422711, 0.07494534717, 0.1698348562, 0.437165372", \
                 "0.02369132055, 0.02516786277, 0.02935282579, 0.04121003715, 0.07473835656, 0.1693783107, 0.4364516858", \
                 "0.02686938347, 0.02820239301, 0.03205845591, 0.04332504665, 0.07607454703, 0.1699264964, 0.4363145614");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01670445558, 0.01524669389, 0.01111452493, -0.0006117621651, -0.03385720809, -0.1279778032, -0.3942033526", \
                 "0.01640745871, 0.01496208809, 0.01086198747, -0.0008252152733, -0.03398687756, -0.1280563195, -0.3942590814", \
                 "0.01579322407, 0.01436949196, 0.01032595818, -0.001229113562, -0.03428306739, -0.128232172, -0.3943720335", \
                 "0.01511897038, 0.01369575624, 0.009665236592, -0.001827936824, -0.0346971399, -0.1284746456, -0.3945042986", \
                 "0.01493222377, 0.01347471024, 0.00936144227, -0.00224830449, -0.03515316303, -0.1287935786, -0.3946670962", \
                 "0.01621321515, 0.01469912037, 0.01043993239, -0.001498858051, -0.03490288344, -0.1288710549, -0.3947634706", \
                 "0.02115260507, 0.01955416521, 0.01507076871, 0.002590873852, -0.03187497197, -0.1272274252, -0.3940736228");
        }
      }
    }
  }
}
