library (bh_define_string) {
    define (clk_width, library, string);
    define ("ref_state", "pin", "string");
    define (always_on, pin, boolean);
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    clk_width : "1.00E-05";
    lu_table_template (bh_delay_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    cell (bh_pwrdet_1) {
        area : 120.5;
        pin (A) {
            direction : input;
            ref_state : "1";
            always_on : true;
            capacitance : 0.0482;
        }
        pin (X) {
            direction : output;
            ref_state : 0;
            timing () {
                related_pin : "A";
                cell_rise (bh_delay_2) {
                    values ("0.0412, 0.0933");
                }
            }
        }
    }
}
