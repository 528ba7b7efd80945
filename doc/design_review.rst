Design review findings
======================

The plan was handed to reviewers who had no part in writing it, and each of
them worked out failing cases against it. The plan was changed for every case
that held. This table keeps each case with its fix and the test or run that
covers it, so we can see what is still open.

Findings R1 to R11 come from the first design review, S1 to S3 from the
second, D1 to D4 from the review of the dense template and T1 to T5 from the
review of the LRFF repairs and the characterisation rules. T6, T7, T9 and T10
are faults that our own benches showed later (``make d-return``, ``make
resimulate`` and ``make recheck``), and T8 is a limit of the slow library that
trial runs outside ``make`` showed.
Decks of the second review are in ``doc/review/`` and every command below is
run from the project root.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Moving bit 2's clock via adds about 13 ohm of met1 in front of 3 to
       4 fF of clocked gate, which is 0.05 ps. With capacitance-only
       extraction the clock net is a single node, so the detour moves all four
       bits together and the offset row cannot fail.
     - high
     - Flip-flop cells and registers are extracted with parasitics = "rc".
       The planted fault routes bit 2's clock tap through at least 8 um of li1
       (about 600 ohm), and one tt run must show bit 2 past 1 ps with the
       other bits under it.
     - Flip-flop cells use parasitics = "rc" in signoff/cinder.toml from this
       step. cinder_lrff_1b and cinder_lrffdt_1b take it from the library
       default, and the LRFF recheck ran on the rc netlist that
       ``signoff extract`` wrote (``make recheck CELL=cinder_lrff_1b`` at
       commit 0a2820e; the recheck refuses a netlist without wire
       resistance). The moved-via fault is not yet covered, part not built
       (four-bit register).
   * - R2
     - A cell sized to balance rise and fall at tt lands near 10 % at
       another corner. The kit's dfxtp_1 reads 4.5 % at tt and 9.4 % at
       ss_100C_1v60.
     - high
     - A sizing sweep at all five corners of the 5 % rows picks the sizes
       with the least worst-corner imbalance, and the result is rechecked on
       the extracted netlist. The limit stays at 5 %.
     - TGFF: the sweep first ran on the schematic (worst 2.74 %), and the
       cell drawn at that pick read 5.9 to 6.9 % once extracted. The sweep
       now runs on the extracted netlist (``make sizing``, the TGFF sizing
       report), and ``make recheck`` runs the cell drawn at its pick. On the
       dense drawing that reads 1.87 % worst at tt_n40C_1v80, and 2.42 % at
       sf_025C_1v80 for the skewed row (TGFF balance on the drawn cell).
       After settled CLK phases (T2) the TGFF reads 1.93 % and 2.50 %
       (commit 1353786). The drawn LRFF misses: 16.78 % worst at
       tt_125C_1v80 and 21.51 % at fs_025C_1v80 (LRFF balance on the drawn
       cell, commit 1353786). The sweep on its extracted netlist (the LRFF
       sizing report names its command) picked widths at 6.33 % worst, and
       the dual-threshold cell's sweep picked widths at 2.81 % worst. Drawn
       at those widths with MN9's own footer (T6), they read 13.75 % and
       14.98 % worst (commit 88eecfd). Sweeps of the drawn netlists then
       widened MNY and narrowed MP6 (T10), and ``make recheck`` on the cells
       of commit 7011a32 reads 7.22 % worst for the LRFF (tt_125C_1v80) and
       7.60 % for the dual-threshold cell (ss_100C_1v60), within 5 % at
       ff_n40C_1v95 and tt_n40C_1v80, with both skewed rows within 20 %
       (LRFF and dual-threshold LRFF balance on the drawn cell). The
       corners that miss stay on the pending list, and ``make balance``
       fails any other. The edges bench under the sign-off is not built
       yet. The TCFF is not yet covered, part not built.
   * - R3
     - Routed rows leave gaps of one to three sites between slices, which
       puts n-wells closer than the kit's 1.27 um spacing. The kit's fill
       cells are 2.72 um tall and do not fit a 3.40 um row.
     - high
     - A filler row cell (cinder_fill, one site and wider) carries the
       n-well, implants and rails, and the block runs filler placement after
       detailed placement.
     - cinder_fill_1, _2, _4 and _8 carry the rails and an n-well of at
       least 0.84 um (nwell.1), so they pass drc, abutment and lvs alone.
       They hold no implant, because they have no diffusion and the slices'
       side margin already keeps implants apart.
       The routed block (``make block``) fills every gap with them and
       passes the routed check in ``make test`` at commit 6e7787d (routed
       block note). The planted fault no_filler routes the block without
       filler, and the same run caught it by routed on nwell.2a.
   * - R4
     - With orientation taken from the bit index, bit 2 (N) sat on the
       driver row (N), so their rails overlapped and the n-well met the
       substrate.
     - medium
     - Orientation follows the row (even rows N, odd rows FS) and the
       register's bit-to-row map lives in the rule table. S3 changed the map
       again.
     - rules/template.tcl gives orientation by row and the map. The register
       that uses them is not yet covered, part not built.
   * - R5
     - ``make`` wrote the comparison from a report that only ``signoff run``
       writes, later and under another target. The dfxtp_1 columns had no
       source either.
     - medium
     - The comparison is its own target after the benches and reads our own
       runs. dfxtp_1 runs from the kit's netlist and from ``signoff extract``
       under distinct subcircuit names, and its area comes from the kit's LEF.
     - Not yet covered, part not built.
   * - R6
     - OpenROAD on this machine has no GDS writer, so the routed check would
       find no block GDS.
     - medium
     - A Magic batch step run by tclsh reads the routed DEF with our cells
       and writes the GDS.
     - scripts/block_gds.tcl loads each cell's Magic layout, reads the kit's
       technology LEF and the routed DEF, and writes
       build/block/cinder_demo.gds, which passed the routed check (DRC and
       LVS) in ``make test`` at commit 6e7787d. tests/block_gds.test covers
       its DEF reader.
   * - R7
     - ngspice's default gmin of 1e-12 S puts about 1.8 pA across every
       reverse-biased junction. dfxtp_1 reads 57 to 62 pW at tt with CLK low
       against 13 to 18 pW with the floors at 1e-15.
     - medium
     - One set of simulator options, with gmin and abstol at least ten times
       under the smallest leakage state reported, is shared by signoff and
       every deck of ours.
     - Covered by the simulator options note. The decks of S1 and S2 use
       gmin = 1e-15 and abstol = 1e-15. The LRFF recheck on the drawn cell
       (``make recheck CELL=cinder_lrff_1b`` at commit 0a2820e) reads its
       options, gmin = 1e-15 and abstol = 1e-14, from signoff's [spice] and
       names them in its report. The characteriser takes the same options
       (char/char.tcl) and holds each leakage state for 100 us; in the
       ``signoff run`` of the characterisation note every leakage state that
       the arcs check simulates again agrees with the Liberty at the
       configured gmin and at 1e-15 (the smallest, the dual-threshold
       LRFF's c0d0q0 at tt, 33.9 against 33.4 pW).
   * - R8
     - At 90 s per cell and corner, nine cells at two corners need 13.5 min
       on 2 cores against a 12 min stage, before the registers.
     - low
     - The first characterisation step times cinder_lrff_1b and
       cinder_lrff_4b, runs a register's bits as parallel copies in one
       transient and rebalances the stage table.
     - The one-bit cells are timed (characterisation note): 42 to 55 s of
       analysis per cell and corner on one core plus about 7 s to read the
       models at commit 5d96d1f, against 60 s, and 2 min 43 s of wall time
       for the three cells at two corners under ``make -j2 lib``. With the
       finer integration and searches of commit cb54e12 they take 203 to
       234 s, and study:char:session_time lists the miss. Parallel
       copies in one transient cost more than one copy run again (40 copies
       took 83 times one), because the kit's models are instantiated per
       device, so a register will run its bits one after another.
       cinder_lrff_4b is not built yet, so its time and the rebalanced
       table are open.
   * - R9
     - Without a reset, dfxtp_1 powered up holding 1 at tt, ff and sf and 0
       at ss and fs, so a bench that assumes a stored value measures the wrong
       edge at some corners.
     - low
     - Every bench loads a known value with capture cycles before it
       measures.
     - The decks of S1 and S2 load their value with capture cycles. Every
       run of the characteriser (char/char.tcl) first loads the other value
       with a capture, and its searches refuse a trial whose Q did not hold
       that value before the edge (tests/char.test, ``char-search-4``). The
       edges and static-hold benches are not built yet.
   * - R10
     - In the LRFF candidate Q closes the slave loop, so a capture that is
       still running when CLK falls is undone. The CLK-high width needed at
       tt grows from 150 ps at 5 fF to 1000 ps at 160 fF.
     - high
     - The study measures the CLK-high width at the largest load the tables
       claim, publishes a max_capacitance and a min_pulse_width that agree,
       and measures a separate keeper inverter on S for comparison.
     - The LRFF study's pulse-width bench (``make study``) runs both at 5,
       50 and 160 fF at tt and ss on the schematic. The keeper inverter
       (MPK, MNK) is adopted and needs the same width at every load, 80 ps
       at tt and 140 ps at ss up to 160 fF, where the keeper fed from Q
       needs 2000 and 3000 ps, both at the LRFF's swept widths
       (``make -j2 study`` at commit 4652ccc, 2026-12-20).
       Drawn and extracted (commit 6516036), the LRFF does not capture a 1
       at ss_100C_1v60 with 0.5 ns of CLK low, where M reaches 0.69 of
       1.60 V; with 1 ns it does. The sweep and the recheck now take every
       edge after 3 ns of CLK low and of CLK high, and the least CLK-low
       width is measured on its own and stays on the pending list (T1).
       The characteriser searches the least CLK high at the smallest load
       and at max_capacitance, the last load of each cell's grid, and
       publishes the longer (characterisation note). Drawn, the LRFF cells
       drive Q high so weakly that their max_capacitance is 45 fF, not the
       160 fF the study assumed; the LRFF needs 198 ps at tt and 320 ps at
       ss, and the arcs check of the ``signoff run`` in that note finds the
       cells working at those widths and disturbed 30 % short of them.
   * - R11
     - After a missed setup, or at power-up with CLK high and D = 1, the
       LRFF candidate leaves M at about 0.58 V because only P2 into Y can
       discharge it. N9 is then partly on and the cell draws about 300 nA.
     - medium
     - The hold-state check covers every way into each state. M is held low
       by an nfet while CLK is high, which after S1 has its own clocked
       footer (21 devices), or a 19-device circuit without the hole is shown.
     - The LRFF study's hold bench (``make study``) reaches each of the eight
       states by a normal capture, by D moving at 20 offsets around the edge
       and by power-up, and judges each at an operating point seeded from the
       transient. With MNM and MNG, M ends at its rail in every copy, and
       the supply current stays under twice the summed off-state current in
       every state (0.73 nA against 1.87 nA at tt in the worst state, same
       run as R10). DB floats in one state, which is listed on the pending
       list. Schematic only.
   * - S1
     - The 20-device repair for R11 (M to F, gate MB) connects VPWR to VGND
       through P3, P5, NY, the new nfet and N2 while CLK is low and D = 0. The
       cell draws 57 uA, and a stored 1 is lost.
     - high
     - The new nfet returns to a clocked footer of its own (gate CLK), as
       the TCFF's N3 and N5 do. The cell then has 21 devices, four of them
       clocked, and the count row stays open.
     - cells/cinder_lrff_1b.cdl takes this fix, and the LRFF study's hold
       bench gives the supply current of all eight states (``make study``).
       The fix costs about 40 ps of setup for a captured 1 against the
       candidate (setup bench). Runs of the review:
       ``ngspice -b doc/review/case1_lrff_candidate.sp``,
       ``ngspice -b doc/review/case1_lrff_m_to_f.sp`` and
       ``ngspice -b doc/review/case1_lrff_m_footer.sp``.
   * - S2
     - A static-hold bench that leaves D at the stored value lets a flip-flop
       with an open loop pass, because leakage from a master that holds the
       same value keeps the floating node at its rail.
     - high
     - The bench stops the clock in all eight CLK, D and Q states. D is
       moved to its final value, against the stored one in four states, after
       the hold time, and the bench reports the worst of the eight.
     - The static-hold bench is not built yet. Run:
       ``ngspice -b doc/review/case2_tgff_static_hold.sp``.
   * - S3
     - With the driver in the middle row the bits sit at 0, 3.40, 10.20 and
       13.60 um, which breaks the 3.40 um bit pitch of the datapath column.
     - medium
     - Bits 0 to 3 go in rows 0 to 3 and the driver in row 4, with
       orientation still following the row and the spine fed from its end.
     - Fixed in the map of rules/template.tcl. The register is not built
       yet. Elmore estimate only, below.
   * - D1
     - At 0.46 um a transmission gate between two li1 links has no room for
       its gate contacts: the links leave 0.29 um where a contact's li1 pad
       and li.3 on both sides need 0.51 um.
     - high
     - A gate beside a link sits link_gate (0.34 um, li.1 and li.3) from it,
       so a gate between two links is at 0.68 um on both sides. The
       transmission gates' nfet and pfet halves are not staggered.
     - ``place-link-1``, ``place-link-2`` and ``place-tgff-4`` in
       tests/place.test, and the TGFF's drc in the whole ``signoff run``
       (``make test``, DRC clean at 27 sites).
   * - D2
     - A hold-current limit of 100 pA lies below one off pfet's leakage, so
       it fails every single-threshold circuit.
     - high
     - The dc_path row allows twice the summed off-state current of the
       devices that are off in each state.
     - The hold bench of the LRFF study (``make study``) judges every state
       against that limit, and ``hold-dc-1``, ``hold-dc-2`` and
       ``hold-state-table-1`` in tests/hold.test test it just at and just
       past the limit.
   * - D3
     - MN1 (0.84 um) and MP1 (1.26 um) fill the bands, so two gate contacts
       beside a shared supply column overlap and short CLK to CKB.
     - medium
     - A pair whose contacts stack beside a shared supply column keeps
       Wn + Wp within pair_limit (1.62 um) and its contacts pair_window
       (0.54 um) apart. A wider pair is drawn at pad_pitch (0.48 um), so its
       two contacts sit side by side, instead of being split into fingers.
     - ``place-pair-1`` to ``place-pair-4`` and ``place-tgff-2`` in
       tests/place.test, and the TGFF's drc in ``make test``.
   * - D4
     - One gate pitch can't serve unequal neighbours or diffusion breaks:
       0.46 um leaves poly 0.06 um from a taller diffusion, and one missing
       gate leaves 0.21 um between diffusions.
     - medium
     - The rule table holds pitch_equal, pitch_unequal, pitch_span and
       pitch_break (0.46, 0.475, 0.505 and 0.98 um), each with its rule.
     - ``place-pitch-1`` to ``place-pitch-6`` and ``place-tgff-1`` in
       tests/place.test, ``rules-13.1`` to ``rules-13.4`` in
       tests/rules.test, and the TGFF's drc in ``make test``.
   * - T1
     - At ss_100C_1v60 the drawn LRFF first captures a 1 after 650 ps of
       CLK low, with clock-to-Q 572 ps against 375 ps settled, so a pulse
       width set by a correct capture publishes a delay that is 53 % late.
     - high
     - The least CLK-low width is the shortest phase after which clock-to-Q
       stays within 10 % of its settled value, capturing either level.
     - sizing/clock_low.tcl and tests/clock_low.test, with the hand check
       of M's pull-up chain (1040 ps against the bench's 900 ps on the LRFF
       as drawn now, 837 against 850 ps on the drawing of commit 1353786).
       ``make clock-low`` on the cells of commit 1353786 reads 850 ps for
       the LRFF, 1000 ps for the dual-threshold LRFF, 350 ps for the TGFF
       and 450 ps for dfxtp_1 at ss_100C_1v60; the same bench on the LRFF
       cells redrawn at the swept widths with MN9's own footer (commit
       0821dae) reads 900 and 1050 ps (CLK-low width in the LRFF design
       note). The characteriser publishes it as the Liberty's
       min_pulse_width by the same rule (characterisation note): 915 ps for
       the LRFF and 1065 ps for the dual-threshold LRFF at ss_100C_1v60,
       339 ps for the TGFF.
   * - T2
     - The LRFF's rise at ss_100C_1v60 reads 356.7 ps after 1 ns of CLK low
       and 375.1 ps after 3 ns, which moves its imbalance by 4 points, so
       the balance verdict turned on a stimulus the plan did not fix.
     - high
     - Every measured edge follows CLK phases of at least 3 ns with D
       settled, and doubling the phases moves the delay by less than 0.5 %.
     - The sweep and the recheck run at 3 ns phases, and the recheck runs
       every corner again at doubled phases and fails at a shift of 0.5 %
       (tests/recheck.test). ``make recheck`` for the three drawn cells at
       commit 1353786: the largest shift is 0.234 % (the dual-threshold
       LRFF's fall at ss_100C_1v60). The characteriser measures every
       table edge after 4 ns of CLK high and low, and every search trial
       after 3 ns phases (tests/char.test, ``char-table-1``).
   * - T3
     - A width cut that moves no limited figure would stand on the pending
       list forever, so a random draw's score would become a gate.
     - medium
     - A survivor that moves no limited figure is named equivalent with its
       figures and gets no row.
     - ``make draw-20261220`` on the CDL of commit 1353786, and again on
       the CDL at the swept widths (commit 042ed72, patches written again
       at commit e5f8982): both times m07 and m10 are caught by the hold
       bench's per-node floating row, m08 keeps its draw:20261220:m08 row,
       and m01, m03 and m06 are named equivalent in the LRFF design note
       (Fault draw) with the second run's figures.
   * - T4
     - The TCFF work item said its device table had been compared with the
       paper's circuit figure, which no document the project holds contains.
     - low
     - The item says the figure was read in a public copy of the paper that
       is not among the references.
     - The TCFF's work item says so. Not yet covered here, part not built.
   * - T5
     - From the template's own figures the TCFF's best width is 8.10 um
       against a budget of 8.16 um, with nothing left for unequal widths,
       split gates or met2 crossings.
     - medium
     - The budget stays at 24 sites, and the drawing needs gate contacts
       moved off the links or staggered halves; a miss stays on the
       pending list with its width.
     - Not yet covered, part not built.
   * - T6
     - D leaves a stored 1 and returns while CLK is low: MNY and MN9 share
       F, Y drains to S and 0 is captured.
     - high
     - MN9 gets its own clocked footer, MNF9.
     - ``make d-return``
   * - T7
     - Q transitions at 0.5 fF read 5 to 9 % slow: ngspice's default
       chgtol outweighs the cell's node charge, so Gear's steps stay long
       across Q's edge.
     - medium
     - chgtol = 3e-16 C, and setup and hold bisected to 1.2 ps.
     - ``make resimulate``
   * - T8
     - At ss and 1.6 V the flip-flops need more setup and CLK-low time at
       25 C and -40 C than the ss_100C_1v60 library gives.
     - medium
     - The characterisation note and the README say so.
     - None, trial runs outside ``make``.
   * - T9
     - D falls inside the dual-threshold LRFF's published hold: DB floats
       part-way up, MN2 drains M, and Q is lost while CLK stays high after
       the trial passed.
     - high
     - Every search trial judges Q 12 ns after its edge.
     - ``make resimulate``
   * - T10
     - MN9's own footer sped up the capture of 1 alone, and both LRFF
       cells missed 5 % at ff_n40C_1v95 and tt_n40C_1v80.
     - medium
     - Sweeps widen MNY and narrow MP6 at today's CLK charge and CLK-low
       width.
     - ``make balance``

S1. Short through the M repair
------------------------------

The decks hold the candidate of the first derivation run with nfets at
0.42 um, pfets at 0.84 um, L = 0.15 um and 5 fF on Q, at tt, 1.8 V and 25 C.
Two repairs are added to it. NM (M to F, gate MB) is the 20-device repair of
R11. In the 21-device alternative NM drains into its own node G instead, and
NG (G to VGND, gate CLK) is its footer. Each state is reached by capturing the
opposite value, then the stored value twice, and then stopping the clock and
moving D 0.5 ns after the last rising edge. The supply current is the average
of VPWR's current from 0.9 us to 1.0 us.

With CLK = 0 and D = 0 the DC operating point of the 20-device cell draws
57.3 uA, with M at 0.21 V and F at 0.40 V. The current also pulls Y low enough to turn PS on, and PS then lifts S from
X against N7 and NW. A stored 1 is lost. Q falls through half VDD 3.7 ns after
D falls, so the cell cannot hold a 1 while CLK is low and D = 0.

.. list-table:: Supply current in the eight hold states (nA)
   :header-rows: 1

   * - CLK, D, stored Q
     - 19 devices
     - 20 devices (NM to F)
     - 21 devices (NM to own footer)
   * - 0, 0, 0
     - 0.43
     - 57280
     - 0.43
   * - 0, 0, 1
     - 0.64
     - 57280 (Q lost)
     - 0.64
   * - 0, 1, 0
     - 0.65
     - 0.66
     - 0.65
   * - 0, 1, 1
     - 0.84
     - 0.84
     - 0.85
   * - 1, 0, 0
     - 0.65
     - 0.64
     - 0.65
   * - 1, 0, 1
     - 0.64
     - 0.64
     - 0.64
   * - 1, 1, 0
     - 0.85
     - 0.85
     - 0.85
   * - 1, 1, 1
     - 0.64
     - 0.64
     - 0.64

The 21-device cell draws the same current as the candidate in every state,
and M, MB, S and Q end within 0.1 mV of their rails. It also fixes something in
the candidate. With CLK = 1, D = 1 and Q = 0 stored, the candidate's M is
at -0.15 V 1 us after D rises, because nothing but leakage holds it. The 21-device cell holds M at 0 V in that state. G
floats while CLK is low. It is the inner node of a series stack and drives no
gate. The missed-setup and power-up routes of R11 were not run on either
repair.

S2. Static hold with D against the stored value
-----------------------------------------------

The deck holds three copies of cinder_tgff_1b taken from its CDL. One is
intact, one has its slave feedback gate (MN11/MP11) removed and one has its
master keeper gate (MN7/MP7) removed. Each copy loads 1 with capture cycles,
stops the clock, moves D at 7.5 ns and holds for 1 ms. The error is Q's
largest distance from VDD as a share of VDD. The runs are at tt and 1.8 V.
They were run at 125 C as well as 25 C, because at 25 C the leakage through an
open slave is too small to move Q within 1 ms.

.. list-table:: Q error over 1 ms after the clock stops, stored 1 (% of VDD)
   :header-rows: 1

   * - Clock stopped
     - Cell
     - D
     - 25 C
     - 125 C
   * - low
     - slave feedback removed
     - 1
     - 0.000
     - 0.000
   * - low
     - slave feedback removed
     - 0
     - 0.001
     - 100 (Q lost at 124 us)
   * - low
     - intact
     - 1
     - 0.000
     - 0.000
   * - low
     - intact
     - 0
     - 0.004
     - 0.004
   * - high
     - master keeper removed
     - 1
     - 0.000
     - 0.000
   * - high
     - master keeper removed
     - 0
     - 100 (Q lost at 224 us)
     - 100 (Q lost at 0.75 us)
   * - high
     - intact
     - 1
     - 0.000
     - 0.000
   * - high
     - intact
     - 0
     - 0.000
     - 0.000

With D equal to the stored value, both opened copies pass at both
temperatures. With D against it, the missing master keeper fails at 25 C and
the open slave fails at 125 C. At 25 C the open slave node only drops from
1.80 V to 1.61 V in 1 ms. The static-hold rows hold at every corner, so a
missing slave keeper is still caught at the hot corners, but only with D
against the stored value. The planted feedback-cut fault of the LRFF depends
on this bench, so the bench must run all eight states before that fault can be
expected to fail.

S3. Register rows and spine skew
--------------------------------

Moving the driver to row 4 puts the bits on an even 3.40 um pitch and feeds
the spine from one end. We estimated what that costs with an Elmore sum. One
bit of met2 spine is 3.40 um / 0.14 um = 24.3 squares, or R = 3.0 ohm at
0.125 ohm per square, and each bit loads it with C = 3 to 4 fF.

Fed from row 4, bit 0 sees R(4C + 3C + 2C + C) = 10RC and bit 3 sees 4RC,
which is a skew of 6RC = 0.055 to 0.073 ps. Fed from the middle row, the outer
bits see 3RC and the inner bits 2RC, which is a skew of RC = 0.009 to
0.012 ps. End feeding adds about 0.05 ps, well under the 1 ps offset row and
the 1.5 to 2 ps that the moved-via fault must produce. Nothing was simulated
for this case.
