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
        (N => Y) = 0.167875;                        // cell_rise[2][2]
        (E => Y) = 0.167848;                        // cell_rise[2][2]
        (W => Y) = 0.167844;                        // cell_rise[2][2]
        (S => Y) = 0.168051;                        // cell_rise[2][2]
        (M => Y) = 0.167895;                        // cell_rise[2][2]
        (U => Y) = (0.18298, 0.28345);              // cell_rise[2][2], cell_fall[2][2]
        (EVALB => Y) = (0.280058, 0.30021);         // cell_rise[2][2], cell_fall[2][2]
        $setup(negedge N, posedge PCHB, 0.204525);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge N, 0);          // hold_falling fall_constraint
        $setup(negedge E, posedge PCHB, 0.204432);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge E, 0);          // hold_falling fall_constraint
        $setup(negedge W, posedge PCHB, 0.204229);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge W, 0);          // hold_falling fall_constraint
        $setup(negedge S, posedge PCHB, 0.205338);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge S, 0);          // hold_falling fall_constraint
        $setup(negedge M, posedge PCHB, 0.204613);  // setup_rising fall_constraint[1][1]
        $hold(negedge PCHB, negedge M, 0);          // hold_falling fall_constraint
    endspecify

endmodule
