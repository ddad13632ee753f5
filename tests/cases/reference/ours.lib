library (etalonlib_typ) {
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
        sdf_cond : "B == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.00945, 0.0135, 0.0171", \
            "0.018, 0.0225, 0.027", \
            "0.0297, 0.0324, 0.036");
        }
        rise_transition (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.018, 0.027, 0.036", \
            "0.036, 0.045, 0.054", \
            "0.054, 0.063, 0.072");
        }
        cell_fall (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.0108, 0.0144, 0.0198", \
            "0.0198, 0.0234, 0.027", \
            "0.0288, 0.0324, 0.0378");
        }
        fall_transition (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.0144, 0.0216, 0.0288", \
            "0.027, 0.036, 0.0405", \
            "0.0432, 0.0468, 0.050688");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.0105, 0.015, 0.019", \
            "0.02, 0.025, 0.03", \
            "0.033, 0.036, 0.04");
        }
        rise_transition (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.02, 0.03, 0.04", \
            "0.04, 0.05, 0.06", \
            "0.06, 0.07, 0.08");
        }
        cell_fall (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.012, 0.016, 0.022", \
            "0.022, 0.026, 0.03", \
            "0.032, 0.036, 0.042");
        }
        fall_transition (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.016, 0.024, 0.032", \
            "0.03, 0.04, 0.045", \
            "0.048, 0.052, 0.05632");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.0105, 0.015, 0.019", \
            "0.02, 0.025, 0.03", \
            "0.033, 0.036, 0.04");
        }
        rise_transition (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.02, 0.03, 0.04", \
            "0.04, 0.05, 0.06", \
            "0.06, 0.07, 0.08");
        }
        cell_fall (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.012, 0.016, 0.022", \
            "0.022, 0.026, 0.03", \
            "0.032, 0.036, 0.042");
        }
        fall_transition (delay_sg13g2_xnor2_1_A_Y) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.016, 0.024, 0.032", \
            "0.03, 0.04, 0.045", \
            "0.048, 0.052, 0.05632");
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
