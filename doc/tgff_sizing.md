# TGFF sizing

The TGFF's clock-to-Q edges are balanced with four widths: the slave forward inverter (MN9 and MP9, SA to SB) and the output inverter (MN12 and MP12, SB to Q). A rising Q is set by MN9 pulling SB down and MP12 pulling Q up, and a falling Q by MP9 and MN12, so the four widths trade the two edges against each other. Every other device keeps its size in the CDL.

The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the four widths turned into parameters. A swept device keeps its wiring and its diffusion areas scale with its width, which is how the layout script grows a device. The chosen sizes were then drawn, extracted again and checked with `make recheck`.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MN9 | slave inverter, pull-down | 0.43 | 0.15 |
| MP9 | slave inverter, pull-up | 1.26 | 0.15 |
| MN12 | output inverter, pull-down | 0.84 | 0.15 |
| MP12 | output inverter, pull-up | 1.18 | 0.15 |

## Edges at the chosen sizes

Extracted netlist, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall). The limit is the specification's cinder_tgff_1b_imbalance row (5 %).

| Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Within limit |
|---|---|---|---|---|
| tt_025C_1v80 | 307.1 | 310.0 | 0.94 | yes |
| ss_100C_1v60 | 450.9 | 444.7 | 1.40 | yes |
| ff_n40C_1v95 | 229.5 | 231.3 | 0.76 | yes |
| tt_n40C_1v80 | 309.7 | 315.1 | 1.72 | yes |
| tt_125C_1v80 | 305.0 | 303.6 | 0.46 | yes |

On the extracted netlist the chosen sizes meet the limit at all five corners. The worst corner is tt_n40C_1v80 at 1.72 %.

Note that MP9 (1.26 um) and MN12 (0.84 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs one ngspice session per corner, with every sizing point as its own copy of the cell in one transient. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the four devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point.

| Pass | MN9, MN12 (um) | MP9, MP12 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| extracted | MN9 0.43, MN12 0.42 to 0.84 by 0.07 | MP9 0.42 to 1.26 by 0.12, MP12 1.22 | 56 | 5 | MN9=0.43 MP9=1.26 MN12=0.84 MP12=1.22 | 2.17 |
| refine 1 | pick +/- 0.03 | pick +/- 0.03 | 24 | 5 | MN9=0.43 MP9=1.26 MN12=0.84 MP12=1.19 | 1.83 |
| refine 2 | pick +/- 0.01 | pick +/- 0.01 | 36 | 5 | MN9=0.43 MP9=1.26 MN12=0.84 MP12=1.18 | 1.71 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility. That mode also halves the time ngspice takes to read a deck with many copies (64 copies took 45 s with it and 93 s without).

## How it was made

Made on 2026-12-20, on the cell drawn at commit 5c45e0c, with

    tclsh sizing/sweep.tcl -cell cinder_tgff_1b -options "gmin=1e-15 abstol=1e-14" -extracted build/extracted/cinder_tgff_1b.spice

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
