/* Repeated groups and attributes whose names alone do not tell them apart,
   laid out as in the sky130 kit files. */
library ("bh_repeated") {
    define (bh_grade, cell, string);
    define (bh_note, cell, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    wire_load ("bh_small") {
        capacitance : 0.0001000000;
        resistance : 0.0100000000;
        slope : 7.3870000000;
        fanout_length (1, 6.4300000000);
        fanout_length (2, 12.8600000000);
        fanout_length (3, 19.2900000000);
    }
    wire_load_selection ("bh_select") {
        wire_load_from_area (0.0000000000, 635.0000000000, "bh_small");
        wire_load_from_area (635.0000000000, 1270.0000000000, "bh_small");
    }
    lu_table_template ("bh_del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.5000000000");
        index_2 ("0.0005000000, 0.0500000000");
    }
    power_lut_template ("bh_pwr_2") {
        variable_1 : input_transition_time;
        index_1 ("0.0100000000, 0.5000000000");
    }
    output_current_template ("bh_ccs") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    lu_table_template ("bh_ccsn_dc") {
        variable_1 : input_voltage;
        variable_2 : output_voltage;
        index_1 ("-0.9000000000, 0.9000000000");
        index_2 ("0.0000000000, 1.8000000000");
    }
    lu_table_template ("bh_ccsn_ovrf") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    cell ("bh_mux2_rep") {
        area : 11.2608000000;
        bh_note : "a two-input multiplexer";
        cell_leakage_power : 0.0250000000;
        leakage_power () {
            value : 0.0101000000;
            when : "!A&!S";
        }
        leakage_power () {
            value : 0.0202000000;
            when : "A&!S";
        }
        leakage_power () {
            value : 0.0303000000;
            when : "S";
        }
        leakage_power () {
            value : 0.0404000000;
            when : "S";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0017500000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("S") {
            capacitance : 0.0034000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!S)";
            max_capacitance : 0.1500000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                when : "!S";
                rise_power ("bh_pwr_2") {
                    index_1 ("0.0100000000, 0.5000000000");
                    values ("0.0061000000, 0.0072000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "S";
                rise_power ("bh_pwr_2") {
                    index_1 ("0.0100000000, 0.5000000000");
                    values ("0.0013000000, 0.0014000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("bh_del_2_2") {
                    index_1 ("0.0100000000, 0.5000000000");
                    index_2 ("0.0005000000, 0.0500000000");
                    values ("0.1010000000, 0.3020000000", \
                        "0.1530000000, 0.3540000000");
                }
                output_current_rise () {
                    vector ("bh_ccs") {
                        reference_time : 0.0120000000;
                        index_1 ("0.0100000000");
                        index_2 ("0.0005000000");
                        index_3 ("0.0200000000, 0.0300000000, 0.0400000000");
                        values ("0.0011000000, 0.0021000000, 0.0004000000");
                    }
                    vector ("bh_ccs") {
                        reference_time : 0.0120000000;
                        index_1 ("0.5000000000");
                        index_2 ("0.0005000000");
                        index_3 ("0.2200000000, 0.2500000000, 0.3100000000");
                        values ("0.0009000000, 0.0016000000, 0.0003000000");
                    }
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("bh_del_2_2") {
                    index_1 ("0.0100000000, 0.5000000000");
                    index_2 ("0.0005000000, 0.0500000000");
                    values ("0.1110000000, 0.3120000000", \
                        "0.1630000000, 0.3640000000");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                ccsn_first_stage () {
                    is_inverting : "true";
                    is_needed : "true";
                    miller_cap_fall : 0.0002200000;
                    miller_cap_rise : 0.0006000000;
                    dc_current ("bh_ccsn_dc") {
                        values ("0.5100000000, -0.0200000000", \
                            "0.0300000000, -0.4800000000");
                    }
                }
                ccsn_first_stage () {
                    is_inverting : "false";
                    is_needed : "true";
                    miller_cap_fall : 0.0002300000;
                    miller_cap_rise : 0.0005000000;
                    dc_current ("bh_ccsn_dc") {
                        values ("0.4900000000, -0.0100000000", \
                            "0.0200000000, -0.4700000000");
                    }
                    output_voltage_fall () {
                        vector ("bh_ccsn_ovrf") {
                            index_1 ("0.0100000000");
                            index_2 ("0.0010000000");
                            index_3 ("0.0120000000, 0.0220000000, 0.0340000000");
                            values ("1.6200000000, 0.9000000000, 0.1800000000");
                        }
                        vector ("bh_ccsn_ovrf") {
                            index_1 ("0.1000000000");
                            index_2 ("0.0010000000");
                            index_3 ("0.0610000000, 0.0800000000, 0.0940000000");
                            values ("1.6200000000, 0.9000000000, 0.1800000000");
                        }
                    }
                }
                cell_fall ("bh_del_2_2") {
                    values ("0.0810000000, 0.2520000000", \
                        "0.1230000000, 0.3040000000");
                }
            }
        }
    }
    cell ("bh_buf_rep") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("bh_del_2_2") {
                    values ("0.0910000000, 0.2720000000", \
                        "0.1330000000, 0.3240000000");
                }
            }
        }
    }
}
