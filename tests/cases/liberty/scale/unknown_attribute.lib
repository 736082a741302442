library (bh_unknown_attribute) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (bh_buf_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0017;
            bh_drive_strength : 4;
        }
    }
}
