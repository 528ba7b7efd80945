# LRFF sizing

The LRFF's two clock-to-Q edges take different paths. A captured 1 pulls S low through MN9 and the clocked footer MNF, and Q then rises through MP9. A captured 0 pulls Y low through MNY and MNF, Y turns on MPS, MPS pulls S high from X (held at VPWR through MP3), and Q then falls through MN12. The fall has one more stage and two pfets in series (MP3 and MPS), so at the CDL's first sizes (nfets 0.42 um, pfets 0.84 um) it is by far the slower edge, 184 ps against 110 ps at tt_025C_1v80. We sweep MN9 and MP9 on the rise path and MPS, MP3 and MN12 on the fall path. MNY and MNF keep 0.42 um. In a trial run of each candidate alone at its bounds, MNY at 0.84 um shortened the fall by only 2 ps at tt_025C_1v80, where MP3 at 1.26 um shortened it by 13 ps and MN12 at 0.84 um by 18 ps. MNF at 0.84 um shortened both edges by about 14 ps and adds clock load, so it does not help the balance. Every other device keeps its size in the CDL, and MNM, MNG, MPK, MNK and the master are not swept.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MN9 | slave pull-down, S low for a 1 | 0.42 | 0.15 |
| MP9 | output inverter, pull-up | 0.42 | 0.15 |
| MPS | slave pull-up, S high from X for a 0 | 0.88 | 0.15 |
| MP3 | X pull-up, feeds MPS | 0.89 | 0.15 |
| MN12 | output inverter, pull-down | 0.82 | 0.15 |

## Edges at the chosen sizes

Schematic, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall). The limits are the specification's cinder_lrff_1b_imbalance and cinder_lrff_1b_imbalance_skewed rows. The sweep picks on the first row's five corners only, and the process-skewed corners are reported at the chosen sizes.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 154.5 | 152.9 | 1.06 | 5 | yes |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 226.3 | 232.0 | 2.48 | 5 | yes |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 112.0 | 112.4 | 0.35 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 156.4 | 152.6 | 2.46 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 151.8 | 154.7 | 1.86 | 5 | yes |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 170.7 | 150.6 | 12.53 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 149.2 | 160.5 | 7.32 | 20 | yes |

On the schematic the chosen sizes meet the limit at all five corners. The worst corner is ss_100C_1v60 at 2.48 %. This is a schematic result. The LRFF is not drawn yet, so the sizes have not been run on an extracted netlist.

At the process-skewed corners the worst is sf_025C_1v80 at 12.53 %, which is within the 20 % limit of cinder_lrff_1b_imbalance_skewed.

Note that MN9 (0.42 um) and MP9 (0.42 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs one ngspice session per corner, with every sizing point as its own copy of the cell in one transient. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the five devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point.

| Pass | MN9, MN12 (um) | MP9, MPS, MP3 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| coarse | 0.42, 0.63, 0.84 | 0.42, 0.84, 1.26 | 243 | 10 | MN9=0.42 MP9=0.42 MPS=0.84 MP3=0.84 MN12=0.84 | 3.90 |
| refine 1 | pick +/- 0.10 | pick +/- 0.21 | 72 | 5 | MN9=0.42 MP9=0.42 MPS=0.84 MP3=1.05 MN12=0.74 | 2.91 |
| refine 2 | pick +/- 0.05 | pick +/- 0.10 | 108 | 5 | MN9=0.42 MP9=0.42 MPS=0.84 MP3=0.95 MN12=0.79 | 2.66 |
| refine 3 | pick +/- 0.02 | pick +/- 0.05 | 108 | 5 | MN9=0.42 MP9=0.42 MPS=0.89 MP3=0.90 MN12=0.81 | 2.61 |
| refine 4 | pick +/- 0.01 | pick +/- 0.02 | 108 | 5 | MN9=0.42 MP9=0.42 MPS=0.87 MP3=0.90 MN12=0.82 | 2.52 |
| refine 5 | pick +/- 0.01 | pick +/- 0.01 | 108 | 5 | MN9=0.42 MP9=0.42 MPS=0.88 MP3=0.89 MN12=0.82 | 2.49 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility.

## How it was made

Made on 2026-12-20 with

    tclsh sizing/sweep.tcl -cell cinder_lrff_1b -options "gmin=1e-15 abstol=1e-14"

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
