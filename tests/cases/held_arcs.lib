/* held_arcs.lib: when arcs and a slew-falling inverter, written for tests/test_paths.py */
library (minimal) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell (OAI) {
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("B") { direction : "input"; capacitance : 0.002; }
    pin ("C") { direction : "input"; capacitance : 0.002; }
    pin ("Y") {
      direction : "output";
      function : "!(A&(B|C))";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B&!C";
        sdf_cond : "B&!C";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B&C";
        sdf_cond : "!B&C";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B&C";
        sdf_cond : "B&C";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.02", "0.02, 0.02");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.4, 0.4", "0.4, 0.4");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.4, 0.4", "0.4, 0.4");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.8, 0.8", "0.8, 0.8");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.8, 0.8", "0.8, 0.8");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.4, 0.4", "0.4, 0.4");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.4, 0.4", "0.4, 0.4");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.8, 0.8", "0.8, 0.8");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.8, 0.8", "0.8, 0.8");
        }
      }
    }
  }
  cell (INV) {
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.2", "0.05, 0.05");
        }
        cell_fall (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.2, 0.2", "0.05, 0.05");
        }
        rise_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (slew_load) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
}
