/* Complex attributes with their ';' left out at the end of the line, as some
   memory models write values and index rows. */
library (bh_no_semicolon) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf)
    leakage_power_unit : "1uW";
    power_lut_template (bh_clk_2) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.5")
    }
    cell (bh_mem_1) {
        area : 40.0;
        pin (CLK) {
            direction : input;
            capacitance : 0.0025;
            clock : true;
            internal_power () {
                rise_power (bh_clk_2) {
                    values ("1.345, 1.401")
                }
                fall_power (bh_clk_2) {
                    values ("1.345, 1.401") /* a comment on the line */
                }
            }
        }
    }
}
