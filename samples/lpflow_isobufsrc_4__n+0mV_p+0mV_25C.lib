library("yaps_lpflow_isobufsrc_4__nP0mV_pP0mV_25C") {
  /*
    Yaps characterised model of lpflow_isobufsrc_4 at dVthn = +0 mV, dVthp = +0 mV, T = 25 C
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
  cell("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__isobufsrc";
    is_isolation_cell : true;
    leakage_power() {
      value : 0.0034452252;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.0034778772;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 2.9511774e-05;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.027567936;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.008630137543;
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
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008930791869, 0.008938216637, 0.008836742851, 0.008633615947, 0.008515420007, 0.008758550062, 0.009938358366");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01759638355, 0.017375123, 0.01720195827, 0.01708002235, 0.01712307761, 0.01751076026, 0.01881105823");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.008930791869, 0.008938216637, 0.008836742851, 0.008633615947, 0.008515420007, 0.008758550062, 0.009938358366");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01759638355, 0.017375123, 0.01720195827, 0.01708002235, 0.01712307761, 0.01751076026, 0.01881105823");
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
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01260873395, -0.01284954799, -0.01285669569, -0.01287691883, -0.01289610519, -0.0129121884, -0.01292581472");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01248081985, 0.01268320181, 0.01278990591, 0.01285021297, 0.01288455861, 0.0129071448, 0.01292350648");
        }
      }
      internal_power() {
        related_pg_pin : "VPWR";
        when : "A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.01260873395, -0.01284954799, -0.01285669569, -0.01287691883, -0.01289610519, -0.0129121884, -0.01292581472");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.01248081985, 0.01268320181, 0.01278990591, 0.01285021297, 0.01288455861, 0.0129071448, 0.01292350648");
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
        timing_sense : "negative_unate";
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
          values("0.01934196886, 0.02093574875, 0.02539570766, 0.03782522642, 0.07212521033, 0.1671861348, 0.4339964639", \
                 "0.01932942537, 0.02091325846, 0.02537149117, 0.03778166713, 0.07206833824, 0.1671530857, 0.4339777393", \
                 "0.01928554971, 0.0208631656, 0.02529523711, 0.03764130607, 0.07187245618, 0.1670298606, 0.4339480189", \
                 "0.01905502259, 0.02060208889, 0.02496951519, 0.03719781556, 0.07131821167, 0.1665468673, 0.4336603582", \
                 "0.01889860515, 0.02042292125, 0.02473602355, 0.03685146932, 0.07084006582, 0.1660427601, 0.4333367391", \
                 "0.0188476814, 0.02035314249, 0.0245966064, 0.03659091756, 0.07039748007, 0.1654626147, 0.4328302842", \
                 "0.01903980112, 0.02051212601, 0.02468198072, 0.03652248728, 0.07009439099, 0.1649245879, 0.4322170066");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01032493438, 0.009007514872, 0.005260233379, -0.005729018258, -0.03805431355, -0.1315875791, -0.3976374528", \
                 "0.01031788161, 0.009004398703, 0.00526138501, -0.005657643227, -0.03797098652, -0.1315278303, -0.3975828591", \
                 "0.01034099709, 0.009022285184, 0.005277408491, -0.005693445346, -0.03800216624, -0.1315264102, -0.3975686499", \
                 "0.01017908399, 0.008850090488, 0.005038073794, -0.006004319242, -0.03826464353, -0.1316707643, -0.3976419128", \
                 "0.009727707753, 0.008365599646, 0.004460146753, -0.006695293484, -0.03891561278, -0.1320772971, -0.3978425739", \
                 "0.009659676799, 0.008211300092, 0.004158517198, -0.007236679439, -0.03964611573, -0.1326663075, -0.3981722778", \
                 "0.01017125206, 0.008621616351, 0.004336376057, -0.00743831998, -0.04025710687, -0.1333829442, -0.3986851077");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02558078464, 0.02718872652, 0.03165857464, 0.04394236882, 0.07780384585, 0.1724328779, 0.4390531729", \
                 "0.02447534253, 0.02606869675, 0.03051651872, 0.04286814648, 0.0769702316, 0.1718616914, 0.4386364039", \
                 "0.02396093623, 0.02550848271, 0.02984643651, 0.04202165292, 0.07608066505, 0.1712020226, 0.4382167616", \
                 "0.02369330892, 0.0252266982, 0.02952209845, 0.04158160154, 0.07544164257, 0.170554696, 0.437843488", \
                 "0.02346414875, 0.0249758922, 0.02924127209, 0.04123042286, 0.07494503224, 0.1698348562, 0.437165372", \
                 "0.02369207432, 0.0251687195, 0.02935321623, 0.04121003715, 0.07473835656, 0.1693783107, 0.4364516858", \
                 "0.02686938347, 0.02820239301, 0.03205845591, 0.04332504665, 0.07607454703, 0.1699264964, 0.4363145614");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01574076244, 0.01441290072, 0.01050129904, -0.0009629313772, -0.03401821475, -0.1280557057, -0.3942511589", \
                 "0.01585539993, 0.01446488875, 0.01052655392, -0.0009354025225, -0.0339303694, -0.1279156942, -0.3940828703", \
                 "0.01606326163, 0.01457666511, 0.01037382051, -0.001274672281, -0.03428955875, -0.1282151866, -0.3943517716", \
                 "0.01510732332, 0.0136685706, 0.009682574049, -0.001816688256, -0.03469797243, -0.1284746456, -0.3945042986", \
                 "0.01492892855, 0.0134816196, 0.009358643089, -0.002243634345, -0.03515325656, -0.1287935786, -0.3946670962", \
                 "0.01621681292, 0.0146981303, 0.01043901963, -0.001498858051, -0.03490288344, -0.1288710549, -0.3947634706", \
                 "0.02115260507, 0.01955416521, 0.01507076871, 0.002590873852, -0.03187497197, -0.1272274252, -0.3940736228");
        }
      }
    }
  }
}
