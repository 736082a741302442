/* default_fanout_load of 0.0, on which OpenSTA itself warns (Warning 1171)
   when it reads this file. */
library (bh_fanout_warning) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    default_fanout_load : 0.0;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0.0);
    lu_table_template (bh_del_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    cell (bh_inv_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0023;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (bh_del_2) {
                    values ("0.031, 0.412");
                }
                cell_fall (bh_del_2) {
                    values ("0.022, 0.297");
                }
                rise_transition (bh_del_2) {
                    values ("0.041, 0.611");
                }
                fall_transition (bh_del_2) {
                    values ("0.027, 0.402");
                }
            }
        }
    }
    operating_conditions (tt) {
        voltage : 1.8;
        temperature : 25;
    }
    cell (bh_buf_1) {
        area : 3.75;
        pin (A) {
            direction : input;
            capacitance : 0.0017;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "A";
                cell_rise (bh_del_2) {
                    values ("0.051, 0.433");
                }
                cell_fall (bh_del_2) {
                    values ("0.047, 0.398");
                }
                rise_transition (bh_del_2) {
                    values ("0.036, 0.590");
                }
                fall_transition (bh_del_2) {
                    values ("0.030, 0.415");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!A";
                cell_rise (bh_del_2) {
                    values ("0.052, 0.434");
                }
                cell_fall (bh_del_2) {
                    values ("0.047, 0.398");
                }
                rise_transition (bh_del_2) {
                    values ("0.036, 0.590");
                }
                fall_transition (bh_del_2) {
                    values ("0.030, 0.415");
                }
            }
        }
    }
    cell (bh_buf_2) {
        area : 5.0;
        pin (A) {
            direction : input;
            capacitance : 0.0024;
        }
    }
    default_operating_conditions : tt;
}
