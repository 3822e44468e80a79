/* tumble_tt.lib: written by the tumble characteriser (char/liberty.tcl) */
library (tumble_tt) {
  comment : "tumble cells at corner tt (process tt, 1.20 V, 25 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (tumble_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : tumble_tt;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  cell (tumble_maj3_1) {
    area : 16.3296;
    cell_footprint : "tumble_maj3_1";
    cell_leakage_power : 120.976;
    leakage_power () {
      value : 139.219;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 143.419;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 132.676;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 116.554;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 131.432;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 133.168;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 108.54;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 62.8015;
      when : "A&B&C";
    }
    pin (X) {
      direction : "output";
      function : "(A&B)|(A&C)|(B&C)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0915269, 0.162808, 0.206481, 0.278006, 0.397306, 0.595782, 0.926305", \
            "0.121222, 0.192428, 0.236096, 0.307694, 0.427033, 0.625534, 0.956075", \
            "0.151057, 0.222353, 0.266034, 0.337622, 0.457, 0.655538, 0.9861", \
            "0.196974, 0.271861, 0.315712, 0.387229, 0.506575, 0.705116, 1.03569", \
            "0.260436, 0.341743, 0.385636, 0.457459, 0.577268, 0.775702, 1.10622", \
            "0.344656, 0.438868, 0.483062, 0.554448, 0.673805, 0.872731, 1.20375", \
            "0.45657, 0.571576, 0.618517, 0.690281, 0.80937, 1.00794, 1.33879" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250084, 0.107418, 0.168676, 0.271294, 0.4437, 0.73135, 1.21082", \
            "0.0248073, 0.10738, 0.168717, 0.271303, 0.44374, 0.731343, 1.21082", \
            "0.0263607, 0.107533, 0.168694, 0.271287, 0.443693, 0.731345, 1.21082", \
            "0.0315172, 0.109626, 0.169835, 0.271716, 0.443754, 0.731368, 1.21083", \
            "0.0413173, 0.113572, 0.172404, 0.273792, 0.445342, 0.732223, 1.21093", \
            "0.0550973, 0.122959, 0.177534, 0.276071, 0.447122, 0.734247, 1.21284", \
            "0.0748061, 0.143854, 0.191815, 0.283845, 0.450821, 0.736659, 1.21544" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.114039, 0.181355, 0.217583, 0.275306, 0.370672, 0.528942, 0.792246", \
            "0.14038, 0.207605, 0.243841, 0.301592, 0.396984, 0.55526, 0.818576", \
            "0.169009, 0.236139, 0.272399, 0.330159, 0.425597, 0.583896, 0.847223", \
            "0.215402, 0.286461, 0.323096, 0.380937, 0.476363, 0.634661, 0.897986", \
            "0.277535, 0.355145, 0.392597, 0.451281, 0.547826, 0.706211, 0.969436", \
            "0.357332, 0.446995, 0.485768, 0.544659, 0.640589, 0.799656, 1.06445", \
            "0.459217, 0.567414, 0.60996, 0.670778, 0.767036, 0.925712, 1.18968" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0269395, 0.0892982, 0.133161, 0.207712, 0.334743, 0.547982, 0.903982", \
            "0.0268221, 0.0892388, 0.133132, 0.207691, 0.334752, 0.547974, 0.903978", \
            "0.0274743, 0.0894279, 0.133193, 0.207735, 0.334747, 0.547979, 0.903965", \
            "0.0329028, 0.0923763, 0.135122, 0.208572, 0.334973, 0.54805, 0.903999", \
            "0.0426258, 0.098418, 0.140012, 0.212974, 0.338134, 0.549903, 0.904379", \
            "0.0563757, 0.109855, 0.147735, 0.217178, 0.341088, 0.553488, 0.908012", \
            "0.0761398, 0.131615, 0.16534, 0.228896, 0.3475, 0.556372, 0.911053" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00411624, 0.00444578, 0.00451711, 0.00456981, 0.00460862, 0.00463712, 0.00466182", \
            "0.0037385, 0.00406176, 0.00414198, 0.00420919, 0.00426061, 0.00429751, 0.00432581", \
            "0.00360356, 0.00386291, 0.00394276, 0.00401789, 0.00408059, 0.00412949, 0.00416499", \
            "0.00377892, 0.00388388, 0.00395701, 0.00403322, 0.00410456, 0.00416426, 0.00421056", \
            "0.00426739, 0.00422449, 0.00427699, 0.00434132, 0.0044129, 0.0044798, 0.0045369", \
            "0.00554552, 0.00527197, 0.0052893, 0.00532987, 0.00538717, 0.00545167, 0.00551357", \
            "0.00846067, 0.00778752, 0.00774629, 0.0077397, 0.00776292, 0.00780822, 0.00786292" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110679, 0.0114164, 0.0115359, 0.0115442, 0.0115902, 0.0116281, 0.0116612", \
            "0.0108138, 0.0111391, 0.0112074, 0.0112716, 0.0113229, 0.0113733, 0.0114084", \
            "0.0108033, 0.0110533, 0.0111359, 0.01121, 0.0112663, 0.0113207, 0.0113611", \
            "0.0109887, 0.0111188, 0.0111953, 0.0112748, 0.011346, 0.0114076, 0.0114557", \
            "0.0115546, 0.0115047, 0.0115669, 0.0116407, 0.0117141, 0.0117822, 0.011838", \
            "0.0128994, 0.0125754, 0.0126031, 0.0126557, 0.0127228, 0.012791, 0.0128524", \
            "0.0158299, 0.0150666, 0.0150365, 0.0150457, 0.0150835, 0.0151387, 0.0151973" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0899295, 0.161197, 0.204884, 0.276416, 0.395723, 0.594207, 0.924734", \
            "0.119541, 0.190732, 0.234382, 0.305946, 0.425283, 0.623795, 0.954338", \
            "0.146379, 0.217806, 0.261488, 0.333086, 0.452445, 0.650969, 0.981531", \
            "0.189356, 0.263681, 0.307457, 0.379029, 0.498404, 0.696952, 1.02753", \
            "0.251083, 0.331188, 0.375164, 0.446826, 0.566322, 0.76481, 1.09535", \
            "0.334585, 0.426448, 0.471072, 0.542692, 0.662007, 0.860593, 1.19123", \
            "0.447763, 0.558946, 0.606312, 0.678854, 0.798387, 0.997038, 1.32765" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249588, 0.107341, 0.168616, 0.271263, 0.44372, 0.731342, 1.21082", \
            "0.0248566, 0.107451, 0.168728, 0.271313, 0.443736, 0.73135, 1.21081", \
            "0.0255482, 0.107505, 0.168761, 0.271313, 0.443747, 0.731343, 1.21082", \
            "0.0301161, 0.109172, 0.169577, 0.271669, 0.443838, 0.731403, 1.21084", \
            "0.0371212, 0.112728, 0.171686, 0.272957, 0.444655, 0.731894, 1.21099", \
            "0.049895, 0.121374, 0.176925, 0.275589, 0.446217, 0.733104, 1.21198", \
            "0.0676107, 0.139695, 0.189912, 0.28337, 0.450527, 0.735872, 1.2141" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.110799, 0.178065, 0.214336, 0.272106, 0.367555, 0.525894, 0.789268", \
            "0.137154, 0.204624, 0.240975, 0.298767, 0.394193, 0.552537, 0.815939", \
            "0.161517, 0.229237, 0.265637, 0.323475, 0.418944, 0.577331, 0.840772", \
            "0.20002, 0.271445, 0.308304, 0.366335, 0.461876, 0.620306, 0.883807", \
            "0.253275, 0.331423, 0.369386, 0.42813, 0.524131, 0.682662, 0.946084", \
            "0.326067, 0.413572, 0.452804, 0.512168, 0.608186, 0.766813, 1.03062", \
            "0.419291, 0.52385, 0.566819, 0.628708, 0.725948, 0.885006, 1.14874" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0274415, 0.0893659, 0.133178, 0.207735, 0.334726, 0.547985, 0.903974", \
            "0.0269607, 0.0891969, 0.132889, 0.20727, 0.334154, 0.547422, 0.903471", \
            "0.0272923, 0.0893681, 0.132983, 0.207315, 0.334179, 0.547431, 0.903474", \
            "0.0315874, 0.091955, 0.134657, 0.208155, 0.334529, 0.547518, 0.903522", \
            "0.0381221, 0.0981145, 0.139492, 0.211608, 0.336608, 0.548616, 0.903882", \
            "0.0501026, 0.107542, 0.146879, 0.21672, 0.340084, 0.551509, 0.906392", \
            "0.0673261, 0.126538, 0.162884, 0.228544, 0.347838, 0.555997, 0.909483" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00378142, 0.00410606, 0.00417463, 0.00422853, 0.00427022, 0.00430232, 0.00432942", \
            "0.00356516, 0.0039006, 0.00397578, 0.00403807, 0.00408661, 0.00412471, 0.00415421", \
            "0.00346618, 0.00374711, 0.00382432, 0.00389345, 0.00394979, 0.00399509, 0.00402939", \
            "0.00359837, 0.00374864, 0.00382525, 0.00390026, 0.00396656, 0.00402146, 0.00406416", \
            "0.00393051, 0.00396277, 0.00402379, 0.00409292, 0.0041645, 0.004229, 0.0042825", \
            "0.00500673, 0.00481993, 0.0048495, 0.00489931, 0.00496357, 0.00502927, 0.00509117", \
            "0.00758488, 0.00706308, 0.00704129, 0.00705042, 0.00708612, 0.00713862, 0.00719812" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110233, 0.0113725, 0.0114928, 0.0115118, 0.0115671, 0.0116147, 0.0116564", \
            "0.010587, 0.0109189, 0.0109842, 0.0110465, 0.0110982, 0.0111505, 0.0111888", \
            "0.0105998, 0.0108719, 0.0109513, 0.0110203, 0.0110734, 0.0111264, 0.011168", \
            "0.0106597, 0.0108637, 0.0109417, 0.0110169, 0.0110818, 0.0111383, 0.0111834", \
            "0.0114352, 0.0110319, 0.0111007, 0.0111734, 0.01124, 0.0112989, 0.0113457", \
            "0.0125581, 0.0123602, 0.0124017, 0.0124631, 0.0125339, 0.0126021, 0.012662", \
            "0.0151758, 0.0146089, 0.0146018, 0.0146277, 0.0146762, 0.0147367, 0.0147969" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07979, 0.150716, 0.19426, 0.265539, 0.384585, 0.582814, 0.913161", \
            "0.110713, 0.181326, 0.224849, 0.296195, 0.415294, 0.613642, 0.944053", \
            "0.139532, 0.210553, 0.254061, 0.325457, 0.444656, 0.643042, 0.973473", \
            "0.18202, 0.256737, 0.300383, 0.371684, 0.490806, 0.689163, 1.01959", \
            "0.239619, 0.32159, 0.365229, 0.436656, 0.556105, 0.75427, 1.08457", \
            "0.315211, 0.41129, 0.456519, 0.527871, 0.64667, 0.844936, 1.17539", \
            "0.412861, 0.532539, 0.583206, 0.656682, 0.775724, 0.973698, 1.30373" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241619, 0.107544, 0.16831, 0.270604, 0.44301, 0.730649, 1.21043", \
            "0.0242518, 0.107744, 0.168414, 0.270654, 0.443014, 0.730922, 1.21043", \
            "0.0259146, 0.106989, 0.168095, 0.270688, 0.44322, 0.730897, 1.21044", \
            "0.0326318, 0.10932, 0.16939, 0.271219, 0.443247, 0.730889, 1.21042", \
            "0.0423215, 0.113645, 0.171895, 0.272983, 0.444486, 0.731555, 1.21042", \
            "0.0566998, 0.124407, 0.182369, 0.277451, 0.446396, 0.732964, 1.21164", \
            "0.0787781, 0.149028, 0.204924, 0.291068, 0.45291, 0.736056, 1.21389" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099447, 0.166661, 0.202819, 0.260834, 0.356209, 0.514359, 0.77755", \
            "0.127438, 0.19451, 0.230779, 0.288846, 0.384226, 0.542398, 0.805593", \
            "0.155789, 0.223066, 0.259261, 0.317123, 0.412532, 0.570715, 0.833938", \
            "0.19942, 0.270478, 0.307174, 0.364876, 0.460043, 0.61812, 0.881258", \
            "0.256983, 0.335122, 0.37246, 0.43079, 0.526749, 0.684894, 0.947875", \
            "0.330646, 0.42158, 0.460427, 0.519174, 0.615342, 0.77399, 1.03818", \
            "0.423763, 0.53547, 0.578878, 0.64207, 0.739901, 0.898581, 1.16201" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268125, 0.0891175, 0.132828, 0.208193, 0.334339, 0.547146, 0.903076", \
            "0.0269027, 0.0892062, 0.134694, 0.208219, 0.334313, 0.54716, 0.903097", \
            "0.0272339, 0.0891649, 0.13288, 0.208241, 0.334372, 0.547145, 0.903103", \
            "0.0335012, 0.0925271, 0.134993, 0.20827, 0.334393, 0.547411, 0.903446", \
            "0.0433482, 0.0986557, 0.139729, 0.21209, 0.337056, 0.548909, 0.903451", \
            "0.0579238, 0.110859, 0.14838, 0.22127, 0.341944, 0.552102, 0.906159", \
            "0.0796186, 0.135813, 0.168833, 0.239566, 0.352596, 0.55692, 0.909114" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00421631, 0.00441386, 0.00446371, 0.00449661, 0.00451742, 0.00452912, 0.00473502", \
            "0.00409364, 0.00419376, 0.00425934, 0.00431047, 0.00434581, 0.00459031, 0.00461021", \
            "0.00405884, 0.00427859, 0.0043498, 0.00441473, 0.00446699, 0.00450629, 0.00453339", \
            "0.00425927, 0.00437, 0.00443629, 0.00450398, 0.00456536, 0.00461426, 0.00465096", \
            "0.00480535, 0.00476269, 0.00480955, 0.00486644, 0.0049289, 0.004985, 0.0050313", \
            "0.00614723, 0.00584953, 0.00580074, 0.00582463, 0.00586477, 0.00591007, 0.00595277", \
            "0.00916024, 0.00843768, 0.00840713, 0.00837354, 0.00837252, 0.00839382, 0.00842572" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00854741, 0.00886583, 0.00894261, 0.00884761, 0.00887773, 0.00889907, 0.00891522", \
            "0.00841542, 0.00868607, 0.00863177, 0.00868207, 0.00871917, 0.00874949, 0.00877013", \
            "0.00842678, 0.00865311, 0.00872683, 0.00868384, 0.00872823, 0.00876413, 0.00878935", \
            "0.00863873, 0.00875573, 0.00882582, 0.00889537, 0.0089558, 0.00900461, 0.00904173", \
            "0.00924163, 0.0091683, 0.00922342, 0.00928781, 0.00935129, 0.00940708, 0.00937749", \
            "0.0106161, 0.0102648, 0.0102858, 0.0103257, 0.0103713, 0.010418, 0.0104589", \
            "0.0136539, 0.0128353, 0.0127968, 0.0128587, 0.0128688, 0.0128969, 0.0129307" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00428102;
      rise_capacitance : 0.004286;
      rise_capacitance_range (0.00416666, 0.00432787);
      fall_capacitance : 0.00427603;
      fall_capacitance_range (0.00416113, 0.00432638);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00391346;
      rise_capacitance : 0.00393035;
      rise_capacitance_range (0.0038303, 0.00397209);
      fall_capacitance : 0.00389657;
      fall_capacitance_range (0.00378849, 0.00392837);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00217051;
      rise_capacitance : 0.0021668;
      rise_capacitance_range (0.00212916, 0.00217555);
      fall_capacitance : 0.00217423;
      fall_capacitance_range (0.00212998, 0.00217606);
    }
  }
  cell (tumble_tdff_1) {
    area : 101.6064;
    cell_footprint : "tumble_tdff_1";
    cell_leakage_power : 721.94;
    leakage_power () {
      value : 729.473;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 795.285;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 709.143;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 701.263;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 729.312;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 699.707;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 757.329;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 654.005;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.246924, 0.316368, 0.359818, 0.431123, 0.55014, 0.748361, 1.07864", \
            "0.282626, 0.352074, 0.39552, 0.466855, 0.585877, 0.784084, 1.11435", \
            "0.315396, 0.384822, 0.42828, 0.499588, 0.618622, 0.816833, 1.14709", \
            "0.367816, 0.437241, 0.480712, 0.552039, 0.67106, 0.869249, 1.19953", \
            "0.444257, 0.513627, 0.557101, 0.628407, 0.74745, 0.945666, 1.27594", \
            "0.551198, 0.620709, 0.664198, 0.735502, 0.854558, 1.0528, 1.38311", \
            "0.697726, 0.767475, 0.810985, 0.882326, 1.00136, 1.1996, 1.52991" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237911, 0.105108, 0.166504, 0.268982, 0.441102, 0.728723, 1.20825", \
            "0.0237041, 0.105114, 0.166509, 0.269001, 0.441249, 0.728806, 1.20829", \
            "0.0238843, 0.105132, 0.166493, 0.268992, 0.441231, 0.728807, 1.20826", \
            "0.0235006, 0.105115, 0.166511, 0.269004, 0.441256, 0.728786, 1.20825", \
            "0.0238848, 0.105191, 0.166515, 0.269, 0.441232, 0.728809, 1.20831", \
            "0.0236473, 0.105186, 0.166561, 0.268975, 0.441172, 0.728823, 1.20833", \
            "0.0244599, 0.105326, 0.166551, 0.269021, 0.441158, 0.72875, 1.20833" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.303743, 0.364406, 0.399394, 0.456272, 0.551025, 0.708815, 0.971746", \
            "0.33897, 0.399644, 0.43463, 0.491509, 0.586263, 0.744051, 1.00698", \
            "0.371901, 0.432495, 0.467497, 0.524366, 0.61912, 0.776909, 1.03983", \
            "0.424277, 0.485007, 0.519992, 0.576872, 0.671634, 0.829418, 1.09234", \
            "0.499246, 0.559922, 0.594951, 0.651815, 0.746577, 0.904367, 1.16728", \
            "0.601743, 0.662352, 0.697379, 0.754223, 0.848968, 1.00672, 1.26962", \
            "0.737665, 0.798264, 0.833266, 0.890134, 0.984877, 1.14264, 1.40552" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02184, 0.0822491, 0.126678, 0.202026, 0.329578, 0.543083, 0.89922", \
            "0.0218818, 0.0822407, 0.126675, 0.202026, 0.329582, 0.543077, 0.899168", \
            "0.021432, 0.0822745, 0.12671, 0.202024, 0.329593, 0.543084, 0.899161", \
            "0.0219946, 0.0821712, 0.12665, 0.202015, 0.329602, 0.543115, 0.899225", \
            "0.0214985, 0.0821929, 0.126706, 0.202014, 0.329612, 0.543106, 0.899221", \
            "0.0212013, 0.0822045, 0.1267, 0.201946, 0.329526, 0.543045, 0.899183", \
            "0.0215191, 0.0822894, 0.126713, 0.202016, 0.329494, 0.542954, 0.899057" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0572709, 0.0577269, 0.0578703, 0.0579252, 0.0578785, 0.0579476, 0.0581388", \
            "0.0564303, 0.0567807, 0.0568627, 0.0569795, 0.0570348, 0.0571267, 0.057193", \
            "0.0562144, 0.0564986, 0.0566333, 0.056725, 0.0568043, 0.0568854, 0.0569516", \
            "0.0563572, 0.0567344, 0.0568382, 0.0569373, 0.057007, 0.0570832, 0.057148", \
            "0.0574534, 0.0577765, 0.0578787, 0.0579653, 0.0580422, 0.0581136, 0.0581854", \
            "0.0606364, 0.0609443, 0.0610627, 0.0611517, 0.0612274, 0.0612952, 0.0613572", \
            "0.068433, 0.0687011, 0.0687937, 0.0688866, 0.0689527, 0.0690193, 0.0690848" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0627321, 0.0631286, 0.0633416, 0.063415, 0.063481, 0.06342, 0.063615", \
            "0.0619931, 0.0624105, 0.0624977, 0.0625707, 0.0626358, 0.0626761, 0.0627696", \
            "0.0619291, 0.0623374, 0.0624294, 0.0625021, 0.0625661, 0.062632, 0.0627008", \
            "0.0622109, 0.0626245, 0.0627176, 0.0627895, 0.0628541, 0.0629095, 0.0629859", \
            "0.0633749, 0.0637884, 0.0638722, 0.0639384, 0.0640011, 0.0640632, 0.0641091", \
            "0.0664122, 0.0668378, 0.0669171, 0.066983, 0.0670419, 0.0671012, 0.0671658", \
            "0.0738139, 0.0742262, 0.0743007, 0.0743593, 0.0744124, 0.0744665, 0.0745266" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00870804;
      rise_capacitance : 0.008687;
      rise_capacitance_range (0.0085235, 0.00873758);
      fall_capacitance : 0.00872908;
      fall_capacitance_range (0.00852583, 0.00873967);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.153867, 0.37924, 0.803213");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.182969, 0.333523, 0.611418");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0287545, 0.0278971, 0.0277907, 0.0280911, 0.029279, 0.0324778, 0.0399668");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0371349, 0.0365813, 0.036495, 0.0368318, 0.0380519, 0.0412736, 0.0487625");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00987967;
      rise_capacitance : 0.00992458;
      rise_capacitance_range (0.00992458, 0.00992458);
      fall_capacitance : 0.00983475;
      fall_capacitance_range (0.00983475, 0.00983475);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0566406, 0.0196769, 0.122382", \
            "-0.187471, -0.111153, -0.00844812", \
            "-0.427116, -0.328993, -0.226288" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0107422, 0.163377, 0.368787", \
            "-0.0873803, 0.0652547, 0.3049", \
            "-0.190085, -0.0701578, 0.169487" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0869141, 0.0105966, -0.0921084", \
            "0.239549, 0.141427, 0.0387216", \
            "0.547664, 0.395029, 0.258089" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0576172, -0.0950178, -0.300428", \
            "0.19935, 0.0249097, -0.214735", \
            "0.438995, 0.253652, -0.0202278" \
          );
        }
      }
    }
  }
  cell (tumble_tfilt_d1) {
    area : 27.2160;
    cell_footprint : "tumble_tfilt_d1";
    cell_leakage_power : 271.278;
    leakage_power () {
      value : 270.79;
      when : "!A";
    }
    leakage_power () {
      value : 271.765;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.215131, 0.28559, 0.330449, 0.403562, 0.525001, 0.726753, 1.06265", \
            "0.240034, 0.310339, 0.355143, 0.428219, 0.54967, 0.751464, 1.08741", \
            "0.261474, 0.331773, 0.376593, 0.449617, 0.571067, 0.772876, 1.10884", \
            "0.299125, 0.369278, 0.414124, 0.487175, 0.608651, 0.810504, 1.14652", \
            "0.376213, 0.447669, 0.492644, 0.565898, 0.68726, 0.889051, 1.22507", \
            "0.486465, 0.562915, 0.607871, 0.681077, 0.802934, 1.0054, 1.34156", \
            "0.622444, 0.713399, 0.759633, 0.832959, 0.954963, 1.15802, 1.49585" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438744, 0.129395, 0.191286, 0.294415, 0.467623, 0.756531, 1.23813", \
            "0.0439056, 0.129412, 0.191295, 0.294422, 0.467632, 0.756547, 1.23815", \
            "0.0440155, 0.129432, 0.191314, 0.294459, 0.467662, 0.756541, 1.23815", \
            "0.0442973, 0.129421, 0.191302, 0.294472, 0.467657, 0.75653, 1.23815", \
            "0.0533195, 0.132647, 0.193467, 0.295709, 0.468226, 0.756555, 1.23815", \
            "0.0715478, 0.141108, 0.199023, 0.299632, 0.471549, 0.759179, 1.23952", \
            "0.0991511, 0.161903, 0.213119, 0.308053, 0.476936, 0.764016, 1.24435" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.221982, 0.287486, 0.327143, 0.391029, 0.496679, 0.671786, 0.962998", \
            "0.25286, 0.318288, 0.357938, 0.421839, 0.527503, 0.702639, 0.993866", \
            "0.284196, 0.349605, 0.389249, 0.453148, 0.558809, 0.733948, 1.02519", \
            "0.336719, 0.402165, 0.441806, 0.505703, 0.611372, 0.786522, 1.07778", \
            "0.440859, 0.50828, 0.548472, 0.612538, 0.718243, 0.893424, 1.1847", \
            "0.60492, 0.677771, 0.719204, 0.784964, 0.892711, 1.07001, 1.36212", \
            "0.856519, 0.942398, 0.986937, 1.05565, 1.16676, 1.34854, 1.64758" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0421823, 0.109039, 0.156143, 0.23493, 0.367448, 0.588903, 0.958167", \
            "0.0422061, 0.108894, 0.1562, 0.234897, 0.367492, 0.588894, 0.958179", \
            "0.0423089, 0.109024, 0.156162, 0.234937, 0.367528, 0.588963, 0.958231", \
            "0.0422273, 0.1089, 0.156203, 0.234895, 0.36753, 0.588947, 0.958235", \
            "0.047571, 0.111757, 0.158008, 0.235913, 0.36774, 0.588974, 0.958243", \
            "0.0592608, 0.119181, 0.164337, 0.241584, 0.373019, 0.592694, 0.959834", \
            "0.0782404, 0.133302, 0.175784, 0.250599, 0.380756, 0.601188, 0.969489" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123543, 0.0132725, 0.0135776, 0.0139304, 0.0143831, 0.0150448, 0.0161093", \
            "0.011695, 0.0125583, 0.0128492, 0.0131939, 0.0136511, 0.014326, 0.0154025", \
            "0.0115812, 0.0124691, 0.0127542, 0.0130936, 0.013549, 0.0142264, 0.0153076", \
            "0.011735, 0.0125721, 0.0128602, 0.0132076, 0.013675, 0.0143667, 0.0154624", \
            "0.0125103, 0.0132651, 0.0135758, 0.0139582, 0.0144608, 0.0151813, 0.016301", \
            "0.0143849, 0.0149719, 0.015287, 0.015695, 0.0162365, 0.0169955, 0.0181475", \
            "0.0182321, 0.0185383, 0.0188269, 0.0192379, 0.0198084, 0.0206105, 0.0218034" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215409, 0.0232535, 0.0240132, 0.0249512, 0.0265524, 0.0291143, 0.0333253", \
            "0.0212471, 0.0229174, 0.0236085, 0.0246264, 0.0262164, 0.0287991, 0.0330235", \
            "0.0212206, 0.0228778, 0.0235758, 0.0245926, 0.0261735, 0.0287484, 0.032974", \
            "0.021493, 0.0231262, 0.0238203, 0.0248378, 0.0264281, 0.0290016, 0.0332282", \
            "0.0223895, 0.0240897, 0.0248251, 0.0258984, 0.0275216, 0.0301189, 0.0343645", \
            "0.0244943, 0.0262027, 0.0270153, 0.028154, 0.029857, 0.0325279, 0.0368368", \
            "0.0288055, 0.0305105, 0.0314107, 0.0326557, 0.0344793, 0.0372815, 0.0417416" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00542883;
      rise_capacitance : 0.00544264;
      rise_capacitance_range (0.00533478, 0.00548889);
      fall_capacitance : 0.00541503;
      fall_capacitance_range (0.00529808, 0.00547444);
    }
  }
}
