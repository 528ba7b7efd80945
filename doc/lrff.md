# LRFF reconstruction

cinder_lrff_1b is our reconstruction of the logically reduced single-phase flip-flop (LRFF) of Lin et al. (IEEE Trans. VLSI Systems 25(11), 2017), which the dual-threshold paper describes in its section II. The published schematic is not in any document we hold, so the circuit is derived here from Kawai's TCFF and then repaired where our benches showed faults. It is a positive-edge D flip-flop with CLK as its only clock. No inverted clock exists anywhere in the cell.

The reconstruction has 24 devices, not the published 19. Five of them see the clock, against the TGFF's twelve. The three repairs that cost the five extra devices are described below with the runs that forced them, and the count stays open on the pending list. One more row of the requirement table is missed, because DB floats in one hold state. That is also on the pending list, with the device that would close it and what the device costs.

## Circuit

Node names are ours. Devices are listed as drain, gate and source. The widths are in the CDL.

| Group | Devices |
|---|---|
| input stage | MP1 DB-D-X, MN1 DB-D-VGND |
| master | MP2 M-DB-Y, MN2 M-DB-VGND |
| master inverter | MP6/MN6, M to MB |
| M hold | MNM M-MB-G, MNG G-CLK-VGND |
| shared pull-ups | MP3 X-M-VPWR, MP4 Y-MB-VPWR, MP5 X-CLK-Y |
| hold and write | MNX X-CLK-MB, MNY Y-MB-F, MNF F-CLK-VGND, MN9 S-M-F9, MNF9 F9-CLK-VGND, MPS S-Y-X, MNW W-Y-VGND |
| slave keeper | MP7 S-QK-X, MN7 S-QK-W, MPK/MNK, S to QK |
| output | MP9/MN12, S to Q |

The clocked devices are MP5, MNX, MNF, MNF9 and MNG. The storage nodes are M, MB, S and QK, and Q follows S through the output inverter.

## Operation

While CLK is low, MP5 joins X to Y, and MP3 or MP4 holds both at VPWR whichever value M has. The master is then transparent. DB is the inverse of D and M follows D. The clocked devices MNX, MNF, MNF9 and MNG are off, so the slave is isolated from the master. MNY and MN9 each end on a footer of their own (F and F9), so no path joins Y to S. S holds its value through MP7 from X, or through MN7 and MNW to VGND (Y is high, so MNW is on), and QK is the inverse of S.

At the rising edge the master's value is written into the slave.

- With M = 1 (capture of a 1), MB is low. MNX pulls X down to MB, so MP3's node is no longer a source for MP1, and DB can't rise if D falls. MN9 pulls S low through MNF9, and Q rises. MP7's source is X, which is already low, so MN9 meets no pull-up.
- With M = 0 (capture of a 0), MB is high. MNY pulls Y low through MNF, which turns MPS on, and MPS lifts S from X (held at VPWR by MP3). Y low also turns MNW off, which opens MN7's path to VGND, so the write meets no pull-down. Q falls.

While CLK stays high, D is ignored because the master's pull-up source is low. With M = 1 that is X (for DB), and with M = 0 it is Y (for M). With M = 0, MNM and MNG also hold M at VGND, so a D that rises during the high phase can't lift M through MP2.

## Derivation

The TCFF (cinder_tcff_1b, 21 devices, three clocked) is the starting point. A first derivation run produced a 19-device candidate by five reductions, each of which our benches keep.

1. The TCFF's two footers (N5 and N11) become one, MNF, which only MN9 (gate M) and MNY (gate MB) reach. The sneak path of a plain footer merge (S, N9, footer, N4, DB) does not exist. But while M passes mid-rail both gates conduct, and F then joins Y to S, so the cell takes this step back (the third repair below).
2. N4 is replaced by MNX, which drains X into MB while CLK is high and M = 1. DB can then never be pulled up and X never floats.
3. N3 is replaced by MNY, which pulls Y low through the footer while CLK is high and M = 0, so MP2 can't raise M and Y never floats.
4. The slave's second inverter (P8, N8) is removed. In the candidate, the output inverter closed the slave loop with Q fed back to MP7 and MN7.
5. N10 is replaced by MPS, which writes S high from X while Y is low. MNW opens MN7's path to ground at the same time, so the write meets no device held on against it.

These reductions were tried in the first derivation run and failed, and we did not try them again. Merging N5 and N11 into one footer that every pull-down shares opens the sneak path above. Writing the slave only by pulling X or Y low through a pfet leaves the node near a pfet threshold. Taking Q straight from SB puts the load on a storage node. Splitting MP5 into two clocked pull-ups costs a clocked device.

The candidate had three faults that our benches show. The first two cost two devices each to repair, and the third one.

**M near a pfet threshold (R11).** When D rises just too late for the edge, the candidate correctly keeps 0, but M is partly charged. With CLK high and D = 1, MN2 is off and M can discharge only through MP2 into Y, which stops at a pfet threshold. The design review found M at about 0.58 V, MN9 partly on and the cell drawing about 300 nA (R11 in the design review table). The repair holds M low while CLK is high and MB is high. A single nfet from M to F gated by MB shorts the supplies while CLK is low and D = 0 (through MP3, MP5, MNY and MN2, the second review's case S1), so the nfet gets a clocked footer of its own, MNM and MNG, as the TCFF's N3 and N5 do. This costs setup time for a captured 1, because MNM pulls against M while M is still rising at the edge. The setup section of the study results gives the figures.

**Capture undone at the falling edge (R10).** In the candidate, Q fed the slave keeper. A capture of 0 over a stored 1 lifts S through MPS, but while Q has not yet fallen, MN7 is still on. When CLK falls, MNW turns back on and MN7 pulls S back before Q could turn MN7 off. A separate keeper inverter (MPK, MNK) driving QK takes the load out of the loop. The table gives the CLK-high width that a capture needs, with the same widths in both cells (the study of commit 22b9b0e).

| Cell | Corner | 5 fF (ps) | 50 fF (ps) | 160 fF (ps) |
|---|---|---|---|---|
| keeper inverter on S (adopted) | tt_025C_1v80 | 80 | 80 | 80 |
| keeper inverter on S (adopted) | ss_100C_1v60 | 140 | 140 | 140 |
| keeper fed from Q | tt_025C_1v80 | 80 | 500 | 2000 |
| keeper fed from Q | ss_100C_1v60 | 120 | 800 | 3000 |

Each figure is the worse of the two directions. The kit's dfxtp_1 publishes 169 ps at tt and 375 ps at ss, with a max_capacitance of 0.162 pF. The tables will claim up to 160 fF, so the adopted cell's min_pulse_width is the 160 fF figure.

We also measured one alternative to the footered M hold. A single nfet from M to Y gated by CLK holds M at Y while CLK is high. Y is low when M = 0 and high when M = 1, so the nfet pulls M towards its own value and helps whichever way M resolves at the edge. It is off while CLK is low, so the S1 path can't form. That variant has 23 devices with MN9's own footer and setup close to the candidate's. It is kept in study/variants with its figures in the study results. It changes the reviewed plan, so it is not adopted until it has had the same review.

**Y joined to S while CLK is low (T6).** While CLK is low with Q = 1, MN7 and MNW hold S low. When D falls after CLK falls and rises again before the edge, M charges from 0 through MP3, MP5 and MP2. As M passes mid-rail, MN9 (gate M) conducts while MNY (gate MB) still does, so a footer node that the two share joins Y to S. Y is pulled towards S, MP3 weakens as M rises, M stalls near mid-rail and the edge writes 0. MN9 therefore has a clocked footer of its own, MNF9, as the TCFF's N11 is. F meets only MNY and F9 only MN9, so no path joins Y to S while CLK is low. The fifth clocked device and the met2 wire that brings CLK to it raise CLK's pin capacitance to 7.63 fF at tt (characterisation note). `make d-return` (char/d_return.tcl, part of `make test`) runs the case on the extracted cells beside a plain capture at the same time, and the same with the values swapped: at ss_100C_1v60 over 18 mismatch seeds with D back at the published setup, and with the nominal ss devices at -40 C and 1.6 V with D back 4 ns before the edge after 30 ns of CLK low. Both cells capture right in every case (make d-return on the cells of commit 0821dae and the Liberty of commit 22b9b0e).

**DB in one hold state.** With CLK high, D = 0 and a stored 1 (c1d0q1), MNX pulls X down to MB, which is low. MP1 then has no gate drive towards a node at 0 V, and MN1 is off, so DB is held only by leakage. DB drives MP2 and MN2, so the floating-node row misses. Both leakage paths of DB lead to nodes at 0 V, and the operating point leaves DB at 43 mV at tt and 3 mV at ss, far below MN2's threshold. The TCFF holds DB in the same state with N4 into its master footer. The LRFF already has that footer (G), so one nfet MND from DB to G, gated by M, would close the row. That 25-device cell is kept in study/variants and runs in the setup bench. At equal sizes its capture-0 setup is 140 ps at tt and 202 ps at ss, against the TCFF's 136 ps and 196 ps, so it trades the floating-node miss for a setup miss. At the LRFF's widths it costs 56 ps of setup for a captured 1 at tt and at ss (study of commit 22b9b0e). The hold bench was not run on it, so that MND holds DB is known by reading the circuit only. We keep 24 devices and list the miss.

## Feedback node

The slave keeper's feedback node is QK, the output of MPK and MNK, which drives the gates of MP7 and MN7. It is the node that the planted fault lrff_feedback_cut cuts. With QK cut, S has no keeper while CLK is low, and only the static-hold bench with D moved against the stored value can catch the loss.

## Fault draw

Ten single faults were drawn at random (seed 20261220) into copies of cells/cinder_lrff_1b.cdl, each a gate, drain or source moved, a device deleted, a type flipped or a width cut, and run through the study's function, hold, capture and setup benches at tt. Four were caught. The six that survived are kept as patches in tests/faults/draw_20261220, which generate.tcl there writes from the current CDL, and `make draw-20261220` runs the four benches at tt on a copy of the project with each patch applied. It prints one line per fault, the bench and row that caught it or the figures that moved. The figures below are from one run of it on 2026-12-20, on the CDL at the swept widths (commit 042ed72, patches written again at commit e5f8982). A first run, on the CDL of commit 1353786, gave the same verdicts. The patches were written again against the CDL with MN9's own footer (commit 0821dae), and the draw has not been run on that CDL.

Two of the six were hidden behind the floating row's listed miss, because the row already failed on DB in c1d0q1. The hold bench now judges each floating net in each state, and a net fails the row unless signoff/pending lists it for that cell, corner and state. The list holds DB in c1d0q1 at tt and ss, so the clean cell reads known miss, and both faults now fail the row. Two caught faults that stop every capture of 0 (MNY deleted, and MPS's drain moved to VPWR) had also stopped the function bench with a simulator error, because Q never crossed and ngspice reports the failed measure as an error. The bench now gives a failing function row with Q's level at the samples instead.

| Fault | Change | Result at tt |
|---|---|---|
| m07 | MNG deleted | caught by the floating row, M floats at 14 mV in c1d1q0 |
| m10 | MP7's gate moved from QK to VPWR | caught by the floating row, S floats at 1.80 V in c0d0q0 and c0d1q0, and capture-1 setup at equal sizes grows from 186 to 266 ps against the TCFF's 270 ps |
| m08 | MPS's source moved from X to VPWR | survives, clock-to-Q fall 137.2 to 113.6 ps at the CDL's widths |
| m01 | MP2 cut from 0.84 to 0.42 um | survives, equivalent |
| m03 | MP4 cut from 0.84 to 0.42 um | survives, equivalent |
| m06 | MP1 cut from 0.84 to 0.42 um | survives, equivalent |

With its source on VPWR, MPS lifts S straight from the supply rather than through MP3 and X, so the capture of 0 gets faster. The cell still works, but its fall edge drops to 113.6 ps while its rise stays at 154.4 ps, an imbalance of 30 % at tt on the schematic, against 12.5 % for the clean schematic at the same widths. No study row judges balance. The balance row of the sign-off would, and its edges bench is not written yet, so m08 stays on the pending list.

We count the three width cuts as equivalent faults. Each passes every row of the four benches with room to spare. The study's setup row compares the cells at equal sizes, so a width cut can't reach it, and the setup at the CDL's widths that the cuts do move is reported without a limit. The hold currents follow each narrower device's own off current, and the dc_path row's limit follows them, so the row's worst state stays under half its limit.

| Fault | Setup, capture 1 (ps) | Setup, capture 0 (ps) | Clock-to-Q rise (ps) | Clock-to-Q fall (ps) | Largest Q swing (mV) | dc_path row (nA) | Hold supply that moves most (nA) |
|---|---|---|---|---|---|---|---|
| none | 208 | 126 | 155.5 | 137.2 | 13.7 | 0.725 against 2 x 0.937 | |
| m01, MP2 | 250 | 110 | 156.0 | 135.9 | 16.5 | 0.550 against 2 x 0.563 | c0d0q0, 0.237 to 0.038 |
| m03, MP4 | 218 | 124 | 154.4 | 135.7 | 15.2 | 0.725 against 2 x 0.738 | c1d0q0, 0.342 to 0.143 |
| m06, MP1 | 208 | 142 | 155.2 | 138.3 | 13.5 | 0.725 against 2 x 0.937 | c0d1q0, 0.448 to 0.249 |

The setup and clock-to-Q figures are the setup bench's at the CDL's widths, and the other figures come from the function and hold benches. The ratioed-write figure stays at 12.4 to 12.5 %. The pulse-width bench and the balance rows at the other corners were not run on the width cuts.

## Dual-threshold variant

cinder_lrffdt_1b is the same netlist with each device either fast (nfet_01v8_lvt, pfet_01v8) or slow (nfet_01v8, pfet_01v8_hvt). SKY130 has no high-threshold nfet, so a slow nfet is the ordinary nfet_01v8. Each device is made slow alone in a cell that is otherwise all fast, and it stays fast if that pushes either clock-to-Q edge by more than 2 % at tt or ss. The device types section of the study results lists the push-out of every device and the choice.

The assignment makes 16 of the 24 devices slow. The eight that stay fast are MP3, MNY, MNF, MN9, MNF9, MPS, MP9 and MN12, which are the two write paths of S and the output inverter. The clocked devices MP5, MNX and MNG are slow, because their slow types move neither clock-to-Q edge by more than 2 %. At the LRFF's widths, the fast nfets made the dual-threshold cell's falling edge faster than its rising one, 141.3 ps against 128.6 ps at tt (9.4 %) and 223.6 ps against 195.3 ps at ss (13.5 %, study of commit 3c1c306), so it missed the 5 % balance row on the schematic. Its balance needs widths of its own, which this study does not give it. The sweep on its extracted netlist has since picked them (dual-threshold LRFF sizing report), the study now slows each device on the cell's own netlist and widths, and the assignment is the same. The cell is drawn at those widths: MPS 1.05, MP3 1.26, MN12 0.84, MP5 0.70 and MP2 1.26 um, against the LRFF's MPS 1.26, MP3 1.26, MN12 0.84, MP5 0.63 and MP2 0.84 um. Drawn with MN9's own footer, it reads 14.98 % worst at ss_100C_1v60 (dual-threshold LRFF balance on the drawn cell, commit 88eecfd), and the row stays on the pending list. Its schematic at these widths reads 140.3 ps against 118.5 ps at tt and 232.5 ps against 180.1 ps at ss (device types section, study of commit 22b9b0e); the sweep balanced the extracted cell, whose wiring the schematic lacks.

The supply current of each hold state after a normal capture shows what the slow devices save (nA, the study of commit 22b9b0e, both cells at their swept widths).

| Cell | Corner | c0d0q0 | c0d0q1 | c0d1q0 | c0d1q1 | c1d0q0 | c1d0q1 | c1d1q0 | c1d1q1 |
|---|---|---|---|---|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | 0.237 | 0.725 | 0.448 | 0.936 | 0.342 | 0.622 | 0.550 | 0.625 |
| cinder_lrffdt_1b | tt_025C_1v80 | 0.017 | 0.291 | 0.019 | 0.292 | 0.022 | 0.315 | 0.020 | 0.317 |
| cinder_lrff_1b | ss_100C_1v60 | 1.631 | 4.562 | 3.022 | 5.949 | 2.482 | 4.023 | 3.872 | 4.024 |
| cinder_lrffdt_1b | ss_100C_1v60 | 0.127 | 1.789 | 0.128 | 1.786 | 0.128 | 1.805 | 0.128 | 1.805 |

In the states with a stored 1 the dual-threshold cell still draws about 0.3 nA at tt, nearly all of it through one fast pfet that is off with the whole supply across it, MPS while CLK is low and MP3 while CLK is high. The state names give CLK, D and the stored Q (c1d0q1 is CLK high, D low, Q high).

## CLK-low width

When CLK falls with D high over a stored 0, Y and M both start at VGND and charge from VPWR through MP3, MP5 and MP2 in series. MP3's gate is M itself, so the pull-up weakens as M rises, and M is finished only once MB has fallen far enough for MP4 to take over Y. A capture of 1 therefore needs a much longer CLK-low phase than a capture of 0, for which MN2 alone discharges M. One copy of the bench at ss_100C_1v60 with M, Y and MB saved (a separate run on the drawing of commit 1353786, not part of `make clock-low`) shows the order. Y reaches 1.1 V within 200 ps of the falling edge, M stops near 1.0 V (VDD less a pfet threshold) about 600 ps after it, and MB is still at 0.5 V when CLK rises after 850 ps.

A capture alone is not a safe width, because a master that is only partly written makes the capture late. The least CLK-low width is the shortest CLK-low phase, with D settled before it, after which clock-to-Q stays within 10 % of its settled value. It is taken for a capture of 1 over a stored 0 and of 0 over a stored 1, and settled means after phases of 3 ns.

`make clock-low` runs sizing/clock_low.tcl on the extracted netlists, one ngspice session per cell and corner. Each session holds 82 copies of the cell, each with a CLK and a D of its own. A copy makes two loading captures with 3 ns of CLK low and high, D moves to the new value halfway through the second high phase, and CLK then stays low for the copy's width before the capture edge and 3 ns of CLK high. The widths run from 100 to 2050 ps in steps of 50 ps for each value, and one more copy per value with 3 ns of CLK low gives the settled clock-to-Q. A copy has captured when Q is within 10 % of the new rail at the end of its high phase and again at the end of the run. The figure for each value is the least width from which every wider step captures with clock-to-Q within 10 % of settled, and the figure for both is the longer of the two. Clock transitions are 50 ps (20 % to 80 % of a straight ramp), Q carries 5 fF, and the simulator options are the sign-off's.

| Cell | Corner | Least CLK low, capture of 1 (ps) | Capture of 0 (ps) | Both (ps) | First capture of 1 (ps) | First capture of 0 (ps) | Settled clock-to-Q, 1 / 0 (ps) |
|---|---|---|---|---|---|---|---|
| cinder_tgff_1b | tt_025C_1v80 | 200 | 250 | 250 | 200 | 250 | 307 / 311 |
| cinder_tgff_1b | ss_100C_1v60 | 300 | 350 | 350 | 250 | 350 | 451 / 447 |
| cinder_lrff_1b | tt_025C_1v80 | 600 | 450 | 600 | 500 | 300 | 243 / 273 |
| cinder_lrff_1b | ss_100C_1v60 | 900 | 700 | 900 | 700 | 450 | 379 / 435 |
| cinder_lrffdt_1b | tt_025C_1v80 | 650 | 600 | 650 | 550 | 350 | 221 / 246 |
| cinder_lrffdt_1b | ss_100C_1v60 | 1050 | 950 | 1050 | 850 | 550 | 337 / 392 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 250 | 250 | 250 | 200 | 250 | 323 / 325 |
| sky130_fd_sc_hd__dfxtp_1 | ss_100C_1v60 | 400 | 450 | 450 | 350 | 400 | 524 / 538 |

At ss the LRFF needs 900 ps of CLK low, against 350 ps for the TGFF and 450 ps for dfxtp_1. The dual-threshold cell needs 1050 ps, because MP5 and MP2 in its chain are slow pfets. In every LRFF row the first capture of 1 comes 100 to 200 ps earlier than the rule allows, and it is late there.

The LRFF rows are the cells redrawn at the swept widths, with MN9's own footer (commit 0821dae). The cells sized again since, with MNY wider and MP6 narrower (commit 7011a32), have not been run on this bench; their sweeps checked only that each still meets the rule after 900 and 1050 ps at ss. Before the redraw (commit 1353786) the same bench read 850 ps for the LRFF and 1000 ps for the dual-threshold cell at ss, 550 and 650 ps at tt, and after 650 ps of CLK low at ss the LRFF's clock-to-Q was 572 ps against 375 ps settled. The sweeps kept only picks that met the rule after 850 and 1000 ps on the netlist of the old drawing with the widths scaled in place, but the redrawn cells need 50 ps more, so the redraw breaks that part of the sweep's rule. MP5 went from 0.84 to 0.63 um in the LRFF and to 0.70 um in the dual-threshold cell, which the sweep chose for CLK charge. dfxtp_1's netlist from `signoff extract` holds capacitance only, while ours hold wire resistance as well. A run writes every step's clock-to-Q into build/clock_low/clock_low.md.

A hand estimate agrees with the bench. We take the Elmore time constant of the chain, with each pfet's switching resistance 3/4 VDD/Idsat at ss (7.5 kΩ for MP3 at 1.26 um, 15.7 kΩ for MP5 at 0.63 um and 11.4 kΩ for MP2 at 0.84 um) and the capacitance of Y (7.2 fF) and M (8.3 fF) from the extracted netlist, counting wiring, gate oxide and junctions at zero bias. That gives 453 ps, and the 2.3 time constants (ln 10) that M needs to come within 10 % of VDD give 1040 ps, against the bench's 900 ps. On the drawing of commit 1353786 the same estimate gave 837 ps against the bench's 850 ps (10.7 kΩ for MP3, 11.4 kΩ for MP5 and MP2, 6.0 fF on Y and 6.9 fF on M). The unit test holds the two within a factor of 1.5 of each other, from the figures in tests/cases/clock_low_hand.txt, which `tclsh sizing/clock_low.tcl -hand` wrote for the cell of commit 0821dae. We first tried the linear on-resistance, from the same kind of operating point with 50 mV across each pfet (5.4 kΩ for MP3 and 5.8 kΩ for MP5 and MP2), with M's capacitance alone. That gives a time constant of 117 ps and misses the bench by a factor of three even at 2.3 time constants, because Y must charge as well and over most of the swing each pfet carries less current than its linear on-resistance suggests.

The TGFF and dfxtp_1 rows come from one run of `make clock-low` on 2026-12-20, on the cells drawn at commit 1353786, with sizing/clock_low.tcl not yet committed. That run took 67 minutes with two sessions at once, 19 to 24 minutes for each session of our cells and about 3 minutes for each of dfxtp_1, at 1.3 to 1.6 GB each. The LRFF rows come from `tclsh sizing/clock_low.tcl -cells "cinder_lrff_1b cinder_lrffdt_1b" -corners "tt_025C_1v80 ss_100C_1v60" -count 22 -first 200 -jobs 2` on the cells with MN9's own footer (its report names commit 7e62582; the cells are those of commit 0821dae), which steps CLK low from 200 to 1250 ps and took 21 minutes, and the hand figures from `tclsh sizing/clock_low.tcl -hand` after it.

## Requirements

The table gives every row of the requirement table at tt_025C_1v80 and ss_100C_1v60 on the schematic, for the LRFF and beside it the TCFF. Every figure comes from one run of `make study` at commit 22b9b0e, on 2026-12-21, with the cells at their swept widths and MN9's own footer. The study results hold each bench's method and its full tables. The balance row's figures come from the LRFF sizing report and the LRFF balance on the drawn cell, both on the extracted netlist.

| Requirement | Bench | LRFF, tt | LRFF, ss | TCFF, tt | TCFF, ss |
|---|---|---|---|---|---|
| 19 transistors | count | miss, 24 | | 21 | |
| CLK the only clock | count | pass | | pass | |
| fewer clocked devices than the TGFF's 12 | count | pass, 5 | | 3 | |
| positive-edge function over D offsets | function | pass | pass | pass | pass |
| Q still while CLK is low and at the falling edge | function | pass, 0.7 % of VDD | pass, 7.8 % | pass, 1.8 % | pass, 4.7 % |
| no floating gate or storage node | hold | miss, DB in c1d0q1 | miss, DB in c1d0q1 | pass | pass |
| storage nodes within 10 % of a rail, however reached | hold | pass | pass | pass | pass |
| CLK-high width at 160 fF within min_pulse_width | pulse | pass, 80 ps | pass, 140 ps | pass, 90 ps | pass, 160 ps |
| no ratioed write | capture | pass, 12.5 % | pass, 11.2 % | pass, 8.6 % | pass, 6.9 % |
| no DC path in a hold state | hold | pass, 0.73 against 1.87 nA | pass, 5.95 against 15.5 nA | pass | pass |
| setup shorter than the TCFF's at equal sizes, capture 1 and 0 | setup | pass, 184 and 110 ps | pass, 312 and 158 ps | 270 and 136 ps | 452 and 196 ps |
| balance within 5 % at the five corners | sizing sweep and recheck, extracted | miss, 7.22 % worst drawn (tt_125C_1v80), within 5 % at ss_100C_1v60, ff_n40C_1v95 and tt_n40C_1v80 | | not sized | |

The figure beside a ratioed-write verdict is the current of the device that fights the write at S's midpoint, as a share of the writer's. The capture section of the study results explains why that and not the supply current decides the row.

One figure was checked against a hand calculation. In c0d0q0 at tt, reading the circuit gives three pfets that are off with the whole supply across them, MP2 (0.84 um), MPK and MP9 (0.42 um each). Their lone off currents are 211.2, 12.6 and 12.6 pA, which sum to 236.4 pA, and the cell draws 236.7 pA at its operating point. The unit test of the hand check repeats that comparison on every run of the tests.

`make study` runs every bench and writes the study results again. It is slow and not part of `make test`, whose unit tests cover the benches' parsing and judging. The run above took 19 minutes under `make -j2 study` with STUDY_JOBS at its default of 2, so up to four ngspice sessions at once on the two cores.
