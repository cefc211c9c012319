// furrow gen rf_bit_wl --drive 1
`timescale 1ns/1ps

module rf_bit_wl_1 (
    input  wire D,
    input  wire WL,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    output wire Q
);

    reg stored;

    always @* begin
        if (WL)
            stored = D;
        else if ((WL !== 1'b0) & (D !== stored))
            stored = 1'bx;
    end

    assign Q = stored;

    // furrow_tt_025C_1v80, each table at its middle index, a release at its first
    specify
        (D => Q) = (0.28877, 0.225882);                          // cell_rise[2][2], cell_fall[2][2]
        (posedge WL => (Q +: D)) = (0.324789, 0.209786);         // cell_rise[2][2], cell_fall[2][2]
        $setuphold(negedge WL, posedge D, 0.228735, -0.066001);  // setup_falling rise_constraint[1][1], hold_falling rise_constraint[1][1]
        $setuphold(negedge WL, negedge D, 0.29442, -0.240347);   // setup_falling fall_constraint[1][1], hold_falling fall_constraint[1][1]
    endspecify

endmodule
