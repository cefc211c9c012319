/* ----------------------------------------------------------------------------
 * rdpd_release_positive.lib: rf_rdpd_1 with its A release positive_unate
 * ---------------------------------------------------------------------------- */

/* The release arcs of furrow_tt_025C_1v80, but the one from A is written
 * positive_unate, which OpenSTA reads as RBL released on A rising. */
library ("furrow_positive") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("transition_template") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2, 3");
    }
    cell ("rf_rdpd_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("RWL") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("RBL") {
            direction : "inout";
            function : "0";
            three_state : "!(A & RWL)";
            timing () {
                related_pin : "A";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.0239743, 0.0144863, -0.02536, -0.197974, -0.78607");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.22251, 0.224576, 0.246124, 0.40831, 0.865246");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_disable";
                timing_sense : "negative_unate";
                cell_rise (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.0186583, 0.00680433, -0.047849, -0.269239, -0.974478");
                }
                rise_transition (transition_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ("0.21941, 0.221606, 0.25582, 0.452866, 0.89521");
                }
            }
        }
    }
}
