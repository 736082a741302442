library (bh_define_string_dimensioned) {
    define (clk_width, library, string);
    define (max_transition, pin, string);
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0017;
            max_transition : "1.5";
        }
    }
}
