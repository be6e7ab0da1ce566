library("yaps_lpflow_isobufsrc_4__nP0mV_pP0mV_25C") {
  /*
    PLANTED FAULT (tests/cases/faults/make_faults.py): timing_sense of SLEEP->X positive_unate instead of negative_unate
    Yaps characterised model of lpflow_isobufsrc_4 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
      capacitance : 0.002056360556;
      rise_capacitance : 0.002056605;
      fall_capacitance : 0.002056116111;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009051587327, 0.008977464894, 0.008830629796, 0.008632009316, 0.008513788254, 0.008757911268, 0.009938056082");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01763290427, 0.01744267679, 0.017230526, 0.01709446632, 0.01712298305, 0.01751031407, 0.01881084036");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009051587327, 0.008977464894, 0.008830629796, 0.008632009316, 0.008513788254, 0.008757911268, 0.009938056082");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01763290427, 0.01744267679, 0.017230526, 0.01709446632, 0.01712298305, 0.01751031407, 0.01881084036");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008100088889;
      rise_capacitance : 0.008100805556;
      fall_capacitance : 0.008099372222;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.0125594446, -0.0127671312, -0.01283416743, -0.01286834937, -0.01289227683, -0.01291050183, -0.01292527112");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.012583994, 0.0127123242, 0.01280906997, 0.01285777083, 0.01288744017, 0.01290836877, 0.01292415628");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.0125594446, -0.0127671312, -0.01283416743, -0.01286834937, -0.01289227683, -0.01291050183, -0.01292527112");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.012583994, 0.0127123242, 0.01280906997, 0.01285777083, 0.01288744017, 0.01290836877, 0.01292415628");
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
          values("0.1063329, 0.1083907, 0.1135507, 0.1251447, 0.1492506, 0.2019146, 0.3356402", \
                 "0.1118194, 0.1138783, 0.1190383, 0.1306436, 0.1547643, 0.2074379, 0.3411673", \
                 "0.1250973, 0.1271514, 0.1323003, 0.1438954, 0.1680195, 0.2207029, 0.3544378", \
                 "0.1569447, 0.1589909, 0.1641209, 0.1756935, 0.1998307, 0.2525531, 0.3863132", \
                 "0.2296391, 0.2317822, 0.2371193, 0.2489859, 0.2734432, 0.3264196, 0.4602672", \
                 "0.3570368, 0.3598006, 0.366694, 0.3817937, 0.4108107, 0.4675049, 0.6024818", \
                 "0.5635972, 0.5672308, 0.5763178, 0.5963911, 0.6344598, 0.7011975, 0.8402685");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.08249037, 0.08630802, 0.09690507, 0.1261157, 0.2063293, 0.4282894, 1.050996", \
                 "0.08738803, 0.09120433, 0.1017946, 0.1309772, 0.2111727, 0.4331765, 1.055904", \
                 "0.09866234, 0.1024607, 0.1129938, 0.1420259, 0.2220605, 0.4441874, 1.067109", \
                 "0.1231725, 0.126915, 0.1373127, 0.166088, 0.2458846, 0.4681813, 1.091555", \
                 "0.1607902, 0.1645862, 0.1749998, 0.2035643, 0.2829658, 0.5050337, 1.128742", \
                 "0.2063475, 0.2104853, 0.221411, 0.250033, 0.3287313, 0.5503786, 1.173904", \
                 "0.2417755, 0.2470897, 0.2604635, 0.2916448, 0.3698261, 0.5899673, 1.213043");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02411293, 0.02528522, 0.02833305, 0.03612577, 0.05643927, 0.1130124, 0.2815111", \
                 "0.02413004, 0.02527388, 0.02831253, 0.03612009, 0.05642389, 0.1130116, 0.2815133", \
                 "0.02413554, 0.02528097, 0.02832827, 0.03612823, 0.05643295, 0.1130127, 0.2815136", \
                 "0.02418152, 0.02533454, 0.02840364, 0.03621316, 0.0564858, 0.1130244, 0.2815143", \
                 "0.02676141, 0.02785587, 0.03071764, 0.03798302, 0.05746285, 0.1133655, 0.2815615", \
                 "0.03877262, 0.04010967, 0.04344841, 0.05109983, 0.06894144, 0.1204438, 0.2835665", \
                 "0.05834347, 0.06004464, 0.06436198, 0.07405841, 0.09352529, 0.1396705, 0.2915482");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.04169858, 0.04646145, 0.05995793, 0.09811914, 0.2055345, 0.5079739, 1.361757", \
                 "0.0416979, 0.04646215, 0.05995849, 0.09811927, 0.2055344, 0.5079739, 1.361757", \
                 "0.04169804, 0.04647147, 0.05996523, 0.0981204, 0.2055338, 0.507974, 1.361757", \
                 "0.04199229, 0.04670226, 0.06008512, 0.09813765, 0.2055338, 0.5079736, 1.361757", \
                 "0.04453786, 0.04901909, 0.06183168, 0.09905811, 0.2057855, 0.5079743, 1.361757", \
                 "0.05169337, 0.05571506, 0.06721952, 0.1018593, 0.2067949, 0.5085112, 1.361758", \
                 "0.06768973, 0.07170927, 0.08241432, 0.1124603, 0.210123, 0.5096443, 1.362476");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01504015, 0.01598394, 0.0185357, 0.02524248, 0.04280344, 0.09033818, 0.2228375", \
                 "0.02030496, 0.02116323, 0.02356599, 0.03014656, 0.04768725, 0.09523303, 0.2277399", \
                 "0.02985765, 0.0311017, 0.03428404, 0.04176401, 0.05911794, 0.1066364, 0.2391452", \
                 "0.04206148, 0.04393908, 0.04882962, 0.0603361, 0.08438384, 0.1331735, 0.265583", \
                 "0.05439643, 0.05730045, 0.06486666, 0.08288602, 0.1205956, 0.1908914, 0.3269154", \
                 "0.05761214, 0.06214941, 0.07402216, 0.1024422, 0.162204, 0.273093, 0.4641967", \
                 "0.02524273, 0.03235402, 0.05103817, 0.09596162, 0.1909868, 0.3675063, 0.6686414");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.0577851, 0.06161916, 0.07220171, 0.1010729, 0.1802925, 0.4012788, 1.023606", \
                 "0.06258751, 0.06636331, 0.07686172, 0.1057982, 0.1854821, 0.4070362, 1.029705", \
                 "0.07460819, 0.07832532, 0.08866298, 0.1173217, 0.1969864, 0.4191009, 1.04237", \
                 "0.09993058, 0.1040522, 0.1147889, 0.1434121, 0.2227099, 0.4448418, 1.068737", \
                 "0.14395, 0.1495665, 0.1641938, 0.1998576, 0.2830613, 0.5050477, 1.129172", \
                 "0.2171557, 0.2260078, 0.248593, 0.3006049, 0.410002, 0.6452405, 1.269759", \
                 "0.3444659, 0.357906, 0.392423, 0.4724571, 0.635319, 0.9443151, 1.594909");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01165437, 0.01276322, 0.01566971, 0.02349873, 0.04511123, 0.1061827, 0.2796273", \
                 "0.01225721, 0.01323332, 0.0157839, 0.02327547, 0.04504066, 0.1061726, 0.279627", \
                 "0.01806552, 0.01888726, 0.02110251, 0.02674415, 0.04567179, 0.1061429, 0.2796259", \
                 "0.0287396, 0.03003359, 0.03330388, 0.04100187, 0.05751114, 0.1086118, 0.2796231", \
                 "0.04756342, 0.0495738, 0.05472118, 0.06659754, 0.09106184, 0.1380462, 0.2839257", \
                 "0.08066566, 0.08399173, 0.09242503, 0.1115682, 0.1496248, 0.2189754, 0.3471164", \
                 "0.1396019, 0.1452241, 0.1594111, 0.1911402, 0.2523932, 0.3595551, 0.5431368");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.04145924, 0.0462808, 0.05987197, 0.09810961, 0.2055348, 0.5079748, 1.361757", \
                 "0.04151019, 0.04632567, 0.05990005, 0.09811536, 0.2055353, 0.5079742, 1.361757", \
                 "0.04167724, 0.04646631, 0.05998146, 0.09813213, 0.205535, 0.5079748, 1.361757", \
                 "0.04653562, 0.05086102, 0.06323584, 0.09915611, 0.2055463, 0.5079747, 1.361757", \
                 "0.06490339, 0.06948594, 0.08197715, 0.1146159, 0.2111057, 0.5079747, 1.361757", \
                 "0.1054836, 0.1108212, 0.125119, 0.1615729, 0.2532478, 0.52048, 1.361757", \
                 "0.180221, 0.1873135, 0.2064342, 0.2540743, 0.3623476, 0.6169669, 1.381579");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.019345017, 0.0209332727, 0.025391293, 0.03781181176, 0.07211092447, 0.1671785143, 0.4339897309", \
                 "0.01934288471, 0.02093049421, 0.02538506571, 0.03779157328, 0.07208172018, 0.1671692216, 0.43398971", \
                 "0.01930629317, 0.02088484686, 0.02531203317, 0.03764741733, 0.07186639044, 0.1670138283, 0.433923856", \
                 "0.01906489303, 0.02061930332, 0.02498956643, 0.03722306699, 0.0713490107, 0.166581864, 0.4336978046", \
                 "0.01888677471, 0.020415913, 0.02472721531, 0.03684980527, 0.07083817678, 0.1660433838, 0.4333385202", \
                 "0.01884520979, 0.02034655069, 0.02459151399, 0.03658599436, 0.07039272606, 0.1654616137, 0.4328308546", \
                 "0.0190355098, 0.02050609229, 0.0246765446, 0.03651823556, 0.07009103567, 0.1649223053, 0.4322181783");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01029724446, 0.008983847955, 0.005218109262, -0.005735853375, -0.03802894847, -0.1315669156, -0.3976161071", \
                 "0.01032892841, 0.009015904506, 0.005253479613, -0.005686363824, -0.03797849412, -0.1315138729, -0.3975656419", \
                 "0.01031488277, 0.008995191659, 0.005222989165, -0.005722142672, -0.03800307876, -0.1315193307, -0.3975611672", \
                 "0.01012977223, 0.008799720319, 0.005001430426, -0.006014166011, -0.0382613791, -0.131673051, -0.3976424482", \
                 "0.009738559107, 0.008361410199, 0.004456034706, -0.006688162731, -0.03890567942, -0.1320753432, -0.3978390306", \
                 "0.009661980593, 0.008212595886, 0.004146883592, -0.007247468844, -0.03964638774, -0.1326663851, -0.3981730034", \
                 "0.01016470372, 0.008615314615, 0.004334162121, -0.007444546116, -0.04026020641, -0.1333862957, -0.3986858258");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02533216555, 0.02693613367, 0.03139702348, 0.04367630086, 0.07753879505, 0.1721684902, 0.4387878978", \
                 "0.02458012642, 0.0261700887, 0.0305758067, 0.04288470101, 0.07696089195, 0.1718497606, 0.4386242422", \
                 "0.02405557859, 0.02559750497, 0.02993534103, 0.04210611978, 0.07615736322, 0.1712794196, 0.4383007654", \
                 "0.02371583633, 0.02524067833, 0.02953241449, 0.04158873145, 0.07544986034, 0.1705570173, 0.4378454371", \
                 "0.02345979206, 0.024973974, 0.02923921137, 0.04123288025, 0.07494578009, 0.169835586, 0.4371660733", \
                 "0.02368946811, 0.02516601896, 0.02934985869, 0.04120709543, 0.07473665671, 0.1693777979, 0.4364515281", \
                 "0.02686831279, 0.02820139526, 0.03205728958, 0.04332380793, 0.07607314509, 0.1699255625, 0.4363142918");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01655198515, 0.01511920207, 0.01102322308, -0.0006414847391, -0.03383506375, -0.1279280912, -0.3941427774", \
                 "0.01636324522, 0.0149307609, 0.0108425021, -0.0007893505915, -0.03394957665, -0.1280187752, -0.3942213362", \
                 "0.01580362079, 0.01437903737, 0.01032716163, -0.001229429219, -0.03426263058, -0.1282228954, -0.3943722254", \
                 "0.01511221433, 0.01368793993, 0.009653126291, -0.001836965147, -0.03470393506, -0.1284779907, -0.3945098303", \
                 "0.01492692986, 0.013470336, 0.00935713497, -0.002253539354, -0.03516025231, -0.1287978798, -0.3946701569", \
                 "0.01621031331, 0.01469599676, 0.01043604549, -0.001503140768, -0.03490640849, -0.1288742803, -0.3947655075", \
                 "0.02115048319, 0.01955244386, 0.01506906238, 0.00258906273, -0.03187678071, -0.1272288073, -0.3940747546");
        }
      }
    }
  }
}
