/* Written by make_cases.py from base.lib: +0.0818000000 (a leading plus) in row 2 of the setup rise_constraint of bh_dff_1. */
library ("bh_base_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    def_sim_opt : "runlvl=5 accurate=1";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.5e-05;
        resistance : 0.0800;
        slope : 8.2500;
        fanout_length( 1, 22.5000);
        fanout_length( 2, 31.2500);
        fanout_length( 3, 47.0000);
        fanout_length( 4, 62.7500);
    }
    default_wire_load : "Small";
    default_wire_load_mode : top;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    library_features("report_delay_calculation");
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("bh_inv_1") {
        leakage_power () {
            value : 0.0098120000;
            when : "A";
        }
        leakage_power () {
            value : 0.0002213000;
            when : "!A";
        }
        area : 3.7536000000;
        cell_footprint : "bh_inv";
        cell_leakage_power : 0.0050166500;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023500000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022700000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024300000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0031417700, 0.0031414112, 0.0031404958, 0.0031381544, 0.0031321744, 0.0031168840, 0.0030778300", \
                        "0.0032005980, 0.0032002829, 0.0031994789, 0.0031974226, 0.0031921706, 0.0031787416, 0.0031444420", \
                        "0.0033392640, 0.0033390518, 0.0033385106, 0.0033371261, 0.0033335901, 0.0033245488, 0.0033014560", \
                        "0.0036670200, 0.0036670512, 0.0036671308, 0.0036673344, 0.0036678544, 0.0036691840, 0.0036725800", \
                        "0.0044443900, 0.0044449984, 0.0044465506, 0.0044505208, 0.0044606608, 0.0044865880, 0.0045528100", \
                        "0.0062092300, 0.0062111488, 0.0062160442, 0.0062285656, 0.0062605456, 0.0063423160, 0.0065511700", \
                        "0.0094027500, 0.0094070400, 0.0094179850, 0.0094459800, 0.0095174800, 0.0097003000, 0.0101672500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0087508200, 0.0087505392, 0.0087498228, 0.0087479904, 0.0087433104, 0.0087313440, 0.0087007800", \
                        "0.0088222480, 0.0088220109, 0.0088214059, 0.0088198586, 0.0088159066, 0.0088058016, 0.0087799920", \
                        "0.0089906140, 0.0089904798, 0.0089901376, 0.0089892621, 0.0089870261, 0.0089813088, 0.0089667060", \
                        "0.0093885700, 0.0093886792, 0.0093889578, 0.0093896704, 0.0093914904, 0.0093961440, 0.0094080300", \
                        "0.0103324400, 0.0103331264, 0.0103348776, 0.0103393568, 0.0103507968, 0.0103800480, 0.0104547600", \
                        "0.0124752800, 0.0124772768, 0.0124823712, 0.0124954016, 0.0125286816, 0.0126137760, 0.0128311200", \
                        "0.0163528000, 0.0163571680, 0.0163683120, 0.0163968160, 0.0164696160, 0.0166557600, 0.0171312000");
                }
            }
            max_capacitance : 0.0730000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0255324612, 0.0287835379, 0.0359239522, 0.0523421732, 0.0913267547, 0.1862919786, 0.4213147289", \
                        "0.0277716915, 0.0316859063, 0.0398844045, 0.0579954705, 0.0996845992, 0.1989755028, 0.4409097141", \
                        "0.0321316852, 0.0370580963, 0.0468716251, 0.0675666043, 0.1133838813, 0.2192773858, 0.4717610653", \
                        "0.0410392545, 0.0475194072, 0.0598120404, 0.0844733782, 0.1366274458, 0.2526560753, 0.5213334005", \
                        "0.0600141996, 0.0688883193, 0.0850006959, 0.1157733020, 0.1776909415, 0.3093355238, 0.6029636221", \
                        "0.0999618457, 0.1123925530, 0.1341797164, 0.1740315041, 0.2504543555, 0.4052987163, 0.7359948319", \
                        "0.1688575151, 0.1856896241, 0.2144995347, 0.2655871273, 0.3599606860, 0.5435155844, 0.9200846684");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0352174612, 0.0402703379, 0.0520076522, 0.0801837732, 0.1491983547, 0.3209479786, 0.7520897289", \
                        "0.0377786915, 0.0434947063, 0.0562901045, 0.0861590705, 0.1578781992, 0.3339535028, 0.7720067141", \
                        "0.0428976852, 0.0496258963, 0.0640363251, 0.0964892043, 0.1723364813, 0.3550143858, 0.8036170653", \
                        "0.0535992545, 0.0618812072, 0.0787707404, 0.1151899782, 0.1973740458, 0.3901870753, 0.8549834005", \
                        "0.0768291996, 0.0875051193, 0.1082143959, 0.1507449020, 0.2426925415, 0.4511215238, 0.9408686221", \
                        "0.1264368457, 0.1406693530, 0.1670534164, 0.2186631041, 0.3251159555, 0.5567447163, 1.0835598319", \
                        "0.2128125151, 0.2314464241, 0.2648532347, 0.3276987273, 0.4521022860, 0.7124415844, 1.2851296684");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0146958204, 0.0177581126, 0.0251862174, 0.0435705911, 0.0895421182, 0.2055159929, 0.4992199096", \
                        "0.0157922305, 0.0190755688, 0.0268563682, 0.0458050235, 0.0926780664, 0.2100938343, 0.5061015714", \
                        "0.0180705617, 0.0216912988, 0.0300104417, 0.0498204014, 0.0980694938, 0.2176861286, 0.5172103551", \
                        "0.0229897515, 0.0271284024, 0.0362739135, 0.0574059927, 0.1077673486, 0.2307623584, 0.5356844668", \
                        "0.0339397332, 0.0388763731, 0.0492951320, 0.0724643007, 0.1260801805, 0.2542805079, 0.5675195407", \
                        "0.0577556152, 0.0638777843, 0.0761881388, 0.1023837014, 0.1608346518, 0.2967682388, 0.6223632773", \
                        "0.0997208384, 0.1073101414, 0.1219614116, 0.1519022424, 0.2163367620, 0.3618405281, 0.7027265561");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0244358204, 0.0307429126, 0.0464494174, 0.0860081911, 0.1860597182, 0.4403119929, 1.0871999096", \
                        "0.0257562305, 0.0322843688, 0.0483435682, 0.0884666235, 0.1894196664, 0.4451138343, 1.0943055714", \
                        "0.0285625617, 0.0354280988, 0.0520256417, 0.0930100014, 0.1953390938, 0.4532341286, 1.1059423551", \
                        "0.0347297515, 0.0421132024, 0.0595371135, 0.1018435927, 0.2062849486, 0.4675583584, 1.1256644668", \
                        "0.0486397332, 0.0568211731, 0.0755183320, 0.1198619007, 0.2275577805, 0.4940365079, 1.1604595407", \
                        "0.0791756152, 0.0885425843, 0.1091313388, 0.1565013014, 0.2690322518, 0.5432442388, 1.2220232773", \
                        "0.1333008384, 0.1441349414, 0.1670646116, 0.2181798424, 0.3366943620, 0.6204765281, 1.3145465561");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("bh_dff_1") {
        leakage_power () {
            value : 0.0087410000;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0079385000;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0083152000;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0080627000;
            when : "!CLK&D&Q";
        }
        area : 20.019200000;
        cell_footprint : "bh_dff";
        cell_leakage_power : 0.0082643500;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017600000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016900000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    values("0.0219210000, 0.0219504000, 0.0220197000, 0.0221835000, 0.0225720000, 0.0234540000, 0.0250500000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    values("0.0171180000, 0.0171432000, 0.0172026000, 0.0173430000, 0.0176760000, 0.0184320000, 0.0198000000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018300000;
        }
        pin ("D") {
            capacitance : 0.0016500000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016600000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016400000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.4000000000, 1.5000000000");
                    index_2("0.0100000000, 0.4000000000, 1.5000000000");
                    values("0.0987120000, 0.1814700000, 0.4148900000", \
                        "0.0750000000, 0.1608000000, 0.4028000000", \
                        "0.0081200000, 0.1025000000, 0.3687000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.4000000000, 1.5000000000");
                    index_2("0.0100000000, 0.4000000000, 1.5000000000");
                    values("0.0493520000, 0.0954500000, 0.2254700000", \
                        "0.0326600000, +0.0818000000, 0.2204000000", \
                        "-0.0144200000, 0.0433000000, 0.2061000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.4000000000, 1.5000000000");
                    index_2("0.0100000000, 0.4000000000, 1.5000000000");
                    values("-0.0468480000, -0.1197000000, -0.3251800000", \
                        "-0.0420900000, -0.1119000000, -0.3088000000", \
                        "-0.0286700000, -0.0899000000, -0.2626000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.4000000000, 1.5000000000");
                    index_2("0.0100000000, 0.4000000000, 1.5000000000");
                    values("-0.0270580000, -0.0636400000, -0.1668200000", \
                        "-0.0238600000, -0.0574000000, -0.1520000000", \
                        "-0.0148400000, -0.0398000000, -0.1102000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1300000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.2888474612, 0.2924339379, 0.3004300522, 0.3190369732, 0.3636115547, 0.4728699786, 0.7443997289", \
                        "0.2908066915, 0.2950563063, 0.3041105045, 0.3244102705, 0.3716893992, 0.4852735028, 0.7637147141", \
                        "0.2945066852, 0.2997684963, 0.3104377251, 0.3333214043, 0.3847286813, 0.5049153858, 0.7939060653", \
                        "0.3018542545, 0.3086698072, 0.3218181404, 0.3486681782, 0.4064122458, 0.5367340753, 0.8419184005", \
                        "0.3171291996, 0.3263387193, 0.3433067959, 0.3762681020, 0.4437757415, 0.5897135238, 0.9198486221", \
                        "0.3486768457, 0.3614429530, 0.3840858164, 0.4261263041, 0.5081391555, 0.6772767163, 1.0444798319", \
                        "0.4023725151, 0.4195400241, 0.4492056347, 0.5024819273, 0.6024454860, 0.8002935844, 1.2133696684");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.2540874612, 0.2587347379, 0.2694372522, 0.2949665732, 0.3572211547, 0.5116859786, 0.8986797289", \
                        "0.2559906915, 0.2613011063, 0.2730617045, 0.3002838705, 0.3652429992, 0.5240335028, 0.9179387141", \
                        "0.2595586852, 0.2658812963, 0.2792569251, 0.3090630043, 0.3781502813, 0.5435433858, 0.9479980653", \
                        "0.2665942545, 0.2744706072, 0.2903253404, 0.3240977782, 0.3995218458, 0.5750500753, 0.9956984005", \
                        "0.2811291996, 0.2913995193, 0.3110739959, 0.3509577020, 0.4361453415, 0.6272895238, 1.0728886221", \
                        "0.3109968457, 0.3248237530, 0.3501730164, 0.3991359041, 0.4988287555, 0.7131727163, 1.1958398319", \
                        "0.3616525151, 0.3798808241, 0.4122528347, 0.4724515273, 0.5900950860, 0.8331495844, 1.3616896684");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0266908204, 0.0299169126, 0.0377629174, 0.0572161911, 0.1059177182, 0.2288719929, 0.5404049096", \
                        "0.0272132305, 0.0306603688, 0.0388590682, 0.0588766235, 0.1084796664, 0.2328758343, 0.5467125714", \
                        "0.0281385617, 0.0319230988, 0.0406601417, 0.0615390014, 0.1125180938, 0.2391151286, 0.5564683551", \
                        "0.0298597515, 0.0341622024, 0.0437256135, 0.0659265927, 0.1190179486, 0.2489933584, 0.5717444668", \
                        "0.0332247332, 0.0383251731, 0.0491618320, 0.0733999007, 0.1297457805, 0.2649265079, 0.5959945407", \
                        "0.0398206152, 0.0461065843, 0.0588348388, 0.0860993014, 0.1472802518, 0.2901942388, 0.6336182773", \
                        "0.0506258384, 0.0583789414, 0.0734481116, 0.1044578424, 0.1716223620, 0.3241065281, 0.6828215561");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0240000000, 0.0570000000, 0.1350000000, 0.3200000000, 0.7400000000, 1.5000000000");
                    index_2("0.0005000000, 0.0012800000, 0.0032700000, 0.0083600000, 0.0213600000, 0.0546000000, 0.1395000000");
                    values("0.0361908204, 0.0421937126, 0.0571241174, 0.0946977911, 0.1896793182, 0.4309679929, 1.0447449096", \
                        "0.0367412305, 0.0429651688, 0.0582482682, 0.0963862235, 0.1922692664, 0.4349998343, 1.0510805714", \
                        "0.0377325617, 0.0442938988, 0.0601153417, 0.0991146014, 0.1963736938, 0.4413051286, 1.0609023551", \
                        "0.0396097515, 0.0466890024, 0.0633368135, 0.1036581927, 0.2030295486, 0.4513393584, 1.0763344668", \
                        "0.0433447332, 0.0512219731, 0.0691430320, 0.1115015007, 0.2141273805, 0.4676425079, 1.1009545407", \
                        "0.0507806152, 0.0598433843, 0.0796560388, 0.1250409014, 0.2325018518, 0.4937502388, 1.1394182773", \
                        "0.0631058384, 0.0736357414, 0.0957893116, 0.1449194424, 0.2583639620, 0.5291825281, 1.1901415561");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
