library ("bh_timed") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);

    /* TEMPLATES */
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("bh_dff_tg_1") {
        area : 22.5;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0014;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("0.10, 0.12, 0.20", "0.08, 0.10, 0.18", "0.05, 0.07, 0.15");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("0.11, 0.13, 0.21", "0.09, 0.11, 0.19", "0.06, 0.08, 0.16");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("-0.05, -0.04, 0.00", "-0.03, -0.02, 0.02", "0.00, 0.01, 0.05");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.02, 0.2, 1.0");
                    values ("-0.04, -0.03, 0.01", "-0.02, -0.01, 0.03", "0.01, 0.02, 0.06");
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
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.30, 0.40, 1.00", "0.35, 0.45, 1.05", "0.50, 0.60, 1.20");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.25, 0.33, 0.80", "0.30, 0.38, 0.85", "0.45, 0.53, 1.00");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.05, 0.12, 0.90", "0.05, 0.12, 0.90", "0.06, 0.13, 0.91");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.2, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.04, 0.10, 0.70", "0.04, 0.10, 0.70", "0.05, 0.11, 0.71");
                }
            }
        }
    }
}
