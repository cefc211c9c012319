// Written by python3 -m furrow.block.sources block; do not edit.
// ----------------------------------------------------------------------------
// hd8x4.v: eight words of four bits, sky130_fd_sc_hd cells
// ----------------------------------------------------------------------------

module hd8x4 (
    input  wire       we,
    input  wire [2:0] waddr,
    input  wire [3:0] wdata,
    input  wire       re,
    input  wire [2:0] raddr,
    input  wire       pchb,
    input  wire       evalb,
    output wire [3:0] rdata
);

    // decoders
    wire [7:0] wsel = we ? (8'b1 << waddr) : 8'b0;
    wire [7:0] rsel = (!evalb & re) ? (8'b1 << raddr) : 8'b0;
    wire [7:0] rselb = ~rsel;

    // word enables
    wire [7:0] gate;
    wire [7:0] oeb;

    wire [3:0] q0;
    wire [3:0] q1;
    wire [3:0] q2;
    wire [3:0] q3;
    wire [3:0] q4;
    wire [3:0] q5;
    wire [3:0] q6;
    wire [3:0] q7;

    // word 0
    sky130_fd_sc_hd__buf_4 u_wl0 (
        .A (wsel[0]),
        .X (gate[0])
    );
    sky130_fd_sc_hd__buf_4 u_rwl0 (
        .A (rselb[0]),
        .X (oeb[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit0_0 (
        .D    (wdata[0]),
        .GATE (gate[0]),
        .Q    (q0[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd0_0 (
        .A    (q0[0]),
        .TE_B (oeb[0]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit0_1 (
        .D    (wdata[1]),
        .GATE (gate[0]),
        .Q    (q0[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd0_1 (
        .A    (q0[1]),
        .TE_B (oeb[0]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit0_2 (
        .D    (wdata[2]),
        .GATE (gate[0]),
        .Q    (q0[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd0_2 (
        .A    (q0[2]),
        .TE_B (oeb[0]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit0_3 (
        .D    (wdata[3]),
        .GATE (gate[0]),
        .Q    (q0[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd0_3 (
        .A    (q0[3]),
        .TE_B (oeb[0]),
        .Z    (rdata[3])
    );

    // word 1
    sky130_fd_sc_hd__buf_4 u_wl1 (
        .A (wsel[1]),
        .X (gate[1])
    );
    sky130_fd_sc_hd__buf_4 u_rwl1 (
        .A (rselb[1]),
        .X (oeb[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit1_0 (
        .D    (wdata[0]),
        .GATE (gate[1]),
        .Q    (q1[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd1_0 (
        .A    (q1[0]),
        .TE_B (oeb[1]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit1_1 (
        .D    (wdata[1]),
        .GATE (gate[1]),
        .Q    (q1[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd1_1 (
        .A    (q1[1]),
        .TE_B (oeb[1]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit1_2 (
        .D    (wdata[2]),
        .GATE (gate[1]),
        .Q    (q1[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd1_2 (
        .A    (q1[2]),
        .TE_B (oeb[1]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit1_3 (
        .D    (wdata[3]),
        .GATE (gate[1]),
        .Q    (q1[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd1_3 (
        .A    (q1[3]),
        .TE_B (oeb[1]),
        .Z    (rdata[3])
    );

    // word 2
    sky130_fd_sc_hd__buf_4 u_wl2 (
        .A (wsel[2]),
        .X (gate[2])
    );
    sky130_fd_sc_hd__buf_4 u_rwl2 (
        .A (rselb[2]),
        .X (oeb[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit2_0 (
        .D    (wdata[0]),
        .GATE (gate[2]),
        .Q    (q2[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd2_0 (
        .A    (q2[0]),
        .TE_B (oeb[2]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit2_1 (
        .D    (wdata[1]),
        .GATE (gate[2]),
        .Q    (q2[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd2_1 (
        .A    (q2[1]),
        .TE_B (oeb[2]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit2_2 (
        .D    (wdata[2]),
        .GATE (gate[2]),
        .Q    (q2[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd2_2 (
        .A    (q2[2]),
        .TE_B (oeb[2]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit2_3 (
        .D    (wdata[3]),
        .GATE (gate[2]),
        .Q    (q2[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd2_3 (
        .A    (q2[3]),
        .TE_B (oeb[2]),
        .Z    (rdata[3])
    );

    // word 3
    sky130_fd_sc_hd__buf_4 u_wl3 (
        .A (wsel[3]),
        .X (gate[3])
    );
    sky130_fd_sc_hd__buf_4 u_rwl3 (
        .A (rselb[3]),
        .X (oeb[3])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit3_0 (
        .D    (wdata[0]),
        .GATE (gate[3]),
        .Q    (q3[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd3_0 (
        .A    (q3[0]),
        .TE_B (oeb[3]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit3_1 (
        .D    (wdata[1]),
        .GATE (gate[3]),
        .Q    (q3[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd3_1 (
        .A    (q3[1]),
        .TE_B (oeb[3]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit3_2 (
        .D    (wdata[2]),
        .GATE (gate[3]),
        .Q    (q3[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd3_2 (
        .A    (q3[2]),
        .TE_B (oeb[3]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit3_3 (
        .D    (wdata[3]),
        .GATE (gate[3]),
        .Q    (q3[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd3_3 (
        .A    (q3[3]),
        .TE_B (oeb[3]),
        .Z    (rdata[3])
    );

    // word 4
    sky130_fd_sc_hd__buf_4 u_wl4 (
        .A (wsel[4]),
        .X (gate[4])
    );
    sky130_fd_sc_hd__buf_4 u_rwl4 (
        .A (rselb[4]),
        .X (oeb[4])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit4_0 (
        .D    (wdata[0]),
        .GATE (gate[4]),
        .Q    (q4[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd4_0 (
        .A    (q4[0]),
        .TE_B (oeb[4]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit4_1 (
        .D    (wdata[1]),
        .GATE (gate[4]),
        .Q    (q4[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd4_1 (
        .A    (q4[1]),
        .TE_B (oeb[4]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit4_2 (
        .D    (wdata[2]),
        .GATE (gate[4]),
        .Q    (q4[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd4_2 (
        .A    (q4[2]),
        .TE_B (oeb[4]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit4_3 (
        .D    (wdata[3]),
        .GATE (gate[4]),
        .Q    (q4[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd4_3 (
        .A    (q4[3]),
        .TE_B (oeb[4]),
        .Z    (rdata[3])
    );

    // word 5
    sky130_fd_sc_hd__buf_4 u_wl5 (
        .A (wsel[5]),
        .X (gate[5])
    );
    sky130_fd_sc_hd__buf_4 u_rwl5 (
        .A (rselb[5]),
        .X (oeb[5])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit5_0 (
        .D    (wdata[0]),
        .GATE (gate[5]),
        .Q    (q5[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd5_0 (
        .A    (q5[0]),
        .TE_B (oeb[5]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit5_1 (
        .D    (wdata[1]),
        .GATE (gate[5]),
        .Q    (q5[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd5_1 (
        .A    (q5[1]),
        .TE_B (oeb[5]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit5_2 (
        .D    (wdata[2]),
        .GATE (gate[5]),
        .Q    (q5[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd5_2 (
        .A    (q5[2]),
        .TE_B (oeb[5]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit5_3 (
        .D    (wdata[3]),
        .GATE (gate[5]),
        .Q    (q5[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd5_3 (
        .A    (q5[3]),
        .TE_B (oeb[5]),
        .Z    (rdata[3])
    );

    // word 6
    sky130_fd_sc_hd__buf_4 u_wl6 (
        .A (wsel[6]),
        .X (gate[6])
    );
    sky130_fd_sc_hd__buf_4 u_rwl6 (
        .A (rselb[6]),
        .X (oeb[6])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit6_0 (
        .D    (wdata[0]),
        .GATE (gate[6]),
        .Q    (q6[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd6_0 (
        .A    (q6[0]),
        .TE_B (oeb[6]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit6_1 (
        .D    (wdata[1]),
        .GATE (gate[6]),
        .Q    (q6[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd6_1 (
        .A    (q6[1]),
        .TE_B (oeb[6]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit6_2 (
        .D    (wdata[2]),
        .GATE (gate[6]),
        .Q    (q6[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd6_2 (
        .A    (q6[2]),
        .TE_B (oeb[6]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit6_3 (
        .D    (wdata[3]),
        .GATE (gate[6]),
        .Q    (q6[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd6_3 (
        .A    (q6[3]),
        .TE_B (oeb[6]),
        .Z    (rdata[3])
    );

    // word 7
    sky130_fd_sc_hd__buf_4 u_wl7 (
        .A (wsel[7]),
        .X (gate[7])
    );
    sky130_fd_sc_hd__buf_4 u_rwl7 (
        .A (rselb[7]),
        .X (oeb[7])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit7_0 (
        .D    (wdata[0]),
        .GATE (gate[7]),
        .Q    (q7[0])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd7_0 (
        .A    (q7[0]),
        .TE_B (oeb[7]),
        .Z    (rdata[0])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit7_1 (
        .D    (wdata[1]),
        .GATE (gate[7]),
        .Q    (q7[1])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd7_1 (
        .A    (q7[1]),
        .TE_B (oeb[7]),
        .Z    (rdata[1])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit7_2 (
        .D    (wdata[2]),
        .GATE (gate[7]),
        .Q    (q7[2])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd7_2 (
        .A    (q7[2]),
        .TE_B (oeb[7]),
        .Z    (rdata[2])
    );
    sky130_fd_sc_hd__dlxtp_1 u_bit7_3 (
        .D    (wdata[3]),
        .GATE (gate[7]),
        .Q    (q7[3])
    );
    sky130_fd_sc_hd__ebufn_2 u_rd7_3 (
        .A    (q7[3]),
        .TE_B (oeb[7]),
        .Z    (rdata[3])
    );

endmodule
