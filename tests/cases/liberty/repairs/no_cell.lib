/* A library with a header and no cell, which Liberty allows. */
library (bh_no_cell) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0.0);
    lu_table_template (bh_del_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    operating_conditions (tt) {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : tt;
}
