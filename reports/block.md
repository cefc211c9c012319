<!-- Written by furrow block: ORFS on sky130hd, OpenROAD 26Q2, OR_SEED 1. -->

# rf8x4 beside hd8x4

## 1. Blocks

Both files hold eight words of four bits behind the same ports and the same
decoder RTL, and both go through the same ORFS flow on the sky130hd platform.
rf8x4 stores a bit in rf_bit_wl_1 and reads it through rf_rdpd_1 onto one of two
local bitlines a column, each held by rf_pchg_keep_2 and merged by rf_rmerge4_1.
rf_wlbuf_4 drives each write and read wordline. hd8x4 stores a bit in
sky130_fd_sc_hd__dlxtp_1 and drives it through sky130_fd_sc_hd__ebufn_2 onto the
column's shared output, with sky130_fd_sc_hd__buf_4 on each word's enables.
hd8x4 reaches the flow as a Yosys netlist, since its shared outputs stop the
flow's own synthesis check.

## 2. Results

The table gives the figures of this run. The storage and read cells are the
named instances of each file, word drivers included, and the area per bit
divides their area by the 32 bits.

| figure                           | rf8x4        | hd8x4        |
|----------------------------------|--------------|--------------|
| core utilisation set, %          | 70           | 70           |
| core area, um2                   | 1366.3       | 1366.3       |
| storage and read cells, um2      | 820.79       | 960.92       |
| area per bit, um2                | 25.65        | 30.03        |
| core area per bit, um2           | 42.70        | 42.70        |
| routed wire length, um           | 1845         | 1576         |
| DRC count after detailed routing | 0            | 0            |
| testbench cycles, reads, wrong   | 1176, 579, 0 | 1176, 579, 0 |

## 3. Storage and read cells

The named instances of each file are counted in its 6_final.odb as below.

| block | master                   | count | um2 each | um2    |
|-------|--------------------------|-------|----------|--------|
| rf8x4 | rf_bit_wl_1              | 32    | 12.51    | 400.38 |
| rf8x4 | rf_pchg_keep_2           | 8     | 11.26    | 90.09  |
| rf8x4 | rf_rdpd_1                | 32    | 3.75     | 120.12 |
| rf8x4 | rf_rmerge4_1             | 4     | 22.52    | 90.09  |
| rf8x4 | rf_wlbuf_4               | 16    | 7.51     | 120.12 |
| hd8x4 | sky130_fd_sc_hd__dlxtp_1 | 32    | 15.01    | 480.46 |
| hd8x4 | sky130_fd_sc_hd__ebufn_2 | 32    | 11.26    | 360.35 |
| hd8x4 | sky130_fd_sc_hd__buf_4   | 16    | 7.51     | 120.12 |

## 4. Detailed routing

The detailed router's violation count after each iteration is given below.

| block | iterations | violations after each |
|-------|------------|-----------------------|
| rf8x4 | 4          | 25, 10, 5, 0          |
| hd8x4 | 4          | 11, 11, 9, 0          |

The router gave no warning on a named instance of rf8x4, pin access included.

The router gave no warning on a named instance of hd8x4, pin access included.

## 5. Testbench

tests/cases/rf8x4_tb.v runs each routed netlist with the kit's functional models at
the 10 ns cycle of the block's SDC, with its clock edges and its input windows, and
checks rdata in every cycle, against the word in a read cycle and idle in any other.
The table gives the cycles, reads and wrong cycles of each pattern as rf8x4 and
hd8x4.

| pattern            | rf8x4        | hd8x4        |
|--------------------|--------------|--------------|
| own                | 16, 8, 0     | 16, 8, 0     |
| zeros              | 16, 8, 0     | 16, 8, 0     |
| ones               | 16, 8, 0     | 16, 8, 0     |
| checkerboard       | 16, 8, 0     | 16, 8, 0     |
| written_twice      | 24, 8, 0     | 24, 8, 0     |
| read_after_write   | 16, 8, 0     | 16, 8, 0     |
| written_after_read | 24, 16, 0    | 24, 16, 0    |
| written_while_read | 16, 16, 0    | 16, 16, 0    |
| moved_with_we_low  | 24, 16, 0    | 24, 16, 0    |
| evalb_with_re_low  | 8, 0, 0      | 8, 0, 0      |
| random             | 1000, 483, 0 | 1000, 483, 0 |

## 6. Timing of rf8x4

OpenSTA 3.1.0 timed the routed netlist of this run with its parasitics for setup at
ss_n40C_1v60 and for hold at ff_n40C_1v95, each time with the Liberty of the
sky130_fd_sc_hd cells and of the furrow cells at that corner and with
block/rf8x4.sdc. we is high for 5.000 ns of its 10.0 ns period, and each WL is we
through the decoder and its rf_wlbuf_4, so OpenSTA checks D of every rf_bit_wl_1
against the fall of its WL. pchb is low for 1.500 ns of its 10.0 ns period, and re
and raddr change only then. Each read select is rdec gated by pchb in a
sky130_fd_sc_hd__and2_1, where data checks hold rdec still while pchb is high. The
table gives the worst checks at D of rf_bit_wl_1, at B of the read select gates, at
the pins of rf_rmerge4_1 and at the decoder's clock gating of waddr by we, and the
precharge path from rf_pchg_keep_2 that sets the low time of pchb, in ns and pF.

| figure                                | corner       | value | pin             |
|---------------------------------------|--------------|-------|-----------------|
| worst setup slack at D of rf_bit_wl_1 | ss_n40C_1v60 | 2.668 | u_bit6_2/D      |
| worst hold slack at D of rf_bit_wl_1  | ff_n40C_1v95 | 0.717 | u_bit7_0/D      |
| worst hold slack at D of rf_bit_wl_1  | ss_n40C_1v60 | 0.169 | u_bit7_0/D      |
| worst setup slack at a read select    | ss_n40C_1v60 | 0.139 | u_rgate4/B      |
| worst hold slack at a read select     | ff_n40C_1v95 | 0.243 | u_rgate0/B      |
| worst setup slack at rf_rmerge4_1     | ss_n40C_1v60 | 0.129 | u_merge1/E      |
| worst hold slack at rf_rmerge4_1      | ff_n40C_1v95 | 0.194 | u_merge0/E      |
| worst clock gating setup slack        | ss_n40C_1v60 | 1.784 | _09_/B          |
| worst clock gating hold slack         | ff_n40C_1v95 | 1.069 | _08_/C          |
| pchb low time in the SDC              |              | 1.500 | pchb            |
| PCHB min_pulse_width_low              | ss_n40C_1v60 | 0.600 | u_merge0/PCHB   |
| PCHB low pulse width                  | ss_n40C_1v60 | 1.544 | u_merge0/PCHB   |
| PCHB low pulse width slack            | ss_n40C_1v60 | 0.944 | u_merge0/PCHB   |
| rf_pchg_keep_2 PCHB transition        | ss_n40C_1v60 | 0.086 | u_pchg_lo2/PCHB |
| rf_pchg_keep_2 Y load                 | ss_n40C_1v60 | 0.005 | u_pchg_lo2/Y    |
| rf_pchg_keep_2 PCHB to Y fall         | ss_n40C_1v60 | 0.573 | u_pchg_lo2/Y    |
| rf_rmerge4_1 setup to PCHB rising     | ss_n40C_1v60 | 0.456 | u_merge2/N      |
| slack of the precharge path           | ss_n40C_1v60 | 0.515 | u_merge2/N      |

Setup fails the block only at ss_n40C_1v60 and hold only at ff_n40C_1v95. The table
also gives the hold at D at ss_n40C_1v60, where WL reaches the bits later through
the decoder and rf_wlbuf_4 while D comes straight from its port.

OpenSTA finds no unconstrained endpoint in the block at either corner. No pin of
rf_rmerge4_1 is unconstrained. No D pin of rf_bit_wl_1 is unconstrained. No read
select is unconstrained. The SPEF gives parasitics for every loaded net. Tie cells
hold W, S and M of every rf_rmerge4_1 at 0, so no check applies there. OpenSTA
checks PCHB of the 8 rf_pchg_keep_2 against a low pulse width of 0.
