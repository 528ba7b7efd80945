# cinder-slice

cinder-slice is a register library for SKY130 built as pitch-matched datapath slices. A bit is a strip 3.40 um tall (ten 0.34 um tracks). Bits stack on that pitch, mirrored so that neighbours share a met1 rail and an n-well, and the clock runs vertically on met2 through every bit. The same slice is built in four flip-flop topologies (TGFF, TCFF, LRFF and a dual-threshold LRFF), every layout is extracted, and the topologies are compared against the kit's sky130_fd_sc_hd__dfxtp_1.

Every layout is hand-placed Magic Tcl. Each script lists its devices in runs of shared diffusion and its met1 wires, and layout/place.tcl computes every coordinate from the rule table in rules/template.tcl: gates at the kit's contacted pitch of 0.46 um where the rules allow it, li1 for local wiring. No placer, router or kit cell is involved. The slice template note describes the drawing.

## Set-up and use

On a fresh Debian machine with the chip tools and the sky130A kit under `PDK_ROOT`, these two commands do everything:

    scripts/setup.sh && make    # install what is missing, then build every view, the extracted netlists, Liberty, Verilog and the routed block
    .ci/run                     # install what is missing, then run the tests and the whole sign-off

scripts/setup.sh installs the Debian packages that the build calls directly (tcl and make) where they are missing. It runs apt-get through sudo only when it is not run as root, so it also works on a machine that has no sudo. `make test` is the test command that CI runs. It runs the unit tests, rebuilds every cell from source, extracts them, characterises the flip-flops and writes their Liberty and Verilog, runs `make d-return`, `make resimulate` and `make balance`, places and routes the demonstration block and runs `signoff run signoff/cinder.toml` whole.

The project needs the sign-off command `signoff`, installed on the machine (read `signoff help`). It judges DRC, abutment, LVS, parasitics, LEF, originality, the routed block, the models and the specification rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in signoff/pending, which CI prints, and no release is cut while that list holds a row.

Other tools used where they lie on the machine: tclsh 8.6 with tcltest, Magic with the kit's sky130A technology, OpenROAD, ngspice, KLayout and netgen (through `signoff`).

## Cells

| Cell | Contents | Size (um) | Transistors | Clocked |
|---|---|---|---|---|
| cinder_tgff_1b | transmission-gate master-slave D flip-flop, one bit | 9.18 x 3.40 | 24 | 12 |
| cinder_lrff_1b | logically reduced flip-flop, our reconstruction, one bit | 11.22 x 3.40 | 24 | 5 |
| cinder_lrffdt_1b | the LRFF with its fast nfets in LVTN and slow pfets in HVTP and widths of its own, on the LRFF's floorplan and width | 11.22 x 3.40 | 24 | 5 |
| cinder_endtap | end-cap tap slice, one bit tall (LEF CLASS CORE WELLTAP) | 1.02 x 3.40 | 0 | 0 |
| cinder_fill_1, _2, _4, _8 | filler slices of one, two, four and eight sites (CLASS CORE SPACER), rails and n-well only | 0.34, 0.68, 1.36, 2.72 x 3.40 | 0 | 0 |

Sizes come from the LEF that the views step writes, and counts from `make count`. The LEF of every cell gives each signal pin on met2 alone and puts the rest of the pin's metal under OBS, so that a router lands on the pins' met2 and never on li1 inside a cell. The fillers' n-well reaches past the sides of the one- and two-site cells to the kit's least n-well width, so each passes DRC alone and merges with its neighbours' in a row. The other cells of the release are listed in signoff/pending until they are built.

Both LRFF cells are 33 sites wide against the budget of 24, and stay on the pending list with their width (slice template note). They are drawn at the widths that the sizing sweep picked on their extracted netlists, with the widest pfets in two fingers each; a transistor count gives the schematic's devices, and LVS merges the fingers again. One more cell exists as a schematic only, for the LRFF study. It is not drawn yet and is not in the sign-off configuration.

| Cell | Contents | Transistors | Clocked |
|---|---|---|---|
| cinder_tcff_1b | topologically compressed flip-flop, the study's reference | 21 | 3 |

The LRFF has five devices more than the published 19. The LRFF design note explains why, and the count stays on the pending list.

| Port | Direction | Layer | Place |
|---|---|---|---|
| D | input | met2 | 0.17 um inside the left side |
| CLK | input | met2 | spine, 1.19 um from the left side |
| Q | output | met2 | 0.17 um inside the right side |
| VPWR, VGND | supply | met1 | rails centred on the top and bottom edges |

## Make targets

| Target | What it does |
|---|---|
| `make` | views, extraction, Liberty, Verilog and the routed block |
| `make views` | runs each layout script in Magic and writes build/mag, build/gds, build/lef and build/ext |
| `make extract` | `signoff extract`, the netlists with parasitics that characterisation uses |
| `make char` | characterises the three flip-flops at tt_025C_1v80 and ss_100C_1v60 on their extracted netlists, one ngspice session per cell and corner under build/char (char/char.tcl) |
| `make lib` | the characterisation, then one Liberty library per corner in build/lib (char/liberty.tcl); lib/ holds committed copies. The ss_100C_1v60 library does not bound the flip-flops below 100 C, where at ss and 1.6 V they need more setup and CLK-low time, so a design that runs colder needs its own margin (characterisation note) |
| `make verilog` | each flip-flop's model from cells/CELL.v with a specify block from the tt Liberty, in build/verilog (char/verilog.tcl); verilog/ holds committed copies |
| `make d-return` | each flip-flop's capture of a D that leaves the stored value while CLK is low and returns before the edge, beside a plain capture at the same time: 18 mismatch seeds at ss_100C_1v60 with D back at the published setup, and the nominal ss devices at -40 C and 1.6 V with D back 4 ns before the edge after 30 ns of CLK low (char/d_return.tcl, report in build/d_return) |
| `make resimulate` | each flip-flop's Liberty delays and transitions at the smallest load, at every CLK transition of the tables and both corners, re-simulated by the trapezoidal rule at 2 and 1 ps steps and compared with the Liberty within 5 % or 2 ps; and the holds for D falling of the LRFF at ss_100C_1v60 with 500 ps CLK and D transitions and of the dual-threshold LRFF at all four transitions and both corners, each run with Q judged 12 ns after the edge at the published hold plus and less the error allowed (char/resimulate.tcl, report in build/resimulate; `-constraints every` runs every setup, hold and CLK width) |
| `make balance` | the recheck of both LRFF cells, reports in build/recheck: a corner of either balance row that misses its limit fails unless signoff/pending lists it as study:recheck:CELL/CORNER (sizing/recheck.tcl) |
| `make char-hand` | the plain ngspice run and CLK figures behind the characteriser's hand checks, written to tests/cases/char_hand.txt |
| `make block` | the demonstration block: OpenROAD places and routes it (block/flow.tcl) into build/block, and Magic streams its GDS (scripts/block_gds.tcl) |
| `make count` | transistors and clocked transistors of each CDL |
| `make unit` | the tcltest unit tests (tests/all.tcl) |
| `make test` | unit tests, a clean rebuild, extraction, characterisation, Liberty and Verilog, `make d-return`, `make resimulate`, `make balance`, the routed block and the whole sign-off run |
| `make sizing` | the sizing sweep of a drawn cell (CELL, the TGFF by default) on its extracted netlist at the five corners of the 5 % balance row, after settled CLK phases of 3 ns; for the LRFF cells also within today's CLK charge and least CLK-low width at ss, given as CLOCK_LOW in ps (slow, not part of test) |
| `make recheck` | the drawn cell's clock-to-Q balance at the corners of both balance rows after settled CLK phases, with the shift when the phases are doubled, written to doc/tgff_recheck.md for the TGFF, doc/lrff_recheck.md for the LRFF (`CELL=cinder_lrff_1b`) and doc/lrffdt_recheck.md for the dual-threshold LRFF (`CELL=cinder_lrffdt_1b`) |
| `make clock-charge` | the CLK charge per rising edge over VDD of the drawn cell, and of an older extracted netlist given as OLD, in one ngspice run |
| `make clock-low` | the least CLK-low width of the three drawn cells and of dfxtp_1 at tt and ss on their extracted netlists, one ngspice session per cell and corner, into build/clock_low (slow, not part of test) |
| `make sizing-lrff` | the LRFF sizing sweep on the schematic at the five corners of the 5 % balance row (slow, not part of test) |
| `make study` | every bench of the LRFF study at tt and ss on the schematic, written to doc/lrff_study.md (slow, not part of test) |
| `make draw-20261220` | each surviving fault of the draw at seed 20261220 (tests/faults/draw_20261220) patched into its own copy of the project under build/draw_20261220 and run through the function, hold, capture and setup benches at tt, with one line per fault, caught or survived (slow, not part of test) |
| `make clean` | removes build/ |

## Files

| Path | Contents |
|---|---|
| rules/ | the template rule table and its reader |
| cells/ | hand-written CDL of every cell, and the behavioural Verilog of each flip-flop without its specify block |
| char/ | the characteriser, the Liberty writer, the Verilog generator, the hand checks' figures and the bench of a D that leaves and returns while CLK is low |
| lib/ | the Liberty of each characterised corner, generated by char/liberty.tcl |
| verilog/ | the flip-flops' Verilog models with specify blocks, generated by char/verilog.tcl |
| layout/ | Magic Tcl of every cell and the shared drawing procedures |
| lef/ | the site LEF, generated by scripts/site_lef.tcl |
| scripts/ | the set-up step, the views step, the block's stream-out, the device counter and the site LEF writer |
| block/ | the demonstration block: its Verilog netlist, its SDC and the OpenROAD script that places and routes it |
| sizing/ | the sizing sweep, the balance recheck, the CLK charge measure, the CLK-low width bench and the simulator-floor decks |
| study/ | the LRFF study benches, their report writer, the fault draw's runner and the circuit variants they compare |
| signoff/ | the sign-off configuration, the locked specification and the open items |
| doc/ | the design review table, the slice template note, the routed block note, the sizing reports, the balance recheck, the simulator options note, the LRFF design note, the LRFF study results and the characterisation note |
| tests/ | unit tests; inputs written here are in tests/cases, inputs taken from elsewhere in tests/fixtures |
