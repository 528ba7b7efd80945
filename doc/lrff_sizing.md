# LRFF sizing

The LRFF's two clock-to-Q edges take different paths. A captured 1 pulls S low through MN9 and the clocked footer MNF, and Q then rises through MP9. A captured 0 pulls Y low through MNY and MNF, Y turns on MPS, MPS pulls S high from X (held at VPWR through MP3), and Q then falls through MN12. The fall has one more stage and two pfets in series (MP3 and MPS), and on the extracted cell it is the slower edge at every corner, so we sweep the fall path (MPS, MP3 and MN12). MN9 and MP9 on the rise path already sit at the least width. After CLK falls, M charges through MP3, MP5 and MP2 in series, which sets the LRFF's CLK-low width at the slow corner, so we also sweep MP5 and MP2. MP5 is clocked, and its width adds to the CLK charge. Every other device keeps its size in the CDL.

The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the five widths turned into parameters. A swept device keeps its wiring and its diffusion areas scale with its width, which is how the layout script grows a device. The first pass spans all five devices on a coarse grid, and the refinements move the fall path only, with MP5 and MP2 held at the first pass's pick. The pick is then limited by the CLK charge and the CLK-low width of the drawing the sweep started from, as the last section says. The chosen sizes were then drawn, extracted again and checked with `make recheck`.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MPS | slave pull-up, S high from X for a 0 | 1.26 | 0.15 |
| MP3 | X pull-up, feeds MPS and M's pull-up chain | 1.26 | 0.15 |
| MN12 | output inverter, pull-down | 0.84 | 0.15 |
| MP5 | clocked pull-up from X to Y, M's pull-up chain | 0.63 | 0.15 |
| MP2 | master pull-up from Y to M | 0.84 | 0.15 |

## Edges at the chosen sizes

Extracted netlist, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall), and every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it. The limits are the specification's cinder_lrff_1b_imbalance and cinder_lrff_1b_imbalance_skewed rows. The sweep picks on the first row's five corners only, and the process-skewed corners are reported at the chosen sizes.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 247.6 | 255.2 | 3.03 | 5 | yes |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 381.6 | 395.0 | 3.45 | 5 | yes |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 179.4 | 186.0 | 3.61 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 251.1 | 252.1 | 0.38 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 243.4 | 259.3 | 6.33 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 267.7 | 243.5 | 9.44 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 244.1 | 274.1 | 11.59 | 20 | yes |

On the extracted netlist the chosen sizes do not meet the limit at every corner, so the cell stays on the pending list. The worst corner is tt_125C_1v80 at 6.33 %.

The least worst-corner imbalance the sweep found is 6.33 %, which is over the 5 % limit of cinder_lrff_1b_imbalance. The limit is part of the locked specification and stays, so the cell misses this row with the swept devices inside their width ranges.

At the process-skewed corners the worst is fs_025C_1v80 at 11.59 %, which is within the 20 % limit of cinder_lrff_1b_imbalance_skewed.

Note that MPS (1.26 um), MP3 (1.26 um) and MN12 (0.84 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs ngspice sessions of at most two sizing points per corner, each point its own copy of the cell in one transient, because the extracted copies slow a session down more than in proportion. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the five devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point. The later passes move MPS, MP3 and MN12 only, and hold the other devices at the first pass's pick.

| Pass | MN12 (um) | MPS, MP3, MP5, MP2 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| extracted | MN12 0.70, 0.84 | MPS 0.84, 1.05, 1.26, MP3 0.84, 1.05, 1.26, MP5 0.63, 0.84, MP2 0.84, 1.26 | 72 | 5 | MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.63 MP2=0.84 | 6.35 |
| refine 1 | pick +/- 0.05 | pick +/- 0.10 | 8 | 5 | MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.63 MP2=0.84 | 6.35 |
| refine 2 | pick +/- 0.02 | pick +/- 0.04 | 8 | 5 | MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.63 MP2=0.84 | 6.35 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility.

## CLK charge and CLK-low width

The pick may not cost CLK charge or CLK-low time against the drawing it starts from. The candidates were taken in order of worst-corner imbalance over every point of every pass, and the first one kept was the first whose CLK charge per rising edge over VDD at tt_025C_1v80 is no more than today's at 0.01 fF (4.92 fF, from the CLK charge measure), and which still meets the CLK-low rule at ss_100C_1v60 after today's least CLK-low width of 850 ps (clock-to-Q within 10 % of its settled value, capturing either level, from the CLK-low bench). Where clock-to-Q falls steadily as CLK low grows, as in every run of the CLK-low bench so far, a point that meets the rule at that width has a least CLK-low width no longer than today's. The pick draws 4.68 fF.

| Candidate | Worst imbalance (%) | CLK charge (fF) | CLK-low at 850 ps |
|---|---|---|---|
| MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.63 MP2=0.84 | 6.35 | 4.68 | met |

## How it was made

Made on 2026-12-20, on the cell drawn at commit 1353786, with

    tclsh sizing/sweep.tcl -cell cinder_lrff_1b -options "gmin=1e-15 abstol=1e-14" -extracted build/extracted/cinder_lrff_1b.spice -clock-low 850

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
