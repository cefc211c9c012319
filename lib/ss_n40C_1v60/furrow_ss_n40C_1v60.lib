/* furrow lib --corners tt_025C_1v80,ss_n40C_1v60,ff_125C_1v95 */
library ("furrow_ss_n40C_1v60") {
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
    default_operating_conditions : "ss_n40C_1v60";
    nom_process : 1.0;
    nom_temperature : -40;
    nom_voltage : 1.6;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40;
        voltage : 1.6;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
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
        cell_leakage_power : 0.0168567;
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
            capacitance : 0.00513184;
            rise_capacitance : 0.00513264;
            fall_capacitance : 0.00513104;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "WL";
                timing_type : "setup_falling";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.163978, 0.325758, 1.02879", \
                        "0.322244, 0.473455, 1.15078", \
                        "1.21522, 1.32731, 1.99624");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.174653, 0.325552, 0.989394", \
                        "0.231882, 0.371037, 1.0256", \
                        "0.937056, 1.10046, 1.61605");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "hold_falling";
                rise_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "-0.0965912, -0.250541, -0.843123", \
                        "-0.253913, -0.405954, -1.02433", \
                        "-0.873148, -1.02067, -1.75785");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "-0.0310813, -0.143919, -0.45307", \
                        "-0.144841, -0.308757, -0.689285", \
                        "-0.435784, -0.632692, -1.44275");
                }
            }
        }
        pin ("WL") {
            direction : "input";
            capacitance : 0.00156285;
            rise_capacitance : 0.00134997;
            fall_capacitance : 0.00177574;
            clock : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("WLB") {
            direction : "input";
            capacitance : 0.00237168;
            rise_capacitance : 0.00201932;
            fall_capacitance : 0.00272404;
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
                        "0.278646, 0.330618, 0.467339, 0.805664, 1.61227", \
                        "0.284417, 0.33633, 0.473023, 0.811908, 1.61813", \
                        "0.343643, 0.395534, 0.53211, 0.871061, 1.6783", \
                        "0.561059, 0.612897, 0.749222, 1.08847, 1.89736", \
                        "1.12937, 1.18098, 1.31694, 1.65497, 2.46474");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.096207, 0.164015, 0.345211, 0.798737, 1.88849", \
                        "0.09623, 0.163994, 0.345152, 0.798609, 1.88769", \
                        "0.096146, 0.164003, 0.345204, 0.798566, 1.88847", \
                        "0.096184, 0.16393, 0.345008, 0.799333, 1.88857", \
                        "0.097056, 0.164505, 0.345535, 0.798904, 1.88875");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.241729, 0.259172, 0.295551, 0.371458, 0.542552", \
                        "0.254254, 0.271691, 0.308066, 0.383939, 0.555062", \
                        "0.30999, 0.327425, 0.363777, 0.439651, 0.610684", \
                        "0.514664, 0.532192, 0.568773, 0.644726, 0.815812", \
                        "1.07167, 1.09286, 1.13401, 1.21349, 1.38558");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.040458, 0.054694, 0.089393, 0.175365, 0.392769", \
                        "0.040465, 0.054689, 0.089364, 0.175368, 0.392768", \
                        "0.040471, 0.054659, 0.089341, 0.175359, 0.392928", \
                        "0.040726, 0.054789, 0.089371, 0.175346, 0.39276", \
                        "0.053962, 0.067522, 0.099822, 0.181924, 0.394918");
                }
            }
            timing () {
                related_pin : "WL";
                timing_type : "rising_edge";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.286906, 0.338738, 0.475442, 0.815193, 1.62615", \
                        "0.303032, 0.354959, 0.491611, 0.829943, 1.64158", \
                        "0.373385, 0.425303, 0.561974, 0.90108, 1.71093", \
                        "0.59637, 0.648348, 0.784974, 1.12433, 1.93315", \
                        "1.1552, 1.20725, 1.34375, 1.68281, 2.49049");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.096207, 0.164029, 0.345143, 0.79919, 1.88864", \
                        "0.096207, 0.16402, 0.345293, 0.79901, 1.88891", \
                        "0.096164, 0.16399, 0.345199, 0.79867, 1.88861", \
                        "0.09615, 0.163959, 0.345056, 0.79931, 1.88857", \
                        "0.097015, 0.16453, 0.34545, 0.79845, 1.88766");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.241453, 0.258943, 0.295268, 0.371063, 0.542073", \
                        "0.255842, 0.273323, 0.309643, 0.385443, 0.556483", \
                        "0.306654, 0.324009, 0.36022, 0.43601, 0.60704", \
                        "0.429222, 0.446607, 0.482975, 0.558727, 0.729817", \
                        "0.670014, 0.687539, 0.72411, 0.80003, 0.97092");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.040435, 0.054729, 0.089518, 0.17545, 0.39279", \
                        "0.040493, 0.054753, 0.089533, 0.17544, 0.3928", \
                        "0.040473, 0.054755, 0.089513, 0.17547, 0.39287", \
                        "0.040874, 0.054997, 0.089597, 0.17548, 0.39273", \
                        "0.041033, 0.055188, 0.08968, 0.1755, 0.39258");
                }
            }
        }
    }
    cell ("rf_pchg_keep_2") {
        area : 11.2608;
        cell_leakage_power : 0.00681128;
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
            capacitance : 0.00123087;
            rise_capacitance : 0.00126207;
            fall_capacitance : 0.00119966;
            min_pulse_width_low : 0.640348;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("BL") {
            direction : "inout";
            capacitance : 0.00646572;
            rise_capacitance : 0.00671087;
            fall_capacitance : 0.00622056;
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
                        "0.0458783, 0.0569103, 0.0854673, 0.15578, 0.323831", \
                        "0.0618103, 0.0731813, 0.102314, 0.173269, 0.341552", \
                        "0.126283, 0.137326, 0.166432, 0.237991, 0.407116", \
                        "0.303062, 0.325808, 0.370839, 0.448051, 0.617126", \
                        "0.707912, 0.756186, 0.849142, 1.0001, 1.22207");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.03366, 0.047988, 0.086252, 0.181574, 0.410286", \
                        "0.033406, 0.047731, 0.086071, 0.181484, 0.410508", \
                        "0.037789, 0.049912, 0.086107, 0.181404, 0.410484", \
                        "0.082457, 0.095593, 0.122198, 0.193546, 0.410485", \
                        "0.186283, 0.209361, 0.25566, 0.334345, 0.483087");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.0453363, 0.0564643, 0.0853693, 0.156649, 0.327052", \
                        "0.0577473, 0.0692563, 0.0987273, 0.170526, 0.3412", \
                        "0.106064, 0.119712, 0.149635, 0.221973, 0.393235", \
                        "0.211, 0.237813, 0.29274, 0.387956, 0.560368", \
                        "0.407204, 0.459936, 0.565021, 0.742201, 1.01601");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.034311, 0.048264, 0.085468, 0.178408, 0.401419", \
                        "0.034304, 0.048262, 0.085468, 0.178409, 0.401483", \
                        "0.046312, 0.05628, 0.087853, 0.178458, 0.401466", \
                        "0.09706, 0.113466, 0.147404, 0.212903, 0.406442", \
                        "0.206766, 0.234781, 0.293294, 0.395915, 0.562475");
                }
            }
            timing () {
                related_pin : "PCHB";
                timing_type : "falling_edge";
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.474631, 0.497982, 0.547656, 0.642833, 0.829063", \
                        "0.49265, 0.515981, 0.565621, 0.660853, 0.847063", \
                        "0.558948, 0.582261, 0.631906, 0.72717, 0.91331", \
                        "0.770189, 0.793504, 0.843106, 0.938097, 1.12425", \
                        "1.37439, 1.39766, 1.44712, 1.54198, 1.72815");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.087951, 0.104065, 0.141531, 0.2266, 0.43103", \
                        "0.087926, 0.10405, 0.141618, 0.22657, 0.43099", \
                        "0.087935, 0.104059, 0.141606, 0.22653, 0.43104", \
                        "0.087959, 0.103993, 0.141603, 0.22672, 0.43114", \
                        "0.088666, 0.10478, 0.14244, 0.22732, 0.43139");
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
            capacitance : 0.00102813;
            rise_capacitance : 0.00102288;
            fall_capacitance : 0.00103338;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RWL") {
            direction : "input";
            capacitance : 0.000847021;
            rise_capacitance : 0.000791362;
            fall_capacitance : 0.000902679;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RBL") {
            direction : "inout";
            function : "0";
            three_state : "!(A & RWL)";
            capacitance : 0.000479894;
            rise_capacitance : 0.000470263;
            fall_capacitance : 0.000489525;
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
                        "0.0240973, 0.0428673, 0.0926533, 0.217073, 0.515959", \
                        "0.0382283, 0.0569473, 0.106752, 0.231291, 0.530009", \
                        "0.076634, 0.102214, 0.154353, 0.278949, 0.57765", \
                        "0.15788, 0.207307, 0.288312, 0.428328, 0.728172", \
                        "0.308701, 0.411135, 0.564937, 0.789723, 1.14917");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.016129, 0.040444, 0.105312, 0.267373, 0.655904", \
                        "0.016796, 0.04046, 0.105306, 0.267397, 0.656327", \
                        "0.027474, 0.048949, 0.107191, 0.267393, 0.656204", \
                        "0.058681, 0.087645, 0.145612, 0.281383, 0.656306", \
                        "0.132598, 0.179178, 0.259806, 0.403399, 0.719251");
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
                        "0.0192103, 0.0380103, 0.0877813, 0.212249, 0.511094", \
                        "0.0328383, 0.0514743, 0.101281, 0.225798, 0.524532", \
                        "0.06794, 0.098532, 0.15144, 0.27565, 0.5742", \
                        "0.135393, 0.196199, 0.290452, 0.435852, 0.733283", \
                        "0.248622, 0.371279, 0.549189, 0.807962, 1.19099");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.016017, 0.040452, 0.105315, 0.267371, 0.655892", \
                        "0.018122, 0.04042, 0.105288, 0.267347, 0.656045", \
                        "0.035202, 0.056806, 0.109342, 0.267393, 0.656213", \
                        "0.075492, 0.111044, 0.171724, 0.29315, 0.656308", \
                        "0.169343, 0.229446, 0.326134, 0.478168, 0.761574");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.0147293, 0.00745333, -0.013955, -0.0725913, -0.239651");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.016215, 0.028647, 0.082287, 0.262815, 0.778482");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.00835633, -0.00215667, -0.021841, -0.0817763, -0.252736");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.014126, 0.026562, 0.09065, 0.29703, 0.887084");
                }
            }
        }
    }
    cell ("rf_rmerge4_1") {
        area : 23.7728;
        cell_leakage_power : 0.0312596;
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
            capacitance : 0.00120587;
            rise_capacitance : 0.00116422;
            fall_capacitance : 0.00124751;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.522317, 0.447781, 0.254882", \
                        "0.522317, 0.447781, 0.254882", \
                        "0.522317, 0.447781, 0.254882");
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
            capacitance : 0.00120255;
            rise_capacitance : 0.00116741;
            fall_capacitance : 0.00123768;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.522277, 0.447873, 0.254913", \
                        "0.522277, 0.447873, 0.254913", \
                        "0.522277, 0.447873, 0.254913");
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
            capacitance : 0.00130648;
            rise_capacitance : 0.00125492;
            fall_capacitance : 0.00135803;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.52338, 0.448512, 0.255046", \
                        "0.52338, 0.448512, 0.255046", \
                        "0.52338, 0.448512, 0.255046");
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
            capacitance : 0.00123757;
            rise_capacitance : 0.00121985;
            fall_capacitance : 0.00125529;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.525229, 0.450171, 0.255678", \
                        "0.525229, 0.450171, 0.255678", \
                        "0.525229, 0.450171, 0.255678");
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
            capacitance : 0.00122067;
            rise_capacitance : 0.00118166;
            fall_capacitance : 0.00125968;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "PCHB";
                timing_type : "setup_rising";
                fall_constraint (constraint_template) {
                    index_1 ("0.01, 0.3, 1.5");
                    index_2 ("0.01, 0.3, 1.5");
                    values ( \
                        "0.523983, 0.449008, 0.255278", \
                        "0.523983, 0.449008, 0.255278", \
                        "0.523983, 0.449008, 0.255278");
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
            capacitance : 0.00173776;
            rise_capacitance : 0.00172948;
            fall_capacitance : 0.00174604;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("PCHB") {
            direction : "input";
            capacitance : 0.000924348;
            rise_capacitance : 0.000943206;
            fall_capacitance : 0.000905489;
            min_pulse_width_low : 0.64119;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("EVALB") {
            direction : "input";
            capacitance : 0.00167194;
            rise_capacitance : 0.00179597;
            fall_capacitance : 0.00154791;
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
                        "0.124319, 0.142987, 0.189107, 0.298943, 0.557053", \
                        "0.138438, 0.157062, 0.203117, 0.312923, 0.571113", \
                        "0.192036, 0.210377, 0.256049, 0.36576, 0.6242", \
                        "0.346402, 0.365413, 0.411248, 0.520477, 0.778927", \
                        "0.677952, 0.701435, 0.75115, 0.86035, 1.1182");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.055027, 0.076843, 0.133954, 0.27772, 0.6239", \
                        "0.055012, 0.076828, 0.133956, 0.27776, 0.6239", \
                        "0.05496, 0.076731, 0.133906, 0.27774, 0.62394", \
                        "0.060562, 0.080907, 0.135691, 0.27804, 0.6239", \
                        "0.084521, 0.101527, 0.14781, 0.28161, 0.62487");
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
                        "0.124314, 0.142985, 0.189129, 0.298953, 0.557003", \
                        "0.138446, 0.157074, 0.20315, 0.312943, 0.571023", \
                        "0.192062, 0.210408, 0.256066, 0.36578, 0.62418", \
                        "0.346435, 0.365435, 0.411286, 0.520517, 0.778937", \
                        "0.677984, 0.701475, 0.75125, 0.86045, 1.11832");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.055027, 0.076831, 0.134004, 0.27775, 0.62403", \
                        "0.054996, 0.076831, 0.134008, 0.27775, 0.62399", \
                        "0.054977, 0.076788, 0.133928, 0.27774, 0.62398", \
                        "0.060589, 0.080932, 0.135738, 0.27801, 0.62407", \
                        "0.084532, 0.101653, 0.14784, 0.28154, 0.62478");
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
                        "0.124463, 0.143135, 0.189265, 0.299093, 0.557153", \
                        "0.138566, 0.157194, 0.203261, 0.313063, 0.571243", \
                        "0.192111, 0.210458, 0.256103, 0.36582, 0.62425", \
                        "0.346449, 0.365445, 0.411282, 0.520507, 0.778957", \
                        "0.677928, 0.701385, 0.75109, 0.8603, 1.1182");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.055025, 0.076839, 0.13396, 0.27779, 0.62394", \
                        "0.055005, 0.076843, 0.133986, 0.27773, 0.6239", \
                        "0.054952, 0.076701, 0.133927, 0.27774, 0.62403", \
                        "0.060536, 0.080875, 0.135716, 0.27801, 0.6239", \
                        "0.084474, 0.101447, 0.14777, 0.2816, 0.62495");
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
                        "0.124693, 0.143369, 0.189508, 0.299343, 0.557463", \
                        "0.138789, 0.157429, 0.203484, 0.313313, 0.571493", \
                        "0.192339, 0.210688, 0.256359, 0.36607, 0.62447", \
                        "0.346678, 0.365688, 0.411551, 0.520787, 0.779217", \
                        "0.678213, 0.701727, 0.75148, 0.8607, 1.11859");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.055032, 0.076842, 0.133973, 0.27776, 0.62389", \
                        "0.055016, 0.076837, 0.133973, 0.27776, 0.62389", \
                        "0.054973, 0.076747, 0.133932, 0.27775, 0.62399", \
                        "0.060583, 0.080937, 0.135757, 0.27805, 0.62398", \
                        "0.084522, 0.101591, 0.14785, 0.28155, 0.62508");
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
                        "0.124521, 0.143192, 0.189325, 0.299153, 0.557173", \
                        "0.138622, 0.157263, 0.203317, 0.313113, 0.571303", \
                        "0.192175, 0.210518, 0.256164, 0.36586, 0.62436", \
                        "0.34651, 0.365475, 0.411322, 0.520537, 0.778927", \
                        "0.677953, 0.701469, 0.75116, 0.86037, 1.11827");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.054981, 0.07682, 0.133943, 0.27768, 0.62406", \
                        "0.054988, 0.076808, 0.133991, 0.27767, 0.62389", \
                        "0.054948, 0.076722, 0.133909, 0.27768, 0.62387", \
                        "0.060526, 0.080841, 0.135729, 0.27804, 0.62404", \
                        "0.084553, 0.101488, 0.1477, 0.2816, 0.62502");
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
                        "0.171739, 0.189766, 0.234903, 0.343383, 0.601403", \
                        "0.185208, 0.203236, 0.248423, 0.356973, 0.614463", \
                        "0.235013, 0.25293, 0.29802, 0.40665, 0.66434", \
                        "0.377945, 0.396217, 0.441767, 0.550457, 0.808617", \
                        "0.65116, 0.67138, 0.71915, 0.82896, 1.08726");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.055579, 0.076919, 0.13361, 0.27689, 0.62375", \
                        "0.055588, 0.076916, 0.13356, 0.27698, 0.62357", \
                        "0.055607, 0.076946, 0.13358, 0.27694, 0.62356", \
                        "0.057353, 0.078565, 0.13473, 0.27725, 0.6236", \
                        "0.06589, 0.08619, 0.14012, 0.27965, 0.62481");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.346411, 0.362264, 0.399193, 0.478803, 0.653393", \
                        "0.362241, 0.378099, 0.415033, 0.494663, 0.669283", \
                        "0.423889, 0.439744, 0.47671, 0.55634, 0.73094", \
                        "0.632685, 0.648497, 0.685357, 0.764997, 0.939767", \
                        "1.22818, 1.24452, 1.28225, 1.3625, 1.53752");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.06576, 0.080627, 0.11707, 0.20436, 0.41936", \
                        "0.065753, 0.080678, 0.11708, 0.20433, 0.41936", \
                        "0.065755, 0.080682, 0.11702, 0.20433, 0.41936", \
                        "0.065847, 0.08083, 0.11723, 0.20439, 0.41937", \
                        "0.07055, 0.08534, 0.12093, 0.20639, 0.41997");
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
                        "0.349236, 0.367261, 0.412433, 0.521073, 0.778783", \
                        "0.363056, 0.381092, 0.426261, 0.534913, 0.792643", \
                        "0.426285, 0.444314, 0.489483, 0.59811, 0.85596", \
                        "0.637261, 0.655253, 0.700382, 0.808977, 1.06666", \
                        "1.18928, 1.20732, 1.25236, 1.3609, 1.6184");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.055855, 0.07715, 0.133737, 0.27691, 0.62356", \
                        "0.055853, 0.077146, 0.133733, 0.27691, 0.62356", \
                        "0.05584, 0.077138, 0.13373, 0.277, 0.62357", \
                        "0.055793, 0.077114, 0.133722, 0.2769, 0.62356", \
                        "0.055949, 0.07724, 0.13382, 0.27696, 0.62351");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.418033, 0.434016, 0.471303, 0.551423, 0.726823", \
                        "0.432241, 0.448223, 0.485503, 0.565663, 0.741013", \
                        "0.482574, 0.498542, 0.5358, 0.61596, 0.79137", \
                        "0.597331, 0.613297, 0.650547, 0.730667, 0.906137", \
                        "0.81773, 0.8337, 0.87104, 0.95122, 1.12661");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.006, 0.016, 0.04");
                    values ( \
                        "0.066676, 0.081636, 0.11817, 0.20549, 0.42049", \
                        "0.066633, 0.081651, 0.11817, 0.20547, 0.4205", \
                        "0.06671, 0.081674, 0.11815, 0.20548, 0.4205", \
                        "0.066697, 0.08166, 0.11824, 0.20551, 0.4205", \
                        "0.06684, 0.0818, 0.11828, 0.20558, 0.42025");
                }
            }
        }
    }
    cell ("rf_wlbuf_4") {
        area : 10.0096;
        cell_leakage_power : 0.0138624;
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
            capacitance : 0.00238848;
            rise_capacitance : 0.00236301;
            fall_capacitance : 0.00241395;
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
                        "0.111202, 0.128423, 0.184745, 0.327343, 0.643283", \
                        "0.125131, 0.142363, 0.198624, 0.341161, 0.658013", \
                        "0.176633, 0.193683, 0.249563, 0.392042, 0.70867", \
                        "0.313365, 0.331554, 0.38812, 0.530159, 0.847257", \
                        "0.562109, 0.584054, 0.644298, 0.78634, 1.10297");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.031441, 0.049836, 0.119837, 0.310175, 0.73938", \
                        "0.031432, 0.049816, 0.119839, 0.310151, 0.73967", \
                        "0.031478, 0.049893, 0.119854, 0.310183, 0.73944", \
                        "0.036413, 0.053979, 0.12171, 0.310415, 0.73942", \
                        "0.053046, 0.068706, 0.130689, 0.31433, 0.74099");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.355691, 0.374799, 0.418878, 0.490174, 0.603483", \
                        "0.370556, 0.38965, 0.433823, 0.505145, 0.618433", \
                        "0.432108, 0.451179, 0.495195, 0.566566, 0.67984", \
                        "0.639565, 0.658571, 0.702498, 0.773825, 0.887137", \
                        "1.23738, 1.25692, 1.30148, 1.37315, 1.48676");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.064106, 0.072622, 0.097526, 0.149032, 0.25467", \
                        "0.064106, 0.072631, 0.097521, 0.148951, 0.2547", \
                        "0.064119, 0.072636, 0.097442, 0.14904, 0.25469", \
                        "0.064107, 0.072655, 0.097572, 0.149149, 0.25475", \
                        "0.069557, 0.077026, 0.100328, 0.15052, 0.25534");
                }
            }
        }
    }
}
