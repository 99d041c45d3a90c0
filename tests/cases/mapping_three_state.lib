/* ------------------------------------------------------------------------- */
/* mapping_three_state.lib: made-up test numbers with a three-state buffer   */
/* ------------------------------------------------------------------------- */
library ("mapping_three_state") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 0.5;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2");
        variable_2 : "total_output_net_capacitance";
        index_2 ("1, 2");
    }

    cell ("tristate__buf_1") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0019;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.065, 0.155", "0.115, 0.215");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.075, 0.145", "0.125, 0.205");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.250", "0.085, 0.280");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.190", "0.075, 0.220");
                }
            }
        }
    }

    cell ("tristate__inv_1") {
        area : 3.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.125", "0.065, 0.175");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.020, 0.095", "0.055, 0.145");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.250", "0.085, 0.280");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.190", "0.075, 0.220");
                }
            }
        }
    }

    cell ("tristate__nand2_1") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.035, 0.165", "0.075, 0.215");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.115", "0.070, 0.165");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.250", "0.085, 0.280");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.190", "0.075, 0.220");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.035, 0.165", "0.075, 0.215");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.115", "0.070, 0.165");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.250", "0.085, 0.280");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.190", "0.075, 0.220");
                }
            }
        }
    }

    cell ("tristate__ebufn_2") {
        area : 10.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0031;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.085, 0.165", "0.135, 0.225");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.095, 0.155", "0.145, 0.215");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.250", "0.085, 0.280");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.190", "0.075, 0.220");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.105, 0.185", "0.155, 0.245");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.115, 0.175", "0.165, 0.235");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.250", "0.085, 0.280");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.190", "0.075, 0.220");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.070, 0.090", "0.110, 0.130");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.060, 0.080", "0.100, 0.120");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.020, 0.030", "0.040, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.020, 0.030", "0.040, 0.050");
                }
            }
        }
    }
}
