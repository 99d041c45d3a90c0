/* constraint_small.lib: dfrtp_1 constraint tables for the constraint check tests.
   Every value is invented for the tests and comes from no run and no kit. */
library ("constraint_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.02, 0.4, 1.2");
                    values ("0.161, 0.52, 1.13");
                }
                fall_constraint ("pulse_3") {
                    index_1 ("0.02, 0.4, 1.2");
                    values ("0.207, 0.61, 1.27");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.4, 1.2");
                    index_2 ("0.02, 0.4, 1.2");
                    values ("0.071, 0.16, 0.25", "0.052, 0.133, 0.219", "0.034, 0.108, 0.187");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.4, 1.2");
                    index_2 ("0.02, 0.4, 1.2");
                    values ("0.118, 0.301, 0.566", "0.097, 0.262, 0.514", "0.066, 0.229, 0.471");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.4, 1.2");
                    index_2 ("0.02, 0.4, 1.2");
                    values ("-0.036, -0.121, -0.176", "0.012, -0.064, -0.118", "0.047, -0.029, -0.081");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.4, 1.2");
                    index_2 ("0.02, 0.4, 1.2");
                    values ("-0.044, -0.222, -0.457", "0.021, -0.153, -0.389", "0.058, -0.113, -0.342");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.4, 1.2");
                    index_2 ("0.02, 0.4, 1.2");
                    values ("0.083, 0.171, 0.293", "0.061, 0.148, 0.266", "0.028, 0.119, 0.237");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.4, 1.2");
                    index_2 ("0.02, 0.4, 1.2");
                    values ("0.112, 0.236, 0.389", "0.143, 0.271, 0.42", "0.181, 0.309, 0.462");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1 ("0.02, 0.4, 1.2");
                    values ("0.174, 0.55, 1.19");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.001, 0.1");
                    values ("0.31, 0.52", "0.47, 0.69");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.001, 0.1");
                    values ("0.29, 0.44", "0.41, 0.58");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.001, 0.1");
                    values ("0.03, 0.71", "0.04, 0.72");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.001, 0.1");
                    values ("0.028, 0.48", "0.036, 0.49");
                }
            }
        }
    }
}
