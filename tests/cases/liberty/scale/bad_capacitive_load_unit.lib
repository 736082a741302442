library (bh_bad_capacitive_load_unit) {
    time_unit : "1ns";
    capacitive_load_unit (1, xf);
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
    }
}
