library (bh_bad_time_unit) {
    time_unit : "1 fortnight";
    capacitive_load_unit (1, pf);
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
    }
}
