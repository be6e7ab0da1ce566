library("yaps_lpflow_isobufsrc_4__nP0mV_pP0mV_25C") {
  /*
    PLANTED FAULT (tests/cases/faults/make_faults.py): timing_sense of SLEEP->X positive_unate instead of negative_unate
    Yaps characterised model of lpflow_isobufsrc_4 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0066852252;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.0067178772;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.003269511774;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.030807936;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.01187013754;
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
      capacitance : 0.002056378889;
      rise_capacitance : 0.002056692778;
      fall_capacitance : 0.002056065;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001519165061, -0.001539688013, -0.001700965861, -0.001911937254, -0.002065127062, -0.001890668954, -0.0008237970011");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02387009702, 0.02366619295, 0.02350102476, 0.02338983835, 0.02342360554, 0.02379132605, 0.02506509306");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008098658333;
      rise_capacitance : 0.008099383333;
      fall_capacitance : 0.008097933333;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.007431026798, -0.008224647344, -0.008831930968, -0.009276546282, -0.009594396329, -0.009831824352, -0.01001812938");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.007292982202, 0.007834572856, 0.008646835832, 0.009204098718, 0.009564731671, 0.009819094248, 0.01001233902");
        }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A&!SLEEP)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR+VGND)";
      max_transition : 1.5;
      max_capacitance : 0.254527;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.1057283, 0.10776, 0.1129157, 0.1245247, 0.148656, 0.2013247, 0.3350296", \
                 "0.1114699, 0.1135083, 0.1186686, 0.1302867, 0.1544344, 0.2071119, 0.3408206", \
                 "0.1249195, 0.1269996, 0.1321459, 0.1437363, 0.1678891, 0.2205755, 0.3542908", \
                 "0.1568823, 0.1589424, 0.1640786, 0.1756565, 0.1998192, 0.2525403, 0.3862797", \
                 "0.2295852, 0.2317503, 0.2370905, 0.2489451, 0.2734514, 0.3264361, 0.4602642", \
                 "0.3570134, 0.3597914, 0.3666574, 0.3817549, 0.410803, 0.4675375, 0.602509", \
                 "0.5635988, 0.5672359, 0.5763073, 0.5963712, 0.6344329, 0.7012029, 0.8402918");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.08214542, 0.08592833, 0.09651731, 0.1257159, 0.2059174, 0.4278548, 1.050553", \
                 "0.08720614, 0.09100751, 0.1015656, 0.1307341, 0.210905, 0.4328923, 1.055624", \
                 "0.09867885, 0.1024497, 0.1129654, 0.1419771, 0.2220228, 0.4441626, 1.067096", \
                 "0.1232378, 0.12698, 0.1373488, 0.1660864, 0.2458611, 0.4681435, 1.091509", \
                 "0.1608931, 0.1646987, 0.1751062, 0.2036356, 0.2830089, 0.5050668, 1.128767", \
                 "0.206367, 0.2105213, 0.2214742, 0.2500973, 0.328776, 0.5504085, 1.173925", \
                 "0.2417678, 0.2470836, 0.2604556, 0.2916809, 0.3698671, 0.589994, 1.213059");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02456063, 0.02562247, 0.02866775, 0.0364401, 0.05668297, 0.1131276, 0.2815394", \
                 "0.02455071, 0.02563612, 0.02864779, 0.03643588, 0.05667628, 0.1131269, 0.2815399", \
                 "0.02434021, 0.02573044, 0.028636, 0.03647489, 0.05673213, 0.1131422, 0.2815433", \
                 "0.02447079, 0.02573673, 0.02879224, 0.03659711, 0.05678699, 0.1131444, 0.2815402", \
                 "0.02702456, 0.02820977, 0.031081, 0.03832612, 0.05775797, 0.1135073, 0.2815929", \
                 "0.03892836, 0.04035221, 0.04370466, 0.05133289, 0.06923993, 0.120631, 0.2836115", \
                 "0.05845827, 0.06018656, 0.06450978, 0.0742184, 0.09368735, 0.1398295, 0.2916084");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.04185232, 0.0466253, 0.05999645, 0.09815755, 0.2055685, 0.5079846, 1.361762", \
                 "0.0417938, 0.04659601, 0.05998353, 0.09813114, 0.2055576, 0.5079898, 1.361764", \
                 "0.04187689, 0.04663623, 0.06002828, 0.09816492, 0.2055702, 0.5079861, 1.361761", \
                 "0.04222677, 0.04685274, 0.06024298, 0.09820136, 0.2055765, 0.5079919, 1.361764", \
                 "0.04494696, 0.04926911, 0.06207192, 0.09915036, 0.205818, 0.5079855, 1.361763", \
                 "0.05211565, 0.05605148, 0.06750823, 0.1020256, 0.2068216, 0.5085298, 1.361764", \
                 "0.06799353, 0.0720131, 0.08267119, 0.1126411, 0.2101942, 0.5096588, 1.362479");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01462959, 0.01554707, 0.01806925, 0.02474354, 0.04231865, 0.08985642, 0.2223529", \
                 "0.020093, 0.02094448, 0.0233271, 0.02983622, 0.04736503, 0.09491027, 0.2274119", \
                 "0.02960204, 0.03079955, 0.03408876, 0.04157241, 0.05898591, 0.1064982, 0.239002", \
                 "0.04186365, 0.04373454, 0.04863439, 0.06025329, 0.08430052, 0.1331215, 0.2655245", \
                 "0.0542384, 0.05724085, 0.0647376, 0.08282288, 0.1205377, 0.1908584, 0.326894", \
                 "0.05750694, 0.06205556, 0.07395286, 0.1023832, 0.1621689, 0.2730707, 0.4641851", \
                 "0.02517772, 0.03233633, 0.05099377, 0.09593474, 0.1909683, 0.3675006, 0.6686341");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.05739926, 0.06119347, 0.0717382, 0.1005481, 0.1797285, 0.4006935, 1.023015", \
                 "0.06227981, 0.06605256, 0.07654807, 0.105521, 0.1852066, 0.4067301, 1.029382", \
                 "0.0745897, 0.07829283, 0.08860815, 0.1172464, 0.1969201, 0.419038, 1.042298", \
                 "0.09996062, 0.1040685, 0.1148102, 0.1434221, 0.2227049, 0.444833, 1.068728", \
                 "0.1439311, 0.1495494, 0.1641855, 0.1998589, 0.2830624, 0.5050425, 1.129163", \
                 "0.2171365, 0.2259922, 0.2485723, 0.300595, 0.4100023, 0.6452418, 1.269755", \
                 "0.3444478, 0.3578919, 0.392411, 0.4724479, 0.6353101, 0.9443151, 1.59491");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0118003, 0.01314604, 0.01590696, 0.02381814, 0.04526516, 0.1062648, 0.2796599", \
                 "0.01261042, 0.01367271, 0.0162189, 0.02350003, 0.04522742, 0.1062726, 0.2796654", \
                 "0.01861361, 0.01953503, 0.02156205, 0.02721367, 0.04593766, 0.1062099, 0.2796519", \
                 "0.02925722, 0.03022596, 0.03375395, 0.04137778, 0.05768967, 0.1087338, 0.2796614", \
                 "0.04777413, 0.04981882, 0.05494658, 0.06678117, 0.09121753, 0.1381672, 0.2839847", \
                 "0.08079064, 0.08414615, 0.0925306, 0.1116645, 0.149716, 0.2190468, 0.3471727", \
                 "0.1396782, 0.1452896, 0.1594879, 0.1911875, 0.2524378, 0.3595855, 0.5431703");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.04147948, 0.0463409, 0.05988238, 0.09814873, 0.2055626, 0.5079939, 1.361765", \
                 "0.04146087, 0.04635824, 0.05987465, 0.09811993, 0.2055677, 0.5079938, 1.361765", \
                 "0.04186554, 0.04660707, 0.06006974, 0.09818086, 0.2055689, 0.5079853, 1.361762", \
                 "0.04668898, 0.05105724, 0.06332485, 0.09918789, 0.205573, 0.5079933, 1.361763", \
                 "0.06512467, 0.06964197, 0.08213758, 0.11477, 0.2111612, 0.5079847, 1.361763", \
                 "0.1056011, 0.1109561, 0.1252149, 0.161679, 0.2533328, 0.520511, 1.361762", \
                 "0.1802687, 0.1873837, 0.2064991, 0.2541389, 0.3624036, 0.6169967, 1.381589");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.03286557513, 0.03445539746, 0.03891794838, 0.05134758924, 0.08564439617, 0.1807033616, 0.4475121462", \
                 "0.03286300341, 0.03445084574, 0.03890634065, 0.05131439952, 0.08559909244, 0.1806828438, 0.4475067485", \
                 "0.0328103317, 0.03438984003, 0.03881973894, 0.05116377181, 0.08539307874, 0.1805498201, 0.4474673249", \
                 "0.03257684351, 0.03413122384, 0.03850163275, 0.05073577562, 0.08486034054, 0.1800922679, 0.4472070529", \
                 "0.03247681904, 0.03400598137, 0.03831535229, 0.05042754515, 0.08441768608, 0.1796217495, 0.4469158148", \
                 "0.03249652587, 0.0339985442, 0.03824399712, 0.05023780398, 0.08404321091, 0.1791095923, 0.4464769179", \
                 "0.03279960797, 0.03427046831, 0.03844114922, 0.05028229808, 0.08385379501, 0.1786834764, 0.4459770021");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.000924151052, -0.0003842786161, -0.004131779704, -0.01507110684, -0.04737021391, -0.1409056725, -0.4069535159", \
                 "0.001036434448, -0.00027894322, -0.004037388308, -0.01498684944, -0.04728021452, -0.1408153671, -0.4068681424", \
                 "0.00101836108, -0.000300040588, -0.004066531676, -0.01502178881, -0.04730730588, -0.1408274465, -0.4068699617", \
                 "0.0008391139055, -0.0004965137627, -0.00430058885, -0.01530844198, -0.04756377306, -0.1409819257, -0.4069519367", \
                 "0.0004462564426, -0.0009348032255, -0.004840164313, -0.01598164945, -0.04820749652, -0.1413823611, -0.4071469918", \
                 "0.0003943088712, -0.001057184797, -0.005121809885, -0.01652013702, -0.04892051209, -0.1419441407, -0.4074511371", \
                 "0.0009183199147, -0.0006301937535, -0.004913158841, -0.01669294198, -0.04950717305, -0.1426360476, -0.407937178");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.04188076913, 0.04348493756, 0.0479476687, 0.06024067225, 0.09415622308, 0.1888952796, 0.4556588983", \
                 "0.04077581383, 0.04235969626, 0.04680102541, 0.05915440096, 0.0932952218, 0.1882802484, 0.4551844471", \
                 "0.03989874935, 0.04144603778, 0.04579806895, 0.05800532054, 0.0921328574, 0.187373124, 0.4545394028", \
                 "0.03913259312, 0.04066348354, 0.04496729272, 0.05705147832, 0.09097061123, 0.1861919779, 0.4536241169", \
                 "0.03862966254, 0.04014665696, 0.04441858816, 0.05642270978, 0.09018985075, 0.1851779375, 0.4526439168", \
                 "0.03869672666, 0.04017547108, 0.04436550229, 0.05623874593, 0.08980513294, 0.1845241378, 0.4517181375", \
                 "0.04179769453, 0.04313207895, 0.04699154015, 0.05826768778, 0.09104164279, 0.1849482536, 0.4514317936");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("-7.416186578e-05, -0.001544839843, -0.005707071497, -0.01749179315, -0.05083753172, -0.1451075562, -0.4115138897", \
                 "0.0003023890305, -0.001145758345, -0.005256052794, -0.01695494684, -0.0502101598, -0.14442246, -0.4108034783", \
                 "0.0002530941502, -0.001176848018, -0.005237592051, -0.01682930506, -0.0499365004, -0.1440517176, -0.4103807464", \
                 "5.535923849e-06, -0.001429388659, -0.005491992084, -0.01703956908, -0.04996909897, -0.1438722995, -0.4100888191", \
                 "7.55399409e-05, -0.001388008237, -0.005518513037, -0.01716203722, -0.05013727265, -0.1439047405, -0.4099474554", \
                 "0.001517093057, -7.071163324e-07, -0.004269916311, -0.01623418247, -0.04969773086, -0.1437787442, -0.4098267741", \
                 "0.006538047126, 0.004937680952, 0.0004478673485, -0.01205007902, -0.04655911061, -0.1419987694, -0.4089806588");
        }
      }
    }
  }
}
