/* block comment ahead of the library group */
library (features) {
  // units
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  define (drive_strength, cell, float);
  comment : "say \"hi\" twice \\ once";
  nom_voltage : 1.2;
  input_threshold : VDD*0.5;
  half_supply : 1.2 * 0.5;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  wire_load ("0_1k") {
    fanout_length (1, 6.43);
  }
  type (data8) {
    base_type : array;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
  }
  cell (bus_cell) { /* trailing comment */
    area : 4.5;
    drive_strength : 2;
    leakage_power () {
      value : 1.5;
      when : "!D[0]";
    }
    bus (D[7:0]) {
      bus_type : data8;
      direction : input;
    }
    bundle (Q_pair) {
      members (Q1, Q2);
    }
    pin (Y) {
      direction : output;
      function : "!(D[0] & D[1])";
      timing () {
        related_pin : "D[0]";
        cell_rise (delay_2x3) {
          index_1 ( \
            "0.01, 0.1" \
          );
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
      }
      internal_power () {
        rise_power (power_2) {
          index_1 ("0.01, 0.1");
          values ("0.5, 0.7");
        }
      }
    }
  }
}
