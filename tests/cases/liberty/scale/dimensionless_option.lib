library (bh_dimensionless_option) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (bh_delay_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    cell (bh_buf_4) {
        area : 7.5;
        bh_finger_count : 4;
        pin (A) {
            direction : input;
            capacitance : 0.0023;
        }
        pin (X) {
            direction : output;
            bh_skew_ratio : "0.85";
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                cell_rise (bh_delay_2) {
                    values ("0.0412, 0.0933");
                }
            }
        }
    }
}
