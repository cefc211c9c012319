// furrow gen rf_bit_wl --drive 1

module rf_bit_wl_1 (
    input  wire D,
    input  wire WL,
    input  wire WLB,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    output wire Q
);

    reg stored;

    always @* begin
        if (WL & !WLB)
            stored = D;
        else if ((WL | !WLB) & (D !== stored))
            stored = 1'bx;
    end

    assign Q = stored;

endmodule
