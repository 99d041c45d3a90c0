/* ------------------------------------------------------------------------- */
/* mapping_counter.lib: invented numbers, a flop and a three-state buffer    */
/* ------------------------------------------------------------------------- */
library ("mapping_counter") {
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

    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
        variable_2 : "constrained_pin_transition";
        index_2 ("1, 2");
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
    }

    cell ("counter__buf_1") {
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

    cell ("counter__inv_1") {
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

    cell ("counter__nand2_1") {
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

    cell ("counter__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.25, 0.35");
                }
                fall_constraint ("pulse_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.20, 0.30");
                }
            }
        }
        pin ("D") {
            capacitance : 0.002;
            clock : "false";
            direction : "input";
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.01, 0.21");
                    values ("0.080, 0.120", "0.060, 0.100");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.01, 0.21");
                    values ("0.110, 0.170", "0.090, 0.150");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.01, 0.21");
                    values ("-0.040, -0.060", "-0.020, -0.050");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.01, 0.21");
                    values ("-0.070, -0.090", "-0.050, -0.080");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.04;
            max_transition : 0.5;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.001, 0.011");
                    values ("0.300, 0.500", "0.400, 0.600");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.001, 0.011");
                    values ("0.320, 0.560", "0.440, 0.680");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.001, 0.011");
                    values ("0.050, 0.250", "0.070, 0.270");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.001, 0.011");
                    values ("0.040, 0.200", "0.060, 0.220");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.001, 0.011");
                    values ("0.250, 0.450", "0.350, 0.550");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.001, 0.011");
                    values ("0.400, 0.480", "0.420, 0.500");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0035;
            clock : "false";
            direction : "input";
            rise_capacitance : 0.0035;
            fall_capacitance : 0.0035;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.01, 0.21");
                    values ("0.150, 0.190", "0.130, 0.170");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.01, 0.21");
                    values ("-0.100, -0.140", "-0.080, -0.120");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.300, 0.400");
                }
            }
        }
    }

    cell ("counter__ebufn_2") {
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
