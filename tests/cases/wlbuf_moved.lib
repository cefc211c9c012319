/* ----------------------------------------------------------------------------
 * wlbuf_moved.lib: rf_wlbuf_4 with its middle cell_rise entry moved
 * ---------------------------------------------------------------------------- */

/* The A to X tables of furrow_tt_025C_1v80, but cell_rise[2][2] reads
 * 0.177919 ns where furrow lib measured 0.167919 ns. */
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
        area : 10.0096;
        pin ("A") {
            direction : "input";
            capacitance : 0.00252846;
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
                        "0.0743273, 0.0848273, 0.116234, 0.191906, 0.358953", \
                        "0.0856283, 0.0961143, 0.127487, 0.20316, 0.369763", \
                        "0.126243, 0.136783, 0.177919, 0.243366, 0.41036", \
                        "0.195171, 0.209045, 0.243673, 0.319405, 0.485967", \
                        "0.254722, 0.275283, 0.322089, 0.40246, 0.56792");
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
            }
        }
    }
}
