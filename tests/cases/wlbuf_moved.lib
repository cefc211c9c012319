/* ----------------------------------------------------------------------------
 * wlbuf_moved.lib: rf_wlbuf_4 with its middle cell_rise entry moved
 * ---------------------------------------------------------------------------- */

/* The A to X tables of furrow_tt_025C_1v80, but cell_rise[2][2] reads
 * 0.179634 ns where furrow lib measured 0.169634 ns. */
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
            capacitance : 0.00288725;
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
                        "0.0761613, 0.0867073, 0.118178, 0.193917, 0.360903", \
                        "0.0873023, 0.0978413, 0.129266, 0.204924, 0.372013", \
                        "0.127857, 0.138439, 0.179634, 0.245042, 0.41212", \
                        "0.197968, 0.211884, 0.246621, 0.322422, 0.489007", \
                        "0.261099, 0.281703, 0.328548, 0.40901, 0.57452");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
                    values ( \
                        "0.122169, 0.132629, 0.15776, 0.201579, 0.279593", \
                        "0.134785, 0.14523, 0.170371, 0.214198, 0.292193", \
                        "0.184915, 0.19533, 0.22038, 0.26419, 0.34225", \
                        "0.332802, 0.345072, 0.373372, 0.419682, 0.498617", \
                        "0.606307, 0.623671, 0.664204, 0.72562, 0.81461");
                }
            }
        }
    }
}
