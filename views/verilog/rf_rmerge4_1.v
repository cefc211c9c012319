// furrow gen rf_rmerge4 --drive 1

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

endmodule
