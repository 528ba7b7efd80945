# Dual-threshold LRFF sizing

The dual-threshold LRFF has the LRFF's netlist with its fast nfets in LVT and its slow pfets in HVT, so its edges take the LRFF's paths at other strengths. As for the LRFF, we sweep MNY, the Y pull-down of a captured 0 that is not clocked, and MP6, the master inverter's pfet, on the LRFF's floorplan. MPS, MP3, MN12, MP5 and MP2 keep the widths of their own that the sweep of an earlier drawing gave them. MP5 and MP2 are HVT, so M charges more slowly than in the LRFF and its CLK-low width at the slow corner is longer. Every other device keeps its size in the CDL.

The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the seven widths turned into parameters, as for the LRFF, and the pass moves MNY and MP6. The pick is then limited by the CLK charge and the CLK-low width of the drawing the sweep started from, as the last section says. The chosen sizes were then drawn, extracted again and checked with `make recheck CELL=cinder_lrffdt_1b`.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MPS | slave pull-up, S high from X for a 0 | 1.05 | 0.15 |
| MP3 | X pull-up, feeds MPS and M's pull-up chain | 1.26 | 0.15 |
| MN12 | output inverter, pull-down (LVT) | 0.84 | 0.15 |
| MP5 | clocked pull-up from X to Y, M's pull-up chain (HVT) | 0.70 | 0.15 |
| MP2 | master pull-up from Y to M (HVT) | 1.26 | 0.15 |
| MNY | Y pull-down for a 0, on its clocked footer MNF (LVT) | 0.70 | 0.15 |
| MP6 | MB pull-up, the master inverter's pfet (HVT) | 0.49 | 0.15 |

## Edges at the chosen sizes

Extracted netlist, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall), and every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it. The limits are the specification's cinder_lrffdt_1b_imbalance and cinder_lrffdt_1b_imbalance_skewed rows. The sweep picks on the first row's five corners only, and the process-skewed corners are reported at the chosen sizes.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrffdt_1b_imbalance | tt_025C_1v80 | 220.7 | 232.7 | 5.30 | 5 | no |
| cinder_lrffdt_1b_imbalance | ss_100C_1v60 | 337.3 | 362.2 | 7.14 | 5 | no |
| cinder_lrffdt_1b_imbalance | ff_n40C_1v95 | 160.0 | 165.5 | 3.35 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_n40C_1v80 | 221.9 | 232.3 | 4.57 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_125C_1v80 | 220.9 | 235.9 | 6.59 | 5 | no |
| cinder_lrffdt_1b_imbalance_skewed | sf_025C_1v80 | 243.0 | 236.6 | 2.70 | 20 | yes |
| cinder_lrffdt_1b_imbalance_skewed | fs_025C_1v80 | 213.7 | 237.1 | 10.38 | 20 | yes |

On the extracted netlist the chosen sizes do not meet the limit at every corner, so the cell stays on the pending list. The worst corner is ss_100C_1v60 at 7.14 %.

The least worst-corner imbalance the sweep found is 7.14 %, which is over the 5 % limit of cinder_lrffdt_1b_imbalance. The limit is part of the locked specification and stays, so the cell misses this row with the swept devices inside their width ranges.

At the process-skewed corners the worst is fs_025C_1v80 at 10.38 %, which is within the 20 % limit of cinder_lrffdt_1b_imbalance_skewed.

Note that MP3 (1.26 um), MN12 (0.84 um) and MP2 (1.26 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs ngspice sessions of at most two sizing points per corner, each point its own copy of the cell in one transient, because the extracted copies slow a session down more than in proportion. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the seven devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point. The later passes move MNY and MP6 only, and hold the other devices at the first pass's pick.

| Pass | MN12, MNY (um) | MPS, MP3, MP5, MP2, MP6 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| extracted | MN12 0.84, MNY 0.70, 0.77, 0.84 | MPS 1.05, MP3 1.26, MP5 0.70, MP2 1.26, MP6 0.49, 0.56, 0.63 | 9 | 5 | MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.84 MP6=0.49 | 6.14 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility.

## CLK charge and CLK-low width

The pick may not cost CLK charge or CLK-low time against the drawing it starts from. The candidates were taken in order of worst-corner imbalance over every point of every pass, and the first one kept was the first whose CLK charge per rising edge over VDD at tt_025C_1v80 is no more than today's at 0.01 fF (7.35 fF, from the CLK charge measure), and which still meets the CLK-low rule at ss_100C_1v60 after today's least CLK-low width of 1050 ps (clock-to-Q within 10 % of its settled value, capturing either level, from the CLK-low bench). Where clock-to-Q falls steadily as CLK low grows, as in every run of the CLK-low bench so far, a point that meets the rule at that width has a least CLK-low width no longer than today's. The pick draws 7.34 fF.

| Candidate | Worst imbalance (%) | CLK charge (fF) | CLK-low at 1050 ps |
|---|---|---|---|
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.84 MP6=0.49 | 6.14 | 7.34 | missed |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.84 MP6=0.56 | 6.18 | 7.34 | missed |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.84 MP6=0.63 | 6.21 | 7.34 | missed |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.77 MP6=0.49 | 6.54 | 7.34 | missed |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.77 MP6=0.56 | 6.58 | 7.34 | missed |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.77 MP6=0.63 | 6.60 | 7.34 | missed |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 MNY=0.70 MP6=0.49 | 7.15 | 7.34 | met |

## How it was made

Made on 2026-12-21, on the cell drawn at commit 45440c7 with local changes to the cells' sources, with

    tclsh sizing/sweep.tcl -cell cinder_lrffdt_1b -options "gmin=1e-15 abstol=1e-14" -extracted build/extracted/cinder_lrffdt_1b.spice -clock-low 1050

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
