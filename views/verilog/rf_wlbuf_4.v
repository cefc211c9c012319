// furrow gen rf_wlbuf --drive 4
`timescale 1ns/1ps

module rf_wlbuf_4 (
    input  wire A,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    output wire X
);

    assign X = A;

    // furrow_tt_025C_1v80, each table at its middle index, a release at its first
    specify
        (A => X) = (0.163303, 0.210584);  // cell_rise[2][2], cell_fall[2][2]
    endspecify

endmodule
