/* Test input written for the scan mapping test in tests/test_readers.py, not a characterised model. Cell bh_sdff_tg_1 has the scan ff and pins, with the cell group and timing tables of bh_dff_tg_1 from liberty/cisample_tt_025C_1v80.lib (its min_pulse_width group from that file as committed at e0e17d5). */
library (bh_test_sdff) {
    technology ("cmos");
    delay_model : table_lookup;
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
    operating_conditions (tt_025C_1v80) {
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
    lu_table_template (pulse_width_10) {
        variable_1 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0");
    }
    lu_table_template (constraint_8x10) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0");
    }
    lu_table_template (constraint_9x11) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0");
    }
    lu_table_template (constraint_9x9) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0");
    }
    lu_table_template (constraint_9x8) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0");
    }
    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    lu_table_template (constraint_8x9) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0");
    }
    lu_table_template (constraint_10x9) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0");
    }
    cell (bh_sdff_tg_1) {
        area : 22.5216;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "(D&!SE)|(SI&SE)";
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin (CLK) {
            direction : input;
            clock : "true";
            capacitance : 0.001759265;
            rise_capacitance : 0.00176025;
            fall_capacitance : 0.00175828;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (pulse_width_10) {
                    index_1 ("0.01, 0.05, 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("0.161201, 0.160034, 0.167812, 0.197347, 0.237073, 0.376937, 0.517239, 0.743395, 0.96365, 1.39348");
                }
                fall_constraint (pulse_width_10) {
                    index_1 ("0.01, 0.05, 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("0.235493, 0.238468, 0.250444, 0.276115, 0.312052, 0.438493, 0.569172, 0.786783, 1.00606, 1.45054");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.001595005;
            rise_capacitance : 0.00159546;
            fall_capacitance : 0.00159455;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_8x10) {
                    index_1 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    index_2 ("0.01, 0.05, 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("0.0799323, 0.0627418, 0.0447405, 0.0316838, 0.0225079, 0.00567777, -0.00417514, -0.0136689, -0.0181009, -0.0178609", \
                        "0.110919, 0.0938031, 0.0758849, 0.0627387, 0.0533211, 0.0359779, 0.025716, 0.0156913, 0.0109108, 0.0106354", \
                        "0.138641, 0.121838, 0.10338, 0.0895221, 0.0796065, 0.0613946, 0.0506739, 0.0401462, 0.0349354, 0.0341524", \
                        "0.169329, 0.152682, 0.133608, 0.118763, 0.108063, 0.0886366, 0.0773061, 0.0662263, 0.0606684, 0.0593894", \
                        "0.192167, 0.175522, 0.156025, 0.1406, 0.129325, 0.108816, 0.0969264, 0.0852489, 0.0793019, 0.0775674", \
                        "0.220033, 0.203395, 0.183455, 0.167311, 0.155303, 0.133423, 0.120752, 0.10828, 0.101831, 0.0992785", \
                        "0.239855, 0.223121, 0.202878, 0.186237, 0.173686, 0.15071, 0.137525, 0.124437, 0.117546, 0.114354", \
                        "0.26461, 0.2477, 0.227053, 0.209693, 0.196349, 0.17141, 0.15741, 0.143677, 0.136193, 0.132112");
                }
                fall_constraint (constraint_9x11) {
                    index_1 ("0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    index_2 ("0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    values ("0.134422, 0.125898, 0.118038, 0.100754, 0.0725596, 0.0425259, 0.0203457, -0.00699384, -0.02662, -0.0409127, -0.0512492", \
                        "0.177003, 0.168515, 0.16063, 0.143402, 0.115062, 0.0851037, 0.063222, 0.0363576, 0.0170678, 0.00287366, -0.00744524", \
                        "0.221766, 0.213276, 0.205443, 0.188244, 0.159893, 0.129838, 0.107831, 0.0809627, 0.0617085, 0.0475623, 0.0372102", \
                        "0.291576, 0.283165, 0.275371, 0.258203, 0.229425, 0.198681, 0.176099, 0.148621, 0.129039, 0.114676, 0.104123", \
                        "0.356704, 0.348372, 0.340503, 0.322866, 0.293505, 0.262114, 0.239057, 0.211013, 0.191044, 0.176456, 0.165736", \
                        "0.452844, 0.444611, 0.436629, 0.418292, 0.388348, 0.35653, 0.333107, 0.304539, 0.284237, 0.269359, 0.258403", \
                        "0.53725, 0.529073, 0.521026, 0.502221, 0.471874, 0.439879, 0.416345, 0.387496, 0.366921, 0.351858, 0.340779", \
                        "0.613706, 0.605616, 0.597567, 0.578445, 0.547738, 0.515742, 0.492195, 0.463236, 0.442564, 0.427358, 0.416202", \
                        "0.684374, 0.67632, 0.668277, 0.648965, 0.618004, 0.58608, 0.562553, 0.53365, 0.512875, 0.497616, 0.486411");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_9x9) {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    index_2 ("0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("-0.0358422, -0.0237752, -0.0125663, 0.00190581, 0.0152019, 0.0234741, 0.031107, 0.0340119, 0.0312197", \
                        "-0.0503484, -0.0383239, -0.0270641, -0.0123524, 0.00109358, 0.00954703, 0.0173706, 0.0204147, 0.0178569", \
                        "-0.0668508, -0.0546959, -0.0432945, -0.0282489, -0.0144139, -0.00575613, 0.0023909, 0.00561192, 0.00331104", \
                        "-0.092238, -0.0796744, -0.0677921, -0.0523567, -0.038247, -0.0293793, -0.0209053, -0.0174206, -0.0194069", \
                        "-0.118368, -0.105434, -0.0929753, -0.0771223, -0.0625921, -0.0534784, -0.0448752, -0.0412791, -0.0431045", \
                        "-0.136917, -0.123783, -0.111046, -0.0947826, -0.0800508, -0.0707848, -0.0619475, -0.0582285, -0.0598715", \
                        "-0.158203, -0.144947, -0.131997, -0.115367, -0.100401, -0.0909179, -0.0819111, -0.0780473, -0.0794582", \
                        "-0.171868, -0.158601, -0.145613, -0.128895, -0.113862, -0.104305, -0.0952, -0.0911773, -0.0924531", \
                        "-0.184914, -0.171848, -0.159146, -0.142609, -0.127763, -0.118364, -0.109252, -0.105238, -0.106282");
                }
                fall_constraint (constraint_9x8) {
                    index_1 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    index_2 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("-0.0426948, -0.0148855, 0.00975293, 0.0368074, 0.0568858, 0.0810607, 0.0980484, 0.118853", \
                        "-0.0829962, -0.0549154, -0.0306385, -0.00442647, 0.0151971, 0.0392777, 0.0563717, 0.0775697", \
                        "-0.129372, -0.101098, -0.076538, -0.0505156, -0.031118, -0.00729262, 0.0097953, 0.031166", \
                        "-0.193363, -0.165753, -0.141213, -0.115125, -0.095786, -0.0721102, -0.0551576, -0.0335993", \
                        "-0.248487, -0.222016, -0.198064, -0.172383, -0.153256, -0.129942, -0.113214, -0.0918977", \
                        "-0.327177, -0.302914, -0.280465, -0.255697, -0.236994, -0.21413, -0.197672, -0.176711", \
                        "-0.394626, -0.37331, -0.352788, -0.329137, -0.311017, -0.288582, -0.272513, -0.251929", \
                        "-0.453894, -0.436258, -0.418135, -0.395879, -0.378399, -0.356627, -0.340784, -0.320628", \
                        "-0.507281, -0.4937, -0.478324, -0.457614, -0.440867, -0.419715, -0.40428, -0.384533");
                }
            }
        }
        pin (SE) {
            direction : input;
            capacitance : 0.001595005;
            rise_capacitance : 0.00159546;
            fall_capacitance : 0.00159455;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_8x10) {
                    index_1 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    index_2 ("0.01, 0.05, 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("0.0799323, 0.0627418, 0.0447405, 0.0316838, 0.0225079, 0.00567777, -0.00417514, -0.0136689, -0.0181009, -0.0178609", \
                        "0.110919, 0.0938031, 0.0758849, 0.0627387, 0.0533211, 0.0359779, 0.025716, 0.0156913, 0.0109108, 0.0106354", \
                        "0.138641, 0.121838, 0.10338, 0.0895221, 0.0796065, 0.0613946, 0.0506739, 0.0401462, 0.0349354, 0.0341524", \
                        "0.169329, 0.152682, 0.133608, 0.118763, 0.108063, 0.0886366, 0.0773061, 0.0662263, 0.0606684, 0.0593894", \
                        "0.192167, 0.175522, 0.156025, 0.1406, 0.129325, 0.108816, 0.0969264, 0.0852489, 0.0793019, 0.0775674", \
                        "0.220033, 0.203395, 0.183455, 0.167311, 0.155303, 0.133423, 0.120752, 0.10828, 0.101831, 0.0992785", \
                        "0.239855, 0.223121, 0.202878, 0.186237, 0.173686, 0.15071, 0.137525, 0.124437, 0.117546, 0.114354", \
                        "0.26461, 0.2477, 0.227053, 0.209693, 0.196349, 0.17141, 0.15741, 0.143677, 0.136193, 0.132112");
                }
                fall_constraint (constraint_9x11) {
                    index_1 ("0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    index_2 ("0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    values ("0.134422, 0.125898, 0.118038, 0.100754, 0.0725596, 0.0425259, 0.0203457, -0.00699384, -0.02662, -0.0409127, -0.0512492", \
                        "0.177003, 0.168515, 0.16063, 0.143402, 0.115062, 0.0851037, 0.063222, 0.0363576, 0.0170678, 0.00287366, -0.00744524", \
                        "0.221766, 0.213276, 0.205443, 0.188244, 0.159893, 0.129838, 0.107831, 0.0809627, 0.0617085, 0.0475623, 0.0372102", \
                        "0.291576, 0.283165, 0.275371, 0.258203, 0.229425, 0.198681, 0.176099, 0.148621, 0.129039, 0.114676, 0.104123", \
                        "0.356704, 0.348372, 0.340503, 0.322866, 0.293505, 0.262114, 0.239057, 0.211013, 0.191044, 0.176456, 0.165736", \
                        "0.452844, 0.444611, 0.436629, 0.418292, 0.388348, 0.35653, 0.333107, 0.304539, 0.284237, 0.269359, 0.258403", \
                        "0.53725, 0.529073, 0.521026, 0.502221, 0.471874, 0.439879, 0.416345, 0.387496, 0.366921, 0.351858, 0.340779", \
                        "0.613706, 0.605616, 0.597567, 0.578445, 0.547738, 0.515742, 0.492195, 0.463236, 0.442564, 0.427358, 0.416202", \
                        "0.684374, 0.67632, 0.668277, 0.648965, 0.618004, 0.58608, 0.562553, 0.53365, 0.512875, 0.497616, 0.486411");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_9x9) {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    index_2 ("0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("-0.0358422, -0.0237752, -0.0125663, 0.00190581, 0.0152019, 0.0234741, 0.031107, 0.0340119, 0.0312197", \
                        "-0.0503484, -0.0383239, -0.0270641, -0.0123524, 0.00109358, 0.00954703, 0.0173706, 0.0204147, 0.0178569", \
                        "-0.0668508, -0.0546959, -0.0432945, -0.0282489, -0.0144139, -0.00575613, 0.0023909, 0.00561192, 0.00331104", \
                        "-0.092238, -0.0796744, -0.0677921, -0.0523567, -0.038247, -0.0293793, -0.0209053, -0.0174206, -0.0194069", \
                        "-0.118368, -0.105434, -0.0929753, -0.0771223, -0.0625921, -0.0534784, -0.0448752, -0.0412791, -0.0431045", \
                        "-0.136917, -0.123783, -0.111046, -0.0947826, -0.0800508, -0.0707848, -0.0619475, -0.0582285, -0.0598715", \
                        "-0.158203, -0.144947, -0.131997, -0.115367, -0.100401, -0.0909179, -0.0819111, -0.0780473, -0.0794582", \
                        "-0.171868, -0.158601, -0.145613, -0.128895, -0.113862, -0.104305, -0.0952, -0.0911773, -0.0924531", \
                        "-0.184914, -0.171848, -0.159146, -0.142609, -0.127763, -0.118364, -0.109252, -0.105238, -0.106282");
                }
                fall_constraint (constraint_9x8) {
                    index_1 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    index_2 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("-0.0426948, -0.0148855, 0.00975293, 0.0368074, 0.0568858, 0.0810607, 0.0980484, 0.118853", \
                        "-0.0829962, -0.0549154, -0.0306385, -0.00442647, 0.0151971, 0.0392777, 0.0563717, 0.0775697", \
                        "-0.129372, -0.101098, -0.076538, -0.0505156, -0.031118, -0.00729262, 0.0097953, 0.031166", \
                        "-0.193363, -0.165753, -0.141213, -0.115125, -0.095786, -0.0721102, -0.0551576, -0.0335993", \
                        "-0.248487, -0.222016, -0.198064, -0.172383, -0.153256, -0.129942, -0.113214, -0.0918977", \
                        "-0.327177, -0.302914, -0.280465, -0.255697, -0.236994, -0.21413, -0.197672, -0.176711", \
                        "-0.394626, -0.37331, -0.352788, -0.329137, -0.311017, -0.288582, -0.272513, -0.251929", \
                        "-0.453894, -0.436258, -0.418135, -0.395879, -0.378399, -0.356627, -0.340784, -0.320628", \
                        "-0.507281, -0.4937, -0.478324, -0.457614, -0.440867, -0.419715, -0.40428, -0.384533");
                }
            }
        }
        pin (SI) {
            direction : input;
            capacitance : 0.001595005;
            rise_capacitance : 0.00159546;
            fall_capacitance : 0.00159455;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_8x10) {
                    index_1 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    index_2 ("0.01, 0.05, 0.1, 0.15, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("0.0799323, 0.0627418, 0.0447405, 0.0316838, 0.0225079, 0.00567777, -0.00417514, -0.0136689, -0.0181009, -0.0178609", \
                        "0.110919, 0.0938031, 0.0758849, 0.0627387, 0.0533211, 0.0359779, 0.025716, 0.0156913, 0.0109108, 0.0106354", \
                        "0.138641, 0.121838, 0.10338, 0.0895221, 0.0796065, 0.0613946, 0.0506739, 0.0401462, 0.0349354, 0.0341524", \
                        "0.169329, 0.152682, 0.133608, 0.118763, 0.108063, 0.0886366, 0.0773061, 0.0662263, 0.0606684, 0.0593894", \
                        "0.192167, 0.175522, 0.156025, 0.1406, 0.129325, 0.108816, 0.0969264, 0.0852489, 0.0793019, 0.0775674", \
                        "0.220033, 0.203395, 0.183455, 0.167311, 0.155303, 0.133423, 0.120752, 0.10828, 0.101831, 0.0992785", \
                        "0.239855, 0.223121, 0.202878, 0.186237, 0.173686, 0.15071, 0.137525, 0.124437, 0.117546, 0.114354", \
                        "0.26461, 0.2477, 0.227053, 0.209693, 0.196349, 0.17141, 0.15741, 0.143677, 0.136193, 0.132112");
                }
                fall_constraint (constraint_9x11) {
                    index_1 ("0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    index_2 ("0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    values ("0.134422, 0.125898, 0.118038, 0.100754, 0.0725596, 0.0425259, 0.0203457, -0.00699384, -0.02662, -0.0409127, -0.0512492", \
                        "0.177003, 0.168515, 0.16063, 0.143402, 0.115062, 0.0851037, 0.063222, 0.0363576, 0.0170678, 0.00287366, -0.00744524", \
                        "0.221766, 0.213276, 0.205443, 0.188244, 0.159893, 0.129838, 0.107831, 0.0809627, 0.0617085, 0.0475623, 0.0372102", \
                        "0.291576, 0.283165, 0.275371, 0.258203, 0.229425, 0.198681, 0.176099, 0.148621, 0.129039, 0.114676, 0.104123", \
                        "0.356704, 0.348372, 0.340503, 0.322866, 0.293505, 0.262114, 0.239057, 0.211013, 0.191044, 0.176456, 0.165736", \
                        "0.452844, 0.444611, 0.436629, 0.418292, 0.388348, 0.35653, 0.333107, 0.304539, 0.284237, 0.269359, 0.258403", \
                        "0.53725, 0.529073, 0.521026, 0.502221, 0.471874, 0.439879, 0.416345, 0.387496, 0.366921, 0.351858, 0.340779", \
                        "0.613706, 0.605616, 0.597567, 0.578445, 0.547738, 0.515742, 0.492195, 0.463236, 0.442564, 0.427358, 0.416202", \
                        "0.684374, 0.67632, 0.668277, 0.648965, 0.618004, 0.58608, 0.562553, 0.53365, 0.512875, 0.497616, 0.486411");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_9x9) {
                    index_1 ("0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    index_2 ("0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("-0.0358422, -0.0237752, -0.0125663, 0.00190581, 0.0152019, 0.0234741, 0.031107, 0.0340119, 0.0312197", \
                        "-0.0503484, -0.0383239, -0.0270641, -0.0123524, 0.00109358, 0.00954703, 0.0173706, 0.0204147, 0.0178569", \
                        "-0.0668508, -0.0546959, -0.0432945, -0.0282489, -0.0144139, -0.00575613, 0.0023909, 0.00561192, 0.00331104", \
                        "-0.092238, -0.0796744, -0.0677921, -0.0523567, -0.038247, -0.0293793, -0.0209053, -0.0174206, -0.0194069", \
                        "-0.118368, -0.105434, -0.0929753, -0.0771223, -0.0625921, -0.0534784, -0.0448752, -0.0412791, -0.0431045", \
                        "-0.136917, -0.123783, -0.111046, -0.0947826, -0.0800508, -0.0707848, -0.0619475, -0.0582285, -0.0598715", \
                        "-0.158203, -0.144947, -0.131997, -0.115367, -0.100401, -0.0909179, -0.0819111, -0.0780473, -0.0794582", \
                        "-0.171868, -0.158601, -0.145613, -0.128895, -0.113862, -0.104305, -0.0952, -0.0911773, -0.0924531", \
                        "-0.184914, -0.171848, -0.159146, -0.142609, -0.127763, -0.118364, -0.109252, -0.105238, -0.106282");
                }
                fall_constraint (constraint_9x8) {
                    index_1 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5");
                    index_2 ("0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5");
                    values ("-0.0426948, -0.0148855, 0.00975293, 0.0368074, 0.0568858, 0.0810607, 0.0980484, 0.118853", \
                        "-0.0829962, -0.0549154, -0.0306385, -0.00442647, 0.0151971, 0.0392777, 0.0563717, 0.0775697", \
                        "-0.129372, -0.101098, -0.076538, -0.0505156, -0.031118, -0.00729262, 0.0097953, 0.031166", \
                        "-0.193363, -0.165753, -0.141213, -0.115125, -0.095786, -0.0721102, -0.0551576, -0.0335993", \
                        "-0.248487, -0.222016, -0.198064, -0.172383, -0.153256, -0.129942, -0.113214, -0.0918977", \
                        "-0.327177, -0.302914, -0.280465, -0.255697, -0.236994, -0.21413, -0.197672, -0.176711", \
                        "-0.394626, -0.37331, -0.352788, -0.329137, -0.311017, -0.288582, -0.272513, -0.251929", \
                        "-0.453894, -0.436258, -0.418135, -0.395879, -0.378399, -0.356627, -0.340784, -0.320628", \
                        "-0.507281, -0.4937, -0.478324, -0.457614, -0.440867, -0.419715, -0.40428, -0.384533");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.162058;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.281139, 0.288664, 0.306228, 0.34908, 0.457774, 0.73994, 1.47777", \
                        "0.285942, 0.293468, 0.311034, 0.353881, 0.462653, 0.744742, 1.4826", \
                        "0.296989, 0.304515, 0.322078, 0.364929, 0.473639, 0.755775, 1.49362", \
                        "0.322156, 0.329682, 0.34725, 0.390093, 0.498815, 0.780954, 1.51879", \
                        "0.368311, 0.375836, 0.393404, 0.436247, 0.544962, 0.827096, 1.56494", \
                        "0.430354, 0.437878, 0.455448, 0.498293, 0.607, 0.889154, 1.62699", \
                        "0.499317, 0.506844, 0.524416, 0.567258, 0.675981, 0.958118, 1.69597");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0266966, 0.0343318, 0.054984, 0.111739, 0.263702, 0.664192, 1.7152", \
                        "0.0266989, 0.0343357, 0.0549638, 0.111716, 0.263772, 0.664191, 1.71519", \
                        "0.0266986, 0.0343383, 0.0549819, 0.111717, 0.263736, 0.664161, 1.71519", \
                        "0.0266971, 0.0343371, 0.0549713, 0.11172, 0.263685, 0.664189, 1.71519", \
                        "0.0266955, 0.034339, 0.0549623, 0.11172, 0.263698, 0.664181, 1.71519", \
                        "0.0267064, 0.0343296, 0.0549874, 0.111707, 0.263745, 0.664207, 1.71519", \
                        "0.0267253, 0.0343415, 0.0549948, 0.111673, 0.263677, 0.664151, 1.71518");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.297248, 0.303603, 0.31685, 0.342924, 0.395749, 0.520125, 0.841984", \
                        "0.302057, 0.308395, 0.321646, 0.347715, 0.400544, 0.52492, 0.846777", \
                        "0.313199, 0.319566, 0.332797, 0.358869, 0.411693, 0.536071, 0.85793", \
                        "0.338944, 0.3453, 0.358546, 0.384619, 0.437444, 0.56182, 0.883679", \
                        "0.385076, 0.391429, 0.404685, 0.430752, 0.483582, 0.607956, 0.929814", \
                        "0.446247, 0.452595, 0.465831, 0.491901, 0.544716, 0.669103, 0.990963", \
                        "0.512567, 0.5189, 0.532149, 0.558221, 0.611052, 0.735428, 1.05729");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0223531, 0.026723, 0.0367421, 0.0590858, 0.115125, 0.271121, 0.692689", \
                        "0.022336, 0.026723, 0.0367336, 0.0590736, 0.115133, 0.271109, 0.692677", \
                        "0.0223585, 0.0266896, 0.0367326, 0.0590839, 0.115125, 0.271114, 0.692669", \
                        "0.022355, 0.0267204, 0.036734, 0.0590822, 0.115143, 0.271103, 0.692662", \
                        "0.0223502, 0.0267204, 0.0367132, 0.0590752, 0.115103, 0.271108, 0.692671", \
                        "0.0223471, 0.0266891, 0.0367241, 0.0590723, 0.115102, 0.271031, 0.692634", \
                        "0.0223436, 0.0267243, 0.0367285, 0.0590651, 0.115138, 0.271071, 0.692664");
                }
            }
        }
    }
}
