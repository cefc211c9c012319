<!-- Written by furrow block: ORFS on sky130hd, OpenROAD 26Q2, NUM_CORES 6, OR_SEED 1. -->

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

| figure                           | rf8x4  | hd8x4  |
|----------------------------------|--------|--------|
| core utilisation set, %          | 70     | 70     |
| core area, um2                   | 1301.2 | 1366.3 |
| storage and read cells, um2      | 820.79 | 960.92 |
| area per bit, um2                | 25.65  | 30.03  |
| core area per bit, um2           | 40.66  | 42.70  |
| routed wire length, um           | 1733   | 1764   |
| DRC count after detailed routing | 0      | 0      |
| testbench reads, wrong           | 32, 0  | 32, 0  |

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
| rf8x4 | 4          | 27, 19, 9, 0          |
| hd8x4 | 2          | 1, 0                  |

The router gave no warning on a named instance of rf8x4, pin access included.

The router gave no warning on a named instance of hd8x4, pin access included.

## 5. Stage times

Each ORFS stage took the wall time below, in seconds.

| stage     | rf8x4 | hd8x4 |
|-----------|-------|-------|
| synth     | 6.2   | 4.7   |
| floorplan | 8.7   | 8.2   |
| place     | 10.3  | 10.7  |
| cts       | 5.1   | 6.7   |
| route     | 18.8  | 16.1  |
| finish    | 11.8  | 10.8  |

## 6. Timing of rf8x4

OpenSTA 3.1.0 timed the routed netlist of this run with its parasitics for setup at
ss_n40C_1v60 and for hold at ff_n40C_1v95, each time with the Liberty of the
sky130_fd_sc_hd cells and of the furrow cells at that corner and with
block/rf8x4.sdc, in 0.8 s and 0.7 s. we is high for 5.000 ns of its 10.0 ns period,
and each WL is we through the decoder and its rf_wlbuf_4, so OpenSTA checks D of
every rf_bit_wl_1 against the fall of its WL. pchb is low for 1.500 ns of its 10.0
ns period. The table gives the worst checks at D of rf_bit_wl_1, at the pins of
rf_rmerge4_1 and at the decoder's clock gating of waddr by we, and the precharge
path from rf_pchg_keep_2 that sets the low time of pchb, in ns and pF.

| figure                                | corner       | value | pin             |
|---------------------------------------|--------------|-------|-----------------|
| worst setup slack at D of rf_bit_wl_1 | ss_n40C_1v60 | 2.582 | u_bit2_3/D      |
| worst hold slack at D of rf_bit_wl_1  | ff_n40C_1v95 | 0.731 | u_bit6_1/D      |
| worst hold slack at D of rf_bit_wl_1  | ss_n40C_1v60 | 0.291 | u_bit6_1/D      |
| worst setup slack at rf_rmerge4_1     | ss_n40C_1v60 | 0.103 | u_merge2/E      |
| worst hold slack at rf_rmerge4_1      | ff_n40C_1v95 | 0.194 | u_merge0/E      |
| worst clock gating setup slack        | ss_n40C_1v60 | 0.800 | _32_/A          |
| worst clock gating hold slack         | ff_n40C_1v95 | 1.213 | _28_/A          |
| pchb low time in the SDC              |              | 1.500 | pchb            |
| PCHB min_pulse_width_low              | ss_n40C_1v60 | 0.602 | u_merge3/PCHB   |
| PCHB low pulse width                  | ss_n40C_1v60 | 1.544 | u_merge3/PCHB   |
| PCHB low pulse width slack            | ss_n40C_1v60 | 0.942 | u_merge3/PCHB   |
| rf_pchg_keep_2 PCHB transition        | ss_n40C_1v60 | 0.086 | u_pchg_lo0/PCHB |
| rf_pchg_keep_2 Y load                 | ss_n40C_1v60 | 0.005 | u_pchg_lo0/Y    |
| rf_pchg_keep_2 PCHB to Y fall         | ss_n40C_1v60 | 0.584 | u_pchg_lo0/Y    |
| rf_rmerge4_1 setup to PCHB rising     | ss_n40C_1v60 | 0.449 | u_merge0/N      |
| slack of the precharge path           | ss_n40C_1v60 | 0.511 | u_merge0/N      |

Setup fails the block only at ss_n40C_1v60 and hold only at ff_n40C_1v95. The table
also gives the hold at D at ss_n40C_1v60, where WL reaches the bits later through
the decoder and rf_wlbuf_4 while D comes straight from its port.

OpenSTA finds no unconstrained endpoint in the block at either corner. No pin of
rf_rmerge4_1 is unconstrained. No D pin of rf_bit_wl_1 is unconstrained. Tie cells
hold W, S and M of every rf_rmerge4_1 at 0, so no check applies there. OpenSTA
checks PCHB of the 8 rf_pchg_keep_2 against a low pulse width of 0.
