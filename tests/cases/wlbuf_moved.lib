/* ----------------------------------------------------------------------------
 * wlbuf_moved.lib: rf_wlbuf_4 with its middle cell_rise entry moved
 * ---------------------------------------------------------------------------- */

/* The A to X tables of furrow_tt_025C_1v80, but cell_rise[2][2] reads
 * 0.173303 ns where furrow lib measured 0.163303 ns. */
library ("furrow_moved") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("rf_wlbuf_4") {
        area : 7.5072;
        pin ("A") {
            direction : "input";
            capacitance : 0.0029576;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.0713413, 0.0815623, 0.112573, 0.188052, 0.354523", \
                        "0.0824413, 0.0926553, 0.123607, 0.199048, 0.366053", \
                        "0.1222, 0.132548, 0.173303, 0.238637, 0.40573", \
                        "0.187651, 0.201245, 0.235447, 0.310978, 0.477487", \
                        "0.24268, 0.262937, 0.308848, 0.38855, 0.55407");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.114218, 0.124161, 0.14809, 0.190428, 0.267333", \
                        "0.126722, 0.136649, 0.160564, 0.2029, 0.279813", \
                        "0.176882, 0.186769, 0.210584, 0.252947, 0.32991", \
                        "0.321192, 0.333144, 0.360697, 0.405947, 0.483907", \
                        "0.58508, 0.602078, 0.64178, 0.70168, 0.78909");
                }
            }
        }
    }
}
