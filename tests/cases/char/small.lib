/* Test library for the Liberty reader and the specify writer, with made-up values */
library (pixcount_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.039, 0.108");
  }
  lu_table_template (driver_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform (driver_waveform) {
    values ("0, 0.0093, 0.0372", "0, 0.087, 0.348", "0, 0.3204, 1.2816");
  }
  cell (INV_X1) {
    area : 4.2336;
    cell_leakage_power : 50;
    leakage_power () {
      value : 62.5;
      when : "A";
    }
    leakage_power () {
      value : 37.5;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218172, 0.112985, 0.176477, 0.281483, 0.457307, 0.750347, 1.23875", \
            "0.0492732, 0.140441, 0.203933, 0.308939, 0.484763, 0.777803, 1.2662", \
            "0.076518, 0.167686, 0.231178, 0.336184, 0.512008, 0.805048, 1.29345", \
            "0.131219, 0.222387, 0.285879, 0.390885, 0.566709, 0.859749, 1.34815", \
            "0.240832, 0.332, 0.395492, 0.500498, 0.676322, 0.969362, 1.45776", \
            "0.459846, 0.551014, 0.614506, 0.719512, 0.895336, 1.18838, 1.67678", \
            "0.897875, 0.989043, 1.05253, 1.15754, 1.33336, 1.6264, 2.1148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021656, 0.154488, 0.246996, 0.39999, 0.656166, 1.08313, 1.79473", \
            "0.053636, 0.186468, 0.278976, 0.43197, 0.688146, 1.11511, 1.82671", \
            "0.08537, 0.218202, 0.31071, 0.463704, 0.71988, 1.14684, 1.85844", \
            "0.149084, 0.281916, 0.374424, 0.527418, 0.783594, 1.21055, 1.92215", \
            "0.276758, 0.40959, 0.502098, 0.655092, 0.911268, 1.33823, 2.04983", \
            "0.53186, 0.664692, 0.7572, 0.910194, 1.16637, 1.59333, 2.30493", \
            "1.04206, 1.1749, 1.2674, 1.4204, 1.67657, 2.10353, 2.81513" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180482, 0.0921922, 0.143828, 0.229226, 0.372218, 0.610538, 1.00774", \
            "0.0404342, 0.114578, 0.166214, 0.251612, 0.394604, 0.632924, 1.03012", \
            "0.062648, 0.136792, 0.188428, 0.273826, 0.416818, 0.655138, 1.05234", \
            "0.107248, 0.181392, 0.233028, 0.318426, 0.461418, 0.699738, 1.09694", \
            "0.19662, 0.270764, 0.3224, 0.407798, 0.55079, 0.78911, 1.18631", \
            "0.375191, 0.449335, 0.500971, 0.586369, 0.729361, 0.967681, 1.36488", \
            "0.732334, 0.806478, 0.858114, 0.943512, 1.0865, 1.32482, 1.72202" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016558, 0.108846, 0.173118, 0.279414, 0.457398, 0.754038, 1.24844", \
            "0.042298, 0.134586, 0.198858, 0.305154, 0.483138, 0.779778, 1.27418", \
            "0.06784, 0.160128, 0.2244, 0.330696, 0.50868, 0.80532, 1.29972", \
            "0.119122, 0.21141, 0.275682, 0.381978, 0.559962, 0.856602, 1.351", \
            "0.221884, 0.314172, 0.378444, 0.48474, 0.662724, 0.959364, 1.45376", \
            "0.42721, 0.519498, 0.58377, 0.690066, 0.86805, 1.16469, 1.65909", \
            "0.837862, 0.93015, 0.994422, 1.10072, 1.2787, 1.57534, 2.06974" \
          );
        }
      }
    }
  }
  cell (NAND2_X1) {
    area : 5.6448;
    cell_leakage_power : 41;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0231, 0.0982, 0.2113", "0.0607, 0.1422, 0.2541", "0.1503, 0.2296, 0.30124");
        }
        cell_fall (delay_3x3) {
          values ("0.0198, 0.0811, 0.1745", "0.0564, 0.1203, 0.2102", "0.1327, 0.1918, 0.25437");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.0252, 0.1043, 0.2226", "0.0648, 0.1489, 0.2667", "0.1588, 0.2415, 0.32661");
        }
        cell_fall (delay_3x3) {
          values ("0.0207, 0.0846, 0.1811", "0.0589, 0.1257, 0.2176", "0.1381, 0.1996, 0.26172");
        }
      }
    }
  }
  cell (NOR2_X1) {
    area : 5.6448;
    cell_leakage_power : 38;
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0384, 0.1502, 0.3127", "0.0853, 0.2131, 0.3689", "0.1962, 0.3054, 0.41238");
        }
        cell_fall (delay_3x3) {
          values ("0.0162, 0.0654, 0.1398", "0.0497, 0.0988, 0.1711", "0.1149, 0.1583, 0.19764");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0359, 0.1417, 0.2964", "0.0811, 0.2017, 0.3502", "0.1866, 0.2893, 0.38915");
        }
        cell_fall (delay_3x3) {
          values ("0.0151, 0.0619, 0.1322", "0.0471, 0.0932, 0.1619", "0.1088, 0.1497, 0.17583");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
  }
  cell (AND2_X1) {
    area : 7.056;
    cell_leakage_power : 45;
    pin (A) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0612, 0.1378, 0.2455", "0.0934, 0.1772, 0.2907", "0.1711, 0.2587, 0.34806");
        }
        cell_fall (delay_3x3) {
          values ("0.0705, 0.1269, 0.2133", "0.1027, 0.1648, 0.2531", "0.1819, 0.2423, 0.30251");
        }
      }
    }
  }
  cell (TAP) {
    area : 2.8224;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}
