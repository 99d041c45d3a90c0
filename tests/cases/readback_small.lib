/* readback_small.lib: one cell for the readback tests */
library ("readback_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 0.2;
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2, 3");
        variable_2 : "total_output_net_capacitance";
        index_2 ("1, 2, 3");
    }
    lu_table_template ("receiver_slew_3") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2, 3");
    }

    cell ("small__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.00235;
            rise_capacitance : 0.00226;
            fall_capacitance : 0.00244;
            rise_capacitance_range (0.00201, 0.00262);
            fall_capacitance_range (0.00213, 0.00271);
            receiver_capacitance () {
                receiver_capacitance1_rise ("receiver_slew_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0.00110, 0.00115, 0.00121");
                }
                receiver_capacitance2_rise ("receiver_slew_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0.00120, 0.00126, 0.00133");
                }
                receiver_capacitance1_fall ("receiver_slew_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0.00130, 0.00137, 0.00142");
                }
                receiver_capacitance2_fall ("receiver_slew_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0.00140, 0.00148, 0.00151");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.008;
            max_transition : 0.151;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.020, 0.031, 0.075", \
                            "0.028, 0.040, 0.086", \
                            "0.051, 0.069, 0.121");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.015, 0.022, 0.049", \
                            "0.024, 0.033, 0.061", \
                            "0.046, 0.059, 0.097");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.018, 0.039, 0.124", \
                            "0.025, 0.044, 0.128", \
                            "0.061, 0.077, 0.151");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.012, 0.024, 0.072", \
                            "0.019, 0.030, 0.077", \
                            "0.047, 0.056, 0.098");
                }
                receiver_capacitance1_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.00210, 0.00218, 0.00229", \
                            "0.00214, 0.00223, 0.00236", \
                            "0.00219, 0.00231, 0.00247");
                }
                receiver_capacitance2_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.00240, 0.00252, 0.00263", \
                            "0.00245, 0.00259, 0.00274", \
                            "0.00251, 0.00268, 0.00289");
                }
                receiver_capacitance1_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.00220, 0.00227, 0.00238", \
                            "0.00224, 0.00233, 0.00245", \
                            "0.00230, 0.00241, 0.00258");
                }
                receiver_capacitance2_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.00250, 0.00261, 0.00275", \
                            "0.00256, 0.00270, 0.00286", \
                            "0.00262, 0.00279, 0.00301");
                }
            }
        }
    }
}
