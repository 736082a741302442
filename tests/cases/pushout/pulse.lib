/* min_pulse_width tables for bihold's push-out check tests (tests/test_pushout.py), with made-up values.
   bh_dff_tg_1 carries every table its description lists. sky130_fd_sc_hd__dfxtp_1 carries a
   min_pulse_width fall_constraint that its description does not list, and none of its D tables. */
library (bh_pushout_pulse) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template (constraint_3x3) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template (pulse_width_5) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3, 4, 5");
    }
    cell (bh_dff_tg_1) {
        pin (CLK) {
            direction : input;
            clock : "true";
            capacitance : 0.0013;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (pulse_width_5) {
                    index_1 ("0.01, 0.1, 0.5, 1.0, 1.5");
                    values ("0.16, 0.17, 0.52, 0.95, 1.39");
                }
                fall_constraint (pulse_width_5) {
                    index_1 ("0.01, 0.1, 0.5, 1.0, 1.5");
                    values ("0.13, 0.15, 0.51, 0.94, 1.38");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.0011;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.041, 0.042, 0.043", "0.051, 0.052, 0.053", "0.061, 0.062, 0.063");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.021, -0.022, -0.023", "-0.031, -0.032, -0.033", "-0.041, -0.042, -0.043");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.011, -0.012, -0.013", "-0.021, -0.022, -0.023", "-0.031, -0.032, -0.033");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__dfxtp_1) {
        pin (CLK) {
            direction : input;
            clock : "true";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                fall_constraint (pulse_width_5) {
                    index_1 ("0.01, 0.1, 0.5, 1.0, 1.5");
                    values ("0.2, 0.2, 0.5, 1.0, 1.5");
                }
            }
        }
    }
}
