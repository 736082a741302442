/* CRLF line ends throughout, and backslash continuations inside quoted
   strings (a comment, a values row and a statetable table), as some
   libraries written on other systems have. */
library (bh_crlf) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    comment : "a \
 b";
    lu_table_template (bh_del_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.01");
    }
    cell (bh_inv_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0023;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (bh_del_2x2) {
                    values ("0.031, \
                             0.412", \
                            "0.055, 0.436");
                }
                cell_fall (bh_del_2x2) {
                    values ("0.022, 0.297", "0.041, 0.316");
                }
                rise_transition (bh_del_2x2) {
                    values ("0.020, 0.480", "0.030, 0.490");
                }
                fall_transition (bh_del_2x2) {
                    values ("0.015, 0.330", "0.025, 0.340");
                }
            }
        }
    }
    cell (bh_latch_1) {
        area : 12.5;
        statetable ("D G", "IQ") {
            table : "H H : - : H, \
                     L H : - : L, \
                     - L : - : N";
        }
        pin (D) {
            direction : input;
            capacitance : 0.0017;
        }
        pin (G) {
            direction : input;
            capacitance : 0.0018;
        }
        pin (Q) {
            direction : output;
            state_function : "IQ";
        }
    }
}
