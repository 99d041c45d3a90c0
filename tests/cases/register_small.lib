/* ------------------------------------------------------------------------- */
/* register_small.lib: invented test numbers, a dfrtp_1 in the kit's form    */
/* ------------------------------------------------------------------------- */
/* Every table is made up so that a register path's arrival can be looked    */
/* up by hand. A clock slew of 0.11 ns and a load of 0.006 pF lie in the     */
/* middle of the flop's tables, and the inverter's load axis starts at       */
/* the 0.002 pF of the flop's D pin.                                         */
library ("register_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 0.5;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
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

    cell ("small__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.006;
            rise_capacitance : 0.006;
            fall_capacitance : 0.006;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.05;
            max_transition : 0.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.002, 0.012");
                    values ("0.030, 0.070", "0.130, 0.190");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.002, 0.012");
                    values ("0.020, 0.060", "0.100, 0.160");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.002, 0.012");
                    values ("0.020, 0.080", "0.060, 0.120");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.21");
                    index_2 ("0.002, 0.012");
                    values ("0.015, 0.065", "0.050, 0.100");
                }
            }
        }
    }

    cell ("small__dfrtp_1") {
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
}
