// furrow gen rf_pchg_keep --drive 2
`timescale 1ns/1ps

module rf_pchg_keep_2 (
    input  wire PCHB,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    inout  wire BL,
    output wire Y
);

    // BL is wired to the rf_rdpd drains, whose strong 0 beats the keeper
    assign BL = PCHB ? 1'bz : 1'b1;
    assign (weak1, weak0) BL = Y ? 1'bz : 1'b1;
    assign Y = !BL;

    // furrow_tt_025C_1v80, each table at its middle index, a release at its first
    specify
        (BL => Y) = (0.107674, 0.111121);  // cell_rise[2][2], cell_fall[2][2]
        (PCHB => Y) = 0.346888;            // cell_fall[2][2]
    endspecify

endmodule
