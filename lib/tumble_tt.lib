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
    cell_leakage_power : 98.6881;
    leakage_power () {
      value : 115.03;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 117.402;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 110.788;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 91.4985;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 110.073;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 101.862;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 87.3218;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.5292;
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
            "0.107184, 0.182155, 0.226177, 0.297884, 0.417306, 0.615873, 0.946457", \
            "0.136778, 0.212007, 0.256001, 0.327761, 0.447211, 0.645794, 0.9764", \
            "0.167396, 0.242442, 0.28645, 0.358198, 0.477683, 0.676303, 1.00693", \
            "0.219251, 0.29744, 0.341408, 0.413086, 0.532528, 0.731143, 1.06178", \
            "0.291417, 0.37743, 0.421694, 0.493545, 0.613081, 0.811514, 1.14205", \
            "0.387389, 0.488058, 0.53319, 0.604671, 0.723785, 0.922429, 1.25308", \
            "0.513476, 0.636601, 0.685676, 0.758017, 0.876547, 1.07448, 1.40482" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028396, 0.110843, 0.171356, 0.273453, 0.445651, 0.733239, 1.21266", \
            "0.0284271, 0.110846, 0.171386, 0.273444, 0.445681, 0.733222, 1.21268", \
            "0.0287007, 0.110939, 0.171395, 0.273458, 0.445657, 0.733236, 1.21267", \
            "0.0351488, 0.112671, 0.172219, 0.273653, 0.445714, 0.733227, 1.21269", \
            "0.0462669, 0.118346, 0.175911, 0.275896, 0.446977, 0.733798, 1.21279", \
            "0.0627346, 0.131077, 0.183578, 0.279802, 0.44935, 0.735827, 1.21437", \
            "0.0863263, 0.157306, 0.20259, 0.290686, 0.454368, 0.738641, 1.21708" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135541, 0.208361, 0.245798, 0.304303, 0.400044, 0.558491, 0.821897", \
            "0.162322, 0.235395, 0.272838, 0.331361, 0.427119, 0.585566, 0.848985", \
            "0.191349, 0.264374, 0.301821, 0.360355, 0.456152, 0.614622, 0.878048", \
            "0.245238, 0.320383, 0.357953, 0.416548, 0.512348, 0.670826, 0.934268", \
            "0.320408, 0.403199, 0.441849, 0.501254, 0.597598, 0.755958, 1.01927", \
            "0.418419, 0.514666, 0.555149, 0.615176, 0.711406, 0.870268, 1.13443", \
            "0.545417, 0.661437, 0.706553, 0.769162, 0.865869, 1.02405, 1.2874" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0323049, 0.0959615, 0.13912, 0.212697, 0.338784, 0.551479, 0.907337", \
            "0.0323198, 0.0959672, 0.139081, 0.212651, 0.338789, 0.551468, 0.907331", \
            "0.0323932, 0.0961154, 0.139254, 0.212724, 0.338746, 0.551492, 0.907335", \
            "0.0372249, 0.0975938, 0.140132, 0.213139, 0.338957, 0.551535, 0.907346", \
            "0.0485431, 0.105652, 0.146365, 0.217624, 0.341568, 0.552739, 0.907612", \
            "0.0658311, 0.120293, 0.157109, 0.224516, 0.34618, 0.556575, 0.910611", \
            "0.0900394, 0.147046, 0.1794, 0.23999, 0.354863, 0.560806, 0.914104" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00415129, 0.00446036, 0.00453508, 0.00459394, 0.00463764, 0.00467107, 0.00469634", \
            "0.00396232, 0.00422659, 0.00430479, 0.00437241, 0.00442523, 0.00446345, 0.00449232", \
            "0.00391414, 0.00411426, 0.00419138, 0.0042656, 0.00432921, 0.00437704, 0.00441275", \
            "0.00400127, 0.00407259, 0.00413891, 0.00421145, 0.00428119, 0.00433981, 0.00438633", \
            "0.00436938, 0.00426154, 0.00430326, 0.00436128, 0.00442874, 0.00449336, 0.00454828", \
            "0.00531497, 0.00490368, 0.00490544, 0.00493382, 0.00498303, 0.00504286, 0.00510137", \
            "0.00741031, 0.00650187, 0.0064362, 0.00640937, 0.00641803, 0.00645146, 0.00650037" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00919336, 0.00940712, 0.00952076, 0.00953893, 0.009622, 0.00961795, 0.00964668", \
            "0.00902287, 0.00924705, 0.00932211, 0.00938445, 0.00944079, 0.0094784, 0.00950863", \
            "0.00899031, 0.00917443, 0.00925161, 0.00932138, 0.00938305, 0.00942778, 0.00946279", \
            "0.00912797, 0.00918551, 0.00925607, 0.0093292, 0.00939532, 0.0094516, 0.00949432", \
            "0.00956958, 0.00940672, 0.00945608, 0.0095187, 0.00958596, 0.00964792, 0.00969808", \
            "0.0105973, 0.0100751, 0.0100821, 0.0101175, 0.0101713, 0.0102311, 0.0102851", \
            "0.0127455, 0.011668, 0.0116052, 0.0115872, 0.0116052, 0.0116449, 0.0116927" \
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
            "0.108722, 0.183671, 0.227669, 0.299372, 0.4188, 0.617372, 0.947965", \
            "0.138047, 0.213295, 0.257307, 0.329049, 0.44849, 0.64707, 0.977673", \
            "0.166063, 0.241214, 0.285244, 0.356986, 0.476455, 0.67506, 1.00568", \
            "0.213747, 0.291607, 0.33565, 0.407354, 0.526814, 0.725431, 1.05606", \
            "0.283619, 0.367881, 0.41236, 0.484266, 0.603791, 0.802269, 1.13283", \
            "0.379, 0.475738, 0.521268, 0.593214, 0.71256, 0.911172, 1.24173", \
            "0.506587, 0.623774, 0.672758, 0.745905, 0.865219, 1.06356, 1.39398" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283377, 0.110887, 0.171389, 0.273463, 0.445667, 0.733238, 1.21267", \
            "0.0283403, 0.110764, 0.171352, 0.273423, 0.445673, 0.733213, 1.21268", \
            "0.0287831, 0.110883, 0.171361, 0.273449, 0.445644, 0.733237, 1.21268", \
            "0.0330783, 0.112421, 0.17212, 0.273673, 0.4457, 0.733254, 1.21268", \
            "0.0414271, 0.117259, 0.175343, 0.275539, 0.446679, 0.73367, 1.21278", \
            "0.0556849, 0.127883, 0.182278, 0.279396, 0.448935, 0.735286, 1.21393", \
            "0.076944, 0.149967, 0.198551, 0.289312, 0.45413, 0.738352, 1.21641" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135616, 0.208492, 0.245964, 0.304517, 0.400315, 0.558827, 0.822304", \
            "0.162674, 0.23627, 0.273905, 0.332586, 0.42845, 0.586996, 0.850539", \
            "0.188097, 0.261675, 0.299327, 0.358041, 0.453945, 0.612528, 0.876106", \
            "0.232462, 0.308659, 0.346558, 0.405383, 0.50133, 0.659954, 0.923579", \
            "0.296433, 0.37991, 0.419236, 0.479057, 0.5756, 0.73418, 0.99771", \
            "0.384211, 0.478257, 0.520022, 0.581312, 0.678236, 0.837122, 1.10106", \
            "0.502349, 0.612643, 0.657527, 0.722032, 0.820684, 0.979668, 1.24303" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032308, 0.0959665, 0.139114, 0.212694, 0.338786, 0.551476, 0.907337", \
            "0.0318879, 0.0959192, 0.13905, 0.212402, 0.338337, 0.550944, 0.906805", \
            "0.0319971, 0.0959847, 0.139118, 0.212425, 0.338331, 0.550951, 0.906807", \
            "0.0358303, 0.0978841, 0.140162, 0.212979, 0.338576, 0.551019, 0.906852", \
            "0.0440911, 0.105301, 0.146413, 0.217484, 0.34105, 0.552162, 0.907111", \
            "0.057458, 0.119077, 0.157588, 0.225332, 0.346191, 0.555577, 0.9094", \
            "0.0782294, 0.138339, 0.174078, 0.242131, 0.356926, 0.561351, 0.913072" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00400921, 0.0043124, 0.00438616, 0.00444502, 0.00448884, 0.00452347, 0.00454994", \
            "0.00385767, 0.00413419, 0.00421059, 0.00427533, 0.00432563, 0.00436385, 0.00439272", \
            "0.00381996, 0.00403878, 0.00411614, 0.004187, 0.00424521, 0.00429064, 0.00432395", \
            "0.00386006, 0.00398115, 0.00405263, 0.00412577, 0.00419239, 0.00424621, 0.00428793", \
            "0.00410533, 0.00407878, 0.00413118, 0.00419544, 0.00426554, 0.00432776, 0.00438028", \
            "0.00485661, 0.00457212, 0.00458912, 0.00462902, 0.00468663, 0.00474886, 0.00480737", \
            "0.00668845, 0.00597675, 0.00593424, 0.00592637, 0.00594883, 0.00599306, 0.00604557" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00913836, 0.00936428, 0.00947565, 0.00950178, 0.00958558, 0.00959138, 0.00962558", \
            "0.00882501, 0.00907237, 0.00914537, 0.00920533, 0.00925948, 0.00929709, 0.00932843", \
            "0.00880291, 0.00901657, 0.00909267, 0.00915851, 0.00921576, 0.00925803, 0.00929242", \
            "0.00886212, 0.00898499, 0.00905889, 0.00912923, 0.00918949, 0.00923985, 0.00927856", \
            "0.00911373, 0.00906082, 0.00912071, 0.00918604, 0.00924938, 0.00930377, 0.0093463", \
            "0.010173, 0.00950562, 0.00952772, 0.00957054, 0.0096236, 0.00967531, 0.00971797", \
            "0.0120457, 0.0112352, 0.0112023, 0.0108025, 0.0108249, 0.0108605, 0.0108978" \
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
            "0.0949051, 0.169862, 0.213863, 0.28535, 0.404498, 0.602799, 0.933141", \
            "0.125409, 0.200537, 0.244513, 0.316042, 0.435233, 0.633573, 0.963931", \
            "0.155905, 0.230733, 0.274758, 0.346296, 0.465511, 0.663869, 0.994248", \
            "0.204336, 0.282668, 0.326767, 0.398192, 0.517333, 0.715663, 1.04603", \
            "0.270566, 0.357421, 0.402129, 0.473757, 0.592946, 0.790982, 1.12118", \
            "0.357461, 0.460025, 0.506722, 0.578456, 0.697123, 0.895179, 1.22532", \
            "0.469349, 0.596281, 0.649175, 0.723624, 0.842252, 1.03954, 1.36911" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0274706, 0.111308, 0.171219, 0.27282, 0.444888, 0.732453, 1.21197", \
            "0.0275295, 0.111524, 0.171338, 0.272885, 0.4449, 0.732469, 1.21196", \
            "0.0287228, 0.111655, 0.171351, 0.272882, 0.444874, 0.732467, 1.21197", \
            "0.0357143, 0.114661, 0.172863, 0.273374, 0.444948, 0.732475, 1.21196", \
            "0.0473049, 0.122584, 0.177826, 0.276133, 0.446295, 0.73297, 1.21198", \
            "0.0644724, 0.140011, 0.189161, 0.28196, 0.449119, 0.734793, 1.21329", \
            "0.0899714, 0.162266, 0.215776, 0.298596, 0.457029, 0.738271, 1.21573" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121249, 0.19423, 0.231689, 0.290146, 0.385771, 0.544043, 0.807287", \
            "0.149336, 0.222529, 0.260012, 0.318487, 0.41411, 0.572398, 0.835647", \
            "0.178798, 0.251907, 0.289387, 0.347893, 0.443546, 0.601845, 0.865112", \
            "0.23075, 0.306394, 0.344027, 0.402543, 0.498158, 0.656439, 0.919691", \
            "0.301756, 0.385213, 0.423903, 0.483157, 0.579257, 0.737291, 1.00032", \
            "0.393655, 0.491052, 0.531708, 0.591718, 0.687676, 0.846028, 1.10966", \
            "0.512192, 0.630714, 0.676523, 0.739563, 0.836284, 0.994043, 1.25672" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319156, 0.0960154, 0.139127, 0.212438, 0.33831, 0.550954, 0.906808", \
            "0.0318927, 0.0959661, 0.139089, 0.212454, 0.338328, 0.550951, 0.906819", \
            "0.0320102, 0.096032, 0.139134, 0.212427, 0.338333, 0.550944, 0.906802", \
            "0.0376624, 0.0982577, 0.140283, 0.21297, 0.338463, 0.55095, 0.9068", \
            "0.049442, 0.106137, 0.14653, 0.217363, 0.340966, 0.551985, 0.906863", \
            "0.0671148, 0.121691, 0.158022, 0.224762, 0.345622, 0.555458, 0.909362", \
            "0.0928032, 0.150374, 0.18227, 0.241887, 0.355467, 0.560184, 0.91264" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00422711, 0.00443816, 0.00449752, 0.00453922, 0.00456804, 0.00458467, 0.00459554", \
            "0.00414288, 0.00429871, 0.00436635, 0.00442137, 0.00446123, 0.00448625, 0.00450156", \
            "0.00414468, 0.0042273, 0.0042953, 0.00435776, 0.00440721, 0.00444304, 0.00446555", \
            "0.00427998, 0.00425307, 0.00431219, 0.00437429, 0.00443119, 0.00447541, 0.00450753", \
            "0.00468631, 0.00449566, 0.00452922, 0.00457608, 0.00463034, 0.00468056, 0.00472108", \
            "0.00566602, 0.00520212, 0.00519008, 0.00520454, 0.00523983, 0.00528286, 0.00532457", \
            "0.00782963, 0.00686271, 0.00681528, 0.00676433, 0.00675043, 0.00676466, 0.00679317" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00735744, 0.00759853, 0.00767938, 0.0077154, 0.00776688, 0.00778047, 0.00780167", \
            "0.00725699, 0.00748066, 0.00754899, 0.0076048, 0.00764989, 0.007681, 0.00770459", \
            "0.00725616, 0.00743393, 0.00750532, 0.00756881, 0.00762132, 0.00765944, 0.00768828", \
            "0.00742164, 0.00746932, 0.00753469, 0.00760144, 0.00766051, 0.00770813, 0.00774394", \
            "0.00788555, 0.00770667, 0.00775075, 0.00780801, 0.00786812, 0.00792149, 0.00796409", \
            "0.0089332, 0.00838516, 0.00838742, 0.00841737, 0.00846424, 0.00851541, 0.00856141", \
            "0.0111358, 0.0100072, 0.00993766, 0.00991247, 0.00992239, 0.00995367, 0.00999294" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00307021;
      rise_capacitance : 0.00308112;
      rise_capacitance_range (0.00299415, 0.00311437);
      fall_capacitance : 0.00305929;
      fall_capacitance_range (0.00298495, 0.00310595);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00304379;
      rise_capacitance : 0.00305895;
      rise_capacitance_range (0.00299388, 0.00308263);
      fall_capacitance : 0.00302863;
      fall_capacitance_range (0.00295825, 0.00306156);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0015252;
      rise_capacitance : 0.00152474;
      rise_capacitance_range (0.00149737, 0.00153243);
      fall_capacitance : 0.00152566;
      fall_capacitance_range (0.00149705, 0.0015348);
    }
  }
  cell (tumble_tdff_1) {
    area : 107.0496;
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
            "0.240438, 0.308993, 0.352478, 0.423757, 0.54277, 0.740976, 1.07126", \
            "0.275943, 0.344829, 0.388333, 0.459639, 0.578651, 0.776836, 1.10711", \
            "0.308588, 0.37754, 0.421, 0.492317, 0.611329, 0.809529, 1.1398", \
            "0.360855, 0.429828, 0.47334, 0.544642, 0.663654, 0.861848, 1.19212", \
            "0.43731, 0.506372, 0.549835, 0.621152, 0.74017, 0.938375, 1.26865", \
            "0.544252, 0.613305, 0.656822, 0.728121, 0.847196, 1.04549, 1.37578", \
            "0.690121, 0.759497, 0.802978, 0.874279, 0.993352, 1.19162, 1.52198" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219365, 0.104979, 0.166462, 0.268921, 0.441167, 0.728778, 1.20829", \
            "0.0219413, 0.104951, 0.166447, 0.268981, 0.441258, 0.728799, 1.20827", \
            "0.0218623, 0.105003, 0.166476, 0.268996, 0.441256, 0.728816, 1.20831", \
            "0.0218856, 0.104914, 0.166428, 0.268972, 0.441257, 0.728801, 1.20827", \
            "0.0219504, 0.105067, 0.166531, 0.269021, 0.441254, 0.728816, 1.20831", \
            "0.0220996, 0.104989, 0.166505, 0.268997, 0.441263, 0.728916, 1.20837", \
            "0.0228324, 0.105295, 0.166615, 0.269017, 0.44118, 0.728847, 1.20845" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.296277, 0.356011, 0.390926, 0.447775, 0.542521, 0.700293, 0.963216", \
            "0.330881, 0.391032, 0.425947, 0.482796, 0.577543, 0.735314, 0.998237", \
            "0.363698, 0.423841, 0.458762, 0.515609, 0.610347, 0.768127, 1.03104", \
            "0.4162, 0.476362, 0.511295, 0.568128, 0.662884, 0.820656, 1.08357", \
            "0.490889, 0.550981, 0.585933, 0.642773, 0.737518, 0.895298, 1.1582", \
            "0.59295, 0.653039, 0.68798, 0.744772, 0.839459, 0.997128, 1.25999", \
            "0.728359, 0.788432, 0.82336, 0.880188, 0.974897, 1.13261, 1.39543" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200459, 0.0818643, 0.126478, 0.201946, 0.32957, 0.543096, 0.899214", \
            "0.0200517, 0.0818636, 0.126479, 0.201947, 0.329589, 0.543102, 0.899208", \
            "0.0198669, 0.0819483, 0.12651, 0.20196, 0.329564, 0.543118, 0.899227", \
            "0.0199531, 0.0817689, 0.126436, 0.201925, 0.329602, 0.543109, 0.899181", \
            "0.0200212, 0.0819007, 0.126548, 0.201962, 0.329592, 0.543116, 0.899221", \
            "0.0200326, 0.0819058, 0.126481, 0.201803, 0.32937, 0.542906, 0.899091", \
            "0.0197305, 0.0819722, 0.126512, 0.201908, 0.329416, 0.54284, 0.898867" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0552685, 0.0556074, 0.0558498, 0.0559373, 0.0560098, 0.0560734, 0.0561332", \
            "0.0544346, 0.0547594, 0.0548886, 0.0549748, 0.0550473, 0.0551109, 0.0551719", \
            "0.0541546, 0.054532, 0.0546257, 0.0547131, 0.0547856, 0.0548492, 0.054909", \
            "0.05431, 0.0546905, 0.0547995, 0.0548845, 0.0549558, 0.0550182, 0.0550792", \
            "0.0554435, 0.0558017, 0.0559003, 0.0559833, 0.0560546, 0.0561171, 0.0561776", \
            "0.0586673, 0.0590034, 0.0590917, 0.0591722, 0.0592411, 0.0593035, 0.0593641", \
            "0.0664854, 0.0667782, 0.0668692, 0.0669479, 0.0670168, 0.0670792, 0.0671386" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0608425, 0.0613534, 0.0615733, 0.0615026, 0.0616996, 0.0617566, 0.0618188", \
            "0.0601172, 0.0605606, 0.0606139, 0.060678, 0.0607375, 0.0608204, 0.0608838", \
            "0.0600006, 0.060469, 0.0605338, 0.060616, 0.0606725, 0.0607293, 0.0607912", \
            "0.0603321, 0.0607324, 0.0608099, 0.0608752, 0.0609391, 0.0609954, 0.0610543", \
            "0.0614416, 0.0618768, 0.0619574, 0.0620197, 0.0620747, 0.0621295, 0.0621889", \
            "0.0645112, 0.0649375, 0.0649631, 0.0650205, 0.0650732, 0.0651243, 0.0651811", \
            "0.0719164, 0.072291, 0.0723606, 0.0724197, 0.0724899, 0.0724993, 0.0725509" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.010441;
      rise_capacitance : 0.0104398;
      rise_capacitance_range (0.0102322, 0.010502);
      fall_capacitance : 0.0104423;
      fall_capacitance_range (0.0102267, 0.0105053);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.15383, 0.380164, 0.793921");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.178791, 0.333043, 0.600303");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0278792, 0.0271181, 0.0269693, 0.0272433, 0.0284435, 0.0316427, 0.0391366");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0375816, 0.0369431, 0.0368205, 0.0371196, 0.0383434, 0.0415644, 0.0490597");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0109363;
      rise_capacitance : 0.0109823;
      rise_capacitance_range (0.0109823, 0.0109823);
      fall_capacitance : 0.0108903;
      fall_capacitance_range (0.0108903, 0.0108903);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.05625, 0.0167117, 0.112577", \
            "-0.192471, -0.112183, -0.0163176", \
            "-0.425612, -0.328704, -0.225779" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0122519, 0.157978, 0.360224", \
            "-0.079492, 0.0626904, 0.275829", \
            "-0.178571, -0.0676096, 0.14925" \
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
            "0.0847193, 0.0058352, -0.0955448", \
            "0.239658, 0.139343, 0.0296733", \
            "0.526075, 0.387863, 0.237597" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0623266, -0.0985672, -0.323611", \
            "0.2032, 0.0309594, -0.223964", \
            "0.446119, 0.265211, -0.0276883" \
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
            "0.256165, 0.324637, 0.368153, 0.439459, 0.558495, 0.756673, 1.08693", \
            "0.291672, 0.360491, 0.403999, 0.475312, 0.594337, 0.792527, 1.12279", \
            "0.324677, 0.393542, 0.437064, 0.508371, 0.627407, 0.825599, 1.15585", \
            "0.377513, 0.446397, 0.489897, 0.561233, 0.680255, 0.878445, 1.2087", \
            "0.454796, 0.523714, 0.567219, 0.638535, 0.757577, 0.955778, 1.28603", \
            "0.564123, 0.633072, 0.67662, 0.74792, 0.866963, 1.06518, 1.39546", \
            "0.714948, 0.784222, 0.827757, 0.899091, 1.01814, 1.21636, 1.54665" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0219811, 0.104994, 0.16649, 0.269011, 0.441222, 0.728723, 1.20823", \
            "0.0219535, 0.104996, 0.16651, 0.269027, 0.441225, 0.728702, 1.20823", \
            "0.0220189, 0.104993, 0.166478, 0.269005, 0.441232, 0.72878, 1.20828", \
            "0.022004, 0.104997, 0.166533, 0.269039, 0.441253, 0.728774, 1.20822", \
            "0.0220328, 0.105044, 0.166519, 0.269034, 0.441238, 0.728786, 1.20828", \
            "0.0221859, 0.104944, 0.166506, 0.268971, 0.441159, 0.728788, 1.20828", \
            "0.0229008, 0.1052, 0.166645, 0.269059, 0.441159, 0.728717, 1.20826" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.309704, 0.369513, 0.404495, 0.461344, 0.556133, 0.713935, 0.97688", \
            "0.343952, 0.404185, 0.439163, 0.496011, 0.590802, 0.748603, 1.01155", \
            "0.376555, 0.436813, 0.471769, 0.528631, 0.623415, 0.781214, 1.04416", \
            "0.42935, 0.489619, 0.524609, 0.581462, 0.676243, 0.834046, 1.09699", \
            "0.505802, 0.56607, 0.601036, 0.657894, 0.752679, 0.910483, 1.17343", \
            "0.611, 0.671228, 0.706204, 0.763045, 0.857824, 1.01561, 1.27855", \
            "0.751188, 0.811457, 0.846404, 0.903272, 0.998042, 1.15583, 1.41875" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200272, 0.081874, 0.126526, 0.201892, 0.329589, 0.543063, 0.899188", \
            "0.0198627, 0.0818499, 0.126516, 0.201883, 0.32959, 0.543045, 0.899151", \
            "0.0200362, 0.0817773, 0.126439, 0.201918, 0.329584, 0.543079, 0.899153", \
            "0.0200962, 0.0819386, 0.12655, 0.201917, 0.329586, 0.543072, 0.899202", \
            "0.0200916, 0.081821, 0.126438, 0.201916, 0.329585, 0.543086, 0.899215", \
            "0.0198857, 0.0818533, 0.12651, 0.201868, 0.329561, 0.543069, 0.899191", \
            "0.0201385, 0.0818644, 0.126478, 0.201932, 0.329516, 0.542974, 0.899112" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0634278, 0.0637758, 0.0640293, 0.0641356, 0.0642297, 0.0643129, 0.0643962", \
            "0.0622757, 0.06264, 0.0627851, 0.0628899, 0.0629816, 0.063066, 0.0631493", \
            "0.0618137, 0.0622144, 0.062302, 0.0624062, 0.0624979, 0.0625823, 0.0626656", \
            "0.0617923, 0.0622098, 0.0623316, 0.0624336, 0.0625253, 0.0626085, 0.062693", \
            "0.0627715, 0.0631259, 0.0632414, 0.0633416, 0.0634309, 0.0635141, 0.0635959", \
            "0.0659034, 0.0662243, 0.0663592, 0.0664536, 0.0665393, 0.0666201, 0.0667018", \
            "0.0736641, 0.0739785, 0.0740472, 0.0741356, 0.0742177, 0.0742961, 0.0743742" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646819, 0.0651304, 0.0653471, 0.0652887, 0.0654882, 0.0655553, 0.0656272", \
            "0.0636778, 0.0640719, 0.0641293, 0.0642013, 0.0642682, 0.0643618, 0.0644339", \
            "0.0633721, 0.0637687, 0.0638368, 0.0639217, 0.0639881, 0.0640555, 0.0641277", \
            "0.0634891, 0.0639459, 0.064028, 0.0640991, 0.0641731, 0.0642391, 0.0643112", \
            "0.0644705, 0.0648486, 0.0649318, 0.0649992, 0.0650622, 0.0651271, 0.0651976", \
            "0.0674126, 0.067797, 0.06788, 0.0679432, 0.0680043, 0.0680652, 0.0681318", \
            "0.0746997, 0.0750531, 0.0751265, 0.0752154, 0.0752833, 0.0752851, 0.075347" \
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
            "0.39035, 0.449674, 0.4846, 0.541421, 0.636188, 0.793961, 1.05687", \
            "0.420045, 0.479794, 0.514678, 0.571528, 0.666276, 0.82406, 1.08696", \
            "0.445436, 0.505207, 0.540084, 0.596939, 0.691692, 0.849466, 1.11238", \
            "0.493814, 0.553576, 0.588463, 0.645312, 0.740059, 0.897841, 1.16074", \
            "0.577865, 0.637594, 0.672516, 0.729337, 0.824108, 0.981882, 1.24479", \
            "0.698867, 0.758682, 0.793624, 0.850546, 0.945428, 1.10338, 1.36629", \
            "0.857193, 0.916958, 0.951904, 1.00878, 1.10361, 1.2615, 1.52459" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196305, 0.0815929, 0.126347, 0.201817, 0.329556, 0.542982, 0.899168", \
            "0.0196027, 0.0816483, 0.12633, 0.201874, 0.329538, 0.543106, 0.899225", \
            "0.0196476, 0.0816015, 0.126313, 0.201867, 0.329552, 0.5431, 0.899223", \
            "0.0195753, 0.0816607, 0.126335, 0.201876, 0.329535, 0.543102, 0.899221", \
            "0.0194743, 0.081549, 0.126329, 0.201801, 0.329575, 0.543072, 0.899168", \
            "0.0196313, 0.0816457, 0.126453, 0.202121, 0.329852, 0.543371, 0.899355", \
            "0.0196308, 0.0817742, 0.126478, 0.202008, 0.329733, 0.543363, 0.899762" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0721447, 0.0725012, 0.0725838, 0.0726536, 0.072714, 0.0727721, 0.0728328", \
            "0.0715928, 0.0719684, 0.0720509, 0.072119, 0.0721799, 0.072238, 0.0722979", \
            "0.071461, 0.071894, 0.0719757, 0.072043, 0.0721028, 0.0721605, 0.0722199", \
            "0.0712871, 0.0716951, 0.0717753, 0.0718418, 0.0719006, 0.0719574, 0.0720163", \
            "0.0718473, 0.0722673, 0.0723437, 0.0724069, 0.0724629, 0.0725175, 0.0725751", \
            "0.0747593, 0.0751561, 0.0752299, 0.0752901, 0.0753439, 0.0753965, 0.075451", \
            "0.0824805, 0.0828626, 0.0829302, 0.0829842, 0.0830313, 0.083078, 0.0831284" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.011943;
      rise_capacitance : 0.0119421;
      rise_capacitance_range (0.0117031, 0.0120162);
      fall_capacitance : 0.0119439;
      fall_capacitance_range (0.0116971, 0.0120178);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.161127, 0.389625, 0.825939");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.181026, 0.343183, 0.613348");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0293379, 0.0282794, 0.0279424, 0.028044, 0.0290997, 0.0321865, 0.0395897");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0419241, 0.041039, 0.0407453, 0.0408786, 0.0419607, 0.04507, 0.0524839");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0122297;
      rise_capacitance : 0.0122883;
      rise_capacitance_range (0.0122883, 0.0122883);
      fall_capacitance : 0.0121712;
      fall_capacitance_range (0.0121712, 0.0121712);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0675489, 0.00455286, 0.0975129", \
            "-0.21087, -0.129833, -0.0337462", \
            "-0.46286, -0.362396, -0.257669" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0269489, 0.171948, 0.373724", \
            "-0.0492211, 0.088745, 0.296571", \
            "-0.0997436, -0.000603965, 0.196472" \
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
            "0.104355, 0.0260754, -0.085838", \
            "0.26482, 0.168548, 0.0463162", \
            "0.584954, 0.447674, 0.278342" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0561201, -0.104481, -0.336529", \
            "0.197257, 0.0237195, -0.232721", \
            "0.437578, 0.24972, -0.0409285" \
          );
        }
      }
    }
    pin (RN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.013559;
      rise_capacitance : 0.01339;
      rise_capacitance_range (0.0130071, 0.0135548);
      fall_capacitance : 0.0137279;
      fall_capacitance_range (0.0132402, 0.0139745);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.104418, -0.280314, -0.579844", \
            "-0.138179, -0.301832, -0.585877", \
            "-0.153897, -0.464042, -0.74952" \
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
            "0.179688, 0.3526, 0.65472", \
            "0.298805, 0.456348, 0.735228", \
            "0.876283, 0.910268, 1.12911" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.178378, 0.466562, 0.874986");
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
            "0.215099, 0.28559, 0.330449, 0.403562, 0.525001, 0.726753, 1.06265", \
            "0.239791, 0.310339, 0.355143, 0.428219, 0.54967, 0.751464, 1.08741", \
            "0.261138, 0.331773, 0.376593, 0.449617, 0.571067, 0.772876, 1.10884", \
            "0.298956, 0.369278, 0.414124, 0.487175, 0.608651, 0.810504, 1.14652", \
            "0.376106, 0.447669, 0.492644, 0.565898, 0.68726, 0.889051, 1.22507", \
            "0.486481, 0.562915, 0.607871, 0.681077, 0.802934, 1.0054, 1.34156", \
            "0.622533, 0.713399, 0.759633, 0.832959, 0.954963, 1.15802, 1.49585" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0434115, 0.129395, 0.191286, 0.294415, 0.467623, 0.756531, 1.23813", \
            "0.0434509, 0.129412, 0.191295, 0.294422, 0.467632, 0.756547, 1.23815", \
            "0.0435463, 0.129432, 0.191314, 0.294459, 0.467662, 0.756541, 1.23815", \
            "0.0436876, 0.129421, 0.191302, 0.294472, 0.467657, 0.75653, 1.23815", \
            "0.052908, 0.132647, 0.193467, 0.295709, 0.468226, 0.756555, 1.23815", \
            "0.0711832, 0.141108, 0.199023, 0.299632, 0.471549, 0.759179, 1.23952", \
            "0.099013, 0.161903, 0.213119, 0.308053, 0.476936, 0.764016, 1.24435" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.222047, 0.287486, 0.327143, 0.391028, 0.496678, 0.671784, 0.962994", \
            "0.252674, 0.318288, 0.357937, 0.421839, 0.527502, 0.702638, 0.993863", \
            "0.283985, 0.349605, 0.389249, 0.453147, 0.558808, 0.733947, 1.02519", \
            "0.336533, 0.402165, 0.441805, 0.505702, 0.611371, 0.786521, 1.07777", \
            "0.440761, 0.50828, 0.548472, 0.612538, 0.718243, 0.893424, 1.1847", \
            "0.604986, 0.677771, 0.719204, 0.784964, 0.892711, 1.07001, 1.36212", \
            "0.856654, 0.942398, 0.986937, 1.05565, 1.16676, 1.34854, 1.64758" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0418285, 0.109039, 0.156143, 0.23493, 0.367448, 0.588903, 0.958167", \
            "0.0418553, 0.108894, 0.1562, 0.234897, 0.367492, 0.588894, 0.958179", \
            "0.0418612, 0.109024, 0.156162, 0.234937, 0.367528, 0.588963, 0.958231", \
            "0.0418712, 0.1089, 0.156203, 0.234895, 0.36753, 0.588947, 0.958235", \
            "0.0470208, 0.111757, 0.158008, 0.235913, 0.36774, 0.588974, 0.958243", \
            "0.0591836, 0.119181, 0.164337, 0.241584, 0.373019, 0.592694, 0.959834", \
            "0.0779229, 0.133302, 0.175784, 0.250599, 0.380756, 0.601188, 0.969489" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122648, 0.0132724, 0.0135776, 0.0139307, 0.0143822, 0.0150443, 0.0161081", \
            "0.0116788, 0.0125582, 0.012849, 0.0131949, 0.0136514, 0.0143255, 0.0154024", \
            "0.0115811, 0.0124691, 0.0127538, 0.0130935, 0.0135481, 0.0142259, 0.0153076", \
            "0.0117417, 0.0125719, 0.0128598, 0.0132072, 0.0136741, 0.0143648, 0.0154599", \
            "0.0125032, 0.0132649, 0.0135756, 0.0139579, 0.0144599, 0.0151806, 0.0162998", \
            "0.0143815, 0.0149719, 0.015287, 0.015695, 0.0162356, 0.016996, 0.0181471", \
            "0.0182325, 0.0185382, 0.0188269, 0.019238, 0.0198075, 0.0206098, 0.021803" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216519, 0.0232221, 0.0240533, 0.0249752, 0.0266315, 0.0291125, 0.0333288", \
            "0.0212859, 0.0229068, 0.0236079, 0.02463, 0.0262344, 0.028798, 0.0330223", \
            "0.0212329, 0.0228693, 0.023567, 0.0245842, 0.0261822, 0.0287483, 0.0329737", \
            "0.0214689, 0.0231213, 0.0238204, 0.0248377, 0.0264279, 0.0290021, 0.0332291", \
            "0.0223853, 0.0240882, 0.0248247, 0.0258956, 0.0275209, 0.0301181, 0.0343636", \
            "0.024492, 0.0262027, 0.0270164, 0.0281525, 0.0298573, 0.0325275, 0.0368358", \
            "0.0288112, 0.0305155, 0.0314107, 0.0326552, 0.0344799, 0.0372814, 0.041738" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00542097;
      rise_capacitance : 0.00544262;
      rise_capacitance_range (0.00533363, 0.00548975);
      fall_capacitance : 0.00539932;
      fall_capacitance_range (0.00528979, 0.00547438);
    }
  }
}
