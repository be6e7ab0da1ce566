library("yaps_lpflow_isobufsrckapwr_16__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrckapwr_16 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
    Every value comes from ngspice runs of the kit's transistor netlist (sky130 tt models).
    Input-pin internal_power: one group per state that holds the output (its `when`, the energy measured there), and one whose `when` is the states in which the pin switches the output:
    that group holds exactly the hidden energy the output arcs' internal_power is net of, so a toggle that switches the output costs hidden + arc = the whole supply energy, once (docs/energy.md).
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16") {
    area : 38.7872;
    cell_footprint : "sky130_fd_sc_hd__isobufsrckapwr";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0167580918;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.0167907366;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.01334238552;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.080325576;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.03180419748;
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
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
      capacitance : 0.002056764167;
      rise_capacitance : 0.002056459444;
      fall_capacitance : 0.002057068889;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-1.195288804e-05, -3.422874613e-06, -5.707069904e-06, 2.229340023e-07, -7.218803095e-07, -2.922910218e-07, -2.484838692e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("8.795765955e-06, 3.019224587e-06, 1.027069358e-07, 4.536877023e-07, 1.060052105e-07, 5.236703821e-08, 3.11887728e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008927288117, 0.00893731166, 0.008833987596, 0.008634001909, 0.008515438524, 0.008758555863, 0.009938329341");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01759960226, 0.0173756708, 0.01720192498, 0.01707996731, 0.01712311772, 0.01751076246, 0.01881104486");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-1.195288804e-05, -3.422874613e-06, -5.707069904e-06, 2.229340023e-07, -7.218803095e-07, -2.922910218e-07, -2.484838692e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("8.795765955e-06, 3.019224587e-06, 1.027069358e-07, 4.536877023e-07, 1.060052105e-07, 5.236703821e-08, 3.11887728e-08");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008927288117, 0.00893731166, 0.008833987596, 0.008634001909, 0.008515438524, 0.008758555863, 0.009938329341");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01759960226, 0.0173756708, 0.01720192498, 0.01707996731, 0.01712311772, 0.01751076246, 0.01881104486");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008098830556;
      rise_capacitance : 0.008097066667;
      fall_capacitance : 0.008100594444;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-5.94821452e-05, -1.323934027e-05, -4.122036715e-06, -1.753881239e-06, -7.525233258e-07, -3.24167116e-07, -1.400535468e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.11900208e-05, -1.280154787e-05, -4.693806715e-06, -1.951975019e-06, -8.504903058e-07, -3.70365736e-07, -1.608496848e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01263800309, -0.01285836874, -0.01286065026, -0.01287865791, -0.01289685631, -0.01291251264, -0.01292595621");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01247483371, 0.01267265126, 0.01278570114, 0.01284845589, 0.01288378769, 0.01290680256, 0.01292336139");
        }
      }
      internal_power() {
        related_pg_pin : "KAPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-5.94821452e-05, -1.323934027e-05, -4.122036715e-06, -1.753881239e-06, -7.525233258e-07, -3.24167116e-07, -1.400535468e-07");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("2.11900208e-05, -1.280154787e-05, -4.693806715e-06, -1.951975019e-06, -8.504903058e-07, -3.70365736e-07, -1.608496848e-07");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01263800309, -0.01285836874, -0.01286065026, -0.01287865791, -0.01289685631, -0.01291251264, -0.01292595621");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01247483371, 0.01267265126, 0.01278570114, 0.01284845589, 0.01288378769, 0.01290680256, 0.01292336139");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!KAPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 1.71937;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.2201857, 0.2214067, 0.2256561, 0.2384688, 0.27349, 0.3823761, 0.792202", \
                 "0.2259359, 0.2271643, 0.2314055, 0.2442229, 0.2792454, 0.3881298, 0.7979558", \
                 "0.2393733, 0.2405983, 0.2448343, 0.2576916, 0.2927042, 0.4015893, 0.8114165", \
                 "0.2713225, 0.2725279, 0.2767773, 0.2896464, 0.3246482, 0.4335332, 0.8433592", \
                 "0.3449588, 0.346173, 0.3504169, 0.3632798, 0.3982859, 0.5071717, 0.9169983", \
                 "0.4804789, 0.4816608, 0.4859203, 0.498747, 0.5337681, 0.6426674, 1.052498", \
                 "0.7004578, 0.7016929, 0.7059442, 0.7187788, 0.7538095, 0.862743, 1.272586");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.2118511, 0.2131294, 0.2176683, 0.2317613, 0.2744574, 0.426887, 1.014522", \
                 "0.2168949, 0.2181777, 0.2227146, 0.236796, 0.2794993, 0.4319243, 1.019561", \
                 "0.2282158, 0.2294949, 0.234035, 0.2481318, 0.2908251, 0.4432576, 1.030891", \
                 "0.2524454, 0.253742, 0.2582768, 0.2723738, 0.3150669, 0.4675024, 1.055136", \
                 "0.2902324, 0.2915223, 0.2960621, 0.3101638, 0.3528527, 0.5052934, 1.092929", \
                 "0.3371145, 0.3383988, 0.3429446, 0.3570557, 0.3997536, 0.5521916, 1.139828", \
                 "0.3794765, 0.3807658, 0.3853232, 0.3994585, 0.4421723, 0.5946178, 1.182263");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01943734, 0.01996435, 0.02292859, 0.03226256, 0.0650292, 0.1981735, 0.7366818", \
                 "0.01945926, 0.01998982, 0.0229019, 0.03226025, 0.06501915, 0.198173, 0.7366812", \
                 "0.0195726, 0.02027293, 0.0229333, 0.03225403, 0.0650996, 0.1981526, 0.7366864", \
                 "0.01944058, 0.02033998, 0.02294819, 0.03219812, 0.06511777, 0.198163, 0.7366875", \
                 "0.01953166, 0.02031682, 0.02294764, 0.03223892, 0.06511246, 0.1981575, 0.7366871", \
                 "0.01927398, 0.02020385, 0.02307854, 0.03228561, 0.06510771, 0.1981811, 0.7366869", \
                 "0.01966374, 0.02030288, 0.02314377, 0.03236359, 0.06516847, 0.1981839, 0.7366859");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02115257, 0.02211423, 0.02530914, 0.03806133, 0.08931598, 0.3024815, 1.139398", \
                 "0.02098658, 0.02209945, 0.02546011, 0.03800456, 0.08932204, 0.3024756, 1.139397", \
                 "0.02122457, 0.02208973, 0.02520324, 0.03809293, 0.08930628, 0.3024834, 1.139399", \
                 "0.02124692, 0.0218598, 0.02546006, 0.03809033, 0.08926029, 0.3024807, 1.1394", \
                 "0.02128981, 0.02195508, 0.02540443, 0.03811998, 0.0892756, 0.302483, 1.1394", \
                 "0.02131185, 0.02207869, 0.02530176, 0.03814834, 0.08930866, 0.3024863, 1.1394", \
                 "0.02140684, 0.02215465, 0.02541999, 0.03823116, 0.08934355, 0.3024922, 1.1394");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.1194591, 0.1207106, 0.1249281, 0.1377734, 0.1727921, 0.281668, 0.6914924", \
                 "0.1245203, 0.1257496, 0.1299835, 0.1428454, 0.1778603, 0.286736, 0.6965615", \
                 "0.1356204, 0.1368697, 0.1410875, 0.1539222, 0.1889437, 0.2978209, 0.7076438", \
                 "0.1555654, 0.1567548, 0.1610076, 0.1738532, 0.2088584, 0.3177472, 0.7275751", \
                 "0.1805908, 0.1818358, 0.186062, 0.198913, 0.2339477, 0.3428659, 0.7526994", \
                 "0.2057608, 0.2069475, 0.211212, 0.2240436, 0.259079, 0.3680438, 0.7779014", \
                 "0.2114393, 0.2126937, 0.2169432, 0.2297921, 0.2648828, 0.3739539, 0.7838538");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.186916, 0.1881964, 0.1927447, 0.2068724, 0.2496771, 0.4023605, 0.9903462", \
                 "0.1917779, 0.1930645, 0.1976099, 0.2117239, 0.2545386, 0.407221, 0.9952202", \
                 "0.2036326, 0.2049172, 0.2094674, 0.2236033, 0.266414, 0.4191361, 1.007179", \
                 "0.2298075, 0.2310929, 0.2356405, 0.2497615, 0.2925869, 0.4453159, 1.033405", \
                 "0.2864133, 0.2877356, 0.2922866, 0.3064388, 0.3492741, 0.5020286, 1.090188", \
                 "0.3892138, 0.3905734, 0.3952509, 0.409621, 0.4526295, 0.6054098, 1.193649", \
                 "0.5659446, 0.5674024, 0.5723348, 0.5872478, 0.6306244, 0.7832657, 1.371244");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.01952512, 0.0200879, 0.02285124, 0.03221848, 0.06503381, 0.1981691, 0.7366845", \
                 "0.0195633, 0.02022583, 0.02290566, 0.03223801, 0.06508069, 0.1981575, 0.7366871", \
                 "0.0195017, 0.02004928, 0.02283723, 0.03223077, 0.06501845, 0.1981713, 0.7366836", \
                 "0.01920884, 0.02029921, 0.02302608, 0.03220111, 0.06511102, 0.1981711, 0.7366887", \
                 "0.01962737, 0.02021796, 0.02295139, 0.03232251, 0.06513901, 0.1981863, 0.7366872", \
                 "0.01933125, 0.02035431, 0.02318002, 0.03237376, 0.06522795, 0.1982129, 0.736695", \
                 "0.01990968, 0.02046985, 0.02329349, 0.03265943, 0.06534402, 0.1982693, 0.7366888");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02116371, 0.02211005, 0.02528954, 0.03806947, 0.08931082, 0.3024835, 1.139399", \
                 "0.02096918, 0.0220882, 0.02547223, 0.03800939, 0.08932163, 0.302478, 1.139398", \
                 "0.02126569, 0.02204305, 0.025246, 0.03811049, 0.08928497, 0.3024833, 1.1394", \
                 "0.02099884, 0.0221084, 0.02545414, 0.03799806, 0.08932363, 0.3024799, 1.139398", \
                 "0.02128855, 0.02218529, 0.02568108, 0.03817692, 0.08934705, 0.3024724, 1.139399", \
                 "0.0220881, 0.02320859, 0.02653591, 0.0388499, 0.08970678, 0.3025269, 1.139399", \
                 "0.02404855, 0.02527551, 0.02845435, 0.04043444, 0.09048284, 0.3026271, 1.139406");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.083968073, 0.08643809384, 0.09594892882, 0.1327488037, 0.2731539303, 0.8089605671, 2.878805444", \
                 "0.08397944941, 0.08644340424, 0.09601392723, 0.1327796921, 0.2731885987, 0.8089910955, 2.878834712", \
                 "0.08396756397, 0.0864308888, 0.09600162778, 0.1327666727, 0.2731762993, 0.8089784361, 2.878822593", \
                 "0.08395807958, 0.08641703041, 0.0959834314, 0.1327718943, 0.2731534409, 0.8089609777, 2.878805854", \
                 "0.08390140507, 0.0863613459, 0.09586426088, 0.1326556398, 0.2730474464, 0.8088605631, 2.87871678", \
                 "0.08366601293, 0.08613137176, 0.09569390274, 0.1324501276, 0.2728604922, 0.808650029, 2.878516506", \
                 "0.08334357643, 0.08580760326, 0.09536118825, 0.1320968931, 0.2724476057, 0.8082706225, 2.878179759");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07605653835, 0.07392489518, 0.06562851016, 0.03302477705, -0.09894373837, -0.6277398656, -2.694876299", \
                 "0.07620953531, 0.07405319615, 0.06566760313, 0.03296053201, -0.0989644054, -0.6276935546, -2.694859328", \
                 "0.07602962219, 0.07389113903, 0.06561329401, 0.03299004889, -0.09889998652, -0.6277165077, -2.694857315", \
                 "0.07606272483, 0.07392746366, 0.06565395664, 0.03309594353, -0.09901734589, -0.6277553331, -2.694891874", \
                 "0.07600206918, 0.07386819402, 0.065605631, 0.03304887788, -0.09909378753, -0.6278136487, -2.69494956", \
                 "0.07568198427, 0.0735442931, 0.06523995209, 0.03259847297, -0.09945388644, -0.6281629476, -2.695261995", \
                 "0.07534058676, 0.07320941159, 0.06491819257, 0.03212711546, -0.09990580396, -0.6285463392, -2.695581468");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02937081582, 0.02934644112, 0.02930346801, 0.02935522057, 0.02934307696, 0.02934277204, 0.02934334721", \
                 "0.02928667337, 0.02930783687, 0.02929439456, 0.02925878052, 0.02928057951, 0.02927811999, 0.02927792657", \
                 "0.02919847204, 0.02922340293, 0.02915809182, 0.02915488498, 0.02917829137, 0.02917729525, 0.02917781103", \
                 "0.02881459797, 0.02882289507, 0.02888566476, 0.02882116431, 0.02883044251, 0.02882978839, 0.02882901716", \
                 "0.02851325453, 0.02848646242, 0.02850777631, 0.02854643207, 0.02852299886, 0.02852213954, 0.02852239072", \
                 "0.02835846993, 0.02838076203, 0.02830086552, 0.02831100387, 0.02832703747, 0.02832753355, 0.02832794672", \
                 "0.02840051991, 0.0284221478, 0.02833995989, 0.02835387825, 0.02837152285, 0.02836995972, 0.0283703639");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.02398316688, 0.02402650638, 0.02397220227, 0.02387062723, 0.02379453142, 0.0238917091, 0.02387426447", \
                 "0.02369413943, 0.02371936373, 0.02394844082, 0.02400728898, 0.02390610837, 0.02385272325, 0.02388409643", \
                 "0.02395599706, 0.02403580275, 0.02403379764, 0.0239665522, 0.02376211999, 0.02388050707, 0.02387589465", \
                 "0.02377956237, 0.02378450967, 0.02362700256, 0.02346138171, 0.02365267231, 0.02365065559, 0.02363026256", \
                 "0.02315679293, 0.02315301202, 0.02297770471, 0.02281567487, 0.02306355026, 0.02304294674, 0.02302415032", \
                 "0.02282092473, 0.02285193963, 0.02276051412, 0.02268711627, 0.02263194727, 0.02269600135, 0.02267494592", \
                 "0.02287664139, 0.02293191128, 0.02285489837, 0.02285461293, 0.02265814033, 0.0227803308, 0.02278331078");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "KAPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.08401454888, 0.08645267565, 0.09600230827, 0.132794072, 0.2731954859, 0.80901068, 2.878855077", \
                 "0.08394828098, 0.08642737571, 0.09594027021, 0.1327405849, 0.2731522575, 0.8089535901, 2.878797267", \
                 "0.08401046474, 0.08647667141, 0.09598258162, 0.1327807174, 0.2731853682, 0.8089973192, 2.878873756", \
                 "0.08380989249, 0.08628814095, 0.09579919709, 0.1325976184, 0.2729948843, 0.8088046707, 2.878662206", \
                 "0.08343245863, 0.08590478474, 0.09542151076, 0.1321561885, 0.2724757378, 0.8083389735, 2.878283085", \
                 "0.08294353806, 0.08538537167, 0.09487982916, 0.1314524652, 0.2716018801, 0.8075230566, 2.877679561", \
                 "0.08265408265, 0.08507069783, 0.09446133016, 0.1307887458, 0.2705489661, 0.8065946779, 2.877108651");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.07665108704, 0.07452794182, 0.06628851644, 0.03368174818, -0.0984066879, -0.6271760779, -2.694328039", \
                 "0.07655422877, 0.07443628551, 0.066163794, 0.03357934669, -0.0983225387, -0.6271894901, -2.694350973", \
                 "0.07572359297, 0.07359771164, 0.06532379785, 0.03279774167, -0.09905534754, -0.6278625405, -2.695011064", \
                 "0.07599299639, 0.07387827486, 0.06563096299, 0.03278781636, -0.09923274982, -0.6279536554, -2.695098995", \
                 "0.07568840066, 0.07352302677, 0.06513421679, 0.03226219256, -0.09973842214, -0.6283685824, -2.695472903", \
                 "0.07519800186, 0.07306925747, 0.06477255096, 0.03179968498, -0.1004580221, -0.6289179936, -2.695875819", \
                 "0.07467559786, 0.07251459703, 0.06409201536, 0.031000253, -0.1013685127, -0.6295989909, -2.696253366");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0354476871, 0.03545608679, 0.03554884485, 0.03552201407, 0.03554433417, 0.03562748278, 0.03573823988", \
                 "0.03442660908, 0.03440884157, 0.03434123733, 0.03440468864, 0.03443862606, 0.03452256229, 0.03463292128", \
                 "0.03367964691, 0.03365207867, 0.03364934503, 0.03370689201, 0.03371878357, 0.03378791006, 0.03388601629", \
                 "0.03334742512, 0.03332321493, 0.03325728883, 0.03331848413, 0.03334402976, 0.03341659593, 0.03351529776", \
                 "0.03302032317, 0.03302134142, 0.03292766547, 0.03297901741, 0.03301081547, 0.03307509604, 0.03317452863", \
                 "0.03304819797, 0.03306929859, 0.03308393587, 0.03304606346, 0.03307236386, 0.03310968564, 0.03316696851", \
                 "0.03549062921, 0.03551052626, 0.03546107525, 0.03548501418, 0.03549899246, 0.03549128321, 0.0354648553");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00194254, 0.00754692, 0.0293204, 0.113912, 0.442557, 1.71937");
          values("0.0288823833, 0.02883414059, 0.02865458385, 0.02864931167, 0.02890985817, 0.02900727358, 0.02921707928", \
                 "0.02891920488, 0.02897815517, 0.02898648033, 0.02895836204, 0.02887220706, 0.02915407309, 0.02938627048", \
                 "0.02893740111, 0.02898651107, 0.02894415943, 0.02885014281, 0.02877517177, 0.02901552686, 0.02922706549", \
                 "0.02811425812, 0.02800829193, 0.02793055423, 0.02818236593, 0.02830029656, 0.02839350693, 0.02861645376", \
                 "0.02765965677, 0.02759367902, 0.02764115727, 0.02804568721, 0.02792885567, 0.02800575604, 0.02824051983", \
                 "0.02886829557, 0.02876969619, 0.02867402947, 0.02881678706, 0.02897578346, 0.02903785704, 0.02922969711", \
                 "0.03356061341, 0.03360140846, 0.03354398165, 0.03350324838, 0.03334149086, 0.03355611941, 0.0337249069");
        }
      }
    }
  }
}
