library (bh_unknown_table) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (bh_delay_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    cell (bh_buf_1) {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (bh_delay_2) {
                    values ("0.0412, 0.0933");
                }
                bh_rise_delay (bh_delay_2) {
                    values ("0.0412, 0.0933");
                }
            }
        }
    }
}
