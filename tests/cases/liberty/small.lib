/* A small library written for bihold's Liberty tests.
   It mixes the layouts seen in the sky130 and sg13g2 kits: quoted and bare
   group names, define(), library_features(), a complex attribute with a
   number and a string, wire-load names such as 0_1k, comments, and
   backslash line continuations. */
library ("bh_small") {
    define(bh_note,cell,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    nom_voltage : 1.8000;
    default_max_transition : 1.5e+00;
    default_wire_load_mode : top;
    in_place_swap_mode : match_footprint;
    library_features("report_delay_calculation");
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    wire_load ("0_1k") {
        capacitance : 0.0001;
        fanout_length (1, 6.43);
        slope : 7.387;
    }
    wire_load (1k) {
        capacitance : 0.0002;
        fanout_length (1, 9.93);
    }
    wire_load_selection ("bh_routing") {
        wire_load_from_area (0, 635, 0_1k);
        wire_load_from_area (635, 1.27008e+06, 1k);
    }
    default_wire_load : "0_1k";
    lu_table_template ("bh_vio_3_2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template (bh_del_2_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.5000000000");
        index_2 ("0.0005000000, 0.0100000000, 0.1000000000");
    }
    power_lut_template (bh_pwr_2) {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    cell ("bh_dff_tg_1") {
        area : 20.0192;
        bh_note : "a transmission-gate D flip-flop";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.0017800000;
            clock : true;
            internal_power () {
                fall_power ("scalar") {
                    values("0.0000000000");
                }
                rise_power (bh_pwr_2) {
                    index_1 ("0.0100000000, 1.5000000000");
                    values ("0.0050828100, 0.0061234000");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("bh_vio_3_2") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.0508281000, 0.1002000000", \
                        "-0.0161000000, 0.0713000000", \
                        "-0.1205000000, -0.0220000000");
                }
                fall_constraint (bh_vio_3_2) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5");
                    values ( \
                      "0.0912, 0.1522", \
                      "0.0321, 0.0977", \
                      "-0.0604, 0.0055" \
                    );
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (bh_del_2_3) {
                    values ("0.2512, 0.2841, 0.5012", /* fast input */ \
                            "0.3024, 0.3350, 0.5533");
                }
                rise_transition (bh_del_2_3) {
                    values ("0.0310, 0.0655, 0.4102", "0.0355, 0.0701, 0.4150");
                }
            }
        }
    }
    cell (bh_latch_1) {
        area : 15.0144;
        statetable ("D GATE", "IQ") {
            table : "L H : - : L ,\
                     H H : - : H ,\
                     - L : - : N ";
        }
        pin (D) {
            direction : input;
        }
        pin (GATE) {
            direction : input;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
    }
}
