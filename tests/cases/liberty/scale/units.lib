library (bh_scale) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0.0);
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    k_temp_cell_rise : 0.0012;
    operating_conditions (bh_tt) {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : bh_tt;
    wire_load (bh_small_wire) {
        capacitance : 0.0002;
        resistance : 0.0745;
        slope : 8.3;
        fanout_length (1, 23.0);
    }
    lu_table_template (bh_delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
    }
    lu_table_template (bh_constraint_2x2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    lu_table_template (bh_current_1x1x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    lu_table_template (bh_receiver_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    lu_table_template (bh_waveform_2x3) {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("0.01, 0.5");
        index_2 ("0.1, 0.5, 0.9");
    }
    power_lut_template (bh_power_2) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.5");
    }
    power_lut_template (bh_power_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.05");
    }
    normalized_driver_waveform (bh_waveform_2x3) {
        values ("0.001, 0.004, 0.009", \
                "0.05, 0.2, 0.45");
    }
    cell (bh_dff_1) {
        area : 20.0192;
        cell_leakage_power : 0.0123;
        leakage_power () {
            value : 0.0123;
        }
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.00178;
            rise_capacitance : 0.00177;
            fall_capacitance : 0.00179;
            rise_capacitance_range (0.0017, 0.00184);
            min_pulse_width_high : 0.125;
            internal_power () {
                rise_power (bh_power_2) {
                    values ("0.0050828, 0.0061234");
                }
                fall_power (bh_power_2) {
                    values ("0.0012, 0.0015");
                }
            }
            receiver_capacitance () {
                receiver_capacitance1_rise (bh_receiver_2) {
                    values ("0.00161, 0.00165");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.0017;
            internal_power () {
                rise_power (scalar) {
                    values ("0.0031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (bh_constraint_2x2) {
                    values ("0.0508, 0.1002", \
                            "-0.0161, 0.0713");
                }
                fall_constraint (bh_constraint_2x2) {
                    values ("0.0912, 0.1522", \
                            "0.0321, -0.0977");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (bh_constraint_2x2) {
                    values ("-0.0365, -0.0820", \
                            "0.0142, -0.0018");
                }
                fall_constraint (bh_constraint_2x2) {
                    values ("-0.0271, 0.0044", \
                            "0.0391, 0.0650");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.05;
            max_transition : 1.5;
            internal_power () {
                related_pin : "CLK";
                rise_power (bh_power_2x2) {
                    values ("0.0112, 0.0135", \
                            "0.0118, 0.0141");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (bh_delay_2x2) {
                    index_1 ("0.0100, 0.2500");
                    values ("0.0123, 0.2841", \
                            "0.3024, 0.5533");
                }
                cell_fall (bh_delay_2x2) {
                    values ("1.23e-02, 2.5E-01", \
                            "3.1e-01, 5.6e-01");
                }
                rise_transition (bh_delay_2x2) {
                    values ("0.0310, 0.4102", \
                            "0.0355, 0.4150");
                }
                fall_transition (bh_delay_2x2) {
                    values ("0.0290, 0.3921", \
                            "0.0331, 0.3987");
                }
                output_current_rise () {
                    vector (bh_current_1x1x4) {
                        reference_time : 0.0104;
                        index_1 ("0.01");
                        index_2 ("0.0005");
                        index_3 ("0.011, 0.013, 0.016, 0.022");
                        values ("0.0121, 0.0873, 0.0412, 0.0025");
                    }
                }
            }
        }
    }
}
