library (kit_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_derate_from_library : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (sg13g2_xnor2_1) {
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.02", \
            "0.03, 0.04");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.04", \
            "0.06, 0.08");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.012, 0.022", \
            "0.032, 0.042");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.016, 0.032", \
            "0.048, 0.064");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.015, 0.025", \
            "0.035, 0.045");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.025, 0.045", \
            "0.065, 0.085");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.014, 0.024", \
            "0.034, 0.044");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.018, 0.034", \
            "0.05, 0.066");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.015, 0.025", \
            "0.035, 0.045");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.025, 0.045", \
            "0.065, 0.085");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.014, 0.024", \
            "0.034, 0.044");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.018, 0.034", \
            "0.05, 0.066");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
