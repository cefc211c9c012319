.. --------------------------------------------------------------------------
.. design_review.rst: findings against the plan and their fixes
.. --------------------------------------------------------------------------

=====================
furrow design review
=====================

1. Scope
========

This table follows every finding raised against the plan of furrow-latch. Section 2 holds the
first review of the plan and the locked specification, made before any design work. Section 3
holds the cases of the second review, found by reading the plan and not simulated by their
author. Section 4 holds the review of the plan as changed in the first landing. A step is a step
of the order of work in the architecture, section 12. Section 5 holds the review of the plan's
changed sections, numbered as in that review. Section 6 holds the review of the changes that the
characteriser made to the plan, and section 7 the review of the plan's third changes. Section 8
holds faults that sign-off's own checks found in a landing, or found once a bench was mended,
with no review behind them, section 9 faults that a probe of the routed block found in its
timing and testbench, and section 10 faults against the kit's rules that sign-off does not
check. A figure names the run that made it.

2. First review of the plan
===========================

The first review raised fourteen findings, and each was accepted. The table gives each finding's
failing case, its severity, the fix and what covers it now or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - nfet_01v8 at W 0.36 um, legal under areaid.standardc, has no bin in libs.tech/combined,
       and ngspice stops with "could not find a valid modelname".
     - high
     - The least drawn width is 0.42 um for every device.
     - The table rule and its test, W 0.41 um refused against 0.42 um.
   * - 1
     - rf_rmerge4 with the precharge expression "!PCHB" makes every evaluate state a dead end of
       sign-off's vector walk, so logic fails on the clean cell.
     - high
     - ``precharge = "!PCHB | EVALB"`` with ``legal = "PCHB | EVALB"``.
     - ``signoff run``, logic of rf_rmerge4_1 at tt_025C_1v80 and ss_n40C_1v60, passing in the
       first landing.
   * - 2
     - Several drivers on one read bitline stop Yosys in ORFS synthesis, and a latch with only
       clear and preset stops ``read_liberty -wb``.
     - high
     - RBL and BL inout in Liberty, Verilog and LEF, XD as a latch with enable and data_in, the
       hd-only reference block given as a netlist.
     - RBL of rf_rdpd_1 is inout in its Verilog and LEF now. The synthesis log comes with the
       block (step 2).
   * - 3
     - ORFS global placement removes buffers, so rf_wlbuf_4 and rf_wlbuf_8 would vanish, and
       repair can swap drives.
     - high
     - ``set_dont_touch`` on every rf_* instance, furrow cells in DONT_USE_CELLS.
     - The instance count per master in the routed block (step 2).
   * - 4
     - rf_bit_wl_1 written through one nfet_01v8 reaches 0.75 to 0.78 V at ss_n40C_1v60, and WL to
       Q takes 0.92 to 6.5 ns against 0.71 ns.
     - high
     - A transmission gate or an nfet_01v8_lvt pass, chosen on the schematic.
     - write_bit on the schematic and then extracted (step 2).
   * - 5
     - A 1 written into rf_dlat3t_1 at ss_n40C_1v60 holds below VDD/2, so a node threshold gives
       no retention.
     - high
     - Retention measured by reads, lvt write and read stacks with added storage capacitance.
     - retention_dlat3t at all three corners (step 5).
   * - 6
     - rf_dslv4t_1 at ss_n40C_1v60 keeps Q_N at 1.50 V after a 2 ns GATE pulse, the wrong value.
     - high
     - The pass device chosen as for finding 4.
     - logic of rf_dslv4t_1 at ss and retention_dslv4t (step 5).
   * - 7
     - A Y held low only by the EVALB device floats during evaluate and rises past 10% of VDD in
       2.1 us at ff_125C_1v95.
     - high
     - A static Y, Y = NOR(x, block) with block = NAND(U, !EVALB).
     - hold_rmerge4 with Y unloaded on the extracted rf_rmerge4_1 (first landing), and the fault
       keeper_removed.
   * - 8
     - evaluate_rmerge4 through a three-high hvt stack needs about 3.5 um per device.
     - medium
     - The U and EVALB term precomputed, two devices in the critical stack, the stack sized on the
       schematic first, pfet_01v8 allowed where hvt cannot meet the row.
     - evaluate_rmerge4 on the schematic and extracted (first landing). The extracted hvt stack
       missed the row and the stack is now pfet_01v8 (section 4).
   * - 9
     - rf_pchg_keep with BL as a three-state output is never judged high, so logic fails.
     - medium
     - BL inout with no function, an input to sign-off's logic.
     - logic of rf_pchg_keep_2 (step 3).
   * - 10
     - The recorded rows energy_rmerge4 and chain_rmerge4 on the pending list gave SIGNOFF FAIL,
       since nothing fails under a recorded row.
     - medium
     - Removed from the locked list, with project rows that track their benches.
     - The first CI run ends in SIGNOFF OPEN.
   * - 11
     - The section sf is fast nfet and slow pfet, so the planned sweep corners were the easiest.
     - medium
     - Sweep corners fs_n40C_1v60 and sf_125C_1v95 with their own locked limits.
     - ``make sweep`` (step 7).
   * - 12
     - Retention with ngspice's default gmin of 1e-12 S read 378 us at tt against real
       off-currents of 11 to 22 fA.
     - medium
     - Hold and retention benches set ``.option gmin=1e-15``.
     - hold_rmerge4 sets it now. The hand calculation of C dV / I_off comes with retention
       (step 4).
   * - 13
     - Budgets given for 8 cores only, with sign-off loading the models for each run and a logic
       fault re-running every cell.
     - medium
     - Core-minutes and a 2-core column within 60 minutes, 5 by 5 grids, one cell per fault.
     - The stage times that ``.ci/run`` prints, read in each closing note.

3. Cases of the second review
=============================

The second review read the plan and the specification and simulated nothing. Each case below was
held against the design of the first landing. The table gives the outcome and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Case
     - Outcome
     - Fix or reason
     - Covered by
   * - 1
     - A retention bench that leaves WBL or D at the stored value never stresses the pass device,
       and publishes a retention that an array does not have.
     - not built yet
     - Both retention benches hold WBL or D at the opposite value through each wait.
     - The rule stands in the pending rows of retention_dlat3t and retention_dslv4t (step 5).
   * - 2
     - No row bounds the PCHB low time, so a short precharge leaves x or BL low and the next read
       returns the wrong value with every row passing.
     - held for x, not built for BL
     - The bench precharge_rmerge4 records the time from PCHB falling to x at 90% of VDD from a
       discharged x. Liberty will carry it as min_pulse_width_low on PCHB.
     - ``signoff run``, row precharge_rmerge4 recorded on the extracted cell: 0.29 ns at
       ff_125C_1v95, 0.40 ns at tt_025C_1v80 and 0.70 ns at ss_n40C_1v60. Liberty on the pending
       row of the liberty check.
   * - 3
     - Eight rf_rdpd_2 on a bitline double the leakage that hold_pchg tests, and two keepers on one
       bitline double the contention that evaluate_bitline tests.
     - not built yet
     - One rf_pchg_keep per bitline. The hold benches also run eight rf_rdpd_2.
     - The pending rows of hold_pchg and hold_pchg_noise (step 4).
   * - 4
     - A pulse on N E W S or M between PCHB rising and EVALB falling discharges x, and Y then rises
       with every input low.
     - held
     - N E W S and M are low before PCHB rises and rise only while PCHB is high. Liberty will carry
       their setup to PCHB rising. The sign-off expressions serve the vector walk only.
     - Schematic run at tt_025C_1v80: a pulse 0.099 ns wide at 50% with 0.079 ns edges leaves x at
       1.4% of VDD and Y at VDD once EVALB falls. Liberty on the pending row of the liberty check.
   * - 5
     - rf_rmerge4_2 keeps rf_rmerge4_1's Y stage and precharge, so at twice the load it is no
       faster and precharges more slowly.
     - fixed in the table, cell not drawn yet
     - Drive multiplies the copies of the Y stack and the Y pull-downs, the precharge width, the
       pull-down fingers and the keeper width.
     - Schematic run at ss_n40C_1v60: rf_rmerge4_2 at 0.0082 pF gives 0.131 ns against
       rf_rmerge4_1's 0.132 ns at 0.0041 pF. The extracted row waits for rf_rmerge4_2 (step 5).

4. Review of the changed plan
=============================

The plan as changed in the first landing went to one more reviewer, who had no part in it and read
only the requirements and the plan. The reviewer ran schematic decks of its own at the corners
named below, and Magic's full rules on a test layout. Each finding was accepted. The table
gives each finding's failing case, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An input rule that lets N E W S or M rise while PCHB is high still allows a pulse, a rise
       and a fall before EVALB falls. A triangle pulse on N with 0.079 ns edges leaves Y at
       1.72 V at tt_025C_1v80 with every input low when EVALB falls.
     - high
     - The inputs are monotonic while PCHB is high. They are low when PCHB rises, may rise, and once
       high stay high until PCHB falls. Liberty will carry it as a check that an input falls only
       after PCHB falls.
     - The rule in the README's cell section. The Liberty check on the pending row of the liberty
       check (step 3).
   * - 2
     - The precharge figure starts with every input low. An input held high into the precharge
       fights it, and with PCHB low for 1.0 ns and N falling 0.10 ns before PCHB rises, Y reads 1
       at the next evaluate at ss_n40C_1v60 with every input low.
     - high
     - A second figure, the time from the last input falling to x at 90% of VDD with the input held
       high 1 ns into the precharge. It is the least time from an input falling to PCHB rising.
     - ``signoff run``, row release_rmerge4 recorded on the extracted cell: 0.22 ns at
       ff_125C_1v95, 0.31 ns at tt_025C_1v80 and 0.58 ns at ss_n40C_1v60.
   * - 3
     - precharge_rmerge4 is recorded only, so a precharge device 3.4 times weaker passes every
       bounded row.
     - medium
     - The block sets the PCHB low time, and furrow block will hold precharge_rmerge4 and
       release_rmerge4 to it. BL of rf_pchg_keep_2 gets its precharge bench in the landing of that
       cell.
     - furrow block (step 2). The specification names no bound for either figure today.
   * - 4
     - The setup and pulse-width checks in Liberty go unchecked in OpenSTA unless PCHB is a clock:
       driven from a flip-flop, N is an unconstrained endpoint.
     - medium
     - In rf8x4, PCHB and EVALB come from the clock network or are generated clocks in its SDC, and
       furrow block fails when a pin of rf_rmerge4 is unconstrained.
     - furrow block (step 2).
   * - 5
     - An hvt pfet beside a pfet_01v8 at the 0.48 um gate pitch leaves 0.33 um where hvtp.3 and
       hvtp.4 need 0.36 um. Magic reports hvtp.4 at 0.48 um and nothing at 0.51 um.
     - medium
     - The generator opens the hvtp band over the pfet_01v8 gates with 0.18 um to spare and
       refuses a layout where an hvt gate stands within 0.18 um of that opening. Each opening ends
       on a site line: openings that ended anywhere met 0.19 um apart across a shared rail in
       ``signoff run``'s abutment check (hvtp.2), and on site lines two openings are aligned or a
       site apart. Placement keeps a site line with 0.18 um on each side between gates of the two
       thresholds.
     - The layout tests of an opening's edges and of an hvt gate 0.175 um from one, and the
       abutment check of ``signoff run`` on the five cells, passing in the landing of
       rf_bit_wl_1, rf_pchg_keep_2 and rf_wlbuf_4. Finding 28 shows that openings on site lines
       can still meet across the rail, and replaces the openings with holes that stop short of
       the row edge.

5. Review of the plan's changed sections
========================================

The sections of the plan changed after the first landing (pin rules, the block built before
Liberty, the monotonic input rule, the order of work) went to one reviewer with no part in them,
who ran ngspice decks of its own. Each of its four findings was accepted. The table gives each
finding's failing case, its severity, the fix and what covers it now or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - In rf8x4, N of rf_rmerge4 is Y of rf_pchg_keep, which falls only after PCHB falls and BL
       precharges. With no arc from PCHB to Y in Liberty, STA cannot launch that fall, and at
       ss_n40C_1v60 N was still 1.34 V 0.20 ns after PCHB fell, when a PCHB low time of
       precharge_rmerge4 would already have ended.
     - medium
     - rf_pchg_keep gets a falling arc from PCHB to Y, measured with BL discharged, and the
       block's PCHB low time is at least that arc plus release_rmerge4.
     - rf_pchg_keep_2's Liberty has a falling_edge arc from PCHB to Y, measured with BL
       discharged and carrying sixteen rf_rdpd_1 and 4 fF, as in the bench below. At
       ss_n40C_1v60 it gives 0.632 ns at a PCHB transition of 0.15 ns and 6 fF on Y
       (``furrow lib``). At tt_025C_1v80 the same entry, 0.348 ns, lies within 5% of a plain
       transient of the extracted cells, 0.349 ns (test_lib.py, ``test_pchb_to_y_arc_plain``).
       Sign-off does not simulate this arc again, since its logic model drives BL itself. In the
       routed rf8x4, OpenSTA at ss_n40C_1v60 launches the fall of N from PCHB's falling edge
       through this arc, 0.557 ns at the block's 0.083 ns PCHB transition, and finds 0.488 ns of
       setup slack at u_merge3/N against its 0.496 ns setup, with PCHB low for 1.5 ns of each
       10 ns (``furrow block``, the block report's timing section). The
       bench precharge_pchg records the least PCHB low time that restores a discharged BL with sixteen
       rf_rdpd_1 and 4 fF of wiring: 0.29 ns at ff_125C_1v95, 0.36 ns at tt_025C_1v80 and
       0.65 ns at ss_n40C_1v60 on the extracted cells (``signoff run``).
   * - 15
     - A pin rule of 0.19 um between mcon places lets two pins in one column stand 0.36 um apart.
       The platform's via has a 0.29 by 0.23 um met1 pad, so two such vias leave 0.13 um of met1
       against met1.2's 0.14 um, and the places cannot both sit on met1 tracks.
     - medium
     - Every mcon place sits on a crossing of the x tracks (0.23 + k x 0.46 um) and the met1
       tracks (0.17 + j x 0.34 um), wholly inside its li1, and two pins in one column keep their
       places two met1 tracks (0.68 um) apart.
     - The generator checks every finished cell against the rule and refuses one that breaks it.
       The pin tests hold the rule just past each limit and read the committed LEF and layout of
       every library cell. In the routed rf8x4 of ``furrow block`` (the block report, rf8x4
       beside hd8x4, section 4) the detailed router counted 14, 20, 11 and 0 violations after
       its four iterations and gave no pin access warning on a furrow instance. Rebuilt with the
       furrow Liberty, the block's router counted 21, 3, 1 and 0, again with no such warning. The first routed
       block showed one more fault. Magic's LEF carries no cut layer, so the router put its own
       mcon on the li1 of BL in rf_pchg_keep_2 0.09 um from the cell's mcon, which sign-off's
       routed check found as mcon.2. Every mcon of a cell is now an obstruction in its LEF, and
       the same check finds no violation.
   * - 16
     - BL capacitance measured with PCHB high includes the live keeper. At tt_025C_1v80 a ramped
       BL read 1.86 fF with the keeper's gate tied off, but 1.42 to 5.07 fF with it live,
       moving with the ramp.
     - medium
     - BL capacitance with the keeper's current removed: an AC analysis at bias points across the
       swing with PCHB high, or the ramp current less the keeper's DC current at each BL voltage,
       compared once with the keeper-off run.
     - ``furrow lib`` takes BL's charge over swing with PCHB high, less the keeper pfet's own
       channel current at each instant of the ramp, which is the second fix with the keeper's
       current read from the device rather than from a DC sweep. At tt_025C_1v80 the extracted
       rf_pchg_keep_2 gives 7.16 fF rising and 6.52 fF falling (``furrow lib``), and the same cell
       with its keeper gate tied to VPWR gives 5.46 fF both ways (test_lib.py,
       ``test_bl_capacitance_keeper_off``). The 1.86 fF of the finding belongs to an earlier
       layout. An early probe of this method moved by less than 9% between 0.1 and 1 ns ramps.
       Sign-off's own charge over swing, with the keeper live, spans 0.82 to 7.25 fF and accepts
       the Liberty figure (``signoff run``, arcs), so no pending row stands for it.
   * - 17
     - Step 2 drew rf_rdpd_2 and step 3 routed it, so CI would gate on a cell that the brief
       places after the first five pass everything.
     - medium
     - rf_rdpd_2 moves to step 6 with the other drives. Until it is drawn, the hold bench runs two
       rf_rdpd_1 per word, which is rf_rdpd_2's circuit.
     - The bench hold_pchg, which runs both loads and prints the worse. On the extracted cells at
       ff_125C_1v95 the sixteen rf_rdpd_1 give a droop of 0.0016% of VDD quiet and 0.37% with
       the RWL step, against 0.0008% and 0.18% for eight (``signoff run``).

6. Review of the characteriser's changes to the plan
====================================================

Building the characteriser changed the plan in four places: Liberty at all three corners of the
specification, the ways of measuring the entries that sign-off does not simulate, the specify
entries of the Verilog models, and the timed block. One reviewer with no part in them read the
requirements of the step, the plan, the locked specification and a note of the changes, and ran
ngspice decks of its own on the extracted cells. It reported five faults. Three were fixed, one in
part, and one was not, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The PCHB to Y arc and PCHB's pulse width of rf_pchg_keep_2 are measured on one bitline,
       sixteen rf_rdpd_1 and 4 fF, and nothing bounds the bitline a user hangs on BL. At
       ss_n40C_1v60 the reviewer's deck gave 0.357, 0.534 and 0.789 ns for the arc with four,
       sixteen and thirty-two rf_rdpd_1, so a longer bitline would time clean and be slow.
     - high
     - BL carries a max_capacitance equal to the charge over swing of the bitline the entries
       were measured on, 12.6 fF at ss_n40C_1v60, so STA flags a longer one. A longer bitline
       takes a stronger keeper and its own tables.
     - test_lib.py, ``test_bitline_bound``: the figure against sixteen RBL pins of rf_rdpd_1 and
       4 fF by hand from the same Liberty.
   * - 19
     - The setup of N E W S M to PCHB rising is release_rmerge4, x at 90% of VDD after the input
       falls. At ss_n40C_1v60 and a 0.3 ns input edge that gives 0.447 ns, yet the reviewer's
       deck still restored x and kept Y low with PCHB rising 0.25 ns after the input, and failed
       only at 0.20 ns. The setup is about twice what the cell needs.
     - medium
     - Not fixed. The plan defines the block's PCHB low time by release_rmerge4, and the Liberty
       setup is that figure, so it errs long. Sign-off reaches no input sequence that shows this
       race and does not simulate it. The cost is about 0.2 ns of PCHB low time at
       ss_n40C_1v60. A least-gap search, as for rf_bit_wl_1, would need the plan changed first.
     - test_lib.py, ``test_precharge_and_release_against_bench`` holds the entry to the bench's
       own figure.
   * - 20
     - The models' specify values come from tt_025C_1v80, while the ss_n40C_1v60 and
       ff_125C_1v95 tables of a limit do not overlap, so no one value lies within every corner's
       tables. The kit's hd Liberty has no ff_125C_1v95, so furrow and hd cells cannot be timed
       together there.
     - medium
     - Not a fault as it stands. Sign-off's specify check takes the range of all the timed
       corners' tables together, and every model passes it. A Verilog model carries typical
       values, and a gate-level run at a corner takes its delays and limits from STA's SDF. The
       ff_125C_1v95 Liberty serves the logic and leakage of that corner, not block timing.
     - ``signoff run``, liberty: the five specify items pass at the three corners.
   * - 21
     - The release of RBL was measured with RBL held at VDD/2, as the pull-down's current falling
       to 10%. A late wordline then reaches STA with no bitline rise: the reviewer saw BL held at
       0.31 V by the fight with the precharger, then 0.35 ns from RWL at 50% to Y at 50% and a
       0.38 ns rise of BL, none of which the arc carried.
     - medium
     - The release is now RBL's rise through rf_pchg_keep_2 already precharging a bitline of
       sixteen rf_rdpd_1 and 4 fF: the input at 50% falling to RBL at 50% rising, and its slew.
       STA takes that slew into the BL to Y arc.
     - test_rbl_release.py, ``test_release_against_plain``: the A and RWL entries at 0.15 ns
       against a plain transient of the extracted cells within 5%, at tt_025C_1v80.
   * - 22
     - The Liberty had no internal power, so a power report would miss most of a read: the
       reviewer measured 120 fJ from VPWR in one cycle of rf_rmerge4_1 at tt_025C_1v80, of which
       13.3 fJ is its 4.1 fF load. rf_rdpd_1 states no leakage, though each leaks 16 to 79 pA from
       RBL at ff_125C_1v95.
     - medium
     - Output arcs carry rise_power and fall_power, and the clock and data inputs 1-D tables.
       The recharge of x, about 26 fJ, rides on Y's rise from the input that discharged it. The
       leakage of rf_rdpd_1 stays out of Liberty, whose leakage is power from the cell's supply
       pins, and the bitline hold bench carries it.
     - ``signoff run``, arcs: every energy item passes within its bound at the three corners.
       test_lib.py, ``test_rmerge4_cycle_energy``: one cycle by the Liberty's entries,
       115 fJ at 6 fF, against a plain transient, 118.6 fJ.

7. Review of the plan's third changes
=====================================

After the third landing the plan changed in its template, cells, block, budgets and order of work:
the WL to WLB skew of rf_bit_wl_1, rf_wlbuf_N against buf_N, the release sense of RBL, and the
write port timed with hold at ff_n40C_1v95. One reviewer with no part in them read the
requirements and the plan and worked cases from the tools' source and from ngspice and Magic runs
of its own. It reported five faults, each accepted, and the table gives their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With we a clock of the block's SDC, CTS treats each wordline net, with its dont_touch WL
       pins, as a gated clock and must disconnect those pins to build a tree, which stops the
       cts stage as it would for pchb. A clock buffer between rf_wlbuf_4 and the bits would also
       add skew on WL.
     - high
     - block/pre_cts.tcl keeps the clock tree off we, beside pchb and evalb.
     - ``furrow block`` with we as the write clock: in the run of the committed block report
       the CTS log skips we, pchb and evalb (CTS-0042) and finds no clock net to buffer.
   * - 24
     - A hold of D measured with WLB 0.2 ns late fails sign-off's arcs check, which measures with
       WL and WLB in step, where the cell is undisturbed down to -0.082 ns. The only way round is
       the library-wide differs key, which would stop every hold check.
     - medium
     - rf_bit_wl_1 makes its own WLB from WL, so its pins are D, WL and Q, and the lag of WLB
       lies inside the extracted netlist that the Liberty and sign-off simulate. The topology
       table records the three designs run on the schematic.
     - ``signoff run``, arcs: the setup and hold items of rf_bit_wl_1 pass at four corners.
       The rows skew_bit_rise and skew_bit_fall record the bench's hold at every corner, and
       test_skew_bit.py, ``test_zero_skew_matches_liberty``, holds the bench within 0.03 ns of
       the Liberty's hold at tt_025C_1v80 for both data edges, which stand 0.17 ns apart.
   * - 25
     - A fourth Liberty corner at the plan's old rate puts .ci/run at about 78 minutes on 2 cores.
       Sign-off's extra runs are in no budget line, and a sweep file that includes the library's
       configuration would define ff_n40C_1v95 twice.
     - medium
     - The budgets were rebuilt from measured times, with 35 minutes for thirteen cells at four
       corners, and ff_n40C_1v95 leaves the sweep's added corners.
     - .ci/run under ``taskset -c 0,1`` in every closing note. In the landing of the timed write
       port, ``furrow lib`` took 8.1 core-minutes for twenty jobs in .ci/run on 8 cores, and
       .ci/run took 10 min 11 s under ``taskset -c 0,1``, with ``furrow lib`` at 217 s and
       sign-off at 143 s, against 35, 12 and 12 minutes in the budget for thirteen cells.
   * - 26
     - rf_pchg_keep_4, drawn early for evaluate_bitline, either fails sign-off's routed check
       until the block uses it, or enters the block as a second drive before the sequential
       cells.
     - medium
     - rf_pchg_keep_4 and evaluate_bitline move to step 9 with the other drives.
     - signoff/pending keeps evaluate_bitline and brief:cell:rf_pchg_keep_4 until step 9.
   * - 27
     - "rf_wlbuf_N no slower than buf_N" read against the kit's Liberty lets a cell 12 to 20%
       slower pass, since the kit's extracted buf_4 runs at 0.83 to 0.89 of its own Liberty at
       ss_n40C_1v60, and the kit has no buf_4 table at ff_125C_1v95.
     - medium
     - Both cells are extracted by ``signoff extract`` and run in one ngspice deck per corner,
       with the same ramp and loads.
     - benches/compare_wlbuf.py and test_compare_wlbuf.py, ``test_no_slower_than_buf_4``, which
       extracts both cells and fails on any ratio above 1.00 at the three CI corners. In the
       landing of the six-site rf_wlbuf_4 the worst ratio was 0.9995 (A rising to X rising,
       60 fF, ss_n40C_1v60). brief:compare:buf_4 keeps only rf_wlbuf_8 beside buf_8.

8. Faults found by sign-off's checks
====================================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The fix of finding 5 let the hvtp hole over rf_rmerge4_1's pfet_01v8 Y stack reach the
       row edge, on site lines. Two such holes in neighbouring rows can also meet end to start:
       when rf_wlbuf_4 shrank to six sites, the abutment check of ``signoff run`` placed
       rf_rmerge4_1 over a mirrored copy of itself two sites along, and KLayout reported hvtp.1
       and hvtp.2 where the two holes touched corner to corner at the rail. Any two holes that
       reach the row edge meet so at some shift of whole sites, since 0.46 um is under twice
       hvtp.1's 0.38 um. The kit's cells carry hvtp across their whole width.
     - high
     - A hole stops 0.38 um below the row edge, so every cell carries hvtp across its width
       there, and the generator refuses a pfet_01v8 whose diffusion reaches above 2.16 um. The
       Y stack's pfet_01v8 stand on the nwell's lowest line in three copies of 0.64 um in place
       of two of 0.96 um, and the cell grows from 16 to 18 sites. One x-gated nfet of Y stays
       in place of two, since Y never falls through it in a legal sequence (PCHB and EVALB are
       never both low) and the second only fought the pull-up. In sign-off's spec check of
       that landing, on the sharper edge of finding 36, evaluate_rmerge4 was 0.192 ns, and
       0.200 ns with two x-gated nfets.
     - test_layout.py, the tests of ``hvt_band`` (a hole 0.005 um too high, an hvt gate 0.005 um
       inside hvtp.4, holes merged under the higher top in both orders, a hole near a side);
       test_pins.py, ``test_hvtp_crosses_the_row_edge`` on each committed cell; and the abutment
       check of ``signoff run`` in .ci/run.
   * - 36
     - The evaluate_rmerge4 deck ramped 0.079 ns from 10% to 90%. At the row's 20-80% edge
       rf_rmerge4_1 gave 0.201 ns.
     - low
     - Less wiring on x and Y, and a 0.30 um keeper gate.
     - Sign-off's spec check, 0.188 ns in the landing that made the fix and again in the
       landing of finding 37, where the keeper moved 0.02 um.

9. Faults found in the block's timing
=====================================

A probe of the routed rf8x4 of the fourth landing found that the block's timing passed a read
address that moves while the bitlines evaluate, that its testbench ran at a pace of its own, and
that the timing step accepted a netlist or SPEF that was not whole. Findings 29 to 32 are the
plan's fourth review, which the wordline driver and rf_dslv4t_1 issues take up, so these follow
from 33.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - block/rf8x4.sdc gave re and raddr 2 ns of input delay on a virtual io clock whose edges
       lined up with pchb rising, so they could change while pchb was high and the local
       bitlines evaluated. The read select was ``(pchb & re) ? (8'b1 << raddr) : 8'b0``, so
       such a change moved RWL in the evaluate, and a bitline once discharged stays low until
       the next precharge. OpenSTA inferred no clock gating check where pchb met raddr, since
       the gated output reaches no clock pin, and nothing else held raddr steady while pchb
       was high.
     - high
     - re and raddr change from 0.2 to 0.6 ns after pchb falls. A named
       sky130_fd_sc_hd__and2_1 of each word, u_rgate0 to u_rgate7, gates rdec with pchb, and
       the SDC gives each data checks of rdec at B against pchb at A, whose margins ask rdec
       to settle before pchb rises and hold until it falls. The paths from re and raddr on
       through the gates are false once the checks hold. ``furrow block`` fails when a read
       select has no check of its corner's kind or a negative slack, setup at ss_n40C_1v60
       and hold at ff_n40C_1v95. rdata is taken as evalb rises, and the flow buffers its
       ports with buf_2, since clkdlybuf4s50_1 took 1.05 ns of the 1.5 ns window at
       ss_n40C_1v60.
     - The fault read_address_in_evaluate in ``signoff run``, which puts re and raddr back on
       the io clock; test_block.py's ``test_a_read_address_in_evaluate_fails_hold`` (hold
       slacks of -6.43 to -6.46 ns at the eight gates on the committed netlist) and the read
       select tests beside it. In the committed block report the read selects meet setup by
       0.139 ns and hold by 0.243 ns.
   * - 34
     - The testbench stepped its clocks 20 ns apart, far slower than the SDC's 10 ns cycle,
       and read each word in a cycle of its own, so it could show no fault of the block's
       timing. A gate-level run of the probe at the SDC's cycle with re and raddr moving 2 ns
       into each cycle read 906 of 1491 words wrong, where the bench of the fourth landing
       passed.
     - high
     - The bench runs at the SDC's 10 ns cycle with its clock edges and input windows, checks
       rdata in every cycle, and adds fixed patterns (a word written twice in a row, read in
       the cycle after its write, written in the cycle after its read, a write while another
       word evaluates, waddr and wdata moving with we low, evalb toggling with re low) and a
       thousand cycles from a fixed seed. It prints its counts by pattern, and the reader
       fails when they do not add up to the verdict.
     - test_block.py's ``test_a_read_address_moving_in_evaluate_reads_wrong``, a copy of the
       bench with re and raddr moving 2 ns into each cycle (704 of 1176 cycles wrong on the
       source netlist in this landing's run), and the verdict tests beside it.
   * - 35
     - ``furrow block --timing-only`` timed whatever it found. It exited 0 with no SPEF (with
       0.191 ns of setup slack at u_merge0/E, against 0.103 ns with the whole SPEF), with a
       SPEF of 10 of 115 nets, and with one rf_bit_wl_1 deleted from the routed netlist.
     - medium
     - The timing step reads the SPEF always and lists every driver that
       report_parasitic_annotation leaves out, with the loads on its net, and fails on one with
       a load. It counts the named instances of each master in the routed netlist against
       block/rf8x4.v and fails on a difference, and the numbers of merge cells, bits and read
       select gates that the report must cover come from the source.
     - test_block.py's ``test_timing_only_without_parasitics_fails``,
       ``test_timing_only_with_part_of_the_parasitics_fails``,
       ``test_timing_only_of_a_netlist_short_of_a_bit_fails`` and the parasitics tests of the
       report reader.

10. Faults against rules that sign-off does not check
=====================================================

A KLayout run of the kit's rules found these in a landing. The KLayout deck that ``signoff``
runs here has no poly.7.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - poly.7 asks 0.25 um of diffusion beyond a gate, also where a diffusion steps from one
       width to another. rf_pchg_keep_2's 1.0 um inverter pfets shared contacts with 0.84 um
       pfets 0.27 um away, and the placer stepped the diffusion 0.075 um before the narrower
       gate (poly.4), 0.195 um past the wider one. rf_rmerge4_1's keeper gate stood 0.305 um
       from the 0.46 um precharge gate, whose diffusion stepped 0.23 um past it. The cells had
       2 and 1 such places, rf8x4 20, and sign-off's abutment array 79.
     - high
     - Gates of unequal width on one diffusion stand 0.325 um apart, 0.25 um for the wider
       diffusion and 0.075 um before the other gate: the placer keeps it, and the drawing of
       rf_rmerge4_1 refuses less, with its keeper 0.02 um further right. ``furrow gen``,
       ``furrow views`` and ``furrow block`` measure poly.7 on Magic's and the flow's GDS as
       the kit's deck states it and fail on any place.
     - test_sourcedrain.py (0.245 and 0.25 um on either side of a gate and of a step, the kit
       deck's own line on the same cases and on each library cell, a missing, garbled, cut or
       layerless GDS); test_layout.py's ``test_unequal_neighbours_leave_room_for_the_step`` and
       test_sheet.py's step tests in both orders; the fault step_gap_dropped in
       ``signoff run``. In this landing the cells, rf8x4 and sign-off's abutment array have no
       place.
