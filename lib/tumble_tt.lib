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
            "0.14038, 0.207605, 0.243841, 0.301592, 0.396984, 0.55526, 0.818575", \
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
            "0.00411595, 0.00444041, 0.00451032, 0.00456124, 0.00459916, 0.00462774, 0.00465055", \
            "0.00373807, 0.00405663, 0.00413518, 0.00420123, 0.00425114, 0.00428813, 0.00431537", \
            "0.00360376, 0.00385777, 0.00393609, 0.00400993, 0.00407232, 0.00411891, 0.00415456", \
            "0.00377859, 0.00387898, 0.00395058, 0.0040255, 0.00409629, 0.00415488, 0.00420012", \
            "0.00426707, 0.00421996, 0.00427103, 0.00433396, 0.00440463, 0.00447042, 0.00452646", \
            "0.00554524, 0.00526792, 0.00528371, 0.00532287, 0.0053789, 0.00544229, 0.00550314", \
            "0.00846046, 0.00778394, 0.00774142, 0.00773342, 0.00775585, 0.00780004, 0.00785369" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110668, 0.0114061, 0.0115288, 0.0115335, 0.0116249, 0.0116125, 0.0116451", \
            "0.0108135, 0.0111219, 0.0111975, 0.0112597, 0.0113186, 0.0113588, 0.0113931", \
            "0.0108034, 0.0110405, 0.0111211, 0.0111931, 0.0112581, 0.0113062, 0.0113458", \
            "0.0109939, 0.0111088, 0.0111859, 0.0112634, 0.0113329, 0.0113933, 0.0114406", \
            "0.0115541, 0.0114966, 0.011558, 0.0116283, 0.0117014, 0.0117682, 0.0118231", \
            "0.0129055, 0.0125692, 0.0125955, 0.0126455, 0.0127099, 0.0127773, 0.0128376", \
            "0.0158295, 0.0150609, 0.0150293, 0.0150359, 0.0150725, 0.0151257, 0.015183" \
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
            "0.110797, 0.178041, 0.214305, 0.272069, 0.367514, 0.52585, 0.789222", \
            "0.137148, 0.204537, 0.240863, 0.298633, 0.394042, 0.552375, 0.815769", \
            "0.16151, 0.229144, 0.265516, 0.323329, 0.418778, 0.57715, 0.840581", \
            "0.200012, 0.271344, 0.308173, 0.366174, 0.461688, 0.620099, 0.883587", \
            "0.253273, 0.331335, 0.369269, 0.427981, 0.523952, 0.682459, 0.945863", \
            "0.326066, 0.413566, 0.452796, 0.512157, 0.608172, 0.766795, 1.0306", \
            "0.419291, 0.52385, 0.566818, 0.628708, 0.725948, 0.885006, 1.14874" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0274414, 0.0893653, 0.133177, 0.207734, 0.334726, 0.547985, 0.903973", \
            "0.0269615, 0.0891981, 0.13289, 0.207271, 0.334152, 0.547422, 0.90347", \
            "0.0272929, 0.0893709, 0.132985, 0.207317, 0.334176, 0.547431, 0.903474", \
            "0.0315874, 0.0919664, 0.134666, 0.208164, 0.334531, 0.547521, 0.903523", \
            "0.0381222, 0.0981223, 0.139491, 0.211616, 0.336613, 0.548617, 0.903885", \
            "0.0501026, 0.107542, 0.14688, 0.216721, 0.340085, 0.55151, 0.906392", \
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
            "0.0037816, 0.00410069, 0.00416784, 0.00421972, 0.00426076, 0.00429294, 0.00431815", \
            "0.00356455, 0.00389535, 0.00396898, 0.00403011, 0.00407834, 0.00411413, 0.00414377", \
            "0.00346563, 0.00374197, 0.00381777, 0.00388549, 0.00394152, 0.00398451, 0.00401896", \
            "0.00359807, 0.00374374, 0.00381882, 0.00389242, 0.00395829, 0.00401088, 0.00405372", \
            "0.00393018, 0.00395824, 0.00401771, 0.00408544, 0.00415623, 0.00421962, 0.00427206", \
            "0.00500645, 0.00481576, 0.00484379, 0.00489219, 0.0049553, 0.00501989, 0.00508074", \
            "0.00758467, 0.0070595, 0.0070363, 0.0070439, 0.00707785, 0.00712924, 0.00718769" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110218, 0.0113598, 0.0114827, 0.0114971, 0.0115944, 0.0115943, 0.0116356", \
            "0.0105865, 0.0109012, 0.010973, 0.0110328, 0.0110914, 0.0111336, 0.011171", \
            "0.0105991, 0.0108586, 0.0109355, 0.011002, 0.0110629, 0.0111096, 0.0111502", \
            "0.0106582, 0.0108538, 0.010932, 0.0110048, 0.0110677, 0.0111227, 0.0111668", \
            "0.0114347, 0.0110258, 0.0110941, 0.0111636, 0.0112297, 0.0112872, 0.0113329", \
            "0.0125595, 0.0123545, 0.0123947, 0.0124533, 0.0125215, 0.0125889, 0.0126476", \
            "0.0151755, 0.0146037, 0.0145951, 0.0146187, 0.0146659, 0.0147243, 0.0147832" \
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
            "0.099447, 0.166661, 0.202819, 0.260749, 0.356113, 0.514254, 0.777439", \
            "0.127438, 0.19451, 0.230713, 0.288765, 0.384132, 0.542295, 0.805483", \
            "0.155789, 0.223066, 0.259261, 0.317042, 0.412437, 0.570611, 0.833826", \
            "0.19942, 0.270478, 0.307174, 0.364876, 0.460043, 0.61812, 0.881258", \
            "0.256983, 0.335122, 0.37246, 0.43079, 0.526749, 0.684894, 0.947827", \
            "0.330646, 0.42158, 0.460427, 0.519156, 0.615161, 0.773767, 1.03792", \
            "0.423763, 0.53547, 0.578878, 0.641933, 0.739712, 0.898333, 1.16171" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268125, 0.0891175, 0.132828, 0.208188, 0.334338, 0.547144, 0.903076", \
            "0.0269027, 0.0892062, 0.134689, 0.208216, 0.33431, 0.54716, 0.903097", \
            "0.0272339, 0.0891649, 0.13288, 0.20824, 0.334371, 0.547146, 0.903103", \
            "0.0335012, 0.0925271, 0.134993, 0.20827, 0.334393, 0.547411, 0.903446", \
            "0.0433482, 0.0986557, 0.139729, 0.21209, 0.337056, 0.548909, 0.903703", \
            "0.0579238, 0.110859, 0.14838, 0.216928, 0.341947, 0.552106, 0.906161", \
            "0.0796186, 0.135813, 0.168833, 0.239577, 0.352611, 0.556927, 0.909117" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00421596, 0.00441377, 0.00446376, 0.00449788, 0.00451636, 0.00452934, 0.00473215", \
            "0.00409382, 0.00419379, 0.00425926, 0.00431043, 0.00434594, 0.00458693, 0.00460697", \
            "0.00405788, 0.00427681, 0.00434745, 0.00441193, 0.00446472, 0.00450291, 0.00452896", \
            "0.00425916, 0.00436834, 0.00443418, 0.0045013, 0.00456189, 0.00461088, 0.00464772", \
            "0.00480525, 0.00476128, 0.00480755, 0.004864, 0.00492543, 0.00498162, 0.00502686", \
            "0.00614717, 0.00584836, 0.00580067, 0.00582471, 0.0058649, 0.00591029, 0.00595194", \
            "0.00916021, 0.00843686, 0.00840718, 0.0083735, 0.00837145, 0.00839284, 0.00842609" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00854805, 0.00886053, 0.00893889, 0.00884586, 0.00889038, 0.00889368, 0.00890996", \
            "0.00841486, 0.00867899, 0.0086287, 0.00867821, 0.0087181, 0.00874451, 0.00876484", \
            "0.00842589, 0.00864765, 0.00872029, 0.00867822, 0.0087257, 0.00875928, 0.00878414", \
            "0.0086344, 0.00875134, 0.00882134, 0.00888983, 0.00894934, 0.00899747, 0.00903415", \
            "0.00924143, 0.00916486, 0.00921934, 0.00928219, 0.00934518, 0.0094002, 0.00944392", \
            "0.0106201, 0.0102624, 0.0102827, 0.0103253, 0.0103683, 0.0104144, 0.0104547", \
            "0.0136538, 0.0128334, 0.0127944, 0.0128571, 0.012867, 0.0128944, 0.0129275" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00427174;
      rise_capacitance : 0.00428552;
      rise_capacitance_range (0.00416551, 0.00432782);
      fall_capacitance : 0.00425796;
      fall_capacitance_range (0.00415586, 0.00432461);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0039031;
      rise_capacitance : 0.00392935;
      rise_capacitance_range (0.00382933, 0.00397042);
      fall_capacitance : 0.00387685;
      fall_capacitance_range (0.00378584, 0.00392431);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00216637;
      rise_capacitance : 0.00216679;
      rise_capacitance_range (0.00212915, 0.00217553);
      fall_capacitance : 0.00216595;
      fall_capacitance_range (0.00212763, 0.00217643);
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
      value : 795.286;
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
      value : 757.33;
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
            "0.246924, 0.316368, 0.359828, 0.431134, 0.550151, 0.748372, 1.07865", \
            "0.282626, 0.352074, 0.39553, 0.466865, 0.585887, 0.784095, 1.11436", \
            "0.315396, 0.384822, 0.428289, 0.499597, 0.618631, 0.816843, 1.14711", \
            "0.367816, 0.437241, 0.48072, 0.552047, 0.671068, 0.869257, 1.19954", \
            "0.444257, 0.513627, 0.557106, 0.628412, 0.747455, 0.945671, 1.27595", \
            "0.551198, 0.620709, 0.6642, 0.735505, 0.85456, 1.0528, 1.38311", \
            "0.697726, 0.767475, 0.810986, 0.882326, 1.00136, 1.1996, 1.52991" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237911, 0.105108, 0.166504, 0.268982, 0.441102, 0.728723, 1.20825", \
            "0.0237041, 0.105114, 0.166509, 0.269001, 0.441249, 0.728806, 1.20829", \
            "0.0238843, 0.105132, 0.166493, 0.268992, 0.441232, 0.728807, 1.20826", \
            "0.0235006, 0.105115, 0.166511, 0.269004, 0.441256, 0.728786, 1.20825", \
            "0.0238848, 0.105191, 0.166515, 0.269001, 0.441232, 0.728809, 1.20831", \
            "0.0236473, 0.105186, 0.166561, 0.268975, 0.441172, 0.728823, 1.20833", \
            "0.0244599, 0.105326, 0.166551, 0.269021, 0.441158, 0.72875, 1.20833" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.303743, 0.364404, 0.39939, 0.456266, 0.551015, 0.7088, 0.971722", \
            "0.33897, 0.399642, 0.434626, 0.491503, 0.586254, 0.744036, 1.00696", \
            "0.371901, 0.432493, 0.467493, 0.52436, 0.61911, 0.776895, 1.03981", \
            "0.424277, 0.485005, 0.519989, 0.576866, 0.671625, 0.829404, 1.09232", \
            "0.499246, 0.55992, 0.594948, 0.651809, 0.746568, 0.904353, 1.16726", \
            "0.601743, 0.66235, 0.697376, 0.754218, 0.848961, 1.0067, 1.2696", \
            "0.737665, 0.798262, 0.833263, 0.890131, 0.984871, 1.14263, 1.40551" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02184, 0.0822492, 0.126678, 0.202026, 0.329578, 0.543083, 0.89922", \
            "0.0218818, 0.0822408, 0.126675, 0.202026, 0.329582, 0.543077, 0.899168", \
            "0.0214319, 0.0822746, 0.126711, 0.202024, 0.329593, 0.543084, 0.89916", \
            "0.0219946, 0.0821714, 0.12665, 0.202015, 0.329602, 0.543115, 0.899225", \
            "0.0214986, 0.0821929, 0.126706, 0.202014, 0.329612, 0.543106, 0.899221", \
            "0.0212013, 0.0822045, 0.1267, 0.201946, 0.329526, 0.543045, 0.899183", \
            "0.0215191, 0.0822895, 0.126713, 0.202016, 0.329494, 0.542954, 0.899057" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0573963, 0.0575844, 0.0578147, 0.0579041, 0.0579777, 0.0580424, 0.0581043", \
            "0.0564299, 0.0567412, 0.0568696, 0.0569584, 0.057032, 0.0570967, 0.0571587", \
            "0.0561994, 0.0565622, 0.0566286, 0.0567171, 0.0567919, 0.0568554, 0.0569162", \
            "0.0563551, 0.0567196, 0.0568287, 0.0569161, 0.0569885, 0.0570533, 0.057114", \
            "0.0574563, 0.0577631, 0.0578636, 0.0579489, 0.0580214, 0.0580849, 0.0581464", \
            "0.06063, 0.0609552, 0.0610279, 0.0611114, 0.0611814, 0.0612437, 0.0613041", \
            "0.0684325, 0.0686928, 0.0688036, 0.0688835, 0.0689523, 0.0690146, 0.069075" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0627315, 0.06311, 0.0633174, 0.063261, 0.0634455, 0.0635038, 0.0635672", \
            "0.0620131, 0.062392, 0.0624496, 0.062517, 0.0625763, 0.0626588, 0.0627218", \
            "0.0619303, 0.0623246, 0.0623924, 0.0624745, 0.0625327, 0.0625907, 0.0626533", \
            "0.0622058, 0.0626073, 0.0626875, 0.0627528, 0.0628187, 0.0628758, 0.0629386", \
            "0.0633778, 0.063769, 0.0638511, 0.0639151, 0.0639716, 0.0640273, 0.0640879", \
            "0.0664134, 0.0668325, 0.0668992, 0.0669591, 0.0670135, 0.067066, 0.0671233", \
            "0.0738134, 0.0742167, 0.074288, 0.0742854, 0.074363, 0.074433, 0.0744856" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00868829;
      rise_capacitance : 0.008687;
      rise_capacitance_range (0.00852308, 0.00873725);
      fall_capacitance : 0.00868958;
      fall_capacitance_range (0.00851883, 0.00873775);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.153867, 0.380918, 0.82233");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.182969, 0.332773, 0.617517");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0287532, 0.0278952, 0.0277897, 0.02809, 0.0292781, 0.0324772, 0.0399664");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0371351, 0.0365825, 0.0364951, 0.036838, 0.0380522, 0.0412752, 0.0487627");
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
            "-0.0576172, 0.0241516, 0.126857", \
            "-0.188447, -0.106678, -0.00397344", \
            "-0.393857, -0.328442, -0.225737" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.00976562, 0.156949, 0.362359", \
            "-0.0720031, 0.0588269, 0.315589", \
            "-0.174708, -0.0765856, 0.180177" \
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
            "0.0859375, 0.0205225, -0.0821825", \
            "0.249475, 0.151353, 0.0486475", \
            "0.55759, 0.394052, 0.239995" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0595703, -0.103967, -0.309377", \
            "0.206754, 0.0268628, -0.2299", \
            "0.463517, 0.267272, 0.0105091" \
          );
        }
      }
    }
  }
  cell (tumble_tdfr_1) {
    area : 123.3792;
    cell_footprint : "tumble_tdfr_1";
    cell_leakage_power : 773.39;
    leakage_power () {
      value : 729.473;
      when : "!CLK&!D&RN&!Q";
    }
    leakage_power () {
      value : 807.084;
      when : "!CLK&D&RN&!Q";
    }
    leakage_power () {
      value : 709.143;
      when : "CLK&!D&RN&!Q";
    }
    leakage_power () {
      value : 701.263;
      when : "CLK&D&RN&!Q";
    }
    leakage_power () {
      value : 805.082;
      when : "!CLK&!D&RN&Q";
    }
    leakage_power () {
      value : 787.275;
      when : "!CLK&D&RN&Q";
    }
    leakage_power () {
      value : 894.779;
      when : "CLK&!D&RN&Q";
    }
    leakage_power () {
      value : 791.455;
      when : "CLK&D&RN&Q";
    }
    leakage_power () {
      value : 751.917;
      when : "!CLK&!D&!RN&!Q";
    }
    leakage_power () {
      value : 867.251;
      when : "!CLK&D&!RN&!Q";
    }
    leakage_power () {
      value : 721.922;
      when : "CLK&!D&!RN&!Q";
    }
    leakage_power () {
      value : 714.042;
      when : "CLK&D&!RN&!Q";
    }
    ff (IQ, IQN) {
      clear : "!RN";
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
            "0.26173, 0.330767, 0.374355, 0.445676, 0.564698, 0.762892, 1.09315", \
            "0.297617, 0.366683, 0.410254, 0.481595, 0.600623, 0.798801, 1.12905", \
            "0.330715, 0.399771, 0.443358, 0.514703, 0.633732, 0.831917, 1.16217", \
            "0.383681, 0.452868, 0.496404, 0.567742, 0.686779, 0.884972, 1.21522", \
            "0.461454, 0.530565, 0.574138, 0.645485, 0.764518, 0.962711, 1.29297", \
            "0.571255, 0.640572, 0.684103, 0.755451, 0.87449, 1.07273, 1.40301", \
            "0.722975, 0.7927, 0.836214, 0.907601, 1.02666, 1.22487, 1.55517" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235199, 0.104987, 0.166509, 0.26901, 0.441189, 0.728701, 1.20822", \
            "0.0235412, 0.104988, 0.166481, 0.269015, 0.441265, 0.728705, 1.20823", \
            "0.0236004, 0.105019, 0.166527, 0.269043, 0.441275, 0.728781, 1.20828", \
            "0.0238659, 0.105103, 0.166519, 0.269038, 0.441248, 0.728781, 1.20824", \
            "0.0236989, 0.105033, 0.166486, 0.269017, 0.44127, 0.728769, 1.20828", \
            "0.0235888, 0.10515, 0.166608, 0.269083, 0.441187, 0.728793, 1.20829", \
            "0.0244443, 0.105332, 0.166702, 0.269142, 0.441281, 0.728742, 1.20828" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.318528, 0.379264, 0.4143, 0.471172, 0.565968, 0.72377, 0.986709", \
            "0.353139, 0.413893, 0.448926, 0.505797, 0.600595, 0.758398, 1.02134", \
            "0.385808, 0.446586, 0.481599, 0.538485, 0.633275, 0.791079, 1.05402", \
            "0.439057, 0.499673, 0.534718, 0.591597, 0.686383, 0.844186, 1.10712", \
            "0.515779, 0.576504, 0.611532, 0.668408, 0.763204, 0.921008, 1.18395", \
            "0.621645, 0.682296, 0.717336, 0.7742, 0.868968, 1.02674, 1.28967", \
            "0.762778, 0.823565, 0.858593, 0.915457, 1.01024, 1.16802, 1.43093" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215745, 0.0821178, 0.126678, 0.201952, 0.329603, 0.543006, 0.899144", \
            "0.0216668, 0.082112, 0.126665, 0.201941, 0.329603, 0.543068, 0.899197", \
            "0.0219623, 0.0820632, 0.126601, 0.201986, 0.329596, 0.543085, 0.899205", \
            "0.0211207, 0.0822047, 0.12671, 0.201983, 0.329599, 0.543067, 0.899139", \
            "0.0220007, 0.0820695, 0.126643, 0.201968, 0.329602, 0.543078, 0.899206", \
            "0.0212663, 0.0821784, 0.126685, 0.201938, 0.329538, 0.543036, 0.89917", \
            "0.0217775, 0.0821218, 0.126653, 0.201936, 0.32956, 0.54293, 0.899061" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0644739, 0.0647433, 0.0650061, 0.065116, 0.0652101, 0.0652944, 0.0653776", \
            "0.0632088, 0.0636167, 0.0637634, 0.0638703, 0.0639644, 0.0640487, 0.0641331", \
            "0.0627269, 0.0631516, 0.0632618, 0.0633698, 0.0634639, 0.0635482, 0.0636314", \
            "0.0627863, 0.0631262, 0.0632507, 0.0633552, 0.0634481, 0.0635324, 0.0636156", \
            "0.0636832, 0.0640605, 0.0641772, 0.0642788, 0.0643693, 0.0644536, 0.0645352", \
            "0.0668387, 0.067129, 0.0672616, 0.0673596, 0.0674453, 0.0675272, 0.0676076", \
            "0.0745747, 0.0748218, 0.0749124, 0.0750032, 0.0750865, 0.0751648, 0.0752428" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0662076, 0.0666416, 0.0668683, 0.0668053, 0.0670141, 0.0670824, 0.067156", \
            "0.0651502, 0.065579, 0.0656376, 0.0657114, 0.0657798, 0.065876, 0.0659502", \
            "0.0648326, 0.0652631, 0.0653328, 0.0654229, 0.06549, 0.0655585, 0.0656325", \
            "0.0649934, 0.0653893, 0.065473, 0.0655455, 0.0656197, 0.0656884, 0.0657604", \
            "0.0659747, 0.0663365, 0.0664226, 0.0664921, 0.0665568, 0.0666226, 0.0666945", \
            "0.0688872, 0.0692644, 0.06931, 0.0693746, 0.0694368, 0.0694985, 0.0695668", \
            "0.0761072, 0.0764931, 0.0765732, 0.0765976, 0.0766842, 0.0767325, 0.0767952" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.398546, 0.458752, 0.493725, 0.550566, 0.645347, 0.803128, 1.06603", \
            "0.428736, 0.488886, 0.523835, 0.580704, 0.675456, 0.833248, 1.09615", \
            "0.454232, 0.514428, 0.549368, 0.606243, 0.701001, 0.858787, 1.12169", \
            "0.50306, 0.563231, 0.598178, 0.655049, 0.749804, 0.907593, 1.1705", \
            "0.587605, 0.647797, 0.682778, 0.739624, 0.834402, 0.99218, 1.25509", \
            "0.708959, 0.769253, 0.804223, 0.861102, 0.955898, 1.11372, 1.37663", \
            "0.868517, 0.928699, 0.963664, 1.02055, 1.11532, 1.27313, 1.53609" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210921, 0.0817922, 0.12647, 0.201864, 0.329587, 0.543082, 0.899219", \
            "0.0213871, 0.0819369, 0.126487, 0.201936, 0.329548, 0.543102, 0.899216", \
            "0.0215363, 0.0819018, 0.126476, 0.201934, 0.329554, 0.543102, 0.899217", \
            "0.0214521, 0.0819288, 0.126485, 0.201937, 0.329542, 0.543102, 0.899217", \
            "0.0209382, 0.0818261, 0.126494, 0.201871, 0.329588, 0.543067, 0.899162", \
            "0.0214829, 0.0817794, 0.126457, 0.201968, 0.329616, 0.543145, 0.899231", \
            "0.0213988, 0.0819873, 0.126531, 0.201977, 0.329605, 0.543161, 0.899299" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0725235, 0.0728991, 0.0729834, 0.0730549, 0.0731161, 0.0731753, 0.0732366", \
            "0.071946, 0.0723283, 0.0724121, 0.0724818, 0.0725436, 0.0726025, 0.072663", \
            "0.0718393, 0.0722729, 0.0723567, 0.0724265, 0.072488, 0.0725466, 0.0726066", \
            "0.0717881, 0.0721624, 0.0722439, 0.0723118, 0.0723718, 0.0724292, 0.0724886", \
            "0.072413, 0.0727669, 0.0728452, 0.0729102, 0.0729677, 0.0730236, 0.0730812", \
            "0.0752153, 0.075619, 0.0756939, 0.0757555, 0.0758103, 0.0758639, 0.075919", \
            "0.0829022, 0.0832991, 0.0833694, 0.0834259, 0.0834747, 0.0835234, 0.0835742" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0113002;
      rise_capacitance : 0.0112993;
      rise_capacitance_range (0.011077, 0.0113685);
      fall_capacitance : 0.0113012;
      fall_capacitance_range (0.0110712, 0.011369);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.165508, 0.398229, 0.829363");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.188789, 0.349175, 0.622642");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0298156, 0.028633, 0.0283027, 0.0284219, 0.0294517, 0.032525, 0.0399083");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0425048, 0.0417092, 0.0414342, 0.0415867, 0.0426523, 0.0457457, 0.0531362");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128687;
      rise_capacitance : 0.0129252;
      rise_capacitance_range (0.0129252, 0.0129252);
      fall_capacitance : 0.0128122;
      fall_capacitance_range (0.0128122, 0.0128122);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0693359, 0.0124328, 0.115138", \
            "-0.21652, -0.118397, -0.0156922", \
            "-0.42193, -0.356515, -0.25381" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0244141, 0.171598, 0.377008", \
            "-0.0573547, 0.0898291, 0.295239", \
            "-0.108707, -0.0105847, 0.194825" \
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
            "0.106445, 0.0246766, -0.0780284", \
            "0.269983, 0.17186, 0.0691553", \
            "0.62945, 0.449559, 0.295502" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0449219, -0.102262, -0.307672", \
            "0.192106, 0.0122144, -0.244548", \
            "0.448868, 0.219916, -0.0368469" \
          );
        }
      }
    }
    pin (RN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0133228;
      rise_capacitance : 0.0129315;
      rise_capacitance_range (0.0125535, 0.013096);
      fall_capacitance : 0.013714;
      fall_capacitance_range (0.0132288, 0.0139523);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.104492, -0.284383, -0.541146", \
            "-0.169907, -0.317091, -0.573853", \
            "-0.118555, -0.494691, -0.802806" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.173828, 0.353719, 0.661834", \
            "0.288304, 0.451842, 0.759957", \
            "0.750477, 0.799538, 1.00495" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.182969, 0.485574, 0.89811");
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
            "0.221982, 0.287486, 0.327143, 0.391028, 0.496678, 0.671784, 0.962994", \
            "0.25286, 0.318288, 0.357937, 0.421839, 0.527502, 0.702638, 0.993863", \
            "0.284196, 0.349605, 0.389249, 0.453147, 0.558808, 0.733947, 1.02519", \
            "0.336719, 0.402165, 0.441805, 0.505702, 0.611371, 0.786521, 1.07777", \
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
            "0.0123453, 0.0132724, 0.0135776, 0.0139307, 0.0143822, 0.0150443, 0.0161081", \
            "0.011688, 0.0125582, 0.012849, 0.0131949, 0.0136514, 0.0143255, 0.0154024", \
            "0.0115796, 0.0124691, 0.0127538, 0.0130935, 0.0135481, 0.0142259, 0.0153076", \
            "0.0117326, 0.0125719, 0.0128598, 0.0132072, 0.0136741, 0.0143648, 0.0154599", \
            "0.0125103, 0.0132649, 0.0135756, 0.0139579, 0.0144599, 0.0151806, 0.0162998", \
            "0.0143849, 0.0149719, 0.015287, 0.015695, 0.0162356, 0.016996, 0.0181471", \
            "0.0182321, 0.0185382, 0.0188269, 0.019238, 0.0198075, 0.0206098, 0.021803" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215462, 0.0232221, 0.0240533, 0.0249752, 0.0266315, 0.0291125, 0.0333288", \
            "0.0212502, 0.0229068, 0.0236079, 0.02463, 0.0262344, 0.028798, 0.0330223", \
            "0.0212172, 0.0228693, 0.023567, 0.0245842, 0.0261822, 0.0287483, 0.0329737", \
            "0.0214991, 0.0231213, 0.0238204, 0.0248377, 0.0264279, 0.0290021, 0.0332291", \
            "0.0223895, 0.0240882, 0.0248247, 0.0258956, 0.0275209, 0.0301181, 0.0343636", \
            "0.024491, 0.0262027, 0.0270164, 0.0281525, 0.0298573, 0.0325275, 0.0368358", \
            "0.0288055, 0.0305155, 0.0314107, 0.0326552, 0.0344799, 0.0372814, 0.041738" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00542097;
      rise_capacitance : 0.00544262;
      rise_capacitance_range (0.00533363, 0.00548878);
      fall_capacitance : 0.00539932;
      fall_capacitance_range (0.00528979, 0.00547438);
    }
  }
}
