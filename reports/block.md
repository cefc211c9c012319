<!-- Written by furrow block: ORFS on sky130hd, OpenROAD 26Q2, NUM_CORES 4, OR_SEED 1. -->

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
| core area, um2                   | 1186.1 | 1366.3 |
| storage and read cells, um2      | 770.74 | 960.92 |
| area per bit, um2                | 24.09  | 30.03  |
| core area per bit, um2           | 37.07  | 42.70  |
| routed wire length, um           | 1928   | 1764   |
| DRC count after detailed routing | 0      | 0      |
| testbench reads, wrong           | 32, 0  | 32, 0  |

## 3. Storage and read cells

The named instances of each file are counted in its 6_final.odb as below.

| block | master                   | count | um2 each | um2    |
|-------|--------------------------|-------|----------|--------|
| rf8x4 | rf_bit_wl_1              | 32    | 10.01    | 320.31 |
| rf8x4 | rf_pchg_keep_2           | 8     | 11.26    | 90.09  |
| rf8x4 | rf_rdpd_1                | 32    | 3.75     | 120.12 |
| rf8x4 | rf_rmerge4_1             | 4     | 20.02    | 80.08  |
| rf8x4 | rf_wlbuf_4               | 16    | 10.01    | 160.15 |
| hd8x4 | sky130_fd_sc_hd__dlxtp_1 | 32    | 15.01    | 480.46 |
| hd8x4 | sky130_fd_sc_hd__ebufn_2 | 32    | 11.26    | 360.35 |
| hd8x4 | sky130_fd_sc_hd__buf_4   | 16    | 7.51     | 120.12 |

## 4. Detailed routing

The detailed router's violation count after each iteration is given below.

| block | iterations | violations after each |
|-------|------------|-----------------------|
| rf8x4 | 4          | 17, 27, 33, 0         |
| hd8x4 | 2          | 1, 0                  |

The router gave no warning on a named instance of rf8x4, pin access included.

The router gave no warning on a named instance of hd8x4, pin access included.

## 5. Stage times

Each ORFS stage took the wall time below, in seconds.

| stage     | rf8x4 | hd8x4 |
|-----------|-------|-------|
| synth     | 7.0   | 4.8   |
| floorplan | 9.4   | 8.4   |
| place     | 11.4  | 10.8  |
| cts       | 6.6   | 6.8   |
| route     | 26.0  | 17.8  |
| finish    | 11.2  | 11.0  |

## 6. Timing of rf8x4 at ss_n40C_1v60

OpenSTA 3.1.0 timed the routed netlist of this run with its parasitics at
ss_n40C_1v60, with the Liberty of the sky130_fd_sc_hd cells and of the furrow cells
and with block/rf8x4.sdc, in 0.7 s. pchb is low for 1.500 ns of its 10.0 ns period.
The table gives the worst checks at the pins of rf_rmerge4_1 and the precharge path
from rf_pchg_keep_2 that sets the low time of pchb, in ns and pF.

| figure                            | value | pin             |
|-----------------------------------|-------|-----------------|
| pchb low time in the SDC          | 1.500 | pchb            |
| worst setup slack at rf_rmerge4_1 | 0.527 | u_merge0/E      |
| worst hold slack at rf_rmerge4_1  | 0.539 | u_merge1/N      |
| PCHB min_pulse_width_low          | 0.590 | u_merge0/PCHB   |
| PCHB low pulse width              | 1.540 | u_merge0/PCHB   |
| PCHB low pulse width slack        | 0.950 | u_merge0/PCHB   |
| rf_pchg_keep_2 PCHB transition    | 0.081 | u_pchg_hi0/PCHB |
| rf_pchg_keep_2 Y load             | 0.004 | u_pchg_hi0/Y    |
| rf_pchg_keep_2 PCHB to Y fall     | 0.568 | u_pchg_hi0/Y    |
| rf_rmerge4_1 setup to PCHB rising | 0.445 | u_merge0/E      |
| slack of the precharge path       | 0.527 | u_merge0/E      |

OpenSTA finds 32 unconstrained endpoints in the block. No pin of rf_rmerge4_1 is
unconstrained. Tie cells hold W, S and M of every rf_rmerge4_1 at 0, so no check
applies there. OpenSTA checks PCHB of the 8 rf_pchg_keep_2 against a low pulse width
of 0.
