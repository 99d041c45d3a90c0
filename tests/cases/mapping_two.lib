/* mapping_two.lib: two cell classes, which ABC refuses */
library ("mapping_two") {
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

    cell ("small__inv_1") {
        area : 3.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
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
                    values ("0.020, 0.120", "0.060, 0.170");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.015, 0.090", "0.050, 0.140");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.240", "0.080, 0.270");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.020, 0.180", "0.070, 0.210");
                }
            }
        }
    }

    cell ("small__nand2_1") {
        area : 4.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0022;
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
                    values ("0.030, 0.160", "0.070, 0.210");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.110", "0.065, 0.160");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.035, 0.320", "0.090, 0.350");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.200", "0.085, 0.230");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.160", "0.070, 0.210");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.025, 0.110", "0.065, 0.160");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.035, 0.320", "0.090, 0.350");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.200", "0.085, 0.230");
                }
            }
        }
    }
}
