library (bh_no_time_unit) {
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
    }
}
