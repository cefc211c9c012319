<!-- Written by furrow block: ORFS on sky130hd, OpenROAD 26Q2, NUM_CORES 8, OR_SEED 1. -->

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
| storage and read cells, um2      | 785.75 | 960.92 |
| area per bit, um2                | 24.55  | 30.03  |
| core area per bit, um2           | 40.66  | 42.70  |
| routed wire length, um           | 1732   | 1764   |
| DRC count after detailed routing | 0      | 0      |
| testbench reads, wrong           | 32, 0  | 32, 0  |

## 3. Storage and read cells

The named instances of each file are counted in its 6_final.odb as below.

| block | master                   | count | um2 each | um2    |
|-------|--------------------------|-------|----------|--------|
| rf8x4 | rf_bit_wl_1              | 32    | 10.01    | 320.31 |
| rf8x4 | rf_pchg_keep_2           | 8     | 11.26    | 90.09  |
| rf8x4 | rf_rdpd_1                | 32    | 3.75     | 120.12 |
| rf8x4 | rf_rmerge4_1             | 4     | 23.77    | 95.09  |
| rf8x4 | rf_wlbuf_4               | 16    | 10.01    | 160.15 |
| hd8x4 | sky130_fd_sc_hd__dlxtp_1 | 32    | 15.01    | 480.46 |
| hd8x4 | sky130_fd_sc_hd__ebufn_2 | 32    | 11.26    | 360.35 |
| hd8x4 | sky130_fd_sc_hd__buf_4   | 16    | 7.51     | 120.12 |

## 4. Detailed routing

The detailed router's violation count after each iteration is given below.

| block | iterations | violations after each |
|-------|------------|-----------------------|
| rf8x4 | 4          | 14, 20, 11, 0         |
| hd8x4 | 2          | 1, 0                  |

The router gave no warning on a named instance of rf8x4, pin access included.

The router gave no warning on a named instance of hd8x4, pin access included.

## 5. Stage times

Each ORFS stage took the wall time below, in seconds.

| stage     | rf8x4 | hd8x4 |
|-----------|-------|-------|
| synth     | 6.0   | 4.5   |
| floorplan | 9.0   | 8.2   |
| place     | 10.8  | 10.5  |
| cts       | 7.9   | 5.8   |
| route     | 20.2  | 13.6  |
| finish    | 11.8  | 10.4  |
