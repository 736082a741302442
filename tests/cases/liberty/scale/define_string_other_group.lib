library (bh_define_string_other_group) {
    define (ref_state, pin, string);
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (bh_pwrdet_1) {
        area : 120.5;
        ref_state : "1";
        pin (A) {
            direction : input;
            ref_state : "1";
            capacitance : 0.0482;
        }
    }
}
