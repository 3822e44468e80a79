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
    cell_leakage_power : 8.61078;
    leakage_power () {
      value : 11.5906;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 10.636;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 9.40845;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 7.51551;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 9.36967;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 8.88574;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 6.40348;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 5.07678;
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
            "0.1757, 0.289636, 0.358231, 0.470376, 0.657312, 0.968202, 1.48585", \
            "0.210174, 0.324476, 0.393091, 0.505265, 0.692218, 1.00311, 1.52075", \
            "0.245073, 0.359284, 0.427897, 0.540095, 0.727085, 1.03801, 1.55566", \
            "0.316856, 0.430887, 0.499467, 0.611709, 0.798742, 1.10973, 1.62743", \
            "0.445797, 0.564317, 0.63275, 0.744815, 0.931778, 1.24276, 1.76048", \
            "0.639195, 0.771368, 0.840106, 0.952204, 1.13921, 1.44976, 1.96724", \
            "0.916762, 1.0793, 1.14935, 1.26065, 1.44664, 1.75715, 2.27467" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422311, 0.168707, 0.261887, 0.418246, 0.681334, 1.12027, 1.85196", \
            "0.0422196, 0.168706, 0.261886, 0.418245, 0.681335, 1.12027, 1.85197", \
            "0.0422249, 0.168731, 0.261894, 0.418246, 0.681332, 1.12027, 1.85197", \
            "0.0425012, 0.168788, 0.261887, 0.418228, 0.681317, 1.12026, 1.85196", \
            "0.0527783, 0.171149, 0.262881, 0.418422, 0.681365, 1.12027, 1.85196", \
            "0.0741479, 0.180495, 0.268761, 0.421994, 0.683368, 1.12122, 1.85212", \
            "0.109648, 0.204331, 0.283158, 0.429413, 0.687751, 1.12482, 1.85488" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.223729, 0.334949, 0.393208, 0.485225, 0.63664, 0.88756, 1.30482", \
            "0.254933, 0.366476, 0.424746, 0.516775, 0.668199, 0.919124, 1.33639", \
            "0.287763, 0.399243, 0.457525, 0.549565, 0.701008, 0.951949, 1.36923", \
            "0.356121, 0.467503, 0.525805, 0.617885, 0.769368, 1.02035, 1.43767", \
            "0.486517, 0.601291, 0.659725, 0.751858, 0.903368, 1.15438, 1.57175", \
            "0.681441, 0.810793, 0.870813, 0.963926, 1.11616, 1.36685, 1.78395", \
            "0.952549, 1.1122, 1.17571, 1.26985, 1.42146, 1.67244, 2.0906" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04935, 0.147181, 0.214882, 0.329937, 0.526583, 0.85724, 1.40958", \
            "0.0493344, 0.147244, 0.214873, 0.329981, 0.52659, 0.857238, 1.40959", \
            "0.0493765, 0.147294, 0.214874, 0.329987, 0.526586, 0.857232, 1.40959", \
            "0.0495122, 0.147363, 0.214932, 0.329996, 0.526583, 0.857229, 1.40959", \
            "0.0572814, 0.149665, 0.216176, 0.330522, 0.526784, 0.85731, 1.40962", \
            "0.0794544, 0.162956, 0.226273, 0.337605, 0.53081, 0.859249, 1.41003", \
            "0.117257, 0.192248, 0.247611, 0.350998, 0.539166, 0.865867, 1.41518" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00328199, 0.00356949, 0.00362673, 0.00367086, 0.00370422, 0.00372904, 0.00374947", \
            "0.00317509, 0.00343946, 0.00349983, 0.00354828, 0.00358422, 0.00360877, 0.00362894", \
            "0.00311158, 0.00335554, 0.00341559, 0.00346803, 0.00350862, 0.00353838, 0.00356133", \
            "0.00302705, 0.00324419, 0.00330435, 0.0033623, 0.00341227, 0.00345139, 0.0034812", \
            "0.00296113, 0.003139, 0.00319613, 0.00325574, 0.00331267, 0.00336166, 0.00340084", \
            "0.0029498, 0.00308326, 0.00313445, 0.00319125, 0.00325087, 0.00330718, 0.00335525", \
            "0.00303916, 0.00311046, 0.00315225, 0.0032029, 0.00326045, 0.00331895, 0.00337457" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0071557, 0.00741436, 0.00750477, 0.00751748, 0.00758255, 0.00757936, 0.00760264", \
            "0.00705532, 0.00733399, 0.00739355, 0.00743938, 0.00748007, 0.00750822, 0.00753206", \
            "0.00699921, 0.00726704, 0.00732772, 0.00737676, 0.00741812, 0.00744888, 0.00747498", \
            "0.00693844, 0.00717735, 0.00724046, 0.00729655, 0.00734261, 0.00738214, 0.00741427", \
            "0.00689479, 0.00709486, 0.00715957, 0.00722119, 0.00727705, 0.00732555, 0.00736682", \
            "0.00690516, 0.00705287, 0.00711202, 0.00717546, 0.0072385, 0.00729498, 0.00734519", \
            "0.00701895, 0.00708923, 0.00713836, 0.00719722, 0.00726139, 0.00732362, 0.00737963" \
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
            "0.178321, 0.292289, 0.36086, 0.473021, 0.659947, 0.970843, 1.48849", \
            "0.215559, 0.329932, 0.39852, 0.510688, 0.697624, 1.00852, 1.52616", \
            "0.250701, 0.365, 0.43359, 0.545775, 0.732735, 1.04365, 1.5613", \
            "0.320706, 0.434863, 0.503456, 0.615669, 0.802676, 1.11363, 1.63132", \
            "0.447613, 0.565336, 0.63386, 0.745991, 0.932981, 1.24396, 1.76167", \
            "0.648624, 0.776856, 0.845927, 0.958183, 1.14512, 1.45577, 1.97331", \
            "0.948832, 1.10039, 1.17095, 1.28312, 1.46966, 1.78028, 2.29762" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0422141, 0.168761, 0.261896, 0.418246, 0.681334, 1.12027, 1.85196", \
            "0.0422279, 0.168734, 0.261865, 0.418223, 0.681346, 1.12027, 1.85196", \
            "0.0422245, 0.168726, 0.261855, 0.418214, 0.681346, 1.12027, 1.85196", \
            "0.0423844, 0.168723, 0.261837, 0.418196, 0.681337, 1.12026, 1.85196", \
            "0.0490173, 0.170529, 0.262607, 0.418373, 0.681361, 1.12028, 1.85197", \
            "0.0638134, 0.178101, 0.267517, 0.421212, 0.682758, 1.12089, 1.85208", \
            "0.0923664, 0.19629, 0.279245, 0.427839, 0.686756, 1.12373, 1.85399" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.223361, 0.334594, 0.392907, 0.485, 0.636508, 0.887533, 1.30491", \
            "0.257876, 0.370425, 0.42901, 0.521256, 0.672812, 0.923873, 1.3413", \
            "0.291213, 0.403814, 0.462437, 0.554741, 0.706365, 0.957502, 1.37502", \
            "0.356395, 0.468933, 0.527594, 0.619946, 0.771639, 1.02285, 1.44044", \
            "0.476875, 0.593041, 0.651949, 0.744438, 0.896222, 1.14754, 1.56526", \
            "0.666776, 0.796109, 0.85724, 0.951113, 1.10366, 1.3549, 1.77261", \
            "0.944892, 1.10051, 1.16607, 1.26254, 1.41578, 1.66757, 2.08599" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0493702, 0.14719, 0.214889, 0.329942, 0.526584, 0.857239, 1.40958", \
            "0.048998, 0.147278, 0.214778, 0.329491, 0.525821, 0.856352, 1.40872", \
            "0.0490193, 0.147307, 0.214788, 0.329493, 0.525827, 0.856355, 1.40872", \
            "0.0491231, 0.147451, 0.214791, 0.329553, 0.525839, 0.856355, 1.40873", \
            "0.0549275, 0.149688, 0.216123, 0.330106, 0.526078, 0.856468, 1.40879", \
            "0.069958, 0.161788, 0.225753, 0.336774, 0.529616, 0.857995, 1.40913", \
            "0.0996107, 0.187059, 0.24601, 0.350876, 0.538489, 0.86371, 1.41281" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00320261, 0.00348374, 0.00354022, 0.00358381, 0.00361782, 0.00364372, 0.00366415", \
            "0.00310408, 0.00337185, 0.00343028, 0.00347689, 0.00351198, 0.00353769, 0.00355766", \
            "0.00306452, 0.00331494, 0.00337368, 0.003423, 0.0034611, 0.00348978, 0.00351165", \
            "0.00301407, 0.00324452, 0.00330467, 0.00335949, 0.00340471, 0.00343951, 0.00346608", \
            "0.00296846, 0.00316189, 0.00322075, 0.00327939, 0.00333211, 0.00337678, 0.00341056", \
            "0.00294722, 0.00309914, 0.00315281, 0.00321091, 0.00327031, 0.0033223, 0.00336605", \
            "0.00298161, 0.00307838, 0.0031232, 0.00317611, 0.00323453, 0.00329303, 0.00334649" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0070783, 0.00734515, 0.0074316, 0.00745152, 0.00751795, 0.00752297, 0.00755145", \
            "0.00685869, 0.00714294, 0.00720005, 0.00724425, 0.00728399, 0.00731279, 0.00733824", \
            "0.00683368, 0.00711154, 0.00716966, 0.00721582, 0.00725511, 0.00728541, 0.00731245", \
            "0.00680457, 0.00706145, 0.00712257, 0.00717422, 0.00721583, 0.00725216, 0.00728337", \
            "0.00677812, 0.00700242, 0.00706696, 0.00712454, 0.00717426, 0.0072169, 0.00725461", \
            "0.00677185, 0.00694839, 0.00701014, 0.0070725, 0.00713066, 0.00718084, 0.00722565", \
            "0.00681715, 0.00692408, 0.00697709, 0.00703734, 0.00709948, 0.00715664, 0.00720661" \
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
            "0.156186, 0.272049, 0.340458, 0.452221, 0.638706, 0.949162, 1.46638", \
            "0.191556, 0.307613, 0.37605, 0.487844, 0.674347, 0.984813, 1.50204", \
            "0.227111, 0.343088, 0.411542, 0.523372, 0.709914, 1.02042, 1.53766", \
            "0.299224, 0.414908, 0.483373, 0.595229, 0.781831, 1.09239, 1.60967", \
            "0.42247, 0.543814, 0.612253, 0.723872, 0.910326, 1.22085, 1.73813", \
            "0.604903, 0.742627, 0.811874, 0.923541, 1.10993, 1.41981, 1.93671", \
            "0.863829, 1.03588, 1.10865, 1.22026, 1.40542, 1.71496, 2.23161" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0412728, 0.169642, 0.261623, 0.417227, 0.680051, 1.11899, 1.85073", \
            "0.0412638, 0.169664, 0.261626, 0.417226, 0.680048, 1.11899, 1.85073", \
            "0.0412189, 0.169699, 0.261632, 0.417224, 0.680056, 1.11899, 1.85072", \
            "0.0422985, 0.169872, 0.261674, 0.417219, 0.680069, 1.11898, 1.85072", \
            "0.054342, 0.174017, 0.26362, 0.417772, 0.680118, 1.11898, 1.85072", \
            "0.0773395, 0.187873, 0.271988, 0.422308, 0.682257, 1.11986, 1.85074", \
            "0.115126, 0.222449, 0.294013, 0.433629, 0.687742, 1.12333, 1.85318" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.201487, 0.313123, 0.371435, 0.463363, 0.614551, 0.8652, 1.28226", \
            "0.234098, 0.346045, 0.40437, 0.496303, 0.647498, 0.898154, 1.31515", \
            "0.267795, 0.379685, 0.438025, 0.529972, 0.681188, 0.931862, 1.34888", \
            "0.337072, 0.448857, 0.50722, 0.599205, 0.75046, 1.00117, 1.41829", \
            "0.464567, 0.580449, 0.638948, 0.730924, 0.882122, 1.1328, 1.54985", \
            "0.651856, 0.782969, 0.843086, 0.935981, 1.08777, 1.33793, 1.75453", \
            "0.910078, 1.07315, 1.13709, 1.23129, 1.38246, 1.63267, 2.04984" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0490159, 0.147296, 0.214791, 0.329524, 0.525834, 0.856354, 1.40813", \
            "0.0489449, 0.14737, 0.214765, 0.329539, 0.525833, 0.856348, 1.40872", \
            "0.0489838, 0.147412, 0.214774, 0.329544, 0.52583, 0.856344, 1.40873", \
            "0.0491381, 0.147477, 0.214802, 0.32954, 0.525817, 0.856332, 1.40814", \
            "0.0585062, 0.150433, 0.216372, 0.330122, 0.525924, 0.856296, 1.40866", \
            "0.081895, 0.164257, 0.226869, 0.337424, 0.529862, 0.857967, 1.40876", \
            "0.121336, 0.195579, 0.249989, 0.351993, 0.53874, 0.864284, 1.41322" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00336466, 0.0035804, 0.00362317, 0.0036525, 0.00367182, 0.00368241, 0.00368975", \
            "0.00331348, 0.00350037, 0.00354757, 0.00358187, 0.00360366, 0.00361722, 0.00362397", \
            "0.00327602, 0.00344, 0.00349022, 0.003531, 0.00356035, 0.00357814, 0.00358877", \
            "0.00322072, 0.0033563, 0.003409, 0.00345691, 0.00349543, 0.00352248, 0.00353995", \
            "0.00318673, 0.00328631, 0.00333782, 0.00338912, 0.00343579, 0.00347182, 0.00349847", \
            "0.00320087, 0.00325876, 0.00330552, 0.00335552, 0.00340639, 0.00345082, 0.00348637", \
            "0.00331052, 0.00330885, 0.00334665, 0.00339179, 0.00344189, 0.00349067, 0.00353441" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00575381, 0.00602146, 0.00608424, 0.00611053, 0.00614977, 0.00616011, 0.00609891", \
            "0.00568861, 0.00595931, 0.00601127, 0.00605038, 0.0060813, 0.00610367, 0.0061214", \
            "0.00565398, 0.00591056, 0.00596441, 0.0060071, 0.00604058, 0.00606591, 0.00608617", \
            "0.00561216, 0.00584113, 0.00589893, 0.00594926, 0.00598968, 0.00602256, 0.00596774", \
            "0.00558814, 0.00577932, 0.00583892, 0.00589552, 0.00594528, 0.00598705, 0.00602222", \
            "0.00561443, 0.00575195, 0.00580709, 0.00586561, 0.00592222, 0.00597204, 0.00601549", \
            "0.00574065, 0.00579942, 0.00584479, 0.00589883, 0.00595688, 0.00601228, 0.00606119" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00295403;
      rise_capacitance : 0.00297051;
      rise_capacitance_range (0.00287716, 0.0030156);
      fall_capacitance : 0.00293754;
      fall_capacitance_range (0.00286772, 0.00297853);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00292452;
      rise_capacitance : 0.00294826;
      rise_capacitance_range (0.00287972, 0.00297296);
      fall_capacitance : 0.00290078;
      fall_capacitance_range (0.00282923, 0.00293799);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00147563;
      rise_capacitance : 0.00147551;
      rise_capacitance_range (0.00144931, 0.0014828);
      fall_capacitance : 0.00147575;
      fall_capacitance_range (0.00144788, 0.00148397);
    }
  }
  cell (tumble_tdff_1) {
    area : 107.0496;
    cell_footprint : "tumble_tdff_1";
    cell_leakage_power : 63.4183;
    leakage_power () {
      value : 67.5708;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 66.5041;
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
      value : 65.955;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 60.9843;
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
            "0.39987, 0.504768, 0.572652, 0.684193, 0.87049, 1.18079, 1.69789", \
            "0.440205, 0.545544, 0.613475, 0.725003, 0.911306, 1.2216, 1.7387", \
            "0.480748, 0.586163, 0.654072, 0.76561, 0.951906, 1.26219, 1.77929", \
            "0.558438, 0.663861, 0.731764, 0.843306, 1.0296, 1.33989, 1.85699", \
            "0.688316, 0.793753, 0.861655, 0.973195, 1.15948, 1.46978, 1.98687", \
            "0.890117, 0.99559, 1.0635, 1.17506, 1.36136, 1.67166, 2.18876", \
            "1.19314, 1.29861, 1.36649, 1.47808, 1.66445, 1.97487, 2.49203" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312833, 0.159773, 0.253897, 0.410472, 0.673576, 1.11254, 1.84433", \
            "0.0313153, 0.159714, 0.253876, 0.410584, 0.673672, 1.11258, 1.84432", \
            "0.0313139, 0.159791, 0.25394, 0.410624, 0.673656, 1.11254, 1.84433", \
            "0.0312817, 0.159777, 0.253947, 0.410626, 0.67367, 1.1126, 1.84436", \
            "0.031315, 0.159792, 0.253953, 0.41063, 0.673669, 1.1126, 1.84434", \
            "0.0312725, 0.159873, 0.253981, 0.410656, 0.673671, 1.11259, 1.84436", \
            "0.0314915, 0.15987, 0.254002, 0.410605, 0.673781, 1.11277, 1.84448" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.487694, 0.579184, 0.634186, 0.724063, 0.874109, 1.12404, 1.54055", \
            "0.5266, 0.618555, 0.673546, 0.763424, 0.913472, 1.16341, 1.57992", \
            "0.566167, 0.658213, 0.713213, 0.80309, 0.953137, 1.20307, 1.61958", \
            "0.643838, 0.735878, 0.790867, 0.880747, 1.0308, 1.28073, 1.69724", \
            "0.77449, 0.866551, 0.921548, 1.01143, 1.16148, 1.41141, 1.82792", \
            "0.973874, 1.06582, 1.12083, 1.21071, 1.36076, 1.61069, 2.0272", \
            "1.26695, 1.35893, 1.41389, 1.50372, 1.65369, 1.90348, 2.31986" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0292693, 0.125876, 0.195729, 0.313317, 0.511676, 0.843137, 1.39572", \
            "0.0293344, 0.12582, 0.195741, 0.313354, 0.511765, 0.843168, 1.39573", \
            "0.0293296, 0.125884, 0.195736, 0.313327, 0.511766, 0.843189, 1.39575", \
            "0.0292665, 0.125876, 0.195747, 0.313326, 0.511772, 0.843185, 1.39573", \
            "0.0293282, 0.125889, 0.195744, 0.313318, 0.511772, 0.843191, 1.39575", \
            "0.0292798, 0.125841, 0.19571, 0.31333, 0.511768, 0.843192, 1.39575", \
            "0.0292557, 0.125755, 0.195647, 0.313168, 0.511393, 0.842827, 1.3955" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0445293, 0.0447931, 0.0449888, 0.0450599, 0.0451158, 0.0451612, 0.0452019", \
            "0.0440781, 0.0443906, 0.0444968, 0.0445674, 0.044622, 0.0446672, 0.0447077", \
            "0.0437222, 0.0440541, 0.0441372, 0.0442066, 0.0442622, 0.0443072, 0.0443471", \
            "0.0433237, 0.0436408, 0.0437289, 0.0437983, 0.0438526, 0.0438979, 0.0439383", \
            "0.043021, 0.0433352, 0.0434155, 0.0434828, 0.0435366, 0.0435797, 0.0436193", \
            "0.0428671, 0.0431591, 0.0432452, 0.0433099, 0.0433609, 0.043403, 0.0434424", \
            "0.0430305, 0.0433128, 0.0433868, 0.0434469, 0.0434955, 0.043536, 0.0435742" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0489963, 0.0493691, 0.0495428, 0.0494787, 0.0496286, 0.049665, 0.0497037", \
            "0.0485292, 0.0488972, 0.0489373, 0.0489848, 0.0490228, 0.0490805, 0.049118", \
            "0.0482409, 0.0486118, 0.0486611, 0.0487201, 0.0487581, 0.0487936, 0.0488312", \
            "0.0480301, 0.0483762, 0.0484367, 0.0484828, 0.0485279, 0.0485618, 0.048598", \
            "0.0479325, 0.0482849, 0.0483471, 0.0483918, 0.0484283, 0.0484621, 0.0484971", \
            "0.0478757, 0.0482163, 0.0482662, 0.0483077, 0.0483433, 0.0483756, 0.0484089", \
            "0.0481132, 0.0484383, 0.0484898, 0.0485259, 0.0485615, 0.048582, 0.0486123" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0102474;
      rise_capacitance : 0.0102479;
      rise_capacitance_range (0.01004, 0.0103044);
      fall_capacitance : 0.0102469;
      fall_capacitance_range (0.0100308, 0.010305);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.264963, 0.576194, 1.47004");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.303643, 0.538009, 1.19744");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0224513, 0.0219655, 0.0216802, 0.0214111, 0.0212482, 0.0212664, 0.021635");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0303433, 0.0299194, 0.029666, 0.0294021, 0.029228, 0.0292153, 0.0295292");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0106236;
      rise_capacitance : 0.0106898;
      rise_capacitance_range (0.0106898, 0.0106898);
      fall_capacitance : 0.0105574;
      fall_capacitance_range (0.0105574, 0.0105574);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0885, 0.0472646, 0.279665", \
            "-0.297098, -0.168559, 0.0718443", \
            "-0.776334, -0.62143, -0.373832" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.037463, 0.25926, 0.695131", \
            "-0.129473, 0.0760175, 0.515181", \
            "-0.43142, -0.256171, 0.158261" \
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
            "0.149, 0.016744, -0.231249", \
            "0.367811, 0.233535, -0.0291442", \
            "0.938551, 0.747984, 0.430254" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.107409, -0.122734, -0.607685", \
            "0.313834, 0.0718851, -0.414529", \
            "0.857193, 0.602187, 0.0538935" \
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
            "0.430487, 0.535287, 0.603263, 0.714847, 0.901142, 1.21141, 1.72848", \
            "0.470272, 0.57551, 0.643518, 0.755094, 0.941402, 1.25167, 1.76874", \
            "0.511342, 0.616645, 0.684629, 0.796204, 0.982509, 1.29278, 1.80985", \
            "0.590024, 0.695344, 0.763328, 0.874906, 1.06121, 1.37148, 1.88855", \
            "0.721189, 0.826526, 0.894518, 1.00609, 1.1924, 1.50267, 2.01974", \
            "0.925106, 1.03046, 1.09842, 1.21001, 1.39631, 1.7066, 2.22368", \
            "1.23373, 1.33913, 1.40706, 1.51865, 1.70497, 2.01529, 2.53239" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314323, 0.159789, 0.254011, 0.410677, 0.673651, 1.11255, 1.84429", \
            "0.0314289, 0.159723, 0.253946, 0.410646, 0.673667, 1.11253, 1.84427", \
            "0.0313967, 0.159799, 0.254, 0.410669, 0.673645, 1.11254, 1.84429", \
            "0.0314529, 0.159803, 0.25401, 0.410675, 0.673641, 1.11254, 1.8443", \
            "0.0313716, 0.159803, 0.254003, 0.410672, 0.673654, 1.11254, 1.84429", \
            "0.0314683, 0.159792, 0.254021, 0.410676, 0.673664, 1.11255, 1.84429", \
            "0.0316897, 0.159841, 0.254013, 0.410556, 0.673593, 1.11256, 1.84431" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.510173, 0.60183, 0.656863, 0.746772, 0.896852, 1.14682, 1.56335", \
            "0.548864, 0.640962, 0.695976, 0.785888, 0.935973, 1.18594, 1.60248", \
            "0.588056, 0.680246, 0.735286, 0.825195, 0.975277, 1.22524, 1.64178", \
            "0.665351, 0.757552, 0.812582, 0.902491, 1.05257, 1.30254, 1.71908", \
            "0.79666, 0.888845, 0.943887, 1.0338, 1.18388, 1.43384, 1.85039", \
            "0.999456, 1.09165, 1.14667, 1.23658, 1.38666, 1.63663, 2.05318", \
            "1.29971, 1.3919, 1.44692, 1.53682, 1.68689, 1.93684, 2.35337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293671, 0.125866, 0.195704, 0.313334, 0.511722, 0.843133, 1.3957", \
            "0.0292465, 0.125868, 0.195752, 0.313317, 0.51174, 0.843142, 1.3957", \
            "0.0292446, 0.125869, 0.195702, 0.313329, 0.511714, 0.84314, 1.3957", \
            "0.0294004, 0.125901, 0.195736, 0.313305, 0.511731, 0.843146, 1.3957", \
            "0.0292748, 0.125866, 0.19571, 0.313326, 0.511718, 0.843142, 1.3957", \
            "0.029339, 0.125772, 0.195738, 0.313328, 0.511738, 0.843144, 1.39572", \
            "0.0293157, 0.125884, 0.19573, 0.313281, 0.511622, 0.843103, 1.39568" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0510979, 0.0513877, 0.0515937, 0.0516804, 0.0517564, 0.0518214, 0.0518819", \
            "0.0504851, 0.0508227, 0.0509416, 0.0510281, 0.0511038, 0.0511674, 0.0512275", \
            "0.0500028, 0.0503608, 0.0504624, 0.0505485, 0.050623, 0.0506875, 0.050747", \
            "0.0494589, 0.0497886, 0.0498911, 0.049976, 0.0500502, 0.0501141, 0.050174", \
            "0.0490158, 0.049352, 0.0494455, 0.0495287, 0.0496003, 0.0496628, 0.0497222", \
            "0.0487526, 0.0490605, 0.0491586, 0.049237, 0.0493047, 0.049365, 0.0494238", \
            "0.0488518, 0.0491364, 0.0492234, 0.0492941, 0.0493571, 0.0494135, 0.049468" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0521969, 0.0525605, 0.0527322, 0.0526785, 0.0528312, 0.0528758, 0.0529224", \
            "0.0516212, 0.0519865, 0.0520307, 0.0520829, 0.0521284, 0.0521933, 0.0522398", \
            "0.0512108, 0.0515864, 0.0516392, 0.0517028, 0.0517479, 0.0517921, 0.0518383", \
            "0.0508436, 0.0511919, 0.0512552, 0.0513063, 0.0513591, 0.0514008, 0.0514464", \
            "0.050571, 0.0509267, 0.0509912, 0.0510408, 0.0510839, 0.0511263, 0.0511706", \
            "0.0503992, 0.0507443, 0.050791, 0.0508368, 0.0508784, 0.0509182, 0.0509618", \
            "0.0505121, 0.0508372, 0.0508976, 0.050938, 0.0509588, 0.051, 0.0510382" \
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
            "0.656181, 0.7471, 0.802065, 0.891954, 1.04202, 1.29196, 1.70848", \
            "0.694552, 0.785969, 0.840954, 0.93084, 1.0809, 1.33085, 1.74737", \
            "0.729505, 0.821, 0.875981, 0.965868, 1.11593, 1.36587, 1.78239", \
            "0.794961, 0.886483, 0.941452, 1.03134, 1.1814, 1.43135, 1.84787", \
            "0.921461, 1.01295, 1.06791, 1.1578, 1.30787, 1.55781, 1.97434", \
            "1.15355, 1.24506, 1.30004, 1.38992, 1.53999, 1.78993, 2.20645", \
            "1.52066, 1.61226, 1.66729, 1.75729, 1.90753, 2.15772, 2.57424" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285872, 0.125524, 0.195545, 0.313228, 0.511637, 0.843098, 1.39569", \
            "0.028468, 0.125507, 0.195498, 0.313255, 0.511699, 0.843141, 1.3957", \
            "0.0285279, 0.125505, 0.195491, 0.313258, 0.511707, 0.843143, 1.39572", \
            "0.0285858, 0.125528, 0.195544, 0.313222, 0.511721, 0.843148, 1.39571", \
            "0.0284744, 0.125446, 0.19555, 0.313256, 0.511725, 0.843143, 1.39572", \
            "0.0285792, 0.125535, 0.195544, 0.313222, 0.511721, 0.843149, 1.39571", \
            "0.0286154, 0.125677, 0.195774, 0.313547, 0.512189, 0.84355, 1.39592" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0574195, 0.0577165, 0.0577825, 0.0578355, 0.0578781, 0.05792, 0.0579618", \
            "0.0570237, 0.0573682, 0.0574335, 0.0574857, 0.0575292, 0.0575705, 0.0576119", \
            "0.0568331, 0.0571742, 0.0572386, 0.0572899, 0.0573329, 0.057374, 0.0574156", \
            "0.0565866, 0.0569464, 0.0570098, 0.0570598, 0.0571021, 0.0571424, 0.0571832", \
            "0.0560929, 0.0564467, 0.0565077, 0.0565555, 0.056596, 0.0566351, 0.0566753", \
            "0.0556489, 0.0559947, 0.0560516, 0.0560954, 0.0561323, 0.0561687, 0.0562068", \
            "0.0556228, 0.0559529, 0.0560049, 0.0560439, 0.0560772, 0.0561089, 0.0561442" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0117527;
      rise_capacitance : 0.0117533;
      rise_capacitance_range (0.0115107, 0.0118187);
      fall_capacitance : 0.011752;
      fall_capacitance_range (0.0115011, 0.0118189);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.279568, 0.589945, 1.51455");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.306997, 0.557348, 1.21678");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0237208, 0.0231081, 0.0226967, 0.0222753, 0.021974, 0.0218735, 0.0221457");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0339639, 0.0334312, 0.0330718, 0.0326646, 0.0323535, 0.0322187, 0.0324306");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0119146;
      rise_capacitance : 0.0119993;
      rise_capacitance_range (0.0119993, 0.0119993);
      fall_capacitance : 0.0118299;
      fall_capacitance_range (0.0118299, 0.0118299);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.106889, 0.027606, 0.257441", \
            "-0.320751, -0.189546, 0.0500856", \
            "-0.835364, -0.67423, -0.421036" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0600499, 0.282067, 0.728757", \
            "-0.0988344, 0.103331, 0.552929", \
            "-0.341447, -0.179568, 0.222548" \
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
            "0.179753, 0.0454151, -0.211239", \
            "0.399922, 0.264083, 0.00142526", \
            "1.01079, 0.823558, 0.506152" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0985374, -0.132172, -0.633305", \
            "0.301996, 0.062965, -0.434058", \
            "0.846331, 0.58951, 0.038089" \
          );
        }
      }
    }
    pin (RN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0132552;
      rise_capacitance : 0.0130997;
      rise_capacitance_range (0.0127047, 0.0132403);
      fall_capacitance : 0.0134106;
      fall_capacitance_range (0.0129298, 0.0136587);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.15, -0.402567, -0.989178", \
            "-0.176642, -0.417692, -0.976637", \
            "0.141317, -0.242934, -1.099" \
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
            "0.304688, 0.53908, 1.11717", \
            "0.46223, 0.69278, 1.24182", \
            "1.09865, 1.26305, 1.70284" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.301887, 0.736789, 1.77401");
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
            "0.328579, 0.436835, 0.506795, 0.621006, 0.810995, 1.12677, 1.65261", \
            "0.357701, 0.466142, 0.536041, 0.650236, 0.840239, 1.15606, 1.68196", \
            "0.388588, 0.496966, 0.566833, 0.680988, 0.870993, 1.18684, 1.71277", \
            "0.441099, 0.54948, 0.619326, 0.733466, 0.923454, 1.23931, 1.76526", \
            "0.543407, 0.651477, 0.721331, 0.835512, 1.02557, 1.34152, 1.86755", \
            "0.738646, 0.849259, 0.919254, 1.03367, 1.22358, 1.53933, 2.0653", \
            "1.04475, 1.16756, 1.23763, 1.35202, 1.54273, 1.85977, 2.38663" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0627046, 0.194711, 0.289444, 0.44694, 0.711168, 1.15179, 1.88629", \
            "0.0627236, 0.194684, 0.289421, 0.446975, 0.711204, 1.15183, 1.88628", \
            "0.0627106, 0.194718, 0.289441, 0.446949, 0.711211, 1.15181, 1.88631", \
            "0.0627414, 0.194699, 0.289409, 0.446976, 0.711202, 1.15183, 1.8863", \
            "0.0642789, 0.194772, 0.289477, 0.446984, 0.711218, 1.15183, 1.88631", \
            "0.0820569, 0.201372, 0.293996, 0.449677, 0.712597, 1.15212, 1.88631", \
            "0.119225, 0.218666, 0.305311, 0.457627, 0.719136, 1.1574, 1.88937" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.344723, 0.446016, 0.50849, 0.609705, 0.777514, 1.05605, 1.51951", \
            "0.377934, 0.479464, 0.54194, 0.643167, 0.81103, 1.08962, 1.55312", \
            "0.413639, 0.515215, 0.577679, 0.678914, 0.846796, 1.12539, 1.58891", \
            "0.482045, 0.583671, 0.64611, 0.74732, 0.915194, 1.19382, 1.65738", \
            "0.60144, 0.703192, 0.765678, 0.866919, 1.03482, 1.31348, 1.7771", \
            "0.837456, 0.944358, 1.008, 1.1101, 1.27815, 1.55691, 2.02062", \
            "1.22776, 1.35231, 1.41965, 1.52569, 1.69891, 1.9834, 2.4513" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0615353, 0.165717, 0.23894, 0.36094, 0.565988, 0.908301, 1.4791", \
            "0.0615153, 0.16572, 0.238904, 0.360937, 0.565981, 0.908304, 1.47911", \
            "0.0615236, 0.165715, 0.238936, 0.360935, 0.56599, 0.908296, 1.4791", \
            "0.0615183, 0.165716, 0.23891, 0.360937, 0.565991, 0.908315, 1.47912", \
            "0.061632, 0.165739, 0.23892, 0.360939, 0.565993, 0.908315, 1.47912", \
            "0.0734443, 0.171962, 0.24357, 0.363641, 0.567086, 0.908357, 1.47913", \
            "0.0992344, 0.187529, 0.256304, 0.374729, 0.577392, 0.916706, 1.48335" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00973693, 0.0104618, 0.0106805, 0.0109329, 0.0112636, 0.0117434, 0.0125148", \
            "0.00932717, 0.00998001, 0.01019, 0.01044, 0.0107708, 0.0112568, 0.0120361", \
            "0.00914292, 0.00978842, 0.0099944, 0.0102422, 0.0105729, 0.0110616, 0.0118448", \
            "0.00901915, 0.00966162, 0.00986367, 0.0101066, 0.0104352, 0.0109265, 0.011714", \
            "0.00902489, 0.00964432, 0.00985534, 0.0101102, 0.0104518, 0.0109578, 0.0117573", \
            "0.00932808, 0.00992412, 0.0101572, 0.0104437, 0.0108195, 0.0113538, 0.0121766", \
            "0.010216, 0.010784, 0.0110293, 0.0113441, 0.011761, 0.012338, 0.013199" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172119, 0.0183681, 0.0189647, 0.0196628, 0.0209332, 0.0228361, 0.026087", \
            "0.0169457, 0.0181383, 0.0186602, 0.0194302, 0.0206568, 0.0226299, 0.0258872", \
            "0.0168212, 0.0180178, 0.0185376, 0.0193047, 0.0205308, 0.0225067, 0.0257656", \
            "0.0167195, 0.0179262, 0.0184422, 0.0192093, 0.0204249, 0.0224053, 0.0256683", \
            "0.0168138, 0.0180381, 0.0185628, 0.0193359, 0.0205565, 0.0225403, 0.0258096", \
            "0.0175757, 0.0189267, 0.0195071, 0.0203301, 0.0215898, 0.0236019, 0.0268906", \
            "0.0194357, 0.020982, 0.0216657, 0.0225998, 0.0239724, 0.0260911, 0.0294792" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00513989;
      rise_capacitance : 0.00515738;
      rise_capacitance_range (0.00505983, 0.0051796);
      fall_capacitance : 0.0051224;
      fall_capacitance_range (0.00502452, 0.00515539);
    }
  }
}
