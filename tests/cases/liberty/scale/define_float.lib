library (bh_define_float) {
    define (violation_delay_degrade_pct, timing, float);
    define (clk_width, library, float);
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    clk_width : 1.00E-05;
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
    }
}
