library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (driver_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
  }
  normalized_driver_waveform (driver_waveform) {
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.0167, 0.0333", "0, 0.0833, 0.1667", "0, 0.4167, 0.8333");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (INV_X1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
        cell_fall (delay_3x3) {
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
      }
    }
  }
  cell (XOR2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.06, 0.06, 0.06", "0.06, 0.06, 0.06", "0.06, 0.06, 0.06");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
        cell_fall (delay_3x3) {
          values ("0.06, 0.06, 0.06", "0.06, 0.06, 0.06", "0.06, 0.06, 0.06");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
        cell_fall (delay_3x3) {
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
      }
    }
  }
}
