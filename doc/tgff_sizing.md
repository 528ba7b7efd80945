# TGFF sizing

The TGFF's clock-to-Q edges are balanced with four widths: the slave forward inverter (MN9 and MP9, SA to SB) and the output inverter (MN12 and MP12, SB to Q). A rising Q is set by MN9 pulling SB down and MP12 pulling Q up, and a falling Q by MP9 and MN12, so the four widths trade the two edges against each other. Every other device keeps its schematic size.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MN9 | slave inverter, pull-down | 0.42 | 0.15 |
| MP9 | slave inverter, pull-up | 0.81 | 0.15 |
| MN12 | output inverter, pull-down | 0.45 | 0.15 |
| MP12 | output inverter, pull-up | 1.26 | 0.15 |

## Edges at the chosen sizes

Schematic, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall). The limit is the specification's cinder_tgff_1b_imbalance row (5 %).

| Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Within limit |
|---|---|---|---|---|
| tt_025C_1v80 | 186.0 | 185.6 | 0.21 | yes |
| ss_100C_1v60 | 280.9 | 282.0 | 0.39 | yes |
| ff_n40C_1v95 | 135.9 | 134.8 | 0.79 | yes |
| tt_n40C_1v80 | 187.4 | 182.6 | 2.62 | yes |
| tt_125C_1v80 | 184.4 | 189.5 | 2.74 | yes |

On the schematic the chosen sizes meet the limit at all five corners. The worst corner is tt_125C_1v80 at 2.74 %. This is a schematic result, and the recheck on the extracted netlist has not been run yet.

Note that MN9 (0.42 um) and MP12 (1.26 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs one ngspice session per corner, with every sizing point as its own copy of the cell in one transient. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the four devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the coarse grid's best point.

| Pass | MN9, MN12 (um) | MP9, MP12 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| coarse | 0.42, 0.63, 0.84 | 0.42, 0.84, 1.26 | 81 | 10 | MN9=0.42 MP9=0.84 MN12=0.42 MP12=1.26 | 3.08 |
| refine 1 | pick +/- 0.10 | pick +/- 0.21 | 24 | 5 | MN9=0.42 MP9=0.84 MN12=0.42 MP12=1.26 | 3.02 |
| refine 2 | pick +/- 0.05 | pick +/- 0.10 | 24 | 5 | MN9=0.42 MP9=0.84 MN12=0.42 MP12=1.26 | 3.02 |
| refine 3 | pick +/- 0.02 | pick +/- 0.05 | 24 | 5 | MN9=0.44 MP9=0.84 MN12=0.44 MP12=1.26 | 2.88 |
| refine 4 | pick +/- 0.01 | pick +/- 0.02 | 54 | 5 | MN9=0.43 MP9=0.82 MN12=0.45 MP12=1.26 | 2.80 |
| refine 5 | pick +/- 0.01 | pick +/- 0.01 | 54 | 5 | MN9=0.42 MP9=0.81 MN12=0.45 MP12=1.26 | 2.76 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility. That mode also halves the time ngspice takes to read a deck with many copies (64 copies took 45 s with it and 93 s without).

## How it was made

Made on 2026-12-19 with

    tclsh sizing/tgff_sweep.tcl -options "gmin=1e-15 abstol=1e-14"

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
