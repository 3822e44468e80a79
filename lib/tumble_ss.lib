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
      value : 12.2177;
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
            "0.185438, 0.288015, 0.344675, 0.435733, 0.586696, 0.837376, 1.25449", \
            "0.215704, 0.318135, 0.374805, 0.46588, 0.616857, 0.867543, 1.28466", \
            "0.247985, 0.350342, 0.407044, 0.498146, 0.649144, 0.899852, 1.31699", \
            "0.315395, 0.417747, 0.47448, 0.565633, 0.716683, 0.967437, 1.38461", \
            "0.431249, 0.539668, 0.596949, 0.688149, 0.839171, 1.08993, 1.50712", \
            "0.596472, 0.717774, 0.776163, 0.868399, 1.0208, 1.27194, 1.68888", \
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
            "0.00330517, 0.00358871, 0.00364087, 0.0036783, 0.00370626, 0.00372756, 0.00374632", \
            "0.00307988, 0.00335252, 0.00340986, 0.0034541, 0.00348582, 0.00350793, 0.00352535", \
            "0.0029685, 0.00321557, 0.00327486, 0.00332568, 0.00336486, 0.00339325, 0.00341454", \
            "0.00282846, 0.00304493, 0.0031054, 0.00316292, 0.00321246, 0.00325119, 0.0032804", \
            "0.00274647, 0.00293012, 0.00298887, 0.00304902, 0.00310638, 0.00315517, 0.00319356", \
            "0.00274688, 0.00289015, 0.00294349, 0.0030017, 0.00306185, 0.00311904, 0.00316742", \
            "0.00290692, 0.00299326, 0.00303732, 0.00309002, 0.00314919, 0.00320877, 0.00326513" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00866759, 0.00898677, 0.00908101, 0.0090817, 0.00915234, 0.00914197, 0.00916759", \
            "0.00850891, 0.00881526, 0.0088711, 0.00891384, 0.00895455, 0.00898342, 0.00900976", \
            "0.00842474, 0.00870743, 0.00876666, 0.00881446, 0.00885678, 0.00888917, 0.00891838", \
            "0.00833669, 0.00858747, 0.00865198, 0.00870925, 0.00875694, 0.00879931, 0.00883502", \
            "0.00828897, 0.00850127, 0.00856872, 0.00863204, 0.00868982, 0.00874077, 0.00878521", \
            "0.00831629, 0.00848246, 0.00854515, 0.00861139, 0.00867693, 0.00873585, 0.00878858", \
            "0.00849954, 0.00859593, 0.00864954, 0.00871242, 0.00877992, 0.00884483, 0.0089032" \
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
            "0.17908, 0.281637, 0.33835, 0.429488, 0.580554, 0.83135, 1.24858", \
            "0.213381, 0.315985, 0.372743, 0.463929, 0.615047, 0.865902, 1.2832", \
            "0.245395, 0.348419, 0.405242, 0.496401, 0.647459, 0.898281, 1.31558", \
            "0.308856, 0.412027, 0.468905, 0.560139, 0.711276, 0.962176, 1.37955", \
            "0.417355, 0.526414, 0.583902, 0.675333, 0.826571, 1.07759, 1.49511", \
            "0.581634, 0.703721, 0.762987, 0.855472, 1.00733, 1.25858, 1.67611", \
            "0.813826, 0.959968, 1.02329, 1.1178, 1.26993, 1.52127, 1.93938" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0396937, 0.136948, 0.205768, 0.322304, 0.520111, 0.851303, 1.40376", \
            "0.0397734, 0.136929, 0.205769, 0.322296, 0.520115, 0.851306, 1.40377", \
            "0.0395351, 0.136711, 0.205319, 0.321582, 0.519225, 0.850406, 1.40293", \
            "0.0398461, 0.136936, 0.205396, 0.321626, 0.519228, 0.850415, 1.40294", \
            "0.0466817, 0.140708, 0.207776, 0.322767, 0.519639, 0.850578, 1.40302", \
            "0.0608928, 0.151232, 0.215656, 0.328114, 0.5227, 0.852162, 1.40364", \
            "0.0851468, 0.174211, 0.233242, 0.339328, 0.529006, 0.856042, 1.40653" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00308025, 0.00335468, 0.00340435, 0.003442, 0.00347298, 0.00349752, 0.00351844", \
            "0.00293153, 0.00319872, 0.00325099, 0.0032922, 0.00332382, 0.00334809, 0.00336875", \
            "0.00243211, 0.00313295, 0.00318781, 0.00323323, 0.00326874, 0.00329713, 0.0033195", \
            "0.0023701, 0.00259986, 0.00309892, 0.00315115, 0.00319398, 0.00322851, 0.00325556", \
            "0.00233195, 0.00253527, 0.00259089, 0.00308476, 0.00313662, 0.00317982, 0.00321516", \
            "0.0027496, 0.00247716, 0.00296747, 0.00302643, 0.00308561, 0.00313848, 0.00318254", \
            "0.00281742, 0.00292684, 0.00297382, 0.00302868, 0.00308871, 0.00314829, 0.00320141" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00856847, 0.00887559, 0.00896775, 0.00897763, 0.00905442, 0.00905474, 0.00908894", \
            "0.00851672, 0.00881745, 0.00887426, 0.00892134, 0.00896869, 0.00900572, 0.00904042", \
            "0.0082104, 0.00849641, 0.00855112, 0.00859607, 0.00863799, 0.00867228, 0.00870465", \
            "0.00818324, 0.00845071, 0.00851061, 0.00856204, 0.00860548, 0.0086461, 0.00868261", \
            "0.00815689, 0.00839884, 0.00846461, 0.00852277, 0.00857432, 0.00862045, 0.00866284", \
            "0.00815993, 0.008355, 0.00841981, 0.00848432, 0.00854473, 0.00859786, 0.00864633", \
            "0.00849766, 0.00835844, 0.00841556, 0.00847935, 0.00854433, 0.0086039, 0.00865643" \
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
            "0.162629, 0.265248, 0.322038, 0.41339, 0.564259, 0.814763, 1.2317", \
            "0.194774, 0.297305, 0.353975, 0.445334, 0.596212, 0.846725, 1.26367", \
            "0.228089, 0.330541, 0.387421, 0.478811, 0.62971, 0.880241, 1.29721", \
            "0.295736, 0.398378, 0.455015, 0.546336, 0.697274, 0.94784, 1.36484", \
            "0.406353, 0.515343, 0.572701, 0.663641, 0.814261, 1.06464, 1.48152", \
            "0.562777, 0.685724, 0.743994, 0.835717, 0.987209, 1.23786, 1.65429", \
            "0.771117, 0.92376, 0.985074, 1.0774, 1.22792, 1.47824, 1.89596" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391468, 0.136745, 0.207548, 0.322578, 0.519179, 0.849888, 1.40232", \
            "0.0392028, 0.136753, 0.207599, 0.322557, 0.519174, 0.849898, 1.40231", \
            "0.0393914, 0.136745, 0.207642, 0.322551, 0.519182, 0.8499, 1.40231", \
            "0.0404055, 0.13687, 0.205369, 0.322655, 0.51921, 0.849904, 1.40231", \
            "0.0510214, 0.141875, 0.208469, 0.323054, 0.51945, 0.850333, 1.40286", \
            "0.0713211, 0.152941, 0.216591, 0.329196, 0.523884, 0.852874, 1.4036", \
            "0.105066, 0.179073, 0.234844, 0.339577, 0.529615, 0.857689, 1.40786" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00341543, 0.00358839, 0.00362273, 0.00364385, 0.00365658, 0.00366365, 0.00366823", \
            "0.00330892, 0.00344626, 0.0034887, 0.00351825, 0.0035355, 0.00354553, 0.00355095", \
            "0.00324857, 0.003355, 0.00340338, 0.00344146, 0.00346734, 0.00348378, 0.00349306", \
            "0.00315367, 0.00325704, 0.00330866, 0.00335455, 0.00339054, 0.00341623, 0.00343128", \
            "0.00313914, 0.00319958, 0.00325152, 0.00330206, 0.0033471, 0.00338178, 0.003406", \
            "0.00317955, 0.00320464, 0.0032527, 0.00330324, 0.00335345, 0.0033966, 0.00343061", \
            "0.00336871, 0.0033475, 0.00338724, 0.00343368, 0.00348399, 0.00353277, 0.00357477" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00672438, 0.00702072, 0.00700799, 0.00702011, 0.00705335, 0.00705458, 0.00706713", \
            "0.00661854, 0.00690706, 0.00687085, 0.00690066, 0.0069246, 0.00694122, 0.00695515", \
            "0.0065681, 0.00683541, 0.00680396, 0.0068405, 0.00686905, 0.00688995, 0.00690731", \
            "0.00650921, 0.00675423, 0.00681177, 0.006782, 0.00681792, 0.00684675, 0.00686995", \
            "0.00649469, 0.00669858, 0.00675918, 0.00681569, 0.00686508, 0.00690668, 0.00694208", \
            "0.00654784, 0.00670118, 0.00675845, 0.00681803, 0.00687488, 0.00692436, 0.00696737", \
            "0.00674664, 0.0068313, 0.00688015, 0.00693667, 0.0069959, 0.00705136, 0.0070392" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00410284;
      rise_capacitance : 0.00412412;
      rise_capacitance_range (0.00399758, 0.00418129);
      fall_capacitance : 0.00408156;
      fall_capacitance_range (0.00398768, 0.00414094);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00372191;
      rise_capacitance : 0.00376206;
      rise_capacitance_range (0.00365382, 0.00380727);
      fall_capacitance : 0.00368176;
      fall_capacitance_range (0.00358853, 0.00373648);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00209184;
      rise_capacitance : 0.00209148;
      rise_capacitance_range (0.00205586, 0.00210168);
      fall_capacitance : 0.0020922;
      fall_capacitance_range (0.0020544, 0.00210306);
    }
  }
  cell (tumble_tdff_1) {
    area : 101.6064;
    cell_footprint : "tumble_tdff_1";
    cell_leakage_power : 63.4182;
    leakage_power () {
      value : 67.5707;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 66.504;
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
      value : 60.9845;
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
            "0.411169, 0.517072, 0.584995, 0.696556, 0.882859, 1.19317, 1.71026", \
            "0.451562, 0.557535, 0.62545, 0.737023, 0.923341, 1.23364, 1.75074", \
            "0.492198, 0.598106, 0.666046, 0.777598, 0.963916, 1.27421, 1.79131", \
            "0.570004, 0.67591, 0.743841, 0.855395, 1.04171, 1.35201, 1.8691", \
            "0.700081, 0.80599, 0.873919, 0.98547, 1.17178, 1.48209, 1.99918", \
            "0.901845, 1.00782, 1.07573, 1.18729, 1.37362, 1.68393, 2.20103", \
            "1.20521, 1.3112, 1.37909, 1.49067, 1.67702, 1.98738, 2.50451" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330456, 0.159884, 0.25395, 0.41062, 0.673561, 1.11253, 1.84432", \
            "0.0327351, 0.159798, 0.253938, 0.41061, 0.673675, 1.11258, 1.84431", \
            "0.0329182, 0.159867, 0.253941, 0.410612, 0.673668, 1.11258, 1.84431", \
            "0.0330619, 0.159889, 0.253964, 0.410625, 0.673654, 1.11259, 1.84435", \
            "0.0330456, 0.159895, 0.253964, 0.410625, 0.673661, 1.11259, 1.84435", \
            "0.033126, 0.159864, 0.253929, 0.410607, 0.673681, 1.11258, 1.84434", \
            "0.033292, 0.15998, 0.253984, 0.410538, 0.673632, 1.11264, 1.84439" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.500522, 0.593334, 0.648398, 0.738308, 0.88837, 1.13831, 1.55483", \
            "0.540087, 0.632998, 0.688066, 0.777975, 0.928036, 1.17798, 1.59449", \
            "0.579982, 0.672793, 0.727858, 0.817767, 0.967829, 1.21777, 1.63429", \
            "0.657628, 0.750513, 0.805589, 0.895498, 1.04556, 1.2955, 1.71202", \
            "0.788336, 0.881177, 0.936247, 1.02616, 1.17622, 1.42616, 1.84268", \
            "0.988032, 1.08092, 1.13598, 1.2259, 1.37596, 1.6259, 2.04242", \
            "1.28178, 1.37466, 1.42974, 1.51963, 1.66967, 1.91955, 2.33602" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309616, 0.126174, 0.195918, 0.31341, 0.511753, 0.843111, 1.39571", \
            "0.0304212, 0.126243, 0.195918, 0.313372, 0.511769, 0.843174, 1.39572", \
            "0.0309588, 0.126174, 0.195918, 0.31341, 0.511769, 0.84316, 1.39572", \
            "0.0308013, 0.126198, 0.195877, 0.313408, 0.511756, 0.843163, 1.39572", \
            "0.0309229, 0.126188, 0.195908, 0.313412, 0.511769, 0.843162, 1.39574", \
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
            "0.0462245, 0.0464472, 0.0466333, 0.0467069, 0.0467639, 0.0468104, 0.0468512", \
            "0.0457065, 0.0460206, 0.0461262, 0.0461992, 0.0462561, 0.0463022, 0.0463426", \
            "0.0453714, 0.0456947, 0.0457755, 0.0458482, 0.0459048, 0.0459508, 0.045992", \
            "0.0449848, 0.045299, 0.0453883, 0.0454604, 0.0455167, 0.0455621, 0.0456027", \
            "0.0446824, 0.0449825, 0.0450641, 0.0451341, 0.0451889, 0.0452341, 0.0452737", \
            "0.0445056, 0.0447981, 0.0448756, 0.0449417, 0.0449948, 0.045038, 0.0450781", \
            "0.0446518, 0.0449311, 0.0449999, 0.0450615, 0.0451121, 0.0451535, 0.0451904" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0504738, 0.0508378, 0.0510022, 0.0509523, 0.0510925, 0.0511295, 0.051169", \
            "0.0500533, 0.0504052, 0.0504497, 0.0504992, 0.0505387, 0.0505952, 0.0506336", \
            "0.0497859, 0.0501419, 0.0501945, 0.0502534, 0.0502933, 0.0503299, 0.0503683", \
            "0.0495804, 0.0499371, 0.0499996, 0.0500481, 0.0500934, 0.0501287, 0.0501655", \
            "0.049473, 0.0498071, 0.0498708, 0.0499172, 0.049955, 0.0499903, 0.0500259", \
            "0.0494286, 0.0497641, 0.0498335, 0.0498769, 0.0499136, 0.0499466, 0.049981", \
            "0.0496776, 0.049995, 0.050055, 0.050093, 0.050117, 0.0501444, 0.0501753" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00849433;
      rise_capacitance : 0.00849471;
      rise_capacitance_range (0.00833104, 0.00853963);
      fall_capacitance : 0.00849395;
      fall_capacitance_range (0.00832315, 0.00854036);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.264453, 0.578521, 1.49277");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.316836, 0.545295, 1.23107");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.023122, 0.0226073, 0.0223333, 0.0220697, 0.0219173, 0.0219377, 0.0223096");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.029979, 0.0296236, 0.0293955, 0.0291475, 0.0289903, 0.0289785, 0.0292947");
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
            "-0.0927734, 0.0380566, 0.294819", \
            "-0.289018, -0.174542, 0.0822203", \
            "-0.751191, -0.620361, -0.363598" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0302734, 0.259226, 0.721398", \
            "-0.133264, 0.0793347, 0.541507", \
            "-0.441379, -0.277842, 0.184331" \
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
            "0.150391, 0.0195606, -0.185849", \
            "0.379343, 0.232159, -0.0246031", \
            "0.944221, 0.747976, 0.439861" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.103516, -0.125437, -0.587609", \
            "0.316114, 0.0708081, -0.391364", \
            "0.880992, 0.602978, 0.0894531" \
          );
        }
      }
    }
  }
  cell (tumble_tdfr_1) {
    area : 123.3792;
    cell_footprint : "tumble_tdfr_1";
    cell_leakage_power : 67.5122;
    leakage_power () {
      value : 67.5708;
      when : "!CLK&!D&RN&!Q";
    }
    leakage_power () {
      value : 66.9909;
      when : "!CLK&D&RN&!Q";
    }
    leakage_power () {
      value : 63.9907;
      when : "CLK&!D&RN&!Q";
    }
    leakage_power () {
      value : 59.2287;
      when : "CLK&D&RN&!Q";
    }
    leakage_power () {
      value : 69.0972;
      when : "!CLK&!D&RN&Q";
    }
    leakage_power () {
      value : 64.6139;
      when : "!CLK&D&RN&Q";
    }
    leakage_power () {
      value : 71.5908;
      when : "CLK&!D&RN&Q";
    }
    leakage_power () {
      value : 62.9197;
      when : "CLK&D&RN&Q";
    }
    leakage_power () {
      value : 74.2366;
      when : "!CLK&!D&!RN&!Q";
    }
    leakage_power () {
      value : 73.909;
      when : "!CLK&D&!RN&!Q";
    }
    leakage_power () {
      value : 70.3801;
      when : "CLK&!D&!RN&!Q";
    }
    leakage_power () {
      value : 65.6181;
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
            "0.440472, 0.54616, 0.614165, 0.72577, 0.912076, 1.22235, 1.73942", \
            "0.480767, 0.586505, 0.654523, 0.766126, 0.952447, 1.26272, 1.77979", \
            "0.521929, 0.627618, 0.695629, 0.807235, 0.993552, 1.30383, 1.82089", \
            "0.600736, 0.706426, 0.77444, 0.886041, 1.07236, 1.38264, 1.8997", \
            "0.732269, 0.837992, 0.906019, 1.01761, 1.20394, 1.51422, 2.03129", \
            "0.936949, 1.04273, 1.11075, 1.22235, 1.40866, 1.71896, 2.23603", \
            "1.24694, 1.35273, 1.42071, 1.5323, 1.71865, 2.02899, 2.54609" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329664, 0.1599, 0.25405, 0.410697, 0.673645, 1.11253, 1.84427", \
            "0.0325772, 0.159782, 0.254015, 0.410675, 0.673675, 1.11253, 1.84426", \
            "0.0328615, 0.159892, 0.254027, 0.41069, 0.673662, 1.11254, 1.84428", \
            "0.0329419, 0.159903, 0.254044, 0.410693, 0.673657, 1.11254, 1.84429", \
            "0.0327119, 0.159874, 0.25402, 0.410679, 0.673673, 1.11253, 1.84429", \
            "0.0326099, 0.15993, 0.254079, 0.410712, 0.673658, 1.11255, 1.84429", \
            "0.0332001, 0.159975, 0.254082, 0.410705, 0.673617, 1.11257, 1.84432" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.52541, 0.618356, 0.673451, 0.763387, 0.913475, 1.16344, 1.57997", \
            "0.564521, 0.657411, 0.712505, 0.802442, 0.952531, 1.2025, 1.61904", \
            "0.603749, 0.69668, 0.751767, 0.841704, 0.991796, 1.24177, 1.6583", \
            "0.68122, 0.774103, 0.829182, 0.919121, 1.06922, 1.31919, 1.73573", \
            "0.813002, 0.905935, 0.961024, 1.05096, 1.20105, 1.45102, 1.86757", \
            "1.01662, 1.10954, 1.16463, 1.25457, 1.40466, 1.65463, 2.07118", \
            "1.31841, 1.41131, 1.46638, 1.5563, 1.70637, 1.9563, 2.37282" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303058, 0.126219, 0.1959, 0.313359, 0.511727, 0.843125, 1.39566", \
            "0.0308736, 0.126168, 0.195885, 0.313391, 0.511733, 0.843122, 1.3957", \
            "0.0305583, 0.126213, 0.195905, 0.313355, 0.511742, 0.843139, 1.3957", \
            "0.030853, 0.12615, 0.195918, 0.31338, 0.511744, 0.843136, 1.3957", \
            "0.0305064, 0.126216, 0.195905, 0.313351, 0.511741, 0.843138, 1.3957", \
            "0.030475, 0.126179, 0.195893, 0.313391, 0.511735, 0.843123, 1.3957", \
            "0.030704, 0.126176, 0.195882, 0.313315, 0.511598, 0.843047, 1.39563" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0519367, 0.0521738, 0.0523873, 0.0524775, 0.0525545, 0.0526205, 0.0526811", \
            "0.0512765, 0.0516167, 0.0517388, 0.0518284, 0.0519041, 0.0519698, 0.0520299", \
            "0.0508085, 0.0511481, 0.0512514, 0.0513401, 0.0514168, 0.0514823, 0.0515422", \
            "0.050229, 0.0505646, 0.0506688, 0.0507568, 0.0508321, 0.050897, 0.050957", \
            "0.0498022, 0.0501207, 0.0502157, 0.0503009, 0.0503746, 0.0504382, 0.0504977", \
            "0.0495099, 0.0498287, 0.0499198, 0.0499994, 0.0500703, 0.0501318, 0.0501895", \
            "0.0495985, 0.0498899, 0.0499697, 0.0500414, 0.0501066, 0.0501638, 0.0502183" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0534037, 0.0537754, 0.0539553, 0.0538978, 0.0540575, 0.0541029, 0.0541501", \
            "0.0528296, 0.0531937, 0.0532388, 0.0532933, 0.0533395, 0.0534066, 0.0534536", \
            "0.0524213, 0.0527857, 0.05284, 0.052905, 0.0529519, 0.0529968, 0.0530438", \
            "0.0520419, 0.052388, 0.0524534, 0.0525067, 0.0525588, 0.0526032, 0.0526491", \
            "0.0517865, 0.0521261, 0.052193, 0.0522437, 0.0522881, 0.0523317, 0.0523767", \
            "0.0516008, 0.0519419, 0.0520008, 0.0520482, 0.0520912, 0.052132, 0.052177", \
            "0.0517078, 0.0520239, 0.0520884, 0.0521305, 0.0521629, 0.0521918, 0.0522306" \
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
            "0.670318, 0.762442, 0.817482, 0.907397, 1.05747, 1.30742, 1.72394", \
            "0.709039, 0.801236, 0.856262, 0.94618, 1.09626, 1.34621, 1.76273", \
            "0.744103, 0.83631, 0.89134, 0.981257, 1.13133, 1.38128, 1.79781", \
            "0.809884, 0.902005, 0.957041, 1.04696, 1.19703, 1.44698, 1.8635", \
            "0.936888, 1.02908, 1.08413, 1.17405, 1.32412, 1.57407, 1.99059", \
            "1.17001, 1.26219, 1.31721, 1.40713, 1.55721, 1.80716, 2.22369", \
            "1.53836, 1.63057, 1.68561, 1.77556, 1.92568, 2.17568, 2.59221" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301065, 0.1258, 0.19568, 0.313314, 0.511704, 0.843074, 1.39568", \
            "0.0297482, 0.125816, 0.195711, 0.313292, 0.511731, 0.843143, 1.39571", \
            "0.0296207, 0.12583, 0.195706, 0.313284, 0.51173, 0.843144, 1.39571", \
            "0.0301142, 0.12579, 0.195692, 0.313313, 0.511724, 0.843127, 1.39571", \
            "0.0298861, 0.12581, 0.195667, 0.313306, 0.511707, 0.843134, 1.3957", \
            "0.0299428, 0.125782, 0.195716, 0.313304, 0.511732, 0.843142, 1.39571", \
            "0.0299056, 0.125835, 0.19577, 0.313386, 0.511818, 0.843227, 1.39575" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0576528, 0.058034, 0.0581024, 0.0581572, 0.0582018, 0.058244, 0.0582867", \
            "0.057269, 0.057652, 0.0577197, 0.0577739, 0.0578188, 0.0578609, 0.0579034", \
            "0.0570718, 0.0574518, 0.0575186, 0.057572, 0.0576165, 0.0576582, 0.0577009", \
            "0.0568696, 0.0572407, 0.0573064, 0.0573584, 0.057402, 0.0574434, 0.0574851", \
            "0.0564661, 0.0568124, 0.0568755, 0.0569255, 0.0569674, 0.0570075, 0.0570485", \
            "0.056034, 0.0563875, 0.0564468, 0.056493, 0.0565318, 0.0565693, 0.056609", \
            "0.056007, 0.0563263, 0.0563803, 0.0564211, 0.0564561, 0.056489, 0.056525" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0111099;
      rise_capacitance : 0.0111106;
      rise_capacitance_range (0.0108839, 0.0111708);
      fall_capacitance : 0.0111092;
      fall_capacitance_range (0.0108752, 0.0111717);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.281914, 0.591344, 1.5363");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.322656, 0.566212, 1.24284");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0240852, 0.0234085, 0.0229998, 0.0225672, 0.0222687, 0.0221602, 0.0224297");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0344294, 0.033965, 0.0336272, 0.0332253, 0.0329253, 0.032784, 0.0329907");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.012554;
      rise_capacitance : 0.0126368;
      rise_capacitance_range (0.0126368, 0.0126368);
      fall_capacitance : 0.0124712;
      fall_capacitance_range (0.0124712, 0.0124712);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.113281, 0.0339025, 0.290665", \
            "-0.32588, -0.19505, 0.0617125", \
            "-0.839405, -0.692221, -0.435459" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0566406, 0.285593, 0.747766", \
            "-0.106897, 0.105702, 0.567874", \
            "-0.363659, -0.200122, 0.210698" \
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
            "0.182617, 0.0517872, -0.204975", \
            "0.41157, 0.264386, 0.00762344", \
            "1.0278, 0.831555, 0.52344" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0830078, -0.145945, -0.608117", \
            "0.295607, 0.0503003, -0.411872", \
            "0.860484, 0.566117, 0.0525916" \
          );
        }
      }
    }
    pin (RN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130195;
      rise_capacitance : 0.0126404;
      rise_capacitance_range (0.0122519, 0.0127796);
      fall_capacitance : 0.0133986;
      fall_capacitance_range (0.0129219, 0.0136403);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.148438, -0.393744, -0.958621", \
            "-0.197499, -0.426451, -0.991329", \
            "0.161969, -0.246875, -1.17122" \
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
            "0.285156, 0.530463, 1.09534", \
            "0.448694, 0.677646, 1.24252", \
            "0.962219, 1.09305, 1.60657" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.311016, 0.756117, 1.83704");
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
            "0.344389, 0.446016, 0.50849, 0.609705, 0.777514, 1.05605, 1.51951", \
            "0.377983, 0.479464, 0.54194, 0.643167, 0.81103, 1.08962, 1.55312", \
            "0.413764, 0.515215, 0.577679, 0.678914, 0.846796, 1.12539, 1.58891", \
            "0.482212, 0.583671, 0.64611, 0.74732, 0.915194, 1.19382, 1.65738", \
            "0.601524, 0.703192, 0.765678, 0.866919, 1.03482, 1.31348, 1.7771", \
            "0.837444, 0.944358, 1.008, 1.1101, 1.27815, 1.55691, 2.02062", \
            "1.22741, 1.35231, 1.41965, 1.52569, 1.69891, 1.9834, 2.4513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0618628, 0.165717, 0.23894, 0.36094, 0.565988, 0.908301, 1.4791", \
            "0.0618163, 0.16572, 0.238904, 0.360937, 0.565981, 0.908304, 1.47911", \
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
            "0.00980065, 0.0104618, 0.0106805, 0.0109329, 0.0112636, 0.0117434, 0.0125148", \
            "0.00933348, 0.00998001, 0.01019, 0.01044, 0.0107708, 0.0112568, 0.0120361", \
            "0.00914403, 0.00978842, 0.0099944, 0.0102422, 0.0105729, 0.0110616, 0.0118448", \
            "0.00902288, 0.00966162, 0.00986367, 0.0101066, 0.0104352, 0.0109265, 0.011714", \
            "0.00902601, 0.00964432, 0.00985534, 0.0101102, 0.0104518, 0.0109578, 0.0117573", \
            "0.00932938, 0.00992412, 0.0101572, 0.0104437, 0.0108195, 0.0113538, 0.0121766", \
            "0.0102161, 0.010784, 0.0110293, 0.0113441, 0.011761, 0.012338, 0.013199" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171322, 0.0183681, 0.0189647, 0.0196628, 0.0209332, 0.0228361, 0.026087", \
            "0.0169296, 0.0181383, 0.0186602, 0.0194302, 0.0206568, 0.0226299, 0.0258872", \
            "0.0168139, 0.0180178, 0.0185376, 0.0193047, 0.0205308, 0.0225067, 0.0257656", \
            "0.0167181, 0.0179262, 0.0184422, 0.0192093, 0.0204249, 0.0224053, 0.0256683", \
            "0.0168112, 0.0180381, 0.0185628, 0.0193359, 0.0205565, 0.0225403, 0.0258096", \
            "0.0175764, 0.0189267, 0.0195071, 0.0203301, 0.0215898, 0.0236019, 0.0268906", \
            "0.019426, 0.020982, 0.0216657, 0.0225998, 0.0239724, 0.0260911, 0.0294792" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00513989;
      rise_capacitance : 0.00515738;
      rise_capacitance_range (0.00505894, 0.0051796);
      fall_capacitance : 0.0051224;
      fall_capacitance_range (0.00502452, 0.00515537);
    }
  }
}
