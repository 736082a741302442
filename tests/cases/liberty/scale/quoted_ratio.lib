library (bh_quoted_ratio) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    driver_model : "snps_predriver";
    snps_predriver_ratio : "0.5000000000";
    zstate_leak_threshold_pct : "0.1";
    three_state_pullup_res : "1";
    three_state_pulldn_res : "1";
    default_max_transition : "1.5";
    cell (bh_buf_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
    }
}
