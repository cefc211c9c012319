// furrow gen rf_rdpd --drive 1

module rf_rdpd_1 (
    input wire A,
    input wire RWL,
    input wire VGND,
    input wire VNB,
    input wire VPB,
    input wire VPWR,
    inout wire RBL
);

    assign RBL = (A & RWL) ? 1'b0 : 1'bz;

endmodule
