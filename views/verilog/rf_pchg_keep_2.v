// furrow gen rf_pchg_keep --drive 2

module rf_pchg_keep_2 (
    input  wire PCHB,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    inout  wire BL,
    output wire Y
);

    assign Y = !BL;

endmodule
