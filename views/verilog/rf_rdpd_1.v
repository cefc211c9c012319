// furrow gen rf_rdpd --drive 1
`timescale 1ns/1ps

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

    // furrow_tt_025C_1v80, each table at its middle index, a release at its first
    specify
        (A => RBL) = (0.107009, 0.107009, 0.0239743);    // three_state_enable cell_fall[2][2], three_state_enable cell_fall[2][2], three_state_disable cell_rise[0]
        (RWL => RBL) = (0.110727, 0.110727, 0.0186523);  // three_state_enable cell_fall[2][2], three_state_enable cell_fall[2][2], three_state_disable cell_rise[0]
    endspecify

endmodule
