# furrow-latch

## 1. Description

furrow-latch is a Python package that generates SKY130 standard cells for the
2.72 um rows of sky130_fd_sc_hd. Each cell family is a topology table under
cells/. The `furrow` command turns a table and a drive strength into a Magic
layout, a CDL netlist, a LEF abstract and a behavioural Verilog model.

## 2. Cells

The library holds the five cells below, the first five of the register-file
family. Each is generated from its topology table in cells/. The areas and
figures in this section come from `signoff run signoff/furrow.toml` on the
extracted layouts, as run by .ci/run in the landing that keeps poly.7 in
every cell (section 8).

| cell           | function                                         | sites | area, um2 | kit cell compared, um2      |
|----------------|--------------------------------------------------|-------|-----------|-----------------------------|
| rf_bit_wl_1    | static bit, Q follows D while WL is high         | 10    | 12.51     | sky130_fd_sc_hd__dlxtp_1, 15.01 |
| rf_rdpd_1      | RBL pulled low while A and RWL are high          | 3     | 3.75      | none                        |
| rf_pchg_keep_2 | BL precharged while PCHB is low and kept, Y = !BL | 9     | 11.26     | none                        |
| rf_rmerge4_1   | x precharged by PCHB, Y = !EVALB & U & (x fell)  | 18    | 22.52     | sky130_fd_sc_hd__or4_1, 7.51 |
| rf_wlbuf_4     | wordline buffer, X = A                           | 6     | 7.51      | sky130_fd_sc_hd__buf_4, 7.51 |

A stored bit with its read port, rf_bit_wl_1 and rf_rdpd_1, takes 16.26 um2,
where sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__ebufn_2 take 26.27 um2.
rf_bit_wl_1 writes D through a transmission gate and holds it through a second
one in its loop. It makes the gates' WLB from WL with an inverter of its own,
so a block drives WL alone, and the lag of WLB behind WL lies inside the
netlist that the Liberty and sign-off simulate. The second landing's bit took
WLB as a pin, in 8 sites, and a block made it with an hd inverter after each
wordline buffer. benches/skew_bit.py gives the least hold of D after WL falls,
with WL and D on 0.3 ns transitions, for a bit with a WLB pin as WLB lags WL.
The table below gives it for a rising D, from runs of the bench on the
schematic of that bit, kept in benches/candidates.

| WLB late by, ns | ss_n40C_1v60 | tt_025C_1v80 | ff_125C_1v95 |
|-----------------|--------------|--------------|--------------|
| 0               | -0.393       | -0.263       | -0.180       |
| 0.1             | -0.298       | -0.188       | -0.113       |
| 0.2             | -0.205       | -0.100       | -0.028       |
| 0.3             | -0.115       | -0.010       | +0.063       |

A falling D moves by 0.015 ns at most. The same bench on the extracted cell
of this landing, in the sign-off run of .ci/run, gives the holds below. Its
rows skew_bit_rise and skew_bit_fall record them at every corner.

| data edge | ss_n40C_1v60 | tt_025C_1v80 | ff_125C_1v95 | ff_n40C_1v95 |
|-----------|--------------|--------------|--------------|--------------|
| rising D  | -0.118       | -0.083       | -0.048       | -0.065       |
| falling D | -0.340       | -0.260       | -0.208       | -0.230       |

rf_wlbuf_4 has the devices of sky130_fd_sc_hd__buf_4 and is drawn at fixed
places in its recipe, in 6 sites like the kit cell. One diffusion a row holds
the input inverter at the left and the four output fingers, whose gates meet on
one poly bar contacted at its left end. A's contact stands left of the
inverter's gate, and the inverter's drain passes under and over it on li1.
benches/compare_wlbuf.py extracts both cells with `signoff extract` and runs
them in one ngspice deck per corner, on the same 0.1 ns ramp into 10, 30 and
60 fF. The table below gives the ratio of rf_wlbuf_4's delay to buf_4's at
30 fF in the landing of the six-site cell, beside the earlier 8-site drawings'.

| arc, 30 fF                                  | ss_n40C_1v60 | tt_025C_1v80 | ff_125C_1v95 |
|---------------------------------------------|--------------|--------------|--------------|
| A falling to X falling, 6 sites             | 0.999        | 0.999        | 0.999        |
| A rising to X rising, 6 sites               | 0.999        | 0.999        | 0.999        |
| A falling to X falling, 8 sites             | 1.071        | 1.056        | 1.051        |
| the same, 8 sites with a 0.64 um input pfet | 1.554        | 1.390        | 1.225        |

The six-site cell's worst ratio over all eighteen arcs is 0.9995, A rising to
X rising into 60 fF at ss_n40C_1v60, so it is no slower than buf_4 on any arc
at the three CI corners. test_compare_wlbuf.py runs the same comparison and
fails on a ratio above 1.00.

rf_rmerge4_1 is drawn at fixed places in its recipe. Its nineteen devices
stand in fifteen gate columns, the pull-downs share diffusion with each other
and with the keeper's inverter, and the precharge and keeper pfets stand over
two of them. x runs on one li1 lane across the pull-downs and enters the Y
stack's gates below its third x gate, where a riser between the stack's last
VPWR and Y contacts takes it up to the met1 line from the precharge pfet's
drain. block crosses the Y riser on met1, and Y joins its last drain on a
second met1 line. The two Y pull-downs share their Y drain. The Y stack's
pfet_01v8 stand on the nwell's lowest line in three copies of 0.64 um, so that
the hvtp hole over them closes 0.415 um below the row edge, and hvtp crosses
every cell's width there. The 16-site drawing's two 0.96 um copies opened hvtp
up to the row edge, and two such holes met corner to corner across the rail in
sign-off's abutment check (design review, finding 28). Y keeps one x-gated
nfet, since it never falls through it in a legal sequence. The keeper's gate
is 0.30 um long, so that one pull-down overcomes it sooner at ss_n40C_1v60.
It stands 0.325 um from the 0.46 um precharge pfet, so that x's diffusion
steps down to the keeper's 0.42 um 0.25 um past the precharge gate (poly.7).

The table below gives the cell's figures, in its last row, beside those of
the earlier drawings. Each comes from runs of `signoff extract` and of the
evaluate bench through `signoff sim` at ss_n40C_1v60 on the drawing's own
committed views, the last row from this landing's sign-off run and the others
from the runs of the landing that measured evaluate_rmerge4 at the row's edge.
The bench's input edge is the row's, 0.079 ns from 20% to 80%, and Y drives
0.0041 pF. Wiring is the sum of the extracted capacitances.

| drawing                                   | sites | keeper L, um | wiring, fF | evaluate_rmerge4, ns |
|-------------------------------------------|-------|--------------|------------|----------------------|
| first landing                             | 24    | 1.00         | 12.40      | 0.193                |
| column generator                          | 19    | 0.15         | 10.87      | 0.201                |
| fixed places, hvtp to the row edge        | 16    | 0.15         | 9.31       | 0.187                |
| fixed places, hvtp closed                 | 18    | 0.15         | 10.74      | 0.201                |
| fixed places, x and Y rewired             | 18    | 0.30         | 10.48      | 0.188                |
| keeper moved 0.02 um right for poly.7     | 18    | 0.30         | 10.49      | 0.188                |

The cells meet their specification rows as below. The evaluate rows drive
one input on a straight ramp of 0.079 ns from 20% to 80% into Y loaded with
0.0041 pF, and the worst of the five inputs is S, at 0.18844 ns against
0.18812 to 0.18834 ns from the other four.

| row                  | figure       | bound    | corner        | input edge, load                 |
|----------------------|--------------|----------|---------------|----------------------------------|
| hold_rmerge4         | 0.049 %      | max 10   | ff_125C_1v95  | inputs at ground, Y unloaded     |
| hold_rmerge4_noise   | 0.091 %      | max 10   | ff_125C_1v95  | 0.15*VDD step, Y unloaded        |
| hold_pchg            | 0.0016 %     | max 10   | ff_125C_1v95  | RWL at ground                    |
| hold_pchg_noise      | 0.37 %       | max 10   | ff_125C_1v95  | 0.15*VDD step on RWL             |
| evaluate_rmerge4     | 0.188 ns     | max 0.20 | ss_n40C_1v60  | 0.079 ns 20-80%, Y 0.0041 pF     |
| evaluate_rmerge4_low | 0.0000017 %  | max 10   | ss_n40C_1v60  | 0.079 ns 20-80%, Y 0.0041 pF     |
| write_bit            | 0.35 ns      | max 0.71 | ss_n40C_1v60  | 0.0988 ns ramps, Q on one A pin  |

The hold rows take the worse of two bitline loads: eight rf_rdpd_1, and two
per word, which is the circuit of rf_rdpd_2. Both carry 4 fF of wiring.

The inputs N E W S and M of rf_rmerge4 are monotonic while PCHB is high. They
are low when PCHB rises, may rise, and once high stay high until PCHB falls,
since a pulse on any of them before EVALB falls discharges x for good. The same
run records the timing that a block must give the cells, as below.

| figure                                                  | ff_125C_1v95 | ff_n40C_1v95 | tt_025C_1v80 | ss_n40C_1v60 |
|---------------------------------------------------------|--------------|--------------|--------------|--------------|
| PCHB low time that restores x, ns (precharge_rmerge4)   | 0.23         | 0.24         | 0.33         | 0.60         |
| last input falling to PCHB rising, ns (release_rmerge4) | 0.17         | 0.17         | 0.24         | 0.47         |
| PCHB low time that restores BL, ns (precharge_pchg)     | 0.29         | 0.29         | 0.36         | 0.64         |

Every signal pin holds an mcon place on a crossing of the sky130hd platform's
li1 and met1 tracks, wholly inside its li1, and met1 inside a cell runs across
the row only.

## 3. Set-up

On a fresh machine two commands build the views and run every test. The first
creates the project's venv at .venv when it is missing.

```
make views
make test
```

`make install` creates the venv alone. `make test` runs .ci/run, which is also
the CI script.

## 4. Commands

The commands below are installed in the venv as `furrow`.

| command                                 | writes                                                 |
|-----------------------------------------|--------------------------------------------------------|
| `furrow gen FAMILY --drive N --out DIR` | DIR/CELL.mag, CELL.cdl, CELL.v and CELL.lef            |
| `furrow views --out DIR`                | DIR/mag, cdl, lef and verilog, and build/gds/CELL.gds  |
| `furrow lib`                            | lib/CORNER/furrow_CORNER.lib for every library cell    |
| `furrow block`                          | build/block/6_final.odb and .gds, and reports/block.md |

CELL is FAMILY_N, such as rf_rdpd_1. `furrow gen` draws the layout before it
makes DIR, so a refused drive or a layout that cannot be drawn leaves no DIR.
It writes its four files under temporary names and renames them only when all
four are ready, so a failed run leaves no CELL file in DIR. `furrow views`
makes every library cell listed in furrow/views.py and goes on past a cell
that fails.

The exit codes are the same for both commands.

| code | meaning                                                                         |
|------|---------------------------------------------------------------------------------|
| 0    | every view written                                                              |
| 1    | a cell cannot be drawn, Magic failed or wrote no view, or its GDS breaks poly.7 |
| 2    | a bad input, named in one line on stderr                                        |

A bad input is an unknown family, a drive that is not a whole number from 1,
a drive that the family's table does not list in its drives, a drive that the
table cannot scale to, an --out folder that cannot be written, or Magic missing
from PATH. A drive that the table lists and its recipe does not draw yet, such
as drive 2 of rf_rmerge4, is also a bad input, and its line says that the drive
is not built yet. A family is the bare name of a table in cells/, so a path
such as ../cells/rf_rdpd is a bad input. A drive whose cell would be
wider than 50 um is refused before it is drawn. `furrow views` also refuses a
--gds folder that cannot be written.

`furrow lib` characterises every library cell at the corners of --corners
(unless given, the specification's three and ff_n40C_1v95, the kit's fastest
Liberty corner, where the block checks hold) and writes one whole library per
corner. It exits 1 when a cell cannot be measured, and then writes no library,
and 2 on an unknown corner, cell or kit, or a missing tool. Section 6 gives
its method.

`furrow lib` checks all its inputs before it extracts or simulates anything.
A corner is PROCESS_TEMPC_VOLTS with a process of tt ss ff sf fs that the
kit's models hold. Its temperature must lie from -55 to 150 C and its supply
from 1.20 to 2.00 V. A corner given twice is a bad input, also when its two
spellings differ, such as tt_025C_1v80 and tt_25C_1v80, since corners are
compared by their process, temperature and supply. --cell needs an --out
other than lib, so that a run of some cells never replaces a whole library.
--out and --work must be folders that can be written or made. Each cell needs
its LEF, layout and schematic under --views, and each LEF a SIZE of two
positive numbers. The extraction reads the views of --views, so the
command also runs from another folder.

`furrow block` routes the register file of section 7 and its comparison file,
runs the testbench on each routed netlist and writes the report. It exits 1
when a stage fails, when rf8x4 lacks a library cell or leaves a routing
violation, when the testbench finds rdata wrong in any cycle, when the routed
netlist holds a different number of named instances of any master than
block/rf8x4.v, when its routed GDS breaks poly.7 (section 8), when the SPEF leaves a loaded net without parasitics, when a
pin of rf_rmerge4_1, D of rf_bit_wl_1 or B of a read select gate is
unconstrained, when a setup check at one has negative slack at ss_n40C_1v60
or a hold check at ff_n40C_1v95, or when a report cannot be read. It exits 2
on a bad option, an --out or --report that cannot be written, or a missing
tool, file, Liberty or $FLOW_HOME, before any work. Each flow stage prints a
line when it starts and its wall time when it ends, and a failed stage names
its log. These lines and the run's NUM_CORES also go to furrow_block.log in
the run folder, while the report holds figures of the design alone, so a run
on a clean clone writes the committed report again unchanged. `furrow block
--count ODB` only counts the masters of a routed database and exits 1 when a
library cell is missing from it, and `furrow block --timing-only` times the
rf8x4 already routed in build/block, with the same checks of its netlist,
SPEF and slacks.

## 5. Views

The committed views live under views/ in one folder per kind. `make views`
writes the same tree under build/views for comparison, and `make update-views`
rewrites views/ in place.

| folder         | view                       | written by             |
|----------------|----------------------------|------------------------|
| views/mag      | Magic layout               | furrow/layout          |
| views/cdl      | CDL netlist                | furrow/cdl.py          |
| views/lef      | LEF abstract               | Magic `lef write`      |
| views/verilog  | behavioural Verilog model  | furrow/verilog.py      |
| build/gds      | GDS, not committed         | Magic `gds write`      |

The recipe of rf_rmerge4 draws its cell at its own places through
furrow/layout/sheet.py, which takes each device's width, model and gate net
from the topology table and leaves out a device that the table lacks. It
refuses a table whose widths break a contact, poly or diffusion spacing of the
drawing. The other recipes give gate columns that furrow/layout/place.py
places and furrow/layout/route.py routes.

Every generated file names the command that wrote it on its first line, as a
comment in its own syntax. The .mag files are the exception. Magic reads
`magic` as the first line of a layout, so a .mag file carries no comment.

Each Verilog model carries a specify block taken from the committed Liberty of
tt_025C_1v80, so `furrow views` reads lib/. Every delay and limit is the middle
entry of its table: [2][2] of a 5 by 5 delay table and [1][1] of a 3 by 3
constraint table. The release of rf_rdpd_1's RBL takes the first entry of its
1-D table, since slower inputs let RBL rise past 50% before they do and
specify takes no negative delay. A comment after each line names the tables. A cell that the Liberty does not hold yet gets no specify block.

The LEF takes its class CORE, site unithd and symmetry X Y from the properties
of the .mag file. Magic writes no cut layer, so furrow adds every mcon of the
cell to the LEF as an obstruction. Without them the block router put its own
mcon 0.09 um from a cell's mcon, where mcon.2 asks 0.19 um.

## 6. Liberty

`furrow lib` writes Liberty at each corner from the project's own ngspice runs
on the netlists that `signoff extract` writes, with the kit's models from
libs.tech/combined. Each (cell, corner) pair is one job and one ngspice
process with one thread, started with sign-off's `set ng_nomodcheck`. The
process loads the models once and runs every trial of the cell through
`alter`, so a job's rounds share one start-up. `-j N` sets the number of jobs
at once, the cores that the process may run on unless given, so that
`taskset -c 0,1` gives two. The pool of worker processes is never larger than
the number of jobs. A progress bar counts the jobs done, and each job
prints the processor time of its own work and its ngspice in core-minutes.
Thresholds and units are those of sky130_fd_sc_hd, so furrow and hd cells
time together: delay at 50%, slew from 20% to 80%, time in ns and capacitance
in pF. Inputs are straight ramps.

Delay and slew tables are 5 input transitions (0.01 to 1.5 ns) by 5 loads
(0.5 to 40 fF, and 1 to 150 fF for rf_wlbuf_4). Setup and hold tables are 3
by 3 (0.01, 0.3 and 1.5 ns). Where an arc has more than one side state, each
entry is that of the slowest. Each cell's Liberty holds what the table below
lists.

| cell           | Liberty                                                                                 |
|----------------|-----------------------------------------------------------------------------------------|
| rf_wlbuf_4     | X = A, with A to X arcs                                                                  |
| rf_rmerge4_1   | latch XD, enable "!PCHB \| N \| E \| W \| S \| M", data_in "PCHB"; Y = !EVALB & U & XD; min_pulse_width_low on PCHB; setup of N E W S M to PCHB rising; a hold of 0 of each to PCHB falling |
| rf_bit_wl_1    | latch IQ, enable WL, data_in D; D to Q and WL to Q arcs; setup and hold of D to WL falling |
| rf_rdpd_1      | RBL inout, function "0", three_state "!(A & RWL)"; enable and release arcs from A and RWL |
| rf_pchg_keep_2 | BL inout with no function and a max_capacitance; Y = !BL; a falling arc from PCHB to Y; min_pulse_width_low on PCHB |

rf_rdpd_1 releases RBL when A or RWL falls, so its release arcs from A and
RWL are negative_unate with cell_rise, as in sky130_fd_sc_hd__einvp_1.

Some entries are measured in a way of their own, as below.

| entry                                   | measured as                                                        |
|-----------------------------------------|--------------------------------------------------------------------|
| setup of N E W S M (rf_rmerge4_1)       | the input at 50% falling to x at 90% of VDD with PCHB low (release_rmerge4) |
| hold of N E W S M (rf_rmerge4_1)        | 0: an input falls only after PCHB falls, a rule rather than a race  |
| min_pulse_width_low on PCHB             | PCHB at 50% falling to x, or BL, at 90% of VDD, as in the precharge benches |
| PCHB to Y falling (rf_pchg_keep_2)      | BL discharged, with sixteen rf_rdpd_1 and 4 fF on it, as in the BL precharge bench |
| BL capacitance (rf_pchg_keep_2)         | charge over swing with PCHB high, less the keeper pfet's channel current |
| RBL capacitance (rf_rdpd_1)             | charge over swing with A and RWL low                                |
| release of RBL (rf_rdpd_1)              | the input at 50% falling to RBL at 50% rising, with rf_pchg_keep_2 already precharging a bitline of sixteen rf_rdpd_1 and 4 fF; the slew is twice the 50-80% rise, since the fight holds RBL near 20% of VDD |
| max_capacitance of BL (rf_pchg_keep_2)  | charge over swing of that bitline: the PCHB entries hold up to it    |
| setup and hold of D (rf_bit_wl_1)       | the least gap at which Q stores D with at most 10% push-out of D to Q, or keeps its value moving by at most 8% of VDD more than with D far away |

A live keeper adds its own current to a ramp on BL, so a ramp measurement of
BL moves with the ramp. With the keeper pfet's channel current taken out, the
figure holds within 9% over 0.1 and 1 ns ramps.

cell_leakage_power is the mean supply power over a few held states of each
cell, each held for 10 us, since a node that a pfet pulls toward ground draws
current for microseconds. rf_rdpd_1 has no device on VPWR and states none,
since its drains leak from RBL, which the bitline hold bench accounts for.

Internal power is the energy that VPWR gives over an edge, less the leakage's
over the same time and, on an output's rise, less the load's C V2. Each output
arc has rise_power and fall_power tables on the delay grid. PCHB and EVALB of
rf_rmerge4_1 and D and WL of rf_bit_wl_1 have 1-D tables for edges that leave
the outputs standing, EVALB's in two states, with U high and with U low.
rf_rmerge4_1's PCHB energy is taken with x high. Recharging a discharged x
costs about 23 fJ at tt_025C_1v80 on the sixteen-site cell (26 fJ on the
19-site one, by the same transient of each extracted cell), and that energy
rides on the rise of Y
from N, E, W, S or M, the evaluation that spent it, so a read cycle counts it
once. rf_rdpd_1 has no power tables, since no current of its own comes from
VPWR, and rf_pchg_keep_2's BL to Y energy is taken with PCHB high.

The committed libraries come from `furrow lib -j 8` in the landing that keeps
poly.7 in every cell, and .ci/run writes them again under build/liberty, which
sign-off's rebuilt check compares with lib/. Each job's processor time in that
run is below in core-minutes, 9.95 in all for twenty jobs, and the run took
109 s of wall time on eight jobs at once.

| cell           | tt_025C_1v80 | ss_n40C_1v60 | ff_125C_1v95 | ff_n40C_1v95 |
|----------------|--------------|--------------|--------------|--------------|
| rf_bit_wl_1    | 0.81         | 0.82         | 0.83         | 0.98         |
| rf_pchg_keep_2 | 0.67         | 0.63         | 0.69         | 0.67         |
| rf_rdpd_1      | 0.14         | 0.12         | 0.14         | 0.14         |
| rf_rmerge4_1   | 0.79         | 0.77         | 0.75         | 0.85         |
| rf_wlbuf_4     | 0.04         | 0.04         | 0.03         | 0.04         |

## 7. Block

rf8x4 is a register file of eight words of four bits built from the library
cells. Its source netlist block/rf8x4.v is written by
`python3 -m furrow.block.sources block` (or another folder in place of block)
and holds the decoders as RTL and the cells as named instances. The ports are
below.

| port        | direction | function                                                  |
|-------------|-----------|-----------------------------------------------------------|
| we          | input     | writes wdata to word waddr while high                     |
| waddr[2:0]  | input     | word written; changes only while we is low                |
| wdata[3:0]  | input     | data written; changes only while we is low                |
| re          | input     | read enable, U of each rf_rmerge4_1; changes only while pchb is low |
| raddr[2:0]  | input     | word read; changes only while pchb is low                 |
| pchb        | input     | precharges the bitlines and rf_rmerge4_1 while low        |
| evalb       | input     | drives rdata while low; never low while pchb is low       |
| rdata[3:0]  | output    | word read, low while evalb is high                        |

Each bit is one rf_bit_wl_1 and one rf_rdpd_1. Each column has two local
bitlines of four words, each held by one rf_pchg_keep_2, whose Y outputs meet
in N and E of one rf_rmerge4_1. rf_wlbuf_4 drives each write and read
wordline. The decoder makes rdec from re and raddr, and a named
sky130_fd_sc_hd__and2_1 of each word, u_rgate0 to u_rgate7, gates it with
pchb into the word's read select, so that the SDC can check rdec against pchb
at a pin of fixed name. block/hd8x4.v is the same file from
sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__ebufn_2 alone, with its read
enables gated by evalb in the RTL.

`furrow block` takes both through OpenROAD-flow-scripts on the sky130hd
platform at 70% core utilisation, with OR_SEED 1, and simulates each routed
netlist with tests/cases/rf8x4_tb.v in Icarus Verilog and the kit's
functional models. The testbench runs at the 10 ns cycle of the block SDC,
with the clock edges of block/rf8x4.sdc, waddr and wdata unknown through the
window of their input delays after we falls, and re and raddr unknown through
theirs after pchb falls. It checks rdata in every cycle, against the word in
a read cycle and against idle in any other (0 for rf8x4, floating for hd8x4).
Its fixed patterns are below, and a thousand cycles from a fixed seed follow
them. The counts are those of the committed block report, the same for both
files.

| pattern            | what it does                                              | cycles | reads |
|--------------------|-----------------------------------------------------------|--------|-------|
| own                | every word written with its own value, then read          | 16     | 8     |
| zeros              | the same with all zeros                                   | 16     | 8     |
| ones               | the same with all ones                                    | 16     | 8     |
| checkerboard       | the same with a checkerboard                              | 16     | 8     |
| written_twice      | a word written in two cycles in a row keeps the second    | 24     | 8     |
| read_after_write   | a word read in the cycle after its write                  | 16     | 8     |
| written_after_read | a word written in the cycle after its read, read again    | 24     | 16    |
| written_while_read | a write while another word evaluates                      | 16     | 16    |
| moved_with_we_low  | waddr and wdata move twice more in cycles with we low     | 24     | 16    |
| evalb_with_re_low  | evalb toggles with re low and rdata stays idle            | 8      | 0     |
| random             | random writes, reads and moves, never of one word at once | 1000   | 483   |

A copy of the bench that moves re and raddr 2 ns into each cycle, as the
block's first SDC allowed, gave 704 of its 1176 cycles wrong on the source
netlist in test_block.py's run of this landing.

In the run that wrote the committed block report (`furrow block` on eight
cores, in the landing that measures evaluate_rmerge4 at the row's edge),
rf8x4 and hd8x4 both routed with no violation, and the table below is taken
from it.

| figure                      | rf8x4  | hd8x4  |
|-----------------------------|--------|--------|
| core area, um2              | 1366.3 | 1366.3 |
| storage and read cells, um2 | 820.79 | 960.92 |
| area per bit, um2           | 25.65  | 30.03  |
| routed wire length, um      | 1845   | 1576   |

The storage and read cells include the word drivers. The furrow bit with its
read port takes 16.26 um2 against 26.27 um2, but the bitline keepers, the
merge cells and sixteen rf_wlbuf_4 add 9.39 um2 a bit, so the file as a whole
saves 15% of that area. Its core is no smaller than hd8x4's in this run. The
eight read select gates and the wider gates that synthesis now picks for the
decoders took rf8x4's core from the 1301.2 um2 of the landing of the six-site
rf_wlbuf_4 to 1366.3 um2. The detailed router ended with no violation after
four iterations, with 25, 10 and 5 violations after the first three.

The flow skips repair after global routing (SKIP_INCREMENTAL_REPAIR), because
OpenROAD's repair_design stops with RSZ-0074 on a net whose pins are all
inouts, as each local bitline is. It buffers the ports with
sky130_fd_sc_hd__buf_2 (BUFFER_PORTS_ARGS), since the resizer's own pick,
sky130_fd_sc_hd__clkdlybuf4s50_1, took 1.05 ns from raddr at ss_n40C_1v60 of
the 1.5 ns in which the read address must settle. The flow reads the furrow
Liberty of tt_025C_1v80 from lib/, beside the views folder, as
ADDITIONAL_LIBS. block/pre_cts.tcl keeps the clock tree off pchb, evalb and
we, because their loads are dont_touch furrow cells whose pins CTS may not
disconnect. In the run of the committed report the CTS log names all three
nets in CTS-0042 and finds no clock net to buffer, so rf_wlbuf_4 drives the
bits of its word with no buffer between. The script also marks dont_touch
each inverter that drives a furrow cell, since repair_clock_inverters would
clone such an inverter of a gated clock for each load and stop on ODB-0370.
This block has none.

block/rf8x4.sdc makes pchb, evalb and we clocks of 10 ns, each driven by a
sky130_fd_sc_hd__clkbuf_8. pchb is low for 1.5 ns of precharge, and evalb is
low from 1 ns to 7 ns, inside the high phase of pchb. At ss_n40C_1v60 the low
time of pchb covers the min_pulse_width_low of rf_rmerge4_1's PCHB, 0.600 ns.
It also covers the PCHB to Y fall of rf_pchg_keep_2 plus the setup of N to
PCHB on rf_rmerge4_1, 0.573 and 0.456 ns in the timing of the committed
report, which is the time a merge input needs to fall and x to restore.

we is high from 0 ns to 5 ns, and the decoder gates it with waddr into each
word's WL through its rf_wlbuf_4, so each bit's latch closes on the fall of
its WL. waddr and wdata change from 1 ns to 3 ns after we falls, their minimum
and maximum input delays to the falling edge of we. OpenSTA then checks D of
each rf_bit_wl_1 against its WL, and waddr against we at each gate of the
decoder where they meet. The paths from we through a bit's Q and its read port
to rf_rmerge4_1 and rdata stay timed. They are real only when a word is read
in the cycle that writes it, which the block never does, but a cut would also
take them out of the checks at N and E.

A bitline once discharged stays low until the next precharge, so a read
select must not move while pchb is high. re and raddr change from 0.2 ns to
0.6 ns after pchb falls, their input delays to that edge. OpenSTA infers no
clock gating check at u_rgate, since its output reaches no clock pin, so the
SDC gives each gate data checks of rdec at B against pchb at A. OpenSTA takes
a data check's setup against the last rise of pchb at or before the launch and
its hold against the next launch, so the setup margin of minus one period
asks rdec to settle before the next rise of pchb, and the hold margin of one
period and the 8.5 ns high time asks it to hold until pchb falls. With those
checks met, RWL moves only on the edges of pchb, which stay timed, and the SDC
sets the paths from re and raddr on through u_rgate false. rdata has an output
delay of 0.5 ns to the rise of evalb, which ends the read.

After routing, `furrow block` times rf8x4 in OpenSTA through block/sta.tcl
twice, on the routed netlist with its SPEF and the block SDC. Setup is checked
at ss_n40C_1v60 and hold at ff_n40C_1v95, the kit's fastest Liberty, each with
the sky130_fd_sc_hd and furrow Liberty of that corner. The kit has no
ff_125C_1v95 Liberty. The step lists each driver that
report_parasitic_annotation finds without parasitics, with the loads on its
net, and fails on one that has a load. An unused tie output has none. It
counts the named instances of each master in the routed netlist against
block/rf8x4.v, and takes the numbers of merge cells, bits and read select
gates that the timing report must cover from the source. The command fails
when a pin of an rf_rmerge4_1, D of an rf_bit_wl_1 or B of a u_rgate is
unconstrained, when the decoder has no clock gating check, when a read select
has no check of the corner's kind, or when a check has negative slack at its
corner. `furrow block --timing-only` runs this step alone on the rf8x4 already
routed in build/block. In the run of the committed report the figures are as
below.

| figure                                    | corner       | value        | pin           |
|-------------------------------------------|--------------|--------------|---------------|
| worst setup slack at D of rf_bit_wl_1, ns | ss_n40C_1v60 | 2.668        | u_bit6_2/D    |
| worst hold slack at D of rf_bit_wl_1, ns  | ff_n40C_1v95 | 0.717        | u_bit7_0/D    |
| worst hold slack at D of rf_bit_wl_1, ns  | ss_n40C_1v60 | 0.169        | u_bit7_0/D    |
| worst setup slack at a read select, ns    | ss_n40C_1v60 | 0.139        | u_rgate4/B    |
| worst hold slack at a read select, ns     | ff_n40C_1v95 | 0.243        | u_rgate0/B    |
| worst setup slack at rf_rmerge4_1, ns     | ss_n40C_1v60 | 0.129        | u_merge1/E    |
| worst hold slack at rf_rmerge4_1, ns      | ff_n40C_1v95 | 0.194        | u_merge0/E    |
| worst clock gating setup slack, ns        | ss_n40C_1v60 | 1.784        | _09_/B        |
| worst clock gating hold slack, ns         | ff_n40C_1v95 | 1.069        | _08_/C        |
| PCHB low width required and slack, ns     | ss_n40C_1v60 | 0.600, 0.944 | u_merge0/PCHB |
| PCHB to Y fall that STA used, ns          | ss_n40C_1v60 | 0.573        | u_pchg_lo2/Y  |

Hold at D is tighter at ss_n40C_1v60 than at ff_n40C_1v95, because WL reaches
the bits through the decoder and rf_wlbuf_4 while D comes straight from its
port, so the report gives it too. OpenSTA checks D against WL only, which is
the whole check, since rf_bit_wl_1 makes its own WLB and its Liberty hold
includes that inverter's lag. Tie cells hold W, S and M of each rf_rmerge4_1
at 0, and OpenSTA counts them as constant rather than unconstrained. No
endpoint of the block is unconstrained at either corner, and the SPEF gives
parasitics for every loaded net. OpenSTA 3.1.0 checks PCHB of rf_pchg_keep_2
against a low width of 0, though its Liberty gives 0.640 ns, so only
rf_rmerge4_1's width is checked there; the block's 1.5 ns covers both.

A planted fault, read_address_in_evaluate, puts re and raddr back on a
virtual clock aligned with pchb rising, with 2 ns of input delay, as the
block's first SDC had them. `furrow block --timing-only` fails on it with
hold slacks near -6.4 ns at every read select at ff_n40C_1v95, in
test_block.py's run on the committed netlist and SPEF.

## 8. Sign-off

The project's sign-off tool is the machine's `signoff` command, run on
signoff/furrow.toml. A library is signed off only when the last line of
`signoff run signoff/furrow.toml` is SIGNOFF PASS. Items not met yet are rows
of signoff/pending, and while they stand the verdict is SIGNOFF OPEN, which
.ci/run accepts. .ci/run prints signoff/pending last.

The KLayout deck that `signoff` runs here has no poly.7, the least length of
diffusion beyond a gate, 0.25 um. furrow/sourcedrain.py measures it on GDS as
the kit's KLayout deck states it, as diffusion edges within 0.25 um of a gate
edge in projection. `furrow gen` and `furrow views` refuse a cell whose GDS
from Magic has such a place, and `furrow block` fails when rf8x4's routed GDS
has one. test_sourcedrain.py runs the kit deck's own poly.7 line in KLayout
beside it on hand-drawn cases and on each library cell, and the counts agree.
The planted fault step_gap_dropped in `signoff run` takes the placer's room for
a width step away, and `furrow gen` then refuses rf_pchg_keep_2 at two places.

A KLayout run of the kit's rules on the landing before this one found the
items below, which sign-off does not show. The table gives each one's count
then and in this landing's runs. None of them is a known issue now.

| item                               | before | now | run                                                      |
|------------------------------------|--------|-----|----------------------------------------------------------|
| furrow:drc:rf_pchg_keep_2/poly.7   | 2      | 0   | `furrow views` in .ci/run, and test_sourcedrain.py       |
| furrow:drc:rf_rmerge4_1/poly.7     | 1      | 0   | `furrow views` in .ci/run, and test_sourcedrain.py       |
| furrow:abutment:rows_2.72um/poly.7 | 79     | 0   | furrow/sourcedrain.py once, on sign-off's abutment array |
| furrow:routed:drc/poly.7           | 20     | 0   | `furrow block` in .ci/run, on rf8x4                      |

The abutment array is the one that `signoff run` placed in this landing, and
.ci/run does not measure it again. Each cell keeps its diffusion at least 0.135 um
inside its sides, so abutment joins no diffusion across a side. rf8x4 holds 8
rf_pchg_keep_2 and 4 rf_rmerge4_1, whose 2 and 1 places each made its 20.

rf_pchg_keep_2's two inverter pfets are 1.0 um wide beside pfets of 0.84 um,
and rf_rmerge4_1's precharge pfet 0.46 um beside its 0.42 um keeper. Where two
gates of unequal width share a diffusion, the wider one's diffusion steps down
0.25 um past its gate and 0.075 um before the other's (poly.4), so the placer
keeps such gates 0.325 um apart and the drawing of rf_rmerge4_1 refuses them
closer. The inverter's gates moved in by 0.06 um each, so the Y drain between
them narrowed from 0.53 to 0.41 um, and the keeper of rf_rmerge4_1 moved 0.02 um
right. Neither cell changed its width.

## 9. Machine tools

The project uses the tools below from the machine and installs none of them.

| tool            | used for                                    |
|-----------------|---------------------------------------------|
| Magic 8.3       | LEF and GDS from each .mag file             |
| netgen          | LVS, run by `signoff`                       |
| ngspice         | the benches, run by `signoff`               |
| `signoff`       | every sign-off check                        |
| $PDK_ROOT       | the sky130A kit and its Magic start-up file |
| $FLOW_HOME      | OpenROAD-flow-scripts, for `furrow block`   |
| Yosys, OpenROAD | synthesis, place and route of the block     |
| Icarus Verilog  | the block's testbench                       |
| OpenSTA (`sta`) | timing of the block at two corners         |
| KLayout         | the kit's poly.7 line, run in the tests    |

Magic runs in batch with the kit's start-up file
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc.

## 10. Python packages

The package needs Python 3.11. A package joins pyproject.toml in the commit
whose code first imports it. The package and its tests take the ones below
from PyPI at the pinned versions.

| package          | version | used for                                          |
|------------------|---------|---------------------------------------------------|
| rich             | 15.0.0  | the progress bar of `furrow lib`                  |
| klayout          | 0.30.8  | poly.7 on the GDS of each cell and of rf8x4       |
| liberty-parser   | 0.0.29  | reading Liberty for the models' specify delays and in tests |
| pytest (test)    | 9.2.0   | the tests                                         |
