// furrow gen rf_rmerge4 --drive 1
`timescale 1ns/1ps

module rf_rmerge4_1 (
    input  wire N,
    input  wire E,
    input  wire W,
    input  wire S,
    input  wire M,
    input  wire U,
    input  wire PCHB,
    input  wire EVALB,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    output wire Y
);

    reg XD;

    always @* begin
        if (!PCHB)
            XD = 1'b0;
        else if (N | E | W | S | M)
            XD = 1'b1;
    end

    assign Y = !EVALB & U & XD;

    // furrow_tt_025C_1v80, each table at its middle index, a release at its first
    specify
        (N => Y) = 0.161624;                        // cell_rise[2][2]
        (E => Y) = 0.161653;                        // cell_rise[2][2]
        (W => Y) = 0.161643;                        // cell_rise[2][2]
        (S => Y) = 0.161883;                        // cell_rise[2][2]
        (M => Y) = 0.161804;                        // cell_rise[2][2]
        (U => Y) = (0.1852, 0.28977);               // cell_rise[2][2], cell_fall[2][2]
        (EVALB => Y) = (0.282188, 0.30657);         // cell_rise[2][2], cell_fall[2][2]
        $setup(negedge N, posedge PCHB, 0.215703);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge N, 0);          // hold_falling fall_constraint
        $setup(negedge E, posedge PCHB, 0.215774);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge E, 0);          // hold_falling fall_constraint
        $setup(negedge W, posedge PCHB, 0.215659);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge W, 0);          // hold_falling fall_constraint
        $setup(negedge S, posedge PCHB, 0.216699);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge S, 0);          // hold_falling fall_constraint
        $setup(negedge M, posedge PCHB, 0.216392);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge M, 0);          // hold_falling fall_constraint
    endspecify

endmodule
