library (map_nand4) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.08");
  }
  cell (inv1) {
    area : 2.0;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0180, 0.4380", "0.0310, 0.4553");
        }
        cell_fall (delay_2x2) {
          values ("0.0151, 0.3091", "0.0281, 0.3267");
        }
        rise_transition (delay_2x2) {
          values ("0.0212, 0.6512", "0.0342, 0.6691");
        }
        fall_transition (delay_2x2) {
          values ("0.0183, 0.4803", "0.0313, 0.4985");
        }
      }
    }
  }
  cell (buf1) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.0438, 0.4338", "0.0568, 0.4508");
        }
        cell_fall (delay_2x2) {
          values ("0.0363, 0.3093", "0.0493, 0.3266");
        }
        rise_transition (delay_2x2) {
          values ("0.0493, 0.6343", "0.0623, 0.6519");
        }
        fall_transition (delay_2x2) {
          values ("0.0369, 0.4659", "0.0499, 0.4838");
        }
      }
    }
  }
  cell (nand4) {
    area : 4.6;
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C*D)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0387, 0.9687", "0.0517, 0.9869");
        }
        cell_fall (delay_2x2) {
          values ("0.0318, 0.6828", "0.0448, 0.6998");
        }
        rise_transition (delay_2x2) {
          values ("0.0439, 1.4389", "0.0569, 1.4562");
        }
        fall_transition (delay_2x2) {
          values ("0.0370, 1.0600", "0.0500, 1.0776");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0455, 0.9755", "0.0585, 0.9934");
        }
        cell_fall (delay_2x2) {
          values ("0.0386, 0.6896", "0.0516, 0.7078");
        }
        rise_transition (delay_2x2) {
          values ("0.0418, 1.4368", "0.0548, 1.4538");
        }
        fall_transition (delay_2x2) {
          values ("0.0349, 1.0579", "0.0479, 1.0752");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0474, 0.9774", "0.0604, 0.9950");
        }
        cell_fall (delay_2x2) {
          values ("0.0405, 0.6915", "0.0535, 0.7094");
        }
        rise_transition (delay_2x2) {
          values ("0.0446, 1.4396", "0.0576, 1.4578");
        }
        fall_transition (delay_2x2) {
          values ("0.0377, 1.0607", "0.0507, 1.0777");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.0542, 0.9842", "0.0672, 1.0015");
        }
        cell_fall (delay_2x2) {
          values ("0.0424, 0.6934", "0.0554, 0.7110");
        }
        rise_transition (delay_2x2) {
          values ("0.0425, 1.4375", "0.0555, 1.4554");
        }
        fall_transition (delay_2x2) {
          values ("0.0356, 1.0586", "0.0486, 1.0768");
        }
      }
    }
  }
}
