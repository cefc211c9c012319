// ----------------------------------------------------------------------------
// rdpd_release.v: one rf_rdpd_1 on a read bitline
// ----------------------------------------------------------------------------

module rdpd_release (a, rwl, rbl);
    input a, rwl;
    inout rbl;

    rf_rdpd_1 pulldown (.A(a), .RWL(rwl), .RBL(rbl));
endmodule
