# LRFF sizing

The LRFF's two clock-to-Q edges take different paths. A captured 1 pulls S low through MN9 and its clocked footer MNF9, and Q then rises through MP9. A captured 0 pulls Y low through MNY and its clocked footer MNF, Y turns on MPS, MPS pulls S high from X (held at VPWR through MP3), and Q then falls through MN12. The fall has one more stage and two pfets in series (MP3 and MPS), and on the extracted cell it is the slower edge at every corner. MN9, MNF9 and MP9 on the rise path sit at the least width, and MPS, MP3 and MN12 at the largest that the cell height allows, so we sweep MNY, which drains Y's load (MPS's gate among it) and is not clocked. MNF, in series with it, is clocked and would add to the CLK charge. After CLK falls, M charges through MP3, MP5 and MP2 in series, which sets the LRFF's CLK-low width at the slow corner. MNY's gate loads MB, so after a short CLK low, while M is still rising and MB still falling, a wider MNY turns on against the capture of a 1. We therefore also sweep MP6, the master inverter's pfet: a narrower one lowers the inverter's switching point, so that MB falls sooner as M rises, and loads M less. Every other device keeps its size in the CDL.

The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the seven widths turned into parameters. A swept device keeps its wiring and its diffusion areas scale with its width, which is how the layout script grows a device. MPS, MP3, MN12, MP5 and MP2 are held at the widths of the drawing, where the sweep of an earlier drawing put them, and the pass moves MNY and MP6. The pick is then limited by the CLK charge and the CLK-low width of the drawing the sweep started from, as the last section says. The chosen sizes were then drawn, extracted again and checked with `make recheck`.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MPS | slave pull-up, S high from X for a 0 | 1.26 | 0.15 |
| MP3 | X pull-up, feeds MPS and M's pull-up chain | 1.26 | 0.15 |
| MN12 | output inverter, pull-down | 0.84 | 0.15 |
| MP5 | clocked pull-up from X to Y, M's pull-up chain | 0.63 | 0.15 |
| MP2 | master pull-up from Y to M | 0.84 | 0.15 |
| MNY | Y pull-down for a 0, on its clocked footer MNF | 0.84 | 0.15 |
| MP6 | MB pull-up, the master inverter's pfet | 0.42 | 0.15 |

## Edges at the chosen sizes

Extracted netlist, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall), and every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it. The limits are the specification's cinder_lrff_1b_imbalance and cinder_lrff_1b_imbalance_skewed rows. The sweep picks on the first row's five corners only, and the process-skewed corners are reported at the chosen sizes.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 243.0 | 255.4 | 4.98 | 5 | yes |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 379.1 | 394.8 | 4.06 | 5 | yes |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 174.7 | 181.9 | 4.03 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 245.2 | 254.6 | 3.76 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 240.4 | 257.0 | 6.69 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 261.8 | 252.9 | 3.44 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 240.6 | 266.4 | 10.15 | 20 | yes |

On the extracted netlist the chosen sizes do not meet the limit at every corner, so the cell stays on the pending list. The worst corner is tt_125C_1v80 at 6.69 %.

The least worst-corner imbalance the sweep found is 6.69 %, which is over the 5 % limit of cinder_lrff_1b_imbalance. The limit is part of the locked specification and stays, so the cell misses this row with the swept devices inside their width ranges.

At the process-skewed corners the worst is fs_025C_1v80 at 10.15 %, which is within the 20 % limit of cinder_lrff_1b_imbalance_skewed.

Note that MPS (1.26 um), MP3 (1.26 um), MN12 (0.84 um), MNY (0.84 um) and MP6 (0.42 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs ngspice sessions of at most two sizing points per corner, each point its own copy of the cell in one transient, because the extracted copies slow a session down more than in proportion. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the seven devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point. The later passes move MNY and MP6 only, and hold the other devices at the first pass's pick.

| Pass | MN12, MNY (um) | MPS, MP3, MP5, MP2, MP6 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| extracted | MN12 0.84, MNY 0.42, 0.63, 0.84 | MPS 1.26, MP3 1.26, MP5 0.63, MP2 0.84, MP6 0.42, 0.84 | 6 | 5 | MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.63 MP2=0.84 MNY=0.84 MP6=0.42 | 6.71 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility.

## CLK charge and CLK-low width

The pick may not cost CLK charge or CLK-low time against the drawing it starts from. The candidates were taken in order of worst-corner imbalance over every point of every pass, and the first one kept was the first whose CLK charge per rising edge over VDD at tt_025C_1v80 is no more than today's at 0.01 fF (7.43 fF, from the CLK charge measure), and which still meets the CLK-low rule at ss_100C_1v60 after today's least CLK-low width of 900 ps (clock-to-Q within 10 % of its settled value, capturing either level, from the CLK-low bench). Where clock-to-Q falls steadily as CLK low grows, as in every run of the CLK-low bench so far, a point that meets the rule at that width has a least CLK-low width no longer than today's. The pick draws 7.43 fF.

| Candidate | Worst imbalance (%) | CLK charge (fF) | CLK-low at 900 ps |
|---|---|---|---|
| MPS=1.26 MP3=1.26 MN12=0.84 MP5=0.63 MP2=0.84 MNY=0.84 MP6=0.42 | 6.71 | 7.43 | met |

## How it was made

Made on 2026-12-21, on the cell drawn at commit 45440c7 with local changes to the cells' sources, with

    tclsh sizing/sweep.tcl -cell cinder_lrff_1b -options "gmin=1e-15 abstol=1e-14" -extracted build/extracted/cinder_lrff_1b.spice -clock-low 900

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
