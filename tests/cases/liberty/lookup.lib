/* Tables for bihold's lookup tests (tests/test_liberty_lookup.py).
   The 2-D table is the same surface written twice: once with the
   sky130_fd_sc_hd constraint order (related_pin_transition first) and once
   with the sg13g2 order (constrained_pin_transition first), axes swapped and
   values transposed.  Its four corners differ and the surface is not one
   bilinear patch.

        related \ constrained    1.0    2.0    4.0
        0.1                      1.0    2.0    7.0
        0.3                      1.5    3.5    8.0
        0.7                      4.0    5.0   12.0
*/
library (bh_lookup) {
    lu_table_template (rel_first) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template (con_first) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 4.0");
        index_2 ("0.1, 0.3, 0.7");
    }
    lu_table_template (slew_1d) {
        variable_1 : input_transition_time;
        index_1 ("0.1, 0.5, 1.0");
    }
    power_lut_template (pwr_1d) {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    cell (bh_dff_lookup) {
        pin (D) {
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                /* sky130 order: the table's own indices override the template's */
                rise_constraint (rel_first) {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("1.0, 2.0, 4.0");
                    values ("1.0, 2.0, 7.0", \
                            "1.5, 3.5, 8.0", \
                            "4.0, 5.0, 12.0");
                }
                /* sg13g2 order: indices come from the template */
                fall_constraint (con_first) {
                    values ("1.0, 1.5, 4.0", \
                            "2.0, 3.5, 5.0", \
                            "7.0, 8.0, 12.0");
                }
            }
            internal_power () {
                rise_power (pwr_1d) {
                    index_1 ("0.1, 0.5, 1.0");
                    values ("1.0, 2.0, 4.0");
                }
                fall_power (scalar) {
                    values ("0.25");
                }
            }
        }
        pin (Q) {
            timing () {
                related_pin : "CLK";
                rise_transition (slew_1d) {
                    values ("1.0, 2.0, 4.0");
                }
            }
        }
    }
}
