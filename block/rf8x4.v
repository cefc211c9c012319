// Written by python3 -m furrow.block.sources block; do not edit.
// ----------------------------------------------------------------------------
// rf8x4.v: eight words of four bits, furrow cells
// ----------------------------------------------------------------------------

module rf8x4 (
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
    wire [7:0] rdec = re ? (8'b1 << raddr) : 8'b0;

    // read selects, rdec while pchb is high
    wire [7:0] rsel;

    // wordlines
    wire [7:0] wl;
    wire [7:0] rwl;

    // local bitlines, words 0 to 3 and 4 to 7
    wire [3:0] bl_lo;
    wire [3:0] bl_hi;
    wire [3:0] y_lo;
    wire [3:0] y_hi;

    wire [3:0] q0;
    wire [3:0] q1;
    wire [3:0] q2;
    wire [3:0] q3;
    wire [3:0] q4;
    wire [3:0] q5;
    wire [3:0] q6;
    wire [3:0] q7;

    // word 0
    sky130_fd_sc_hd__and2_1 u_rgate0 (
        .A (pchb),
        .B (rdec[0]),
        .X (rsel[0])
    );
    rf_wlbuf_4 u_wl0 (
        .A (wsel[0]),
        .X (wl[0])
    );
    rf_wlbuf_4 u_rwl0 (
        .A (rsel[0]),
        .X (rwl[0])
    );
    rf_bit_wl_1 u_bit0_0 (
        .D  (wdata[0]),
        .WL (wl[0]),
        .Q  (q0[0])
    );
    rf_rdpd_1 u_rd0_0 (
        .A   (q0[0]),
        .RWL (rwl[0]),
        .RBL (bl_lo[0])
    );
    rf_bit_wl_1 u_bit0_1 (
        .D  (wdata[1]),
        .WL (wl[0]),
        .Q  (q0[1])
    );
    rf_rdpd_1 u_rd0_1 (
        .A   (q0[1]),
        .RWL (rwl[0]),
        .RBL (bl_lo[1])
    );
    rf_bit_wl_1 u_bit0_2 (
        .D  (wdata[2]),
        .WL (wl[0]),
        .Q  (q0[2])
    );
    rf_rdpd_1 u_rd0_2 (
        .A   (q0[2]),
        .RWL (rwl[0]),
        .RBL (bl_lo[2])
    );
    rf_bit_wl_1 u_bit0_3 (
        .D  (wdata[3]),
        .WL (wl[0]),
        .Q  (q0[3])
    );
    rf_rdpd_1 u_rd0_3 (
        .A   (q0[3]),
        .RWL (rwl[0]),
        .RBL (bl_lo[3])
    );

    // word 1
    sky130_fd_sc_hd__and2_1 u_rgate1 (
        .A (pchb),
        .B (rdec[1]),
        .X (rsel[1])
    );
    rf_wlbuf_4 u_wl1 (
        .A (wsel[1]),
        .X (wl[1])
    );
    rf_wlbuf_4 u_rwl1 (
        .A (rsel[1]),
        .X (rwl[1])
    );
    rf_bit_wl_1 u_bit1_0 (
        .D  (wdata[0]),
        .WL (wl[1]),
        .Q  (q1[0])
    );
    rf_rdpd_1 u_rd1_0 (
        .A   (q1[0]),
        .RWL (rwl[1]),
        .RBL (bl_lo[0])
    );
    rf_bit_wl_1 u_bit1_1 (
        .D  (wdata[1]),
        .WL (wl[1]),
        .Q  (q1[1])
    );
    rf_rdpd_1 u_rd1_1 (
        .A   (q1[1]),
        .RWL (rwl[1]),
        .RBL (bl_lo[1])
    );
    rf_bit_wl_1 u_bit1_2 (
        .D  (wdata[2]),
        .WL (wl[1]),
        .Q  (q1[2])
    );
    rf_rdpd_1 u_rd1_2 (
        .A   (q1[2]),
        .RWL (rwl[1]),
        .RBL (bl_lo[2])
    );
    rf_bit_wl_1 u_bit1_3 (
        .D  (wdata[3]),
        .WL (wl[1]),
        .Q  (q1[3])
    );
    rf_rdpd_1 u_rd1_3 (
        .A   (q1[3]),
        .RWL (rwl[1]),
        .RBL (bl_lo[3])
    );

    // word 2
    sky130_fd_sc_hd__and2_1 u_rgate2 (
        .A (pchb),
        .B (rdec[2]),
        .X (rsel[2])
    );
    rf_wlbuf_4 u_wl2 (
        .A (wsel[2]),
        .X (wl[2])
    );
    rf_wlbuf_4 u_rwl2 (
        .A (rsel[2]),
        .X (rwl[2])
    );
    rf_bit_wl_1 u_bit2_0 (
        .D  (wdata[0]),
        .WL (wl[2]),
        .Q  (q2[0])
    );
    rf_rdpd_1 u_rd2_0 (
        .A   (q2[0]),
        .RWL (rwl[2]),
        .RBL (bl_lo[0])
    );
    rf_bit_wl_1 u_bit2_1 (
        .D  (wdata[1]),
        .WL (wl[2]),
        .Q  (q2[1])
    );
    rf_rdpd_1 u_rd2_1 (
        .A   (q2[1]),
        .RWL (rwl[2]),
        .RBL (bl_lo[1])
    );
    rf_bit_wl_1 u_bit2_2 (
        .D  (wdata[2]),
        .WL (wl[2]),
        .Q  (q2[2])
    );
    rf_rdpd_1 u_rd2_2 (
        .A   (q2[2]),
        .RWL (rwl[2]),
        .RBL (bl_lo[2])
    );
    rf_bit_wl_1 u_bit2_3 (
        .D  (wdata[3]),
        .WL (wl[2]),
        .Q  (q2[3])
    );
    rf_rdpd_1 u_rd2_3 (
        .A   (q2[3]),
        .RWL (rwl[2]),
        .RBL (bl_lo[3])
    );

    // word 3
    sky130_fd_sc_hd__and2_1 u_rgate3 (
        .A (pchb),
        .B (rdec[3]),
        .X (rsel[3])
    );
    rf_wlbuf_4 u_wl3 (
        .A (wsel[3]),
        .X (wl[3])
    );
    rf_wlbuf_4 u_rwl3 (
        .A (rsel[3]),
        .X (rwl[3])
    );
    rf_bit_wl_1 u_bit3_0 (
        .D  (wdata[0]),
        .WL (wl[3]),
        .Q  (q3[0])
    );
    rf_rdpd_1 u_rd3_0 (
        .A   (q3[0]),
        .RWL (rwl[3]),
        .RBL (bl_lo[0])
    );
    rf_bit_wl_1 u_bit3_1 (
        .D  (wdata[1]),
        .WL (wl[3]),
        .Q  (q3[1])
    );
    rf_rdpd_1 u_rd3_1 (
        .A   (q3[1]),
        .RWL (rwl[3]),
        .RBL (bl_lo[1])
    );
    rf_bit_wl_1 u_bit3_2 (
        .D  (wdata[2]),
        .WL (wl[3]),
        .Q  (q3[2])
    );
    rf_rdpd_1 u_rd3_2 (
        .A   (q3[2]),
        .RWL (rwl[3]),
        .RBL (bl_lo[2])
    );
    rf_bit_wl_1 u_bit3_3 (
        .D  (wdata[3]),
        .WL (wl[3]),
        .Q  (q3[3])
    );
    rf_rdpd_1 u_rd3_3 (
        .A   (q3[3]),
        .RWL (rwl[3]),
        .RBL (bl_lo[3])
    );

    // word 4
    sky130_fd_sc_hd__and2_1 u_rgate4 (
        .A (pchb),
        .B (rdec[4]),
        .X (rsel[4])
    );
    rf_wlbuf_4 u_wl4 (
        .A (wsel[4]),
        .X (wl[4])
    );
    rf_wlbuf_4 u_rwl4 (
        .A (rsel[4]),
        .X (rwl[4])
    );
    rf_bit_wl_1 u_bit4_0 (
        .D  (wdata[0]),
        .WL (wl[4]),
        .Q  (q4[0])
    );
    rf_rdpd_1 u_rd4_0 (
        .A   (q4[0]),
        .RWL (rwl[4]),
        .RBL (bl_hi[0])
    );
    rf_bit_wl_1 u_bit4_1 (
        .D  (wdata[1]),
        .WL (wl[4]),
        .Q  (q4[1])
    );
    rf_rdpd_1 u_rd4_1 (
        .A   (q4[1]),
        .RWL (rwl[4]),
        .RBL (bl_hi[1])
    );
    rf_bit_wl_1 u_bit4_2 (
        .D  (wdata[2]),
        .WL (wl[4]),
        .Q  (q4[2])
    );
    rf_rdpd_1 u_rd4_2 (
        .A   (q4[2]),
        .RWL (rwl[4]),
        .RBL (bl_hi[2])
    );
    rf_bit_wl_1 u_bit4_3 (
        .D  (wdata[3]),
        .WL (wl[4]),
        .Q  (q4[3])
    );
    rf_rdpd_1 u_rd4_3 (
        .A   (q4[3]),
        .RWL (rwl[4]),
        .RBL (bl_hi[3])
    );

    // word 5
    sky130_fd_sc_hd__and2_1 u_rgate5 (
        .A (pchb),
        .B (rdec[5]),
        .X (rsel[5])
    );
    rf_wlbuf_4 u_wl5 (
        .A (wsel[5]),
        .X (wl[5])
    );
    rf_wlbuf_4 u_rwl5 (
        .A (rsel[5]),
        .X (rwl[5])
    );
    rf_bit_wl_1 u_bit5_0 (
        .D  (wdata[0]),
        .WL (wl[5]),
        .Q  (q5[0])
    );
    rf_rdpd_1 u_rd5_0 (
        .A   (q5[0]),
        .RWL (rwl[5]),
        .RBL (bl_hi[0])
    );
    rf_bit_wl_1 u_bit5_1 (
        .D  (wdata[1]),
        .WL (wl[5]),
        .Q  (q5[1])
    );
    rf_rdpd_1 u_rd5_1 (
        .A   (q5[1]),
        .RWL (rwl[5]),
        .RBL (bl_hi[1])
    );
    rf_bit_wl_1 u_bit5_2 (
        .D  (wdata[2]),
        .WL (wl[5]),
        .Q  (q5[2])
    );
    rf_rdpd_1 u_rd5_2 (
        .A   (q5[2]),
        .RWL (rwl[5]),
        .RBL (bl_hi[2])
    );
    rf_bit_wl_1 u_bit5_3 (
        .D  (wdata[3]),
        .WL (wl[5]),
        .Q  (q5[3])
    );
    rf_rdpd_1 u_rd5_3 (
        .A   (q5[3]),
        .RWL (rwl[5]),
        .RBL (bl_hi[3])
    );

    // word 6
    sky130_fd_sc_hd__and2_1 u_rgate6 (
        .A (pchb),
        .B (rdec[6]),
        .X (rsel[6])
    );
    rf_wlbuf_4 u_wl6 (
        .A (wsel[6]),
        .X (wl[6])
    );
    rf_wlbuf_4 u_rwl6 (
        .A (rsel[6]),
        .X (rwl[6])
    );
    rf_bit_wl_1 u_bit6_0 (
        .D  (wdata[0]),
        .WL (wl[6]),
        .Q  (q6[0])
    );
    rf_rdpd_1 u_rd6_0 (
        .A   (q6[0]),
        .RWL (rwl[6]),
        .RBL (bl_hi[0])
    );
    rf_bit_wl_1 u_bit6_1 (
        .D  (wdata[1]),
        .WL (wl[6]),
        .Q  (q6[1])
    );
    rf_rdpd_1 u_rd6_1 (
        .A   (q6[1]),
        .RWL (rwl[6]),
        .RBL (bl_hi[1])
    );
    rf_bit_wl_1 u_bit6_2 (
        .D  (wdata[2]),
        .WL (wl[6]),
        .Q  (q6[2])
    );
    rf_rdpd_1 u_rd6_2 (
        .A   (q6[2]),
        .RWL (rwl[6]),
        .RBL (bl_hi[2])
    );
    rf_bit_wl_1 u_bit6_3 (
        .D  (wdata[3]),
        .WL (wl[6]),
        .Q  (q6[3])
    );
    rf_rdpd_1 u_rd6_3 (
        .A   (q6[3]),
        .RWL (rwl[6]),
        .RBL (bl_hi[3])
    );

    // word 7
    sky130_fd_sc_hd__and2_1 u_rgate7 (
        .A (pchb),
        .B (rdec[7]),
        .X (rsel[7])
    );
    rf_wlbuf_4 u_wl7 (
        .A (wsel[7]),
        .X (wl[7])
    );
    rf_wlbuf_4 u_rwl7 (
        .A (rsel[7]),
        .X (rwl[7])
    );
    rf_bit_wl_1 u_bit7_0 (
        .D  (wdata[0]),
        .WL (wl[7]),
        .Q  (q7[0])
    );
    rf_rdpd_1 u_rd7_0 (
        .A   (q7[0]),
        .RWL (rwl[7]),
        .RBL (bl_hi[0])
    );
    rf_bit_wl_1 u_bit7_1 (
        .D  (wdata[1]),
        .WL (wl[7]),
        .Q  (q7[1])
    );
    rf_rdpd_1 u_rd7_1 (
        .A   (q7[1]),
        .RWL (rwl[7]),
        .RBL (bl_hi[1])
    );
    rf_bit_wl_1 u_bit7_2 (
        .D  (wdata[2]),
        .WL (wl[7]),
        .Q  (q7[2])
    );
    rf_rdpd_1 u_rd7_2 (
        .A   (q7[2]),
        .RWL (rwl[7]),
        .RBL (bl_hi[2])
    );
    rf_bit_wl_1 u_bit7_3 (
        .D  (wdata[3]),
        .WL (wl[7]),
        .Q  (q7[3])
    );
    rf_rdpd_1 u_rd7_3 (
        .A   (q7[3]),
        .RWL (rwl[7]),
        .RBL (bl_hi[3])
    );

    // column 0
    rf_pchg_keep_2 u_pchg_lo0 (
        .PCHB (pchb),
        .BL   (bl_lo[0]),
        .Y    (y_lo[0])
    );
    rf_pchg_keep_2 u_pchg_hi0 (
        .PCHB (pchb),
        .BL   (bl_hi[0]),
        .Y    (y_hi[0])
    );
    rf_rmerge4_1 u_merge0 (
        .N     (y_lo[0]),
        .E     (y_hi[0]),
        .W     (1'b0),
        .S     (1'b0),
        .M     (1'b0),
        .U     (re),
        .PCHB  (pchb),
        .EVALB (evalb),
        .Y     (rdata[0])
    );

    // column 1
    rf_pchg_keep_2 u_pchg_lo1 (
        .PCHB (pchb),
        .BL   (bl_lo[1]),
        .Y    (y_lo[1])
    );
    rf_pchg_keep_2 u_pchg_hi1 (
        .PCHB (pchb),
        .BL   (bl_hi[1]),
        .Y    (y_hi[1])
    );
    rf_rmerge4_1 u_merge1 (
        .N     (y_lo[1]),
        .E     (y_hi[1]),
        .W     (1'b0),
        .S     (1'b0),
        .M     (1'b0),
        .U     (re),
        .PCHB  (pchb),
        .EVALB (evalb),
        .Y     (rdata[1])
    );

    // column 2
    rf_pchg_keep_2 u_pchg_lo2 (
        .PCHB (pchb),
        .BL   (bl_lo[2]),
        .Y    (y_lo[2])
    );
    rf_pchg_keep_2 u_pchg_hi2 (
        .PCHB (pchb),
        .BL   (bl_hi[2]),
        .Y    (y_hi[2])
    );
    rf_rmerge4_1 u_merge2 (
        .N     (y_lo[2]),
        .E     (y_hi[2]),
        .W     (1'b0),
        .S     (1'b0),
        .M     (1'b0),
        .U     (re),
        .PCHB  (pchb),
        .EVALB (evalb),
        .Y     (rdata[2])
    );

    // column 3
    rf_pchg_keep_2 u_pchg_lo3 (
        .PCHB (pchb),
        .BL   (bl_lo[3]),
        .Y    (y_lo[3])
    );
    rf_pchg_keep_2 u_pchg_hi3 (
        .PCHB (pchb),
        .BL   (bl_hi[3]),
        .Y    (y_hi[3])
    );
    rf_rmerge4_1 u_merge3 (
        .N     (y_lo[3]),
        .E     (y_hi[3]),
        .W     (1'b0),
        .S     (1'b0),
        .M     (1'b0),
        .U     (re),
        .PCHB  (pchb),
        .EVALB (evalb),
        .Y     (rdata[3])
    );

endmodule
