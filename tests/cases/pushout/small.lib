/* Tables for bihold's push-out check tests (tests/test_pushout.py), with made-up values.
   bh_dff_tg_1 lacks its hold_rising fall_constraint and both min_pulse_width tables, and carries
   a setup_falling table that its description does not list. bh_nodesc_1 has no cell description. */
library (bh_pushout_small) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template (constraint_3x4) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template (constraint_related_first) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    cell (bh_dff_tg_1) {
        pin (CLK) {
            direction : input;
            clock : "true";
            capacitance : 0.0013;
        }
        pin (D) {
            direction : input;
            capacitance : 0.0011;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.4, 1.5");
                    index_2 ("0.01, 0.1, 0.9, 1.5");
                    values ("0.041, 0.042, 0.043, 0.044", \
                            "0.051, 0.052, 0.053, 0.054", \
                            "0.061, 0.062, 0.063, 0.064");
                }
                /* the other variable order: looked up by name */
                fall_constraint (constraint_related_first) {
                    index_1 ("0.01, 0.1, 0.9, 1.5");
                    index_2 ("0.01, 0.4, 1.5");
                    values ("0.11, 0.21, 0.31", \
                            "0.12, 0.22, 0.32", \
                            "0.13, 0.23, 0.33", \
                            "0.14, 0.24, 0.34");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.4, 1.5");
                    index_2 ("0.01, 0.1, 0.9, 1.5");
                    values ("-0.021, -0.022, -0.023, -0.024", \
                            "-0.031, -0.032, -0.033, -0.034", \
                            "-0.041, -0.042, -0.043, -0.044");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.4, 1.5");
                    index_2 ("0.01, 0.1, 0.9, 1.5");
                    values ("0.01, 0.01, 0.01, 0.01", \
                            "0.01, 0.01, 0.01, 0.01", \
                            "0.01, 0.01, 0.01, 0.01");
                }
            }
        }
    }
    cell (bh_nodesc_1) {
        pin (D) {
            direction : input;
            capacitance : 0.001;
        }
    }
}
