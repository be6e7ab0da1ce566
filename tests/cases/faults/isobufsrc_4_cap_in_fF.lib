library("yaps_lpflow_isobufsrc_4__nP0mV_pP0mV_25C") {
  /*
    PLANTED FAULT (tests/cases/faults/make_faults.py): pin A capacitance written in fF under capacitive_load_unit(1, pf)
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
      value : 0.0067019508;
      when : "!A&SLEEP";
    }
    leakage_power() {
      value : 0.0067346208;
      when : "!A&!SLEEP";
    }
    leakage_power() {
      value : 0.003269504736;
      when : "A&SLEEP";
    }
    leakage_power() {
      value : 0.030942126;
      when : "A&!SLEEP";
    }
    cell_leakage_power : 0.01191205058;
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
      capacitance : 2.056597778;
      rise_capacitance : 0.002057185556;
      fall_capacitance : 0.00205601;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "SLEEP";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.001516812462, -0.001554443679, -0.001726708876, -0.001940418177, -0.002081135606, -0.001883467906, -0.0007733967214");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.02208109538, 0.02186460932, 0.02170775716, 0.02161415682, 0.02167073019, 0.02206561309, 0.02338423696");
        }
      }
    }
    pin("SLEEP") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
      capacitance : 0.008105541667;
      rise_capacitance : 0.008109516667;
      fall_capacitance : 0.008101566667;
      max_transition : 1.5;
      internal_power() {
        related_pg_pin : "VPWR";
        when : "!A";
        rise_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("-0.008273827348, -0.00914250585, -0.009515543051, -0.009771098108, -0.009964955347, -0.01012033048, -0.01024985451");
        }
        fall_power("power_inputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values("0.009055433252, 0.00921810435, 0.009617231149, 0.009758950492, 0.009944614253, 0.01011266672, 0.01024537749");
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
          values("0.09374453, 0.0964298, 0.1026337, 0.1154335, 0.14011, 0.1926148, 0.326122", \
                 "0.09946685, 0.1021523, 0.108361, 0.1211694, 0.1458669, 0.1983839, 0.3318952", \
                 "0.1129913, 0.1156327, 0.1218679, 0.1346099, 0.1593188, 0.2118473, 0.3453686", \
                 "0.1450279, 0.1476426, 0.1538419, 0.1665649, 0.1912797, 0.2438506, 0.3773984", \
                 "0.2165848, 0.2194031, 0.2259948, 0.2393082, 0.2644986, 0.317384, 0.4510145", \
                 "0.3390687, 0.3427168, 0.3512287, 0.3683027, 0.3986406, 0.4554595, 0.5902244", \
                 "0.5384532, 0.5431841, 0.5542848, 0.5769098, 0.6168831, 0.683916, 0.8223713");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.06656088, 0.07067015, 0.08174786, 0.1114378, 0.1920569, 0.4141178, 1.0368", \
                 "0.07159653, 0.07574977, 0.08679384, 0.1164427, 0.1970102, 0.4191384, 1.041861", \
                 "0.08313775, 0.08723953, 0.09825995, 0.1277253, 0.2081121, 0.4304074, 1.053354", \
                 "0.1073571, 0.1114559, 0.1223129, 0.1514018, 0.2314197, 0.4538519, 1.077255", \
                 "0.1427105, 0.1470743, 0.1582715, 0.1872439, 0.2668291, 0.4889776, 1.112718", \
                 "0.183332, 0.188663, 0.2013303, 0.2310133, 0.3097758, 0.5314476, 1.15501", \
                 "0.2097279, 0.2168956, 0.2334981, 0.2678666, 0.3465386, 0.5665588, 1.189616");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01975605, 0.02100143, 0.02451833, 0.03243292, 0.05273223, 0.10932, 0.2782128", \
                 "0.01976251, 0.0209799, 0.02453576, 0.03244291, 0.0527364, 0.1093206, 0.278213", \
                 "0.01960381, 0.02106921, 0.02459638, 0.0325217, 0.05278132, 0.1093156, 0.278214", \
                 "0.0194619, 0.02113875, 0.02454797, 0.03259917, 0.0528438, 0.1093032, 0.2782094", \
                 "0.02270869, 0.02417201, 0.02735507, 0.03501904, 0.05411748, 0.1097497, 0.2782675", \
                 "0.03363883, 0.03542602, 0.0394933, 0.04792613, 0.06584677, 0.1169611, 0.2803106", \
                 "0.05193529, 0.05403371, 0.05917592, 0.06999785, 0.09007723, 0.1357581, 0.2878403");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02673059, 0.03142369, 0.04462095, 0.08254298, 0.1899355, 0.4923493, 1.346108", \
                 "0.02670414, 0.03142529, 0.04458783, 0.082547, 0.1899377, 0.492348, 1.346108", \
                 "0.02677946, 0.03139314, 0.04463189, 0.08254082, 0.1899348, 0.4923488, 1.346109", \
                 "0.02748026, 0.03198266, 0.04495199, 0.08260826, 0.1899303, 0.492347, 1.346108", \
                 "0.03122039, 0.035365, 0.04753833, 0.08380046, 0.1902507, 0.4923423, 1.346108", \
                 "0.03935229, 0.04334886, 0.05439082, 0.08746123, 0.1913513, 0.4929328, 1.346111", \
                 "0.05406803, 0.05888521, 0.07057586, 0.09976973, 0.195089, 0.4941074, 1.346859");
        }
      }
      timing() {
        related_pin : "SLEEP";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.01147243, 0.01248757, 0.01499401, 0.02167458, 0.03918956, 0.08664972, 0.2190541", \
                 "0.01652102, 0.01772036, 0.02033506, 0.02681832, 0.04427534, 0.09174456, 0.224157", \
                 "0.02431396, 0.02577235, 0.02968186, 0.03825399, 0.05595094, 0.1033714, 0.2357847", \
                 "0.03351314, 0.03597792, 0.04174469, 0.05481891, 0.08054145, 0.130022, 0.2623283", \
                 "0.04125269, 0.04476294, 0.05378777, 0.07412519, 0.1145032, 0.1870113, 0.3237157", \
                 "0.03689448, 0.04242305, 0.05648369, 0.08848084, 0.1524796, 0.2669624, 0.4604831", \
                 "-0.007327178, 0.001249649, 0.02323707, 0.07370189, 0.1753992, 0.3577219, 0.6628115");
        }
        cell_rise("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.04193844, 0.04606324, 0.05717368, 0.0865232, 0.1659526, 0.3869247, 1.009165", \
                 "0.04710456, 0.0511163, 0.06197201, 0.09132122, 0.1712843, 0.3928586, 1.015437", \
                 "0.05921601, 0.06319537, 0.07386388, 0.1027251, 0.1825162, 0.4046664, 1.027854", \
                 "0.08086682, 0.0858773, 0.09861799, 0.1284718, 0.2078575, 0.4299638, 1.053773", \
                 "0.1171302, 0.1244325, 0.1421972, 0.1817876, 0.2680235, 0.4900539, 1.114097", \
                 "0.1759145, 0.1876043, 0.2157571, 0.2754854, 0.3915782, 0.6301371, 1.254632", \
                 "0.2880438, 0.3050562, 0.3465818, 0.4368098, 0.6102976, 0.9266561, 1.57983");
        }
        fall_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.007521052, 0.009026564, 0.0118793, 0.01996214, 0.04148862, 0.1025582, 0.2759694", \
                 "0.009484669, 0.01025631, 0.01265902, 0.01999729, 0.04147327, 0.1025669, 0.2759748", \
                 "0.01553519, 0.01621746, 0.01874478, 0.02433712, 0.04257718, 0.1025022, 0.2759606", \
                 "0.02421643, 0.02540168, 0.02964097, 0.03808245, 0.05539717, 0.1054584, 0.2759709", \
                 "0.03973379, 0.04227392, 0.04852967, 0.06203642, 0.08800197, 0.1359192, 0.28062", \
                 "0.06739466, 0.07177192, 0.08225721, 0.1042339, 0.1449279, 0.2160779, 0.3447898", \
                 "0.1169849, 0.1244673, 0.1423286, 0.1791209, 0.2450017, 0.3551652, 0.5404487");
        }
        rise_transition("del_1_7_7") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02582353, 0.03064819, 0.04424954, 0.08250002, 0.1899377, 0.4923415, 1.346107", \
                 "0.02585314, 0.03076088, 0.04426688, 0.08250606, 0.1899353, 0.4923419, 1.346106", \
                 "0.02650301, 0.03109477, 0.04457161, 0.08253978, 0.1899372, 0.4923491, 1.346109", \
                 "0.03430949, 0.03835076, 0.049922, 0.08482127, 0.1899355, 0.4923413, 1.346106", \
                 "0.05085343, 0.05583507, 0.06910092, 0.1031647, 0.1971452, 0.4923473, 1.346109", \
                 "0.08862935, 0.09462407, 0.1103803, 0.1489574, 0.2417878, 0.5063945, 1.346107", \
                 "0.1552433, 0.162748, 0.1837517, 0.2358849, 0.3491061, 0.6056334, 1.367098");
        }
      }
      internal_power() {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02119853192, 0.02283015024, 0.02738304315, 0.03997257799, 0.07443775684, 0.169548796, 0.4363505604", \
                 "0.02116047924, 0.02279233157, 0.02734355047, 0.03990561731, 0.07434757616, 0.1694892154, 0.4363095197", \
                 "0.02095354967, 0.02257939, 0.0271057689, 0.03958879774, 0.0739528166, 0.1691772738, 0.4361012582", \
                 "0.02062330007, 0.0222061024, 0.0266338593, 0.03895809214, 0.07317951499, 0.1684774302, 0.4356089548", \
                 "0.02051527376, 0.02205478609, 0.02639002299, 0.03855502783, 0.07260701668, 0.1678661419, 0.4351818067", \
                 "0.0208645446, 0.02235979493, 0.02659860583, 0.03860166467, 0.07244089353, 0.1675477027, 0.4349386077", \
                 "0.02241467844, 0.02385846677, 0.02799201368, 0.03980430851, 0.07337387937, 0.1682266186, 0.4355422836");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.02243417792, 0.02116027224, 0.01752764715, 0.006869173987, -0.02518300916, -0.118651832, -0.3846995316", \
                 "0.02236370724, 0.02108213357, 0.01744304647, 0.006767509308, -0.02530096384, -0.1187767166, -0.3848296183", \
                 "0.02221650167, 0.020924488, 0.0172601469, 0.006542633744, -0.0255095314, -0.1189627302, -0.3850038958", \
                 "0.02199067007, 0.0206624764, 0.0169232553, 0.006127388139, -0.02590009901, -0.1192382238, -0.3851985512", \
                 "0.02185499576, 0.02045624209, 0.01655680299, 0.005505191828, -0.02654085332, -0.1196182661, -0.3853646453", \
                 "0.0225066846, 0.02099060693, 0.01684438783, 0.005427520672, -0.02688875847, -0.1198172213, -0.3852973623", \
                 "0.02476202244, 0.02309332277, 0.01861034168, 0.006665354515, -0.02615913663, -0.1192220414, -0.3844921584");
        }
      }
      internal_power() {
        related_pin : "SLEEP";
        related_pg_pin : "VPWR";
        rise_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("0.03649393915, 0.03819368756, 0.04283114469, 0.05532443424, 0.08933191106, 0.1840445615, 0.45073456", \
                 "0.03619942246, 0.03782132089, 0.04233778205, 0.0548122976, 0.08905485444, 0.1840373609, 0.4508760394", \
                 "0.03625621094, 0.03783408137, 0.04223300254, 0.05448403014, 0.08864569501, 0.1838827395, 0.4509894381", \
                 "0.03610831959, 0.03765598601, 0.04200551519, 0.05412840081, 0.08805088171, 0.1832437363, 0.450618095", \
                 "0.03601118392, 0.03754247035, 0.04184386755, 0.05387772519, 0.08764054616, 0.1825899688, 0.4499927677", \
                 "0.03666165053, 0.03810333296, 0.04223351417, 0.05404327183, 0.08755652285, 0.1822119516, 0.4493281908", \
                 "0.041012589, 0.04221326942, 0.04582380862, 0.05678686426, 0.08928747126, 0.182984472, 0.4493081715");
        }
        fall_power("power_outputs_1") {
          index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2("0.0005, 0.00141285, 0.00399231, 0.0112811, 0.0318771, 0.0900753, 0.254527");
          values("-0.007844479852, -0.009291941439, -0.01341438771, -0.02515780836, -0.05847654874, -0.1527354799, -0.4191386366", \
                 "-0.008425774336, -0.009831661306, -0.01385780575, -0.0254452024, -0.05862079956, -0.1527999745, -0.419168402", \
                 "-0.009087112062, -0.01047483343, -0.01445293946, -0.02592013926, -0.05891768219, -0.1529676585, -0.4192861089", \
                 "-0.009651118414, -0.01106328559, -0.01507087741, -0.02653731939, -0.05938170749, -0.1532127425, -0.419406226", \
                 "-0.00962017328, -0.01108967765, -0.01522915185, -0.02688838461, -0.05982884224, -0.1535468894, -0.4195643939", \
                 "-0.008073888069, -0.00961500364, -0.01393732903, -0.02598579197, -0.05952718135, -0.1536283404, -0.4196680044", \
                 "-0.002806567803, -0.004442438976, -0.009016022777, -0.02166933794, -0.05637424554, -0.1519539642, -0.4189844091");
        }
      }
    }
  }
}
