/* tumble_ss.lib: written by the tumble characteriser (char/liberty.tcl) */
library (tumble_ss) {
  comment : "tumble cells at corner ss (process ss, 1.08 V, 25 C)";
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
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (tumble_ss) {
    process : 1;
    temperature : 25;
    voltage : 1.08;
  }
  default_operating_conditions : tumble_ss;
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
    cell_leakage_power : 11.1144;
    leakage_power () {
      value : 15.891;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 14.34;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 12.2838;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 9.43831;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 12.2176;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 11.7307;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 7.53405;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 5.47981;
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
            "0.146251, 0.254973, 0.323161, 0.435081, 0.621825, 0.932579, 1.45011", \
            "0.180338, 0.288955, 0.357174, 0.469141, 0.655911, 0.966674, 1.4842", \
            "0.215008, 0.323437, 0.391665, 0.503674, 0.690495, 1.0013, 1.51885", \
            "0.285334, 0.393858, 0.462066, 0.574097, 0.760978, 1.07184, 1.58944", \
            "0.400309, 0.514005, 0.582438, 0.694295, 0.881093, 1.19195, 1.70956", \
            "0.568877, 0.694233, 0.762496, 0.87466, 1.06215, 1.37275, 1.89018", \
            "0.804901, 0.957396, 1.02612, 1.13731, 1.32368, 1.63462, 2.15289" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352901, 0.163573, 0.257728, 0.414661, 0.677935, 1.11691, 1.84863", \
            "0.035269, 0.163569, 0.257734, 0.414666, 0.677928, 1.11692, 1.84864", \
            "0.035264, 0.163571, 0.25773, 0.414662, 0.677925, 1.11691, 1.84864", \
            "0.0370706, 0.16362, 0.2577, 0.414625, 0.677912, 1.1169, 1.84863", \
            "0.0466041, 0.166676, 0.259344, 0.415309, 0.677994, 1.11693, 1.84865", \
            "0.0651993, 0.173244, 0.263488, 0.418644, 0.680626, 1.11846, 1.84884", \
            "0.0962426, 0.191844, 0.273707, 0.42318, 0.683725, 1.12199, 1.85218" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.185438, 0.288015, 0.344675, 0.435734, 0.586699, 0.837398, 1.25457", \
            "0.215704, 0.318135, 0.374805, 0.46588, 0.616858, 0.86756, 1.28473", \
            "0.247985, 0.350342, 0.407044, 0.498146, 0.649146, 0.899864, 1.31705", \
            "0.315395, 0.417747, 0.47448, 0.565633, 0.716684, 0.967444, 1.38466", \
            "0.431249, 0.539668, 0.596949, 0.688149, 0.839171, 1.08993, 1.50714", \
            "0.596472, 0.717774, 0.776163, 0.868399, 1.0208, 1.27194, 1.68889", \
            "0.819373, 0.968381, 1.02939, 1.12192, 1.27316, 1.52449, 1.94325" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0398885, 0.136895, 0.205771, 0.322327, 0.520124, 0.851307, 1.40377", \
            "0.0394424, 0.136969, 0.205758, 0.322314, 0.520099, 0.851299, 1.40377", \
            "0.039771, 0.136941, 0.205778, 0.322294, 0.520117, 0.851306, 1.40377", \
            "0.0403721, 0.137012, 0.205822, 0.322326, 0.52012, 0.851305, 1.40377", \
            "0.0498907, 0.141562, 0.208652, 0.323544, 0.520416, 0.851388, 1.40381", \
            "0.0689574, 0.151881, 0.216608, 0.33036, 0.52553, 0.854529, 1.40477", \
            "0.100927, 0.175949, 0.233012, 0.339326, 0.53083, 0.860122, 1.41075" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00330525, 0.00359368, 0.00364724, 0.00368611, 0.00371407, 0.00373672, 0.00375644", \
            "0.00308022, 0.00335737, 0.00341612, 0.00346147, 0.00349375, 0.0035164, 0.00353504", \
            "0.0029689, 0.00322032, 0.0032809, 0.00333306, 0.00337278, 0.00340192, 0.00342487", \
            "0.00282895, 0.00304946, 0.00311134, 0.00317008, 0.0032205, 0.00326043, 0.00328987", \
            "0.00274677, 0.00293444, 0.00299448, 0.00305603, 0.00311466, 0.00316323, 0.00320347", \
            "0.00274713, 0.00289392, 0.00294857, 0.00300806, 0.00306928, 0.00312758, 0.00317613", \
            "0.00290711, 0.00299629, 0.00304164, 0.00309563, 0.00315566, 0.00321719, 0.00327331" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00866785, 0.00899553, 0.00908787, 0.00909056, 0.00912506, 0.00915388, 0.00917859", \
            "0.0085093, 0.0088296, 0.00887982, 0.00892405, 0.00895839, 0.00899433, 0.009019", \
            "0.00843071, 0.00871829, 0.00877926, 0.00882888, 0.00886373, 0.00889961, 0.00892628", \
            "0.00833746, 0.00859607, 0.0086602, 0.00871916, 0.00876787, 0.00880929, 0.00884118", \
            "0.00828943, 0.00850828, 0.00857653, 0.00864268, 0.00870058, 0.00875074, 0.00879025", \
            "0.00831647, 0.00848778, 0.00855168, 0.00862028, 0.00868793, 0.00874649, 0.008795", \
            "0.00849982, 0.00860068, 0.00865571, 0.00872069, 0.00878933, 0.00885576, 0.00891303" \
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
            "0.143881, 0.252478, 0.320642, 0.432576, 0.619341, 0.930114, 1.44766", \
            "0.181037, 0.289629, 0.357816, 0.469759, 0.65653, 0.967309, 1.48485", \
            "0.215786, 0.32424, 0.392443, 0.504415, 0.691216, 1.00202, 1.51957", \
            "0.284225, 0.392315, 0.460482, 0.572502, 0.759352, 1.0702, 1.58779", \
            "0.399421, 0.512275, 0.580326, 0.69207, 0.878906, 1.18977, 1.70738", \
            "0.577279, 0.699678, 0.768084, 0.88007, 1.067, 1.37767, 1.89516", \
            "0.835631, 0.98014, 1.04946, 1.16117, 1.34763, 1.65823, 2.17571" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350599, 0.163555, 0.257735, 0.414669, 0.677935, 1.11692, 1.84864", \
            "0.035291, 0.163579, 0.257733, 0.414664, 0.677933, 1.11691, 1.84864", \
            "0.0345342, 0.163584, 0.257732, 0.414662, 0.677934, 1.11691, 1.84864", \
            "0.0357974, 0.162891, 0.257762, 0.414674, 0.677927, 1.11692, 1.84864", \
            "0.0425381, 0.165199, 0.258002, 0.415083, 0.678053, 1.11699, 1.84868", \
            "0.0563216, 0.171667, 0.262116, 0.417138, 0.679365, 1.11774, 1.84891", \
            "0.082079, 0.186336, 0.270977, 0.421646, 0.682107, 1.11989, 1.85054" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.179083, 0.281674, 0.338397, 0.429546, 0.580622, 0.831443, 1.24874", \
            "0.213385, 0.316042, 0.372816, 0.464017, 0.61515, 0.866028, 1.28338", \
            "0.245405, 0.348568, 0.405433, 0.49663, 0.64772, 0.898573, 1.31593", \
            "0.308868, 0.412186, 0.469109, 0.560389, 0.711563, 0.962494, 1.37992", \
            "0.417368, 0.526594, 0.58414, 0.675628, 0.826915, 1.07797, 1.49554", \
            "0.581649, 0.703932, 0.763276, 0.855843, 1.00777, 1.25908, 1.67667", \
            "0.813832, 0.96019, 1.0236, 1.11823, 1.27047, 1.52192, 1.94011" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0396933, 0.136949, 0.205768, 0.322305, 0.520111, 0.851303, 1.40376", \
            "0.039773, 0.136931, 0.205768, 0.322298, 0.520114, 0.851305, 1.40377", \
            "0.0395351, 0.136709, 0.205319, 0.321579, 0.519225, 0.850406, 1.40293", \
            "0.0398442, 0.136936, 0.205394, 0.321628, 0.519231, 0.850413, 1.40294", \
            "0.046681, 0.140692, 0.20777, 0.322758, 0.519636, 0.850577, 1.40302", \
            "0.0608906, 0.151215, 0.215646, 0.328099, 0.522689, 0.852155, 1.40363", \
            "0.0851463, 0.174187, 0.233208, 0.339296, 0.52899, 0.856036, 1.40652" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0030797, 0.00335964, 0.00341072, 0.00345035, 0.00348187, 0.00350668, 0.00352856", \
            "0.00293183, 0.00320358, 0.00325725, 0.00329958, 0.00333175, 0.00335764, 0.00337952", \
            "0.0024323, 0.0031377, 0.00319385, 0.00324061, 0.00327774, 0.0033058, 0.00332875", \
            "0.00237036, 0.00260148, 0.00310486, 0.00315831, 0.00320322, 0.00323775, 0.00326611", \
            "0.00233207, 0.00253678, 0.00259283, 0.00309178, 0.0031449, 0.00318915, 0.00322399", \
            "0.00274986, 0.00247856, 0.00297265, 0.00303301, 0.00309304, 0.00314702, 0.00319125", \
            "0.00281762, 0.00293008, 0.00297835, 0.00303461, 0.00309626, 0.00315671, 0.00321067" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00856909, 0.00888461, 0.00897973, 0.0089916, 0.00903329, 0.00907069, 0.00910506", \
            "0.00851735, 0.00883349, 0.00888566, 0.00893494, 0.00897678, 0.00902083, 0.00905417", \
            "0.00821542, 0.00850765, 0.00856446, 0.00861156, 0.00864681, 0.00868463, 0.00871467", \
            "0.00818365, 0.00845967, 0.00851962, 0.00857313, 0.00861793, 0.00865788, 0.00869074", \
            "0.00815734, 0.00840606, 0.00847302, 0.00853434, 0.00858644, 0.00863209, 0.00866969", \
            "0.008163, 0.00836015, 0.00842645, 0.00849364, 0.0085566, 0.00860975, 0.00865421", \
            "0.008498, 0.00836227, 0.00842073, 0.00848674, 0.00855319, 0.00861471, 0.00866647" \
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
            "0.127925, 0.237793, 0.305665, 0.417173, 0.60352, 0.913895, 1.43106", \
            "0.16326, 0.272797, 0.340722, 0.452281, 0.638665, 0.949052, 1.46622", \
            "0.19877, 0.308114, 0.376076, 0.487689, 0.674132, 0.984563, 1.50176", \
            "0.267817, 0.377275, 0.445223, 0.556858, 0.743348, 1.05383, 1.57107", \
            "0.376516, 0.491937, 0.560197, 0.671625, 0.857943, 1.16835, 1.68557", \
            "0.534169, 0.664065, 0.732485, 0.843995, 1.03061, 1.34071, 1.85761", \
            "0.751823, 0.913156, 0.984224, 1.09527, 1.28067, 1.59057, 2.1078" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0344446, 0.163769, 0.257027, 0.413556, 0.676788, 1.11579, 1.84756", \
            "0.0344714, 0.163788, 0.257029, 0.413555, 0.676791, 1.11579, 1.84756", \
            "0.0345152, 0.163806, 0.257022, 0.413545, 0.676795, 1.1158, 1.84756", \
            "0.0373518, 0.164242, 0.257157, 0.41357, 0.676795, 1.1158, 1.84756", \
            "0.0480065, 0.168879, 0.259552, 0.414534, 0.676883, 1.11581, 1.84757", \
            "0.0683821, 0.179997, 0.265805, 0.41819, 0.679212, 1.11705, 1.84772", \
            "0.101146, 0.209618, 0.283547, 0.426205, 0.682939, 1.12009, 1.85027" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.162629, 0.265248, 0.32216, 0.413539, 0.564433, 0.814972, 1.23198", \
            "0.194774, 0.297305, 0.354092, 0.445478, 0.596381, 0.846925, 1.26394", \
            "0.228089, 0.330541, 0.387533, 0.478951, 0.629875, 0.880435, 1.29746", \
            "0.295736, 0.398378, 0.455015, 0.54647, 0.697434, 0.948026, 1.36507", \
            "0.406353, 0.515343, 0.572701, 0.663641, 0.814261, 1.06465, 1.48154", \
            "0.562777, 0.685724, 0.743994, 0.835717, 0.987209, 1.23786, 1.65429", \
            "0.771117, 0.92376, 0.985074, 1.0774, 1.22792, 1.4785, 1.89642" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391468, 0.136745, 0.207554, 0.322583, 0.519182, 0.849889, 1.40232", \
            "0.0392028, 0.136753, 0.207603, 0.322562, 0.519174, 0.849898, 1.40231", \
            "0.0393914, 0.136745, 0.207647, 0.322556, 0.519182, 0.849899, 1.40231", \
            "0.0404055, 0.13687, 0.205369, 0.322656, 0.51921, 0.849904, 1.40231", \
            "0.0510214, 0.141875, 0.208469, 0.323054, 0.51945, 0.850333, 1.40286", \
            "0.0713211, 0.152941, 0.216591, 0.329196, 0.523884, 0.852874, 1.4036", \
            "0.105066, 0.179073, 0.234844, 0.339577, 0.529615, 0.858227, 1.40786" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00341557, 0.0035885, 0.00362273, 0.00364399, 0.00365683, 0.00366328, 0.00366788", \
            "0.003309, 0.00344626, 0.0034888, 0.00351806, 0.00353587, 0.00354556, 0.00355016", \
            "0.00324872, 0.003355, 0.00340337, 0.00344149, 0.00346782, 0.003484, 0.00349291", \
            "0.00315392, 0.00325704, 0.00330866, 0.00335455, 0.00339114, 0.00341595, 0.00343135", \
            "0.00313922, 0.00319958, 0.00325152, 0.00330205, 0.00334686, 0.00338139, 0.00340651", \
            "0.0031796, 0.00320464, 0.00325269, 0.00330323, 0.00335332, 0.0033965, 0.00342993", \
            "0.00336874, 0.0033475, 0.00338724, 0.00343367, 0.00348398, 0.00353255, 0.00357463" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00672458, 0.007025, 0.00700953, 0.00702252, 0.00704302, 0.00705833, 0.00707004", \
            "0.00661869, 0.0069129, 0.00687352, 0.00690386, 0.00692539, 0.00694404, 0.0069563", \
            "0.00656872, 0.00683996, 0.00680797, 0.00684524, 0.00687089, 0.00689225, 0.00690708", \
            "0.00650962, 0.00675793, 0.00681561, 0.00678481, 0.00682096, 0.0068485, 0.0068679", \
            "0.00649487, 0.00670153, 0.0067627, 0.0068205, 0.00687007, 0.00691055, 0.00694098", \
            "0.00654685, 0.00670325, 0.00676116, 0.00682186, 0.00687978, 0.00692883, 0.00696754", \
            "0.00674671, 0.00683287, 0.00688231, 0.00693977, 0.00699973, 0.00699806, 0.00703985" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00411197;
      rise_capacitance : 0.00412462;
      rise_capacitance_range (0.00399849, 0.00418129);
      fall_capacitance : 0.00409931;
      fall_capacitance_range (0.00399414, 0.00414276);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00373223;
      rise_capacitance : 0.00376312;
      rise_capacitance_range (0.00365469, 0.00380898);
      fall_capacitance : 0.00370133;
      fall_capacitance_range (0.00359125, 0.00374059);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00209595;
      rise_capacitance : 0.00209148;
      rise_capacitance_range (0.00205586, 0.00210168);
      fall_capacitance : 0.00210043;
      fall_capacitance_range (0.00205698, 0.00210227);
    }
  }
  cell (tumble_tdff_1) {
    area : 101.6064;
    cell_footprint : "tumble_tdff_1";
    cell_leakage_power : 63.4182;
    leakage_power () {
      value : 67.5706;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 66.5039;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 63.9907;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 59.2287;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 65.9549;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 60.9844;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 65.8917;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 57.2207;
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
            "0.411169, 0.517071, 0.584983, 0.696543, 0.882846, 1.19315, 1.71024", \
            "0.451562, 0.557534, 0.625438, 0.73701, 0.923328, 1.23362, 1.75072", \
            "0.492198, 0.598106, 0.666034, 0.777585, 0.963903, 1.2742, 1.79129", \
            "0.570004, 0.67591, 0.743828, 0.855383, 1.0417, 1.352, 1.86909", \
            "0.700081, 0.805989, 0.873908, 0.985459, 1.17177, 1.48208, 1.99917", \
            "0.901845, 1.00782, 1.07572, 1.18728, 1.37361, 1.68392, 2.20102", \
            "1.20521, 1.3112, 1.37909, 1.49067, 1.67701, 1.98737, 2.50451" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330456, 0.159884, 0.25395, 0.41062, 0.673561, 1.11253, 1.84432", \
            "0.0327351, 0.159798, 0.253938, 0.41061, 0.673676, 1.11258, 1.84431", \
            "0.0329182, 0.159867, 0.253941, 0.410613, 0.673668, 1.11258, 1.84431", \
            "0.0330619, 0.159889, 0.253964, 0.410625, 0.673654, 1.11259, 1.84435", \
            "0.0330456, 0.159895, 0.253965, 0.410625, 0.673661, 1.11259, 1.84435", \
            "0.033126, 0.159864, 0.253929, 0.410607, 0.673681, 1.11258, 1.84434", \
            "0.033292, 0.15998, 0.253984, 0.410538, 0.673632, 1.11264, 1.84439" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.500523, 0.593335, 0.6484, 0.738311, 0.888374, 1.13832, 1.55486", \
            "0.540087, 0.632999, 0.688068, 0.777977, 0.92804, 1.17798, 1.59452", \
            "0.579982, 0.672794, 0.727859, 0.81777, 0.967834, 1.21778, 1.63431", \
            "0.657628, 0.750514, 0.805591, 0.895501, 1.04556, 1.2955, 1.71203", \
            "0.788336, 0.881178, 0.936248, 1.02616, 1.17623, 1.42616, 1.84269", \
            "0.988032, 1.08092, 1.13598, 1.2259, 1.37597, 1.62591, 2.04243", \
            "1.28178, 1.37467, 1.42974, 1.51963, 1.66967, 1.91956, 2.33603" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309616, 0.126174, 0.195918, 0.31341, 0.511753, 0.843111, 1.39571", \
            "0.0304212, 0.126243, 0.195918, 0.313373, 0.511769, 0.843174, 1.39572", \
            "0.0309588, 0.126174, 0.195918, 0.31341, 0.511769, 0.84316, 1.39572", \
            "0.0308013, 0.126198, 0.195877, 0.313408, 0.511756, 0.843163, 1.39572", \
            "0.0309229, 0.126187, 0.195908, 0.313412, 0.511769, 0.843162, 1.39574", \
            "0.0301421, 0.126134, 0.195916, 0.313411, 0.511775, 0.843171, 1.39575", \
            "0.030275, 0.12621, 0.195873, 0.313337, 0.511579, 0.843049, 1.39565" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0461247, 0.0465625, 0.0466533, 0.046726, 0.0466859, 0.0467338, 0.046878", \
            "0.0457068, 0.0460624, 0.0461226, 0.0462173, 0.0462582, 0.0463256, 0.0463703", \
            "0.0453834, 0.0457027, 0.0457809, 0.0458566, 0.0459169, 0.0459745, 0.0460181", \
            "0.0449851, 0.0453123, 0.0453983, 0.0454785, 0.0455324, 0.0455856, 0.045629", \
            "0.0446798, 0.0449943, 0.0450792, 0.0451491, 0.0452073, 0.045257, 0.0453012", \
            "0.044497, 0.0448067, 0.0448891, 0.0449601, 0.0450172, 0.0450624, 0.045104", \
            "0.0446523, 0.0449387, 0.0450097, 0.0450744, 0.0451326, 0.0451757, 0.0452166" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0504758, 0.0508537, 0.0510221, 0.051075, 0.0511187, 0.0510576, 0.0511963", \
            "0.0500352, 0.050421, 0.0504885, 0.0505413, 0.050584, 0.0506041, 0.0506622", \
            "0.0497871, 0.0501585, 0.0502246, 0.0502769, 0.0503197, 0.0503581, 0.0503967", \
            "0.0495883, 0.049952, 0.0500241, 0.0500759, 0.0501174, 0.0501511, 0.0501946", \
            "0.049471, 0.0498237, 0.0498884, 0.0499359, 0.0499768, 0.0500148, 0.0500545", \
            "0.0494279, 0.0497879, 0.0498494, 0.0498967, 0.0499357, 0.0499721, 0.0500079", \
            "0.049678, 0.0500032, 0.0500599, 0.0501011, 0.0501348, 0.050168, 0.0502024" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00851392;
      rise_capacitance : 0.00849472;
      rise_capacitance_range (0.00833193, 0.00853977);
      fall_capacitance : 0.00853312;
      fall_capacitance_range (0.00833037, 0.00854143);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.261543, 0.577081, 1.49219");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.313926, 0.539455, 1.21592");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0231233, 0.0226091, 0.0223345, 0.0220709, 0.0219183, 0.0219385, 0.02231");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0299787, 0.0296226, 0.0293903, 0.0291474, 0.02899, 0.0289781, 0.0292944");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00956782;
      rise_capacitance : 0.00963287;
      rise_capacitance_range (0.00963287, 0.00963287);
      fall_capacitance : 0.00950278;
      fall_capacitance_range (0.00950278, 0.00950278);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0917969, 0.0390331, 0.278678", \
            "-0.298944, -0.168114, 0.0715306", \
            "-0.778234, -0.625599, -0.385954" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.03125, 0.260203, 0.705258", \
            "-0.132288, 0.0639575, 0.509012", \
            "-0.440402, -0.276865, 0.16819" \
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
            "0.151367, 0.0205372, -0.219108", \
            "0.369417, 0.238587, -0.00105781", \
            "0.951412, 0.755167, 0.447052" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.101562, -0.12739, -0.60668", \
            "0.30871, 0.068855, -0.410435", \
            "0.85647, 0.59481, 0.04705" \
          );
        }
      }
    }
  }
  cell (tumble_tfilt_d1) {
    area : 27.2160;
    cell_footprint : "tumble_tfilt_d1";
    cell_leakage_power : 29.2977;
    leakage_power () {
      value : 27.3141;
      when : "!A";
    }
    leakage_power () {
      value : 31.2814;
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
            "0.328344, 0.436835, 0.506795, 0.621006, 0.810995, 1.12677, 1.65261", \
            "0.357851, 0.466142, 0.536041, 0.650236, 0.840239, 1.15606, 1.68196", \
            "0.388705, 0.496966, 0.566833, 0.680988, 0.870993, 1.18684, 1.71277", \
            "0.441257, 0.54948, 0.619326, 0.733466, 0.923454, 1.23931, 1.76526", \
            "0.54351, 0.651477, 0.721331, 0.835512, 1.02557, 1.34152, 1.86755", \
            "0.738668, 0.849259, 0.919254, 1.03367, 1.22358, 1.53933, 2.0653", \
            "1.04466, 1.16756, 1.23763, 1.35202, 1.54273, 1.85977, 2.38663" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0629122, 0.194711, 0.289444, 0.44694, 0.711168, 1.15179, 1.88629", \
            "0.0630532, 0.194684, 0.289421, 0.446975, 0.711204, 1.15183, 1.88628", \
            "0.0629685, 0.194718, 0.289441, 0.446949, 0.711211, 1.15181, 1.88631", \
            "0.0630588, 0.194699, 0.289409, 0.446976, 0.711202, 1.15183, 1.8863", \
            "0.0645279, 0.194772, 0.289477, 0.446984, 0.711218, 1.15183, 1.88631", \
            "0.0824696, 0.201372, 0.293996, 0.449677, 0.712597, 1.15212, 1.88631", \
            "0.119494, 0.218666, 0.305311, 0.457627, 0.719136, 1.1574, 1.88937" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.344389, 0.446016, 0.50849, 0.609706, 0.777523, 1.05609, 1.51965", \
            "0.377983, 0.479464, 0.54194, 0.643168, 0.811035, 1.08965, 1.55323", \
            "0.413764, 0.515215, 0.577679, 0.678915, 0.846799, 1.12542, 1.58901", \
            "0.482212, 0.583671, 0.64611, 0.74732, 0.915195, 1.19383, 1.65744", \
            "0.601524, 0.703192, 0.765678, 0.866919, 1.03482, 1.31349, 1.77713", \
            "0.837444, 0.944358, 1.008, 1.1101, 1.27815, 1.55692, 2.02063", \
            "1.22741, 1.35231, 1.41965, 1.52569, 1.69891, 1.9834, 2.4513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0618628, 0.165717, 0.23894, 0.36094, 0.565988, 0.908301, 1.4791", \
            "0.0618163, 0.16572, 0.238904, 0.360937, 0.565981, 0.908303, 1.47911", \
            "0.0618646, 0.165715, 0.238936, 0.360935, 0.56599, 0.908296, 1.4791", \
            "0.0618292, 0.165716, 0.23891, 0.360937, 0.565991, 0.908315, 1.47912", \
            "0.0619362, 0.165739, 0.23892, 0.360939, 0.565993, 0.908315, 1.47912", \
            "0.0736566, 0.171962, 0.24357, 0.363641, 0.567086, 0.908357, 1.47913", \
            "0.0995686, 0.187529, 0.256304, 0.374729, 0.577392, 0.916706, 1.48335" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00979535, 0.0104618, 0.0106806, 0.0109358, 0.0112643, 0.0117428, 0.012515", \
            "0.00933236, 0.00998001, 0.0101899, 0.0104407, 0.0107707, 0.0112579, 0.0120366", \
            "0.00914561, 0.00978852, 0.00999457, 0.0102422, 0.0105731, 0.0110624, 0.0118454", \
            "0.00902349, 0.00966161, 0.00986366, 0.0101066, 0.0104348, 0.0109274, 0.0117137", \
            "0.00902662, 0.00964432, 0.00985533, 0.0101103, 0.0104521, 0.0109574, 0.0117579", \
            "0.00932939, 0.00992411, 0.0101572, 0.0104438, 0.0108192, 0.0113538, 0.012178", \
            "0.0102161, 0.0107839, 0.0110293, 0.0113441, 0.0117609, 0.0123387, 0.0131993" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171335, 0.0183716, 0.0189514, 0.0196562, 0.0208676, 0.0228334, 0.0260807", \
            "0.0169297, 0.01815, 0.0186598, 0.0194297, 0.0206428, 0.0226261, 0.0258801", \
            "0.0168134, 0.0180264, 0.0185445, 0.0193153, 0.0205236, 0.0225017, 0.0257566", \
            "0.0167196, 0.0179298, 0.0184422, 0.0192091, 0.0204235, 0.0224003, 0.0256569", \
            "0.0168155, 0.0180408, 0.0185629, 0.0193376, 0.0205557, 0.022536, 0.0257973", \
            "0.0175731, 0.0189267, 0.0195062, 0.0203306, 0.021592, 0.0235998, 0.0268783", \
            "0.019426, 0.0209853, 0.0216657, 0.0226003, 0.023972, 0.0260907, 0.0294747" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00514889;
      rise_capacitance : 0.00515738;
      rise_capacitance_range (0.00505983, 0.00517964);
      fall_capacitance : 0.0051404;
      fall_capacitance_range (0.00503362, 0.00514614);
    }
  }
}
