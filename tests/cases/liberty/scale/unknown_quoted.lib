library (bh_unknown_quoted) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            function : "1";
            bh_corner_slews ("0.01, 0.5");
        }
    }
}
