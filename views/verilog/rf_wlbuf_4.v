// furrow gen rf_wlbuf --drive 4

module rf_wlbuf_4 (
    input  wire A,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    output wire X
);

    assign X = A;

endmodule
