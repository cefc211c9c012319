/* furrow lib --corners tt_025C_1v80,ss_n40C_1v60,ff_125C_1v95 */
library ("furrow_tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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
        cell_leakage_power : 0.027815;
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
            capacitance : 0.00521338;
            rise_capacitance : 0.00521678;
            fall_capacitance : 0.00520998;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.0790404, 0.185776, 0.280303", \
                        "0.241608, 0.339823, 0.412534", \
                        "1.08408, 1.22936, 1.37447");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.0883333, 0.219697, 0.556061", \
                        "0.191986, 0.300017, 0.610901", \
                        "0.846066, 1.0558, 1.34885");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "-0.0293019, -0.0267593, 0.122363", \
                        "-0.174278, -0.276084, -0.252909", \
                        "-0.470701, -0.626932, -1.10094");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "-0.019171, -0.0419477, 0.152795", \
                        "-0.0840109, -0.240618, -0.420728", \
                        "-0.122497, -0.312, -1.09982");
                }
            }
        }
        pin ("WL") {
            direction : "input";
            capacitance : 0.00140923;
            rise_capacitance : 0.00102446;
            fall_capacitance : 0.00179401;
            clock : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("WLB") {
            direction : "input";
            capacitance : 0.00223069;
            rise_capacitance : 0.00203904;
            fall_capacitance : 0.00242233;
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
                        "0.139123, 0.16668, 0.238248, 0.414573, 0.835875", \
                        "0.145218, 0.172728, 0.244367, 0.420581, 0.842098", \
                        "0.18956, 0.216864, 0.2882, 0.464679, 0.88759", \
                        "0.283498, 0.310846, 0.381983, 0.558389, 0.981285", \
                        "0.332236, 0.370038, 0.445698, 0.6221, 1.04381");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.051787, 0.089019, 0.188877, 0.439312, 1.03843", \
                        "0.051793, 0.088905, 0.188779, 0.438533, 1.03846", \
                        "0.05204, 0.089124, 0.188917, 0.438976, 1.03928", \
                        "0.056975, 0.09114, 0.189176, 0.438963, 1.04", \
                        "0.09135, 0.118135, 0.199572, 0.440426, 1.03791");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.130386, 0.142793, 0.168771, 0.223415, 0.347228", \
                        "0.14055, 0.152927, 0.178901, 0.233547, 0.357354", \
                        "0.187995, 0.200397, 0.22645, 0.281119, 0.404874", \
                        "0.327662, 0.342367, 0.371322, 0.428358, 0.552614", \
                        "0.575409, 0.596431, 0.634881, 0.700417, 0.828376");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.026569, 0.036956, 0.062469, 0.125819, 0.285147", \
                        "0.026576, 0.036985, 0.0625, 0.125883, 0.285217", \
                        "0.026696, 0.037055, 0.062477, 0.125862, 0.285103", \
                        "0.034675, 0.044476, 0.068691, 0.129752, 0.286333", \
                        "0.055227, 0.066666, 0.090425, 0.145668, 0.293911");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "rising_edge";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.145454, 0.172878, 0.24461, 0.422433, 0.847483", \
                        "0.159861, 0.187395, 0.259026, 0.436533, 0.860703", \
                        "0.221393, 0.248907, 0.320579, 0.49732, 0.92005", \
                        "0.363911, 0.391538, 0.463209, 0.639917, 1.06253", \
                        "0.617973, 0.645324, 0.71685, 0.89372, 1.31539");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.051844, 0.088904, 0.188742, 0.43914, 1.03927", \
                        "0.051826, 0.08891, 0.188893, 0.43917, 1.03917", \
                        "0.051822, 0.088873, 0.188638, 0.43881, 1.03877", \
                        "0.052677, 0.089538, 0.188929, 0.43873, 1.03989", \
                        "0.05412, 0.090192, 0.18976, 0.43966, 1.03947");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.130741, 0.143157, 0.169124, 0.223763, 0.347563", \
                        "0.142451, 0.154841, 0.180799, 0.235453, 0.359293", \
                        "0.174552, 0.186875, 0.212823, 0.26749, 0.39132", \
                        "0.220377, 0.232807, 0.258861, 0.313477, 0.437057", \
                        "0.249703, 0.262428, 0.28894, 0.34383, 0.46743");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.02658, 0.036994, 0.062492, 0.12584, 0.28524", \
                        "0.026602, 0.036999, 0.062566, 0.12595, 0.28523", \
                        "0.026725, 0.03714, 0.062582, 0.12587, 0.2851", \
                        "0.026855, 0.037201, 0.06257, 0.12573, 0.28513", \
                        "0.028221, 0.038334, 0.06346, 0.1263, 0.2848");
                }
            }
        }
    }
    cell ("rf_pchg_keep_2") {
        area : 11.2608;
        cell_leakage_power : 0.012954;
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
            capacitance : 0.00133866;
            rise_capacitance : 0.00137903;
            fall_capacitance : 0.00129828;
            min_pulse_width_low : 0.357386;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("BL") {
            direction : "inout";
            capacitance : 0.00684403;
            rise_capacitance : 0.00716356;
            fall_capacitance : 0.0065245;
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
                        "0.0262623, 0.0322933, 0.0475653, 0.0846953, 0.173204", \
                        "0.0386813, 0.0447523, 0.0603753, 0.0980373, 0.186855", \
                        "0.074882, 0.085899, 0.108204, 0.148001, 0.237243", \
                        "0.140229, 0.162802, 0.208043, 0.283766, 0.399613", \
                        "0.25234, 0.29352, 0.378476, 0.52353, 0.742585");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.018963, 0.026836, 0.047819, 0.100279, 0.226351", \
                        "0.01943, 0.026594, 0.0476, 0.10017, 0.226353", \
                        "0.040554, 0.047459, 0.06216, 0.104384, 0.226335", \
                        "0.089902, 0.102956, 0.128984, 0.174707, 0.26251", \
                        "0.184062, 0.209735, 0.260901, 0.344662, 0.470971");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0339783, 0.0424083, 0.0637853, 0.115694, 0.23916", \
                        "0.0428583, 0.0513813, 0.0732853, 0.125969, 0.249984", \
                        "0.070235, 0.083707, 0.111886, 0.165688, 0.290268", \
                        "0.103677, 0.129065, 0.181806, 0.274408, 0.422644", \
                        "0.121171, 0.165131, 0.257844, 0.422559, 0.685193");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.025722, 0.035906, 0.063063, 0.130887, 0.293613", \
                        "0.02608, 0.035912, 0.063058, 0.130882, 0.293608", \
                        "0.047671, 0.056813, 0.076259, 0.133655, 0.293524", \
                        "0.097326, 0.113327, 0.146683, 0.206766, 0.326083", \
                        "0.189934, 0.219028, 0.27924, 0.383085, 0.550116");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "falling_edge";
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.232854, 0.248514, 0.282552, 0.349313, 0.482633", \
                        "0.246803, 0.262473, 0.296497, 0.363253, 0.496563", \
                        "0.298233, 0.313907, 0.347894, 0.41455, 0.54789", \
                        "0.461094, 0.476744, 0.510663, 0.577167, 0.710407", \
                        "0.806807, 0.827618, 0.87061, 0.94784, 1.08837");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.058079, 0.069375, 0.096344, 0.15889, 0.31024", \
                        "0.058093, 0.069382, 0.096407, 0.15888, 0.31029", \
                        "0.058061, 0.06937, 0.096437, 0.1589, 0.31038", \
                        "0.059174, 0.07036, 0.097222, 0.15959, 0.3106", \
                        "0.086097, 0.098416, 0.12539, 0.18355, 0.32446");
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
            capacitance : 0.00106242;
            rise_capacitance : 0.00105877;
            fall_capacitance : 0.00106607;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RWL") {
            direction : "input";
            capacitance : 0.000867703;
            rise_capacitance : 0.000800311;
            fall_capacitance : 0.000935094;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RBL") {
            direction : "inout";
            function : "0";
            three_state : "!(A & RWL)";
            capacitance : 0.000446867;
            rise_capacitance : 0.000439196;
            fall_capacitance : 0.000454538;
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
                        "0.0176093, 0.0306243, 0.0652603, 0.151802, 0.35952", \
                        "0.0264563, 0.0404303, 0.0750783, 0.161644, 0.369312", \
                        "0.040624, 0.064362, 0.107009, 0.194769, 0.402603", \
                        "0.0431897, 0.0918327, 0.168605, 0.288643, 0.506565", \
                        "-0.03091, 0.072087, 0.223152, 0.437958, 0.754305");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.011865, 0.029251, 0.075657, 0.191717, 0.470047", \
                        "0.014604, 0.030119, 0.075638, 0.191702, 0.470135", \
                        "0.028445, 0.044923, 0.083751, 0.192589, 0.470082", \
                        "0.063948, 0.088797, 0.135688, 0.23315, 0.479404", \
                        "0.148532, 0.187441, 0.257703, 0.379238, 0.613386");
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
                        "0.0137563, 0.0267793, 0.0614223, 0.14797, 0.355739", \
                        "0.0225563, 0.0374753, 0.0720113, 0.158527, 0.366312", \
                        "0.033138, 0.062819, 0.110727, 0.197722, 0.405178", \
                        "0.0243507, 0.0842247, 0.175407, 0.312302, 0.530398", \
                        "-0.078985, 0.044396, 0.218896, 0.466738, 0.828925");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.011696, 0.029224, 0.075663, 0.191606, 0.470237", \
                        "0.017214, 0.031221, 0.075703, 0.191784, 0.470119", \
                        "0.033874, 0.053829, 0.090519, 0.192786, 0.470267", \
                        "0.074349, 0.108275, 0.163192, 0.25841, 0.487373", \
                        "0.168887, 0.227072, 0.317197, 0.463137, 0.700196");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.0120923, 0.0102643, 0.011292, 0.0187047, 0.037985");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.013392, 0.029318, 0.097043, 0.319159, 0.948718");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.00833733, 0.00352433, 0.003398, 0.00422867, 0.005342");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.013921, 0.031238, 0.112318, 0.371258, 1.11083");
                }
            }
        }
    }
    cell ("rf_rmerge4_1") {
        area : 23.7728;
        cell_leakage_power : 0.390695;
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
            capacitance : 0.00134047;
            rise_capacitance : 0.00139083;
            fall_capacitance : 0.00129011;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.266952, 0.229193, 0.169118", \
                        "0.266952, 0.229193, 0.169118", \
                        "0.266952, 0.229193, 0.169118");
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
            capacitance : 0.00134126;
            rise_capacitance : 0.00139164;
            fall_capacitance : 0.00129088;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.267036, 0.229113, 0.16915", \
                        "0.267036, 0.229113, 0.16915", \
                        "0.267036, 0.229113, 0.16915");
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
            capacitance : 0.00132246;
            rise_capacitance : 0.00150383;
            fall_capacitance : 0.00114109;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.267576, 0.229451, 0.169214", \
                        "0.267576, 0.229451, 0.169214", \
                        "0.267576, 0.229451, 0.169214");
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
            capacitance : 0.00136134;
            rise_capacitance : 0.00144348;
            fall_capacitance : 0.00127919;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.268483, 0.230137, 0.169449", \
                        "0.268483, 0.230137, 0.169449", \
                        "0.268483, 0.230137, 0.169449");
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
            capacitance : 0.00123261;
            rise_capacitance : 0.00141046;
            fall_capacitance : 0.00105475;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.267891, 0.229609, 0.169318", \
                        "0.267891, 0.229609, 0.169318", \
                        "0.267891, 0.229609, 0.169318");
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
            capacitance : 0.00170249;
            rise_capacitance : 0.00182485;
            fall_capacitance : 0.00158013;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("PCHB") {
            direction : "input";
            capacitance : 0.000988118;
            rise_capacitance : 0.00101121;
            fall_capacitance : 0.000965026;
            min_pulse_width_low : 0.35128;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("EVALB") {
            direction : "input";
            capacitance : 0.00177779;
            rise_capacitance : 0.00164343;
            fall_capacitance : 0.00191214;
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
                        "0.0811263, 0.0924203, 0.11951, 0.181773, 0.326673", \
                        "0.0930543, 0.10432, 0.131341, 0.193533, 0.338453", \
                        "0.138443, 0.149543, 0.176136, 0.23792, 0.38288", \
                        "0.2386, 0.252799, 0.28212, 0.343747, 0.487857", \
                        "0.425488, 0.445456, 0.48467, 0.55023, 0.69205");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.037469, 0.050246, 0.083277, 0.16711, 0.37153", \
                        "0.037477, 0.050241, 0.083285, 0.16716, 0.37149", \
                        "0.039021, 0.051268, 0.083688, 0.16727, 0.3715", \
                        "0.053813, 0.06534, 0.092996, 0.17013, 0.37184", \
                        "0.079526, 0.094157, 0.12068, 0.1832, 0.37353");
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
                        "0.0811253, 0.0924223, 0.119515, 0.181773, 0.326683", \
                        "0.0930573, 0.104317, 0.131344, 0.193543, 0.338493", \
                        "0.138454, 0.149555, 0.176149, 0.23794, 0.38291", \
                        "0.2386, 0.252808, 0.282137, 0.343777, 0.487887", \
                        "0.425534, 0.445452, 0.48465, 0.55029, 0.69203");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.037479, 0.050231, 0.083272, 0.16709, 0.37152", \
                        "0.037477, 0.050239, 0.083296, 0.16718, 0.3715", \
                        "0.039021, 0.051266, 0.083724, 0.16728, 0.37152", \
                        "0.05382, 0.065342, 0.092975, 0.17013, 0.3716", \
                        "0.079573, 0.09416, 0.12067, 0.18315, 0.3736");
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
                        "0.0812483, 0.0925433, 0.119626, 0.181883, 0.326783", \
                        "0.0931543, 0.104419, 0.131442, 0.193643, 0.338563", \
                        "0.138532, 0.149629, 0.176216, 0.23799, 0.38302", \
                        "0.238664, 0.252858, 0.282178, 0.343797, 0.487937", \
                        "0.425527, 0.445442, 0.48471, 0.55028, 0.69208");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.03748, 0.050213, 0.083274, 0.16708, 0.37152", \
                        "0.037479, 0.050235, 0.083282, 0.16707, 0.37149", \
                        "0.039007, 0.051233, 0.083708, 0.16726, 0.37115", \
                        "0.053787, 0.065307, 0.092923, 0.17009, 0.37161", \
                        "0.079447, 0.09411, 0.12065, 0.18319, 0.37334");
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
                        "0.0814223, 0.0927173, 0.119819, 0.182073, 0.326993", \
                        "0.0933193, 0.104586, 0.131615, 0.193823, 0.338773", \
                        "0.13869, 0.149789, 0.176384, 0.23818, 0.38314", \
                        "0.238809, 0.253021, 0.282353, 0.343997, 0.488117", \
                        "0.425698, 0.445664, 0.48485, 0.5505, 0.6923");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.037482, 0.050237, 0.083287, 0.1671, 0.37152", \
                        "0.037478, 0.05022, 0.083287, 0.16716, 0.37154", \
                        "0.039001, 0.051247, 0.083743, 0.16725, 0.37151", \
                        "0.053823, 0.065341, 0.092974, 0.17015, 0.37188", \
                        "0.079488, 0.094164, 0.12066, 0.18312, 0.37338");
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
                        "0.0813043, 0.0925963, 0.119689, 0.181943, 0.326843", \
                        "0.0932183, 0.104472, 0.131504, 0.193693, 0.338613", \
                        "0.13858, 0.149679, 0.176262, 0.23804, 0.38301", \
                        "0.238729, 0.252923, 0.282221, 0.343847, 0.487977", \
                        "0.425626, 0.445539, 0.48472, 0.55035, 0.69214");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.037471, 0.050244, 0.08326, 0.16712, 0.37151", \
                        "0.037466, 0.050249, 0.083261, 0.16706, 0.3715", \
                        "0.038989, 0.051182, 0.083682, 0.16726, 0.3715", \
                        "0.0538, 0.065314, 0.092962, 0.17018, 0.37179", \
                        "0.079531, 0.094093, 0.12063, 0.18307, 0.37354");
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
                        "0.106005, 0.116948, 0.143463, 0.205063, 0.349323", \
                        "0.11626, 0.127187, 0.153693, 0.215313, 0.359603", \
                        "0.153336, 0.164312, 0.19081, 0.25251, 0.3969", \
                        "0.215207, 0.227605, 0.255937, 0.318827, 0.463797", \
                        "0.25866, 0.27553, 0.31047, 0.37884, 0.52473");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.037851, 0.050331, 0.08338, 0.16707, 0.37132", \
                        "0.037822, 0.050243, 0.08338, 0.16706, 0.37114", \
                        "0.03836, 0.050742, 0.08362, 0.16707, 0.37146", \
                        "0.045771, 0.057019, 0.08804, 0.16933, 0.37192", \
                        "0.06727, 0.07767, 0.10533, 0.17871, 0.37435");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.1968, 0.207889, 0.234133, 0.291403, 0.417673", \
                        "0.208745, 0.219836, 0.246093, 0.303363, 0.429653", \
                        "0.25791, 0.268996, 0.29519, 0.35247, 0.47881", \
                        "0.416636, 0.427967, 0.454477, 0.512057, 0.638527", \
                        "0.73367, 0.74769, 0.7793, 0.843, 0.973");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.052071, 0.062569, 0.08866, 0.15227, 0.30926", \
                        "0.052053, 0.062579, 0.08868, 0.15217, 0.30925", \
                        "0.052093, 0.062653, 0.08869, 0.15228, 0.30922", \
                        "0.055632, 0.06599, 0.09132, 0.1537, 0.30957", \
                        "0.07674, 0.08805, 0.11362, 0.17196, 0.31946");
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
                        "0.19522, 0.206213, 0.232787, 0.294483, 0.438753", \
                        "0.206478, 0.217446, 0.244022, 0.305703, 0.450053", \
                        "0.257287, 0.268278, 0.294838, 0.35651, 0.50085", \
                        "0.391919, 0.402924, 0.429492, 0.491217, 0.635587", \
                        "0.639481, 0.65065, 0.67748, 0.73938, 0.88379");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.038172, 0.050583, 0.083539, 0.16725, 0.37143", \
                        "0.038164, 0.050593, 0.083482, 0.16719, 0.37134", \
                        "0.038181, 0.050599, 0.083532, 0.16725, 0.37133", \
                        "0.038379, 0.050797, 0.083714, 0.16732, 0.37145", \
                        "0.039409, 0.051666, 0.08444, 0.16762, 0.37134");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.241832, 0.253034, 0.279513, 0.337173, 0.463873", \
                        "0.252636, 0.263842, 0.290323, 0.347993, 0.474693", \
                        "0.281684, 0.292868, 0.31936, 0.37702, 0.50373", \
                        "0.317834, 0.329036, 0.355537, 0.413217, 0.539927", \
                        "0.33136, 0.34256, 0.36905, 0.42672, 0.55349");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.053066, 0.063585, 0.08965, 0.15316, 0.31006", \
                        "0.053074, 0.063594, 0.08964, 0.15316, 0.31008", \
                        "0.053054, 0.063588, 0.08967, 0.15307, 0.30998", \
                        "0.053163, 0.063671, 0.08973, 0.15311, 0.31019", \
                        "0.05325, 0.06377, 0.08983, 0.15329, 0.31011");
                }
            }
        }
    }
    cell ("rf_wlbuf_4") {
        area : 10.0096;
        cell_leakage_power : 0.0234163;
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
            capacitance : 0.00252846;
            rise_capacitance : 0.00250041;
            fall_capacitance : 0.00255651;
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
                        "0.0743273, 0.0848273, 0.116234, 0.191906, 0.358953", \
                        "0.0856283, 0.0961143, 0.127487, 0.20316, 0.369763", \
                        "0.126243, 0.136783, 0.167919, 0.243366, 0.41036", \
                        "0.195171, 0.209045, 0.243673, 0.319405, 0.485967", \
                        "0.254722, 0.275283, 0.322089, 0.40246, 0.56792");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.020584, 0.03049, 0.067409, 0.170919, 0.40737", \
                        "0.020604, 0.030479, 0.067424, 0.170914, 0.40744", \
                        "0.022028, 0.031497, 0.067785, 0.170931, 0.40729", \
                        "0.03424, 0.042915, 0.074738, 0.173032, 0.40757", \
                        "0.057155, 0.068731, 0.098211, 0.1829, 0.41006");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.173188, 0.186146, 0.21702, 0.268291, 0.353043", \
                        "0.185043, 0.197993, 0.228848, 0.2801, 0.364893", \
                        "0.234182, 0.247108, 0.277912, 0.329129, 0.41393", \
                        "0.394245, 0.407837, 0.439437, 0.491078, 0.576177", \
                        "0.716343, 0.734938, 0.779013, 0.84593, 0.94168");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.036572, 0.043922, 0.06316, 0.103666, 0.19022", \
                        "0.036571, 0.043894, 0.06313, 0.103675, 0.19021", \
                        "0.036568, 0.043937, 0.063124, 0.103685, 0.19031", \
                        "0.041355, 0.048193, 0.066166, 0.105272, 0.19091", \
                        "0.071827, 0.080268, 0.101697, 0.13899, 0.21462");
                }
            }
        }
    }
}
