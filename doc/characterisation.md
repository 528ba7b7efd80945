# Characterisation

The flip-flops get their Liberty from our own characteriser, char/char.tcl. It runs ngspice on the netlists that `signoff extract` writes (parasitics = "rc"), with the kit's combined models and the options of signoff's [spice] table, at the two corners that carry Liberty (tt_025C_1v80 and ss_100C_1v60). The ss_100C_1v60 library does not bound the flip-flops below 100 C. At ss and 1.6 V every one of them needs more setup and CLK-low time at 25 C and at -40 C than at 100 C, the LRFF cells by far the most, and the demonstration block, clocked in a trial at the least period that OpenSTA found met with that library, shifted wrong bits there. A design that runs colder therefore needs its own margin. This was seen in trial runs outside `make`, which no bench of the project repeats, and no Liberty is written for those temperatures. Each cell at each corner is one ngspice session in a run folder of its own under build/char, on one thread. The session holds every run and every measure, and char/char.tcl reads its log into build/char/CELL/CORNER.results. char/liberty.tcl writes one library per corner from those results, and char/verilog.tcl puts the Liberty's figures at the reference point into the specify block of each hand-written model (cells/CELL.v). `make -j2 lib verilog` does all of it, and lib/ and verilog/ hold committed copies that the sign-off's rebuilt check compares with build/.

## How a session runs

A session holds one copy of the cell. Every measurement is a run of its own, whose sources are changed with `alter` from a control script that the Tcl writes. We tried one transient with many copies first, but the kit's device models are instantiated per device, so 40 copies of the LRFF took 83 times as long as one (with KLU) and 10 copies 18 times (with the default solver). One copy run again and again is cheaper, and the model library is read once per session.

| Run | What it measures |
|---|---|
| table, one per load | clock-to-Q delay (50 % to 50 %), Q transition (20 % to 80 %) and VPWR's charge for a capture of 1 and of 0 at each CLK transition |
| pins | VPWR's charge and the pin's own charge for CLK edges that do not move Q, and for D edges while CLK is high and while it is low |
| leakage | the current of VPWR, CLK and D in each of the eight CLK, D and Q states |
| searches | setup and hold for D rising and falling, and the least CLK high and low, each a bisection of trials |

Every run first loads a known value with a capture, and every measured edge follows CLK phases of at least 3 ns with D moved 2.7 ns before the edge (4 ns in the table runs, so that Q settles at the largest load before CLK falls). The inputs are straight ramps whose 20 % to 80 % time is the Liberty transition. Integration is Gear's with trtol=0.15, chgtol=3e-16 and steps of at most 100 ps. Note that ngspice's default chgtol of 1e-14 C is more charge than any node of these cells moves. At that setting the truncation error seldom limits a step, so Q's edge at 0.5 fF gets few time points, and its 20 % to 80 % time, interpolated between them, reads 5 to 9 % slow. At 3e-16 C the steps follow every edge, and the TGFF's table run at 0.5 fF and tt takes 3410 time points where the default took 1546. We keep Gear's rule because the trapezoidal rule rings at long steps in a quiet state and reads sub-nA leakage off by about 1 nA.

### Tables

Delay and transition tables are indexed by CLK transition (0.01, 0.05, 0.15 and 0.5 ns) and load. Each cell's load grid ends at its max_capacitance, the load at which its Q transition at ss_100C_1v60 stays within 1.5 ns, the kit's default_max_transition. The TGFF reads 1.64 ns at 160 fF, so its grid ends at 140 fF. Both LRFF cells drive Q high through a pfet sized for balance at 5 fF and read 1.79 ns at 60 fF, so theirs ends at 45 fF. The reference point of the balance rows (50 ps, 5 fF) is a point of every grid.

Internal energy of an output edge is VPWR's energy over 3.5 ns from the start of the CLK edge, less the mean leakage over that window and, for a rising Q, the charge the load took times VDD. The load's share is taken from Q's actual rise over the window rather than C VDD², so that a tail still charging at the window's end is not booked to the cell. CLK's and D's internal energy come from the pins run (for D, the larger of its CLK-high and CLK-low figures), and each pin's capacitance is the charge its source gave over the edge divided by VDD, the larger over the CLK states.

### Leakage

Each state is held for 100 us and its current averaged over the last 10 us. Nodes that only leakage moves settle over tens of us. The dual-threshold LRFF's c0d0q0 reads 28.3 pA after 0.4 us, 23.3 pA after 4 us and 18.1 pA after 40 us, against 18.5 pA at the DC operating point that the sign-off solves. Power counts VPWR, and CLK and D where they are high.

### Searches

A trial passes when Q went from the other value to the captured one, still holds it 12 ns after the capturing edge, and clock-to-Q is at most 10 % past the settled figure of the table run at the same CLK transition and load. Q is judged that late because a capture can be undone while CLK stays high. When D falls just inside the dual-threshold LRFF's hold, DB is part-way up at the edge. With CLK high and M = 1, MNX holds X at MB, so MP1 can't finish raising DB, and MN1 is off. DB floats, MN2 drains M against MP2, MB rises and the slave is written back to 0. The later D falls, the later Q is lost. In the characteriser's trial at ss_100C_1v60 with 50 ps transitions, Q rises about 220 ps after the edge and falls back 1.53 ns after it with D falling 131.6 ps before the edge, 2.72 ns after it at 108 ps and 3.71 ns after it at 104 ps, and at 100 ps it holds through the 12 ns (trials run outside `make` on the cells of commit 54eba13). The bisection starts at its upper bound, which must pass, keeps the passing side and must see at least one failing trial. A published setup or hold therefore lies up to one resolution on the safe side of the search's limit, and 1.2 ps keeps it within the 2 ps that the Liberty may be off. The Tcl judges every trial again from the figures that ngspice prints and refuses the session if the two verdicts differ.

| Search | Trial | Range (ns) | Steps | Resolution (ps) |
|---|---|---|---|---|
| setup | D moves to the value x before the edge | -0.4 to 2.0 | 11 | 1.2 |
| hold | D moves to the value 2.7 ns before the edge and back x after it | -1.0 to 1.4 | 11 | 1.2 |
| CLK high | CLK falls x after the capturing edge | ramp to 1.2 | 7 | 9 |
| CLK low | CLK rises x after it fell | ramp to 2.0 | 8 | 7.5 |

Setup and hold run at the smallest load, where a push-out is the largest share of clock-to-Q, on a grid of CLK transition (0.05 and 0.5 ns) by D transition (0.05 and 0.5 ns). The least CLK high is searched at the smallest and the largest load (R10), the least CLK low at the smallest, each storing either level, and the Liberty's min_pulse_width is the longest of them.

## Results

The figures below are at the reference point (50 ps CLK and D transitions, 5 fF) from `make -j2 lib verilog` on the cells of commit 7011a32, whose Liberty and models equal the committed ones. Times are in ps, capacitances in fF, leakage in nW as the mean of the eight states.

| Cell | Corner | Clock-to-Q rise / fall | Setup D rise / fall | Hold D rise / fall | CLK high / low | CLK / D pin | Leakage | max_capacitance (fF) |
|---|---|---|---|---|---|---|---|---|
| cinder_tgff_1b | tt_025C_1v80 | 307.2 / 310.5 | 83 / 77 | -45 / -7 | 145 / 227 | 3.20 / 2.56 | 1.27 | 140 |
| cinder_lrff_1b | tt_025C_1v80 | 243.1 / 256.7 | 385 / 315 | -227 / -57 | 180 / 608 | 7.64 / 2.83 | 0.74 | 45 |
| cinder_lrffdt_1b | tt_025C_1v80 | 220.5 / 233.5 | 411 / 385 | -248 / -60 | 154 / 668 | 7.53 / 2.77 | 0.17 | 45 |
| cinder_tgff_1b | ss_100C_1v60 | 451.4 / 447.4 | 145 / 130 | -80 / -2 | 215 / 339 | 3.13 / 2.54 | 7.39 | 140 |
| cinder_lrff_1b | ss_100C_1v60 | 379.3 / 397.2 | 608 / 481 | -340 / -80 | 294 / 915 | 7.51 / 2.79 | 4.86 | 45 |
| cinder_lrffdt_1b | ss_100C_1v60 | 337.2 / 363.7 | 702 / 627 | -399 / -101 | 250 / 1072 | 7.31 / 2.70 | 1.22 | 45 |

The LRFF cells' long setup for D rising and their CLK-low width have one cause. After D rises, M charges through MP3, MP5 and MP2 in series, so the cell needs 915 ps of CLK low at ss. That lies within the 800 ps to 1 ns that the design review's case T1 predicts, and agrees with the 900 ps that the CLK-low bench finds at 50 ps steps. The same slow master gives the negative holds: at tt, D may rise up to 227 ps before the edge and the LRFF still captures the 0 it held. The LRFF cells' MP6 is narrow (0.42 um in the LRFF, 0.49 um in the dual-threshold cell), so that MB falls soon as M rises and a wide MNY does not lengthen the CLK-low width; MB then rises more slowly when D falls, which lengthens the setup for D falling: 481 ps at ss in the LRFF, against 389 ps in the Liberty of commit 54eba13, where MP6 was 0.84 um.

In the run on the cells of commit 7011a32 each session's analysis took 168 to 215 s on one core, plus the time to read the model library, and the six sessions took 10 min 24 s of wall time under `make -j2`, against the plan's 60 s per cell and corner. With the same characteriser the sessions took 238 to 329 s at commit 54eba13 and 202 to 265 s in `.ci/run` on commit 35c5348, so their time varies that much from run to run on this machine. The six sessions took 81 to 101 s at commit 0821dae on the same netlists. The finer integration alone makes the TGFF's table run at 0.5 fF and tt 2.4 times as long (6.1 against 2.6 s), each setup and hold search now runs three trials more, and each trial runs 12 ns past its edge.

## Checks

signoff's logic, liberty and arcs checks simulate the cells again from the Liberty and the models. In `signoff run signoff/cinder.toml` on the build of commit 54eba13 (default vectors), logic and liberty pass for all three cells at both corners, and arcs passes all 112 of its items.

The published setup, hold and pulse widths are the passing side of each search, and the arcs check finds the cells working at each of them and disturbed 30 % short of them.

The arcs check samples one grid point of each table. `make resimulate` (char/resimulate.tcl, part of `make test`) re-simulates every delay and transition at the smallest load, where Q's edges are fastest, at each CLK transition of the tables and both corners. It integrates by the trapezoidal rule at 2 ps steps and again at 1 ps, decides an entry only where halving the step moves it by at most 0.5 ps, and compares the 1 ps figure with the Liberty within 5 % or 2 ps. It also runs the LRFF's hold for D falling at ss with 500 ps CLK and D transitions, and the dual-threshold cell's hold for D falling at all four CLK and D transitions at both corners. Each is the characteriser's trial with Q judged 12 ns after the edge, at the published hold plus the error allowed, where the capture must pass, and less it, where it must fail, and a hold is decided only where both steps give the same verdicts. On the Liberty of commit 54eba13 all 105 rows pass. The largest difference of a table entry is 0.8 ps (the LRFF's rise transition at 150 ps CLK at ss, 101.1 ps in the table and 100.3 ps in the re-simulation), halving the step moves no entry by more than 0.1 ps, and every hold passes and fails where it must at both steps. The run took 12 min 27 s under `-jobs 2`. With `-constraints every` the bench runs every setup, hold and CLK width of the three cells in the same way. That run is not part of `make test` and has not been made.

The hand checks are unit tests (tests/char_hand.test) on figures that `make char-hand` writes to tests/cases/char_hand.txt. A plain ngspice run of the extracted LRFF with PULSE sources, at 150 ps and 15 fF at tt, must agree with the committed Liberty's clock-to-Q rise and fall within 1 % or 2 ps, while the swapped edges must not. CLK's capacitance must lie within 0.8 to 1.5 times its extracted wiring plus the oxide and overlap of the five clocked gates (7.99 fF, figures of commit 7011a32, against 7.64 fF in the Liberty of the same cells).
