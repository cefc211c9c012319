/* ----------------------------------------------------------------------------
 * garbled.lib: a Liberty cut off inside a table
 * ---------------------------------------------------------------------------- */

library ("furrow_garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("rf_wlbuf_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    values ( \
                        "0.0743273, 0.0848273, 0.116234,
