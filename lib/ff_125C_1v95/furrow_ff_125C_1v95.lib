/* furrow lib --corners tt_025C_1v80,ss_n40C_1v60,ff_125C_1v95 */
library ("furrow_ff_125C_1v95") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    default_operating_conditions : "ff_125C_1v95";
    nom_process : 1.0;
    nom_temperature : 125;
    nom_voltage : 1.95;
    operating_conditions ("ff_125C_1v95") {
        process : 1.0;
        temperature : 125;
        voltage : 1.95;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VPWR", 1.95);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("transition_template") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2, 3");
    }
    cell ("rf_bit_wl_1") {
        area : 10.0096;
        cell_leakage_power : 0.734602;
        latch ("IQ", "IQN") {
            enable : "WL";
            data_in : "D";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.00527816;
            rise_capacitance : 0.00528323;
            fall_capacitance : 0.00527308;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.0511616, 0.0833333, 0.0344426", \
                        "0.211527, 0.261524, 0.197528", \
                        "0.98775, 1.16532, 1.11292");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.0604545, 0.159091, 0.398485", \
                        "0.168646, 0.261311, 0.477273", \
                        "0.779309, 1.05544, 1.18399");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "-0.0168981, 0.0277782, 0.270372", \
                        "-0.114038, -0.18992, -0.0754646", \
                        "-0.312492, -0.470082, -0.745673");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "-0.01399, 0.021178, 0.302091", \
                        "-0.0385248, -0.195447, -0.399119", \
                        "0.0233351, -0.170311, -0.941739");
                }
            }
        }
        pin ("WL") {
            direction : "input";
            capacitance : 0.00140686;
            rise_capacitance : 0.00100848;
            fall_capacitance : 0.00180525;
            clock : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("WLB") {
            direction : "input";
            capacitance : 0.00228767;
            rise_capacitance : 0.00205671;
            fall_capacitance : 0.00251863;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.04;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0905203, 0.10957, 0.158993, 0.280545, 0.57108", \
                        "0.0944933, 0.113471, 0.162824, 0.284411, 0.57573", \
                        "0.111254, 0.130064, 0.179158, 0.300768, 0.591036", \
                        "0.109855, 0.130633, 0.180348, 0.302015, 0.591957", \
                        "0.045273, 0.071418, 0.126157, 0.250593, 0.543869");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.036678, 0.062713, 0.133563, 0.311254, 0.740142", \
                        "0.036777, 0.062716, 0.133423, 0.311768, 0.740385", \
                        "0.039193, 0.063957, 0.133904, 0.311694, 0.739994", \
                        "0.048234, 0.070984, 0.13718, 0.31248, 0.737977", \
                        "0.064, 0.088314, 0.150371, 0.321621, 0.744606");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0897903, 0.0999733, 0.121636, 0.167738, 0.273054", \
                        "0.0977113, 0.107875, 0.129541, 0.175639, 0.28099", \
                        "0.133317, 0.143903, 0.166029, 0.212298, 0.317581", \
                        "0.208873, 0.221792, 0.247593, 0.297291, 0.404092", \
                        "0.372976, 0.389919, 0.422917, 0.481395, 0.593619");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.021405, 0.030536, 0.052927, 0.108658, 0.249165", \
                        "0.021434, 0.030553, 0.052878, 0.108804, 0.249042", \
                        "0.023454, 0.032201, 0.053923, 0.10916, 0.249163", \
                        "0.032562, 0.041616, 0.062865, 0.115606, 0.251908", \
                        "0.049236, 0.05986, 0.082594, 0.133161, 0.261741");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "rising_edge";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0955493, 0.114529, 0.164259, 0.287403, 0.580403", \
                        "0.108306, 0.12734, 0.176996, 0.299483, 0.592163", \
                        "0.153641, 0.1726, 0.222061, 0.34369, 0.63384", \
                        "0.233033, 0.251636, 0.3003, 0.420387, 0.705667", \
                        "0.3883, 0.406543, 0.4534, 0.56957, 0.84817");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.036674, 0.062769, 0.133579, 0.31147, 0.73968", \
                        "0.036675, 0.062782, 0.133588, 0.31178, 0.74011", \
                        "0.036916, 0.062863, 0.13355, 0.31119, 0.74003", \
                        "0.038285, 0.063739, 0.134578, 0.31195, 0.73929", \
                        "0.041173, 0.065341, 0.13467, 0.31129, 0.73829");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0902143, 0.100413, 0.122114, 0.168253, 0.273603", \
                        "0.0991893, 0.109344, 0.130993, 0.177103, 0.282483", \
                        "0.114456, 0.124595, 0.146267, 0.19227, 0.29738", \
                        "0.113735, 0.123829, 0.145559, 0.191557, 0.296347", \
                        "0.035313, 0.045785, 0.06786, 0.11372, 0.21583");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.021401, 0.030534, 0.052853, 0.1087, 0.24916", \
                        "0.021418, 0.030578, 0.052911, 0.10873, 0.24905", \
                        "0.021501, 0.030718, 0.053214, 0.10899, 0.2489", \
                        "0.022907, 0.031997, 0.054181, 0.10931, 0.24846", \
                        "0.02764, 0.036177, 0.05641, 0.10683, 0.23948");
                }
            }
        }
    }
    cell ("rf_pchg_keep_2") {
        area : 11.2608;
        cell_leakage_power : 3.55516;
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
        pin ("PCHB") {
            direction : "input";
            capacitance : 0.00144542;
            rise_capacitance : 0.0014859;
            fall_capacitance : 0.00140495;
            min_pulse_width_low : 0.285877;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("BL") {
            direction : "inout";
            capacitance : 0.00723986;
            rise_capacitance : 0.00762426;
            fall_capacitance : 0.00685546;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!BL";
            max_capacitance : 0.04;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "BL";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0228493, 0.0283863, 0.0423143, 0.0758313, 0.155331", \
                        "0.0302853, 0.0360933, 0.0499093, 0.0836743, 0.163493", \
                        "0.04016, 0.050371, 0.072945, 0.115259, 0.194997", \
                        "0.0484687, 0.0647547, 0.100178, 0.167844, 0.287079", \
                        "0.037987, 0.063406, 0.11897, 0.223646, 0.40542");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.017302, 0.024125, 0.042365, 0.088041, 0.198064", \
                        "0.021441, 0.026519, 0.042522, 0.087852, 0.198046", \
                        "0.042787, 0.050798, 0.068494, 0.102918, 0.200179", \
                        "0.092307, 0.104313, 0.13079, 0.182879, 0.275716", \
                        "0.211959, 0.229841, 0.269891, 0.346014, 0.483145");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0295053, 0.0368693, 0.0554493, 0.100063, 0.205535", \
                        "0.0365043, 0.0435393, 0.0620933, 0.107232, 0.213296", \
                        "0.053292, 0.064642, 0.09005, 0.138735, 0.24404", \
                        "0.0811267, 0.0983407, 0.136787, 0.211882, 0.347817", \
                        "0.127823, 0.153329, 0.21056, 0.321783, 0.521839");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.022993, 0.031952, 0.055809, 0.115369, 0.258016", \
                        "0.025188, 0.03288, 0.0558, 0.115351, 0.258002", \
                        "0.046394, 0.055812, 0.076839, 0.123886, 0.258112", \
                        "0.09617, 0.109268, 0.138883, 0.199459, 0.313142", \
                        "0.217933, 0.237207, 0.280442, 0.364315, 0.520276");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "falling_edge";
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.181255, 0.192687, 0.219041, 0.273573, 0.385713", \
                        "0.190078, 0.201523, 0.227872, 0.282393, 0.394533", \
                        "0.222934, 0.234371, 0.26068, 0.3151, 0.42717", \
                        "0.306514, 0.318719, 0.346453, 0.402567, 0.515167", \
                        "0.333655, 0.348795, 0.38268, 0.44999, 0.57558");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.04906, 0.058841, 0.082682, 0.13767, 0.27084", \
                        "0.049063, 0.05884, 0.082702, 0.13768, 0.27083", \
                        "0.049063, 0.058847, 0.082689, 0.13776, 0.27092", \
                        "0.05916, 0.068912, 0.092449, 0.14566, 0.27474", \
                        "0.090142, 0.101392, 0.1277, 0.18386, 0.30631");
                }
            }
        }
    }
    cell ("rf_rdpd_1") {
        area : 3.7536;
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
            direction : "input";
            capacitance : 0.00108954;
            rise_capacitance : 0.00108604;
            fall_capacitance : 0.00109305;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RWL") {
            direction : "input";
            capacitance : 0.000884348;
            rise_capacitance : 0.000807938;
            fall_capacitance : 0.000960757;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RBL") {
            direction : "inout";
            function : "0";
            three_state : "!(A & RWL)";
            capacitance : 0.000414592;
            rise_capacitance : 0.000409634;
            fall_capacitance : 0.000419549;
            max_capacitance : 0.04;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0144313, 0.0254533, 0.0547163, 0.127856, 0.303358", \
                        "0.0184163, 0.0315063, 0.0610343, 0.134192, 0.309736", \
                        "0.013683, 0.037345, 0.078221, 0.15536, 0.331261", \
                        "-0.0426833, 0.00536967, 0.0813347, 0.198302, 0.396443", \
                        "-0.284734, -0.182699, -0.033469, 0.17875, 0.488916");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.010806, 0.026011, 0.066938, 0.169233, 0.414633", \
                        "0.015222, 0.028229, 0.067088, 0.169326, 0.415124", \
                        "0.030853, 0.046177, 0.08151, 0.172677, 0.414744", \
                        "0.070396, 0.092931, 0.137671, 0.228233, 0.437348", \
                        "0.168691, 0.200399, 0.265962, 0.382371, 0.608026");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0112653, 0.0222753, 0.0515463, 0.124685, 0.3002", \
                        "0.0151433, 0.0301813, 0.0595773, 0.132629, 0.308096", \
                        "0.007072, 0.03689, 0.084459, 0.162344, 0.337435", \
                        "-0.0600793, 0.000489667, 0.0909797, 0.225972, 0.432628", \
                        "-0.331579, -0.204104, -0.029648, 0.215946, 0.572555");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.010792, 0.026022, 0.067014, 0.169391, 0.414724", \
                        "0.017158, 0.030249, 0.0673, 0.169488, 0.415143", \
                        "0.034145, 0.054174, 0.090652, 0.174921, 0.414953", \
                        "0.076744, 0.109906, 0.164951, 0.258834, 0.455202", \
                        "0.17945, 0.234098, 0.320141, 0.462786, 0.703321");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.0102703, 0.0130443, 0.030843, 0.0891567, 0.257202");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.011062, 0.029504, 0.106815, 0.35514, 1.06779");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.00833533, 0.00863433, 0.024059, 0.0741237, 0.214907");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.013446, 0.035076, 0.129046, 0.429124, 1.28414");
                }
            }
        }
    }
    cell ("rf_rmerge4_1") {
        area : 23.7728;
        cell_leakage_power : 277.837;
        latch ("XD", "XDN") {
            enable : "!PCHB | N | E | W | S | M";
            data_in : "PCHB";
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
        pin ("N") {
            direction : "input";
            capacitance : 0.0013798;
            rise_capacitance : 0.00142665;
            fall_capacitance : 0.00133296;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.180827, 0.168082, 0.196376", \
                        "0.180827, 0.168082, 0.196376", \
                        "0.180827, 0.168082, 0.196376");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "hold_falling";
                fall_constraint (scalar) {
                    values ("0");
                }
            }
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0013859;
            rise_capacitance : 0.00142764;
            fall_capacitance : 0.00134416;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.180829, 0.168091, 0.196275", \
                        "0.180829, 0.168091, 0.196275", \
                        "0.180829, 0.168091, 0.196275");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "hold_falling";
                fall_constraint (scalar) {
                    values ("0");
                }
            }
        }
        pin ("W") {
            direction : "input";
            capacitance : 0.00149393;
            rise_capacitance : 0.00153948;
            fall_capacitance : 0.00144837;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.181213, 0.168226, 0.196428", \
                        "0.181213, 0.168226, 0.196428", \
                        "0.181213, 0.168226, 0.196428");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "hold_falling";
                fall_constraint (scalar) {
                    values ("0");
                }
            }
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0014112;
            rise_capacitance : 0.00147927;
            fall_capacitance : 0.00134312;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.181821, 0.168624, 0.196596", \
                        "0.181821, 0.168624, 0.196596", \
                        "0.181821, 0.168624, 0.196596");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "hold_falling";
                fall_constraint (scalar) {
                    values ("0");
                }
            }
        }
        pin ("M") {
            direction : "input";
            capacitance : 0.0014026;
            rise_capacitance : 0.00144647;
            fall_capacitance : 0.00135873;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.181426, 0.168394, 0.196416", \
                        "0.181426, 0.168394, 0.196416", \
                        "0.181426, 0.168394, 0.196416");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "hold_falling";
                fall_constraint (scalar) {
                    values ("0");
                }
            }
        }
        pin ("U") {
            direction : "input";
            capacitance : 0.00191784;
            rise_capacitance : 0.00190718;
            fall_capacitance : 0.00192849;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("PCHB") {
            direction : "input";
            capacitance : 0.000979017;
            rise_capacitance : 0.00107874;
            fall_capacitance : 0.000879295;
            min_pulse_width_low : 0.23992;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("EVALB") {
            direction : "input";
            capacitance : 0.00199155;
            rise_capacitance : 0.00197215;
            fall_capacitance : 0.00201095;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!EVALB & U & XD";
            max_capacitance : 0.04;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "N";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0634703, 0.0721033, 0.0924873, 0.137983, 0.242423", \
                        "0.0734193, 0.0819963, 0.102264, 0.147623, 0.252023", \
                        "0.109265, 0.118019, 0.138003, 0.18224, 0.28556", \
                        "0.171759, 0.182051, 0.205064, 0.250277, 0.350527", \
                        "0.274343, 0.286829, 0.31341, 0.36318, 0.46009");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.032001, 0.041974, 0.066674, 0.12845, 0.28163", \
                        "0.031971, 0.041995, 0.066739, 0.12854, 0.28167", \
                        "0.03583, 0.045578, 0.069126, 0.1293, 0.28171", \
                        "0.048616, 0.059379, 0.082953, 0.13743, 0.28309", \
                        "0.077104, 0.08566, 0.10901, 0.15778, 0.28949");
                }
            }
            timing () {
                related_pin : "E";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0634723, 0.0721083, 0.0925003, 0.137983, 0.242413", \
                        "0.0734173, 0.0819953, 0.102271, 0.147633, 0.252033", \
                        "0.109269, 0.118033, 0.138014, 0.18225, 0.28555", \
                        "0.171757, 0.182051, 0.205076, 0.250297, 0.350577", \
                        "0.274377, 0.286831, 0.3134, 0.36321, 0.46009");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.031961, 0.042017, 0.066685, 0.1284, 0.28165", \
                        "0.032005, 0.042024, 0.066733, 0.12848, 0.28167", \
                        "0.035842, 0.045577, 0.069138, 0.12931, 0.28126", \
                        "0.048596, 0.059438, 0.082989, 0.13742, 0.28305", \
                        "0.077074, 0.085663, 0.109, 0.15793, 0.28995");
                }
            }
            timing () {
                related_pin : "W";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0635733, 0.0722013, 0.0925893, 0.138083, 0.242503", \
                        "0.0735063, 0.0820873, 0.10236, 0.147713, 0.252123", \
                        "0.109345, 0.118108, 0.138086, 0.18233, 0.28563", \
                        "0.171816, 0.182111, 0.205128, 0.250337, 0.350597", \
                        "0.274404, 0.286858, 0.31346, 0.36324, 0.46014");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.031993, 0.041981, 0.066693, 0.12851, 0.28111", \
                        "0.032011, 0.042002, 0.066751, 0.12848, 0.28167", \
                        "0.0358, 0.045576, 0.06913, 0.12927, 0.28173", \
                        "0.04859, 0.059423, 0.082934, 0.13741, 0.28324", \
                        "0.076957, 0.085724, 0.109, 0.15782, 0.28953");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0637293, 0.0723733, 0.0927573, 0.138253, 0.242683", \
                        "0.0736583, 0.0822383, 0.102516, 0.147883, 0.252283", \
                        "0.109493, 0.118252, 0.138241, 0.18249, 0.28579", \
                        "0.171971, 0.182253, 0.205283, 0.250487, 0.350797", \
                        "0.274574, 0.28701, 0.31362, 0.36341, 0.46029");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.032002, 0.04202, 0.066692, 0.12845, 0.28167", \
                        "0.032002, 0.042017, 0.066726, 0.12842, 0.28167", \
                        "0.035799, 0.045559, 0.069145, 0.1293, 0.28161", \
                        "0.048615, 0.059413, 0.082985, 0.1373, 0.28309", \
                        "0.07704, 0.085767, 0.109, 0.15788, 0.28996");
                }
            }
            timing () {
                related_pin : "M";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0636313, 0.0722643, 0.0926553, 0.138133, 0.242573", \
                        "0.0735613, 0.0821433, 0.102414, 0.147763, 0.252163", \
                        "0.109406, 0.118163, 0.13813, 0.18237, 0.28566", \
                        "0.171884, 0.182163, 0.205178, 0.250377, 0.350667", \
                        "0.27448, 0.28692, 0.31349, 0.3633, 0.46021");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.03199, 0.041971, 0.066687, 0.1284, 0.28166", \
                        "0.032002, 0.042038, 0.066697, 0.12852, 0.28151", \
                        "0.035815, 0.045578, 0.06911, 0.12924, 0.2812", \
                        "0.048598, 0.059429, 0.082905, 0.13735, 0.283", \
                        "0.07703, 0.085715, 0.10899, 0.15779, 0.28973");
                }
            }
            timing () {
                related_pin : "U";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0789453, 0.0876103, 0.107893, 0.153333, 0.257643", \
                        "0.0865823, 0.0952333, 0.115503, 0.160933, 0.265263", \
                        "0.108505, 0.117404, 0.13813, 0.18391, 0.28835", \
                        "0.126657, 0.136491, 0.159027, 0.206467, 0.311157", \
                        "0.10025, 0.11199, 0.13806, 0.19131, 0.29907");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.033619, 0.042605, 0.06675, 0.12896, 0.28188", \
                        "0.033675, 0.042625, 0.06681, 0.12897, 0.2819", \
                        "0.037198, 0.045621, 0.06887, 0.12984, 0.28167", \
                        "0.050727, 0.058022, 0.07895, 0.13553, 0.28376", \
                        "0.07802, 0.08471, 0.10469, 0.15715, 0.29483");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.142356, 0.151192, 0.172653, 0.220513, 0.327393", \
                        "0.15085, 0.159685, 0.181133, 0.228993, 0.335893", \
                        "0.188901, 0.197664, 0.21903, 0.26682, 0.37374", \
                        "0.288655, 0.297811, 0.319917, 0.368727, 0.475937", \
                        "0.47707, 0.48731, 0.51161, 0.56388, 0.67374");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.049234, 0.058192, 0.08076, 0.13638, 0.27417", \
                        "0.04924, 0.058197, 0.08078, 0.13636, 0.27419", \
                        "0.049456, 0.058424, 0.081, 0.1365, 0.27421", \
                        "0.058738, 0.067539, 0.08945, 0.14296, 0.27709", \
                        "0.07814, 0.08748, 0.10945, 0.1609, 0.28848");
                }
            }
            timing () {
                related_pin : "EVALB";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.136665, 0.145367, 0.165728, 0.211233, 0.315603", \
                        "0.145306, 0.154016, 0.174382, 0.219883, 0.324223", \
                        "0.181736, 0.190442, 0.210803, 0.25634, 0.36068", \
                        "0.258207, 0.266991, 0.2875, 0.333147, 0.437587", \
                        "0.425972, 0.434953, 0.4558, 0.50181, 0.60637");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.034054, 0.04299, 0.067125, 0.12908, 0.28189", \
                        "0.034056, 0.042982, 0.067097, 0.1289, 0.28157", \
                        "0.03422, 0.043077, 0.067211, 0.12912, 0.28193", \
                        "0.034928, 0.043747, 0.067699, 0.12917, 0.28186", \
                        "0.037194, 0.0457, 0.06904, 0.13005, 0.2822");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.176528, 0.185407, 0.206953, 0.255003, 0.362093", \
                        "0.18425, 0.193131, 0.214683, 0.262723, 0.369823", \
                        "0.196291, 0.205157, 0.2267, 0.27476, 0.38187", \
                        "0.195084, 0.203956, 0.225497, 0.273557, 0.380687", \
                        "0.139, 0.14789, 0.16946, 0.21759, 0.32478");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.050616, 0.059523, 0.082, 0.13736, 0.2749", \
                        "0.050603, 0.059534, 0.08201, 0.13736, 0.27487", \
                        "0.050643, 0.059551, 0.08202, 0.13738, 0.27477", \
                        "0.050844, 0.059736, 0.08221, 0.1375, 0.27485", \
                        "0.05188, 0.06077, 0.0832, 0.13824, 0.27521");
                }
            }
        }
    }
    cell ("rf_wlbuf_4") {
        area : 10.0096;
        cell_leakage_power : 4.61896;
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
            direction : "input";
            capacitance : 0.00266313;
            rise_capacitance : 0.00263406;
            fall_capacitance : 0.00269221;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.0610723, 0.0706703, 0.0991323, 0.16697, 0.316703", \
                        "0.0700613, 0.0796523, 0.108045, 0.175827, 0.325493", \
                        "0.098367, 0.108411, 0.136954, 0.203982, 0.35343", \
                        "0.126892, 0.138467, 0.171488, 0.239302, 0.387277", \
                        "0.113574, 0.126731, 0.166282, 0.24366, 0.39154");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.019652, 0.028532, 0.059987, 0.149324, 0.35556", \
                        "0.019651, 0.028532, 0.060005, 0.149249, 0.35572", \
                        "0.022966, 0.031821, 0.061871, 0.149627, 0.35577", \
                        "0.033553, 0.043546, 0.073498, 0.154134, 0.3563", \
                        "0.056733, 0.06573, 0.100314, 0.17579, 0.36491");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.126883, 0.135752, 0.159491, 0.20318, 0.277493", \
                        "0.134986, 0.14382, 0.16753, 0.211224, 0.285543", \
                        "0.172193, 0.181019, 0.204655, 0.248288, 0.32262", \
                        "0.276665, 0.286451, 0.31262, 0.35944, 0.436127", \
                        "0.466876, 0.478227, 0.509429, 0.56527, 0.65244");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.031345, 0.037148, 0.054272, 0.091709, 0.1708", \
                        "0.03135, 0.037153, 0.054281, 0.091672, 0.17076", \
                        "0.031355, 0.037173, 0.054357, 0.091772, 0.17077", \
                        "0.04454, 0.050202, 0.066939, 0.102272, 0.17698", \
                        "0.06916, 0.075233, 0.094065, 0.13144, 0.20317");
                }
            }
        }
    }
}
