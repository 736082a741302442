/* A made-up library for the gate tests (tests/test_committed.py and others): every constraint table of the
   scan flop and the enable flop on a 4 by 4 index, and the scan flop's pulse-width tables on a 4-point index.
   Its values are no measurement. */
library (gates_tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template (constraint_4x4) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0");
        index_2 ("1.0, 2.0, 3.0, 4.0");
    }
    lu_table_template (pulse_width_4) {
        variable_1 : related_pin_transition;
        index_1 ("1.0, 2.0, 3.0, 4.0");
    }
    cell (bh_sdff_tg_1) {
        pin (CLK) {
            direction : input;
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (pulse_width_4) {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.1612, 0.2371, 0.5174, 1.3950");
                }
                fall_constraint (pulse_width_4) {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.3207, 0.3690, 0.5730, 1.4546");
                }
            }
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0501, 0.0444, 0.0354, 0.0054", \
                        "0.0537, 0.0480, 0.0390, 0.0090", \
                        "0.0697, 0.0640, 0.0550, 0.0250", \
                        "0.1097, 0.1040, 0.0950, 0.0650");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0601, 0.0544, 0.0454, 0.0154", \
                        "0.0637, 0.0580, 0.0490, 0.0190", \
                        "0.0797, 0.0740, 0.0650, 0.0350", \
                        "0.1197, 0.1140, 0.1050, 0.0750");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0699, -0.0756, -0.0846, -0.1146", \
                        "-0.0663, -0.0720, -0.0810, -0.1110", \
                        "-0.0503, -0.0560, -0.0650, -0.0950", \
                        "-0.0103, -0.0160, -0.0250, -0.0550");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0599, -0.0656, -0.0746, -0.1046", \
                        "-0.0563, -0.0620, -0.0710, -0.1010", \
                        "-0.0403, -0.0460, -0.0550, -0.0850", \
                        "-0.0003, -0.0060, -0.0150, -0.0450");
                }
            }
        }
        pin (SI) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0701, 0.0644, 0.0554, 0.0254", \
                        "0.0737, 0.0680, 0.0590, 0.0290", \
                        "0.0897, 0.0840, 0.0750, 0.0450", \
                        "0.1297, 0.1240, 0.1150, 0.0850");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0801, 0.0744, 0.0654, 0.0354", \
                        "0.0837, 0.0780, 0.0690, 0.0390", \
                        "0.0997, 0.0940, 0.0850, 0.0550", \
                        "0.1397, 0.1340, 0.1250, 0.0950");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0499, -0.0556, -0.0646, -0.0946", \
                        "-0.0463, -0.0520, -0.0610, -0.0910", \
                        "-0.0303, -0.0360, -0.0450, -0.0750", \
                        "0.0097, 0.0040, -0.0050, -0.0350");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0399, -0.0456, -0.0546, -0.0846", \
                        "-0.0363, -0.0420, -0.0510, -0.0810", \
                        "-0.0203, -0.0260, -0.0350, -0.0650", \
                        "0.0197, 0.0140, 0.0050, -0.0250");
                }
            }
        }
        pin (SE) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0901, 0.0844, 0.0754, 0.0454", \
                        "0.0937, 0.0880, 0.0790, 0.0490", \
                        "0.1097, 0.1040, 0.0950, 0.0650", \
                        "0.1497, 0.1440, 0.1350, 0.1050");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.1001, 0.0944, 0.0854, 0.0554", \
                        "0.1037, 0.0980, 0.0890, 0.0590", \
                        "0.1197, 0.1140, 0.1050, 0.0750", \
                        "0.1597, 0.1540, 0.1450, 0.1150");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0299, -0.0356, -0.0446, -0.0746", \
                        "-0.0263, -0.0320, -0.0410, -0.0710", \
                        "-0.0103, -0.0160, -0.0250, -0.0550", \
                        "0.0297, 0.0240, 0.0150, -0.0150");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0199, -0.0256, -0.0346, -0.0646", \
                        "-0.0163, -0.0220, -0.0310, -0.0610", \
                        "-0.0003, -0.0060, -0.0150, -0.0450", \
                        "0.0397, 0.0340, 0.0250, -0.0050");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__edfxtp_1) {
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0501, 0.0444, 0.0354, 0.0054", \
                        "0.0537, 0.0480, 0.0390, 0.0090", \
                        "0.0697, 0.0640, 0.0550, 0.0250", \
                        "0.1097, 0.1040, 0.0950, 0.0650");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0601, 0.0544, 0.0454, 0.0154", \
                        "0.0637, 0.0580, 0.0490, 0.0190", \
                        "0.0797, 0.0740, 0.0650, 0.0350", \
                        "0.1197, 0.1140, 0.1050, 0.0750");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0699, -0.0756, -0.0846, -0.1146", \
                        "-0.0663, -0.0720, -0.0810, -0.1110", \
                        "-0.0503, -0.0560, -0.0650, -0.0950", \
                        "-0.0103, -0.0160, -0.0250, -0.0550");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0599, -0.0656, -0.0746, -0.1046", \
                        "-0.0563, -0.0620, -0.0710, -0.1010", \
                        "-0.0403, -0.0460, -0.0550, -0.0850", \
                        "-0.0003, -0.0060, -0.0150, -0.0450");
                }
            }
        }
        pin (DE) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0701, 0.0644, 0.0554, 0.0254", \
                        "0.0737, 0.0680, 0.0590, 0.0290", \
                        "0.0897, 0.0840, 0.0750, 0.0450", \
                        "0.1297, 0.1240, 0.1150, 0.0850");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.0801, 0.0744, 0.0654, 0.0354", \
                        "0.0837, 0.0780, 0.0690, 0.0390", \
                        "0.0997, 0.0940, 0.0850, 0.0550", \
                        "0.1397, 0.1340, 0.1250, 0.0950");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0499, -0.0556, -0.0646, -0.0946", \
                        "-0.0463, -0.0520, -0.0610, -0.0910", \
                        "-0.0303, -0.0360, -0.0450, -0.0750", \
                        "0.0097, 0.0040, -0.0050, -0.0350");
                }
                fall_constraint (constraint_4x4) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.5, 1.5");
                    values ("-0.0399, -0.0456, -0.0546, -0.0846", \
                        "-0.0363, -0.0420, -0.0510, -0.0810", \
                        "-0.0203, -0.0260, -0.0350, -0.0650", \
                        "0.0197, 0.0140, 0.0050, -0.0250");
                }
            }
        }
    }
}
