library ("bh_test_warn") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    /* TEMPLATES */
    lu_table_template ("bh_delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.02, 0.2, 1.0");
        index_2 ("0.002, 0.02, 0.1");
    }
    lu_table_template ("bh_check_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.2, 1.0");
        index_2 ("0.02, 0.2, 1.0");
    }

    cell ("bh_test_dff") {
        area : 20.0;
        cell_leakage_power : 0.5;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            min_pulse_width_high : 0.2;
            min_pulse_width_low : 0.25;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("bh_check_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("0.06, 0.09, 0.2", \
                            "0.05, 0.08, 0.19", \
                            "0.02, 0.05, 0.16");
                }
                fall_constraint ("bh_check_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("0.12, 0.16, 0.3", \
                            "0.1, 0.14, 0.28", \
                            "0.06, 0.1, 0.24");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("bh_check_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("-0.03, -0.06, -0.15", \
                            "-0.02, -0.05, -0.14", \
                            "0.01, -0.02, -0.11");
                }
                fall_constraint ("bh_check_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("-0.05, -0.08, -0.2", \
                            "-0.04, -0.07, -0.19", \
                            "-0.01, -0.04, -0.16");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("bh_delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.002, 0.1, 0.02");
                    values ("0.25, 0.33, 0.68", \
                            "0.27, 0.35, 0.7", \
                            "0.33, 0.41, 0.76");
                }
                rise_transition ("bh_delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.002, 0.02, 0.1");
                    values ("0.03, 0.15, 0.7", \
                            "0.03, 0.15, 0.7", \
                            "0.04, 0.16, 0.71");
                }
                cell_fall ("bh_delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.002, 0.02, 0.1");
                    values ("0.28, 0.35, 0.62", \
                            "0.3, 0.37, 0.64", \
                            "0.36, 0.43, 0.7");
                }
                fall_transition ("bh_delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.002, 0.02, 0.1");
                    values ("0.025, 0.11, 0.5", \
                            "0.025, 0.11, 0.5", \
                            "0.03, 0.12, 0.51");
                }
            }
        }
    }
}
