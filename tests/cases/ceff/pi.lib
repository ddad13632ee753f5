library (ceff_pi) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  /* delay 10 ps + 0.1 slew + 2 kohm C, transition 20 ps + 4 kohm C */
  cell (steady) {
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
        cell_rise (delay_template) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.013, 0.111", "0.032, 0.13");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.024, 0.22", "0.024, 0.22");
        }
      }
    }
  }
  /* transition falls from 200 ps to 5 ps between 10 fF and 12 fF */
  cell (swinging) {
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
        cell_rise (delay_template) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01, 0.012, 0.03");
          values ("0.05, 0.05, 0.05, 0.05", "0.05, 0.05, 0.05, 0.05");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.01, 0.012, 0.03");
          values ("0.2, 0.2, 0.005, 0.005", "0.2, 0.2, 0.005, 0.005");
        }
      }
    }
  }
  /* transition grows by 200 ps over the last 20 fF only, so Rd is 10 kohm / ln 4 */
  cell (thin) {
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
        cell_rise (delay_template) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ("0.03, 0.04, 0.05", "0.03, 0.04, 0.05");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.2");
          index_2 ("0.001, 0.02, 0.04");
          values ("0.02, 0.025, 0.225", "0.02, 0.025, 0.225");
        }
      }
    }
  }
}
