# Dual-threshold LRFF sizing

The dual-threshold LRFF has the LRFF's netlist with its fast nfets in LVT and its slow pfets in HVT, so its edges take the LRFF's paths at other strengths. We sweep the same five devices as for the LRFF (MPS, MP3 and MN12 on the fall path, MP5 and MP2 in M's pull-up chain) with widths of its own, on the LRFF's floorplan. MP5 and MP2 are HVT, so M charges more slowly than in the LRFF and its CLK-low width at the slow corner is longer. Every other device keeps its size in the CDL.

The sweep runs on the netlist that `signoff extract` writes from the layout (parasitics = "rc"), with the five widths turned into parameters, as for the LRFF. The pick is then limited by the CLK charge and the CLK-low width of the drawing the sweep started from, as the last section says. The chosen sizes were then drawn, extracted again and checked with `make recheck CELL=cinder_lrffdt_1b`.

## Chosen sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MPS | slave pull-up, S high from X for a 0 | 1.05 | 0.15 |
| MP3 | X pull-up, feeds MPS and M's pull-up chain | 1.26 | 0.15 |
| MN12 | output inverter, pull-down (LVT) | 0.84 | 0.15 |
| MP5 | clocked pull-up from X to Y, M's pull-up chain (HVT) | 0.70 | 0.15 |
| MP2 | master pull-up from Y to M (HVT) | 1.26 | 0.15 |

## Edges at the chosen sizes

Extracted netlist, 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q. Each run first captures 0 twice, then captures 1 (rise) and 0 (fall), and every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it. The limits are the specification's cinder_lrffdt_1b_imbalance and cinder_lrffdt_1b_imbalance_skewed rows. The sweep picks on the first row's five corners only, and the process-skewed corners are reported at the chosen sizes.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrffdt_1b_imbalance | tt_025C_1v80 | 224.8 | 224.4 | 0.19 | 5 | yes |
| cinder_lrffdt_1b_imbalance | ss_100C_1v60 | 339.7 | 345.5 | 1.70 | 5 | yes |
| cinder_lrffdt_1b_imbalance | ff_n40C_1v95 | 164.2 | 165.1 | 0.54 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_n40C_1v80 | 227.1 | 222.1 | 2.21 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_125C_1v80 | 223.6 | 230.0 | 2.81 | 5 | yes |
| cinder_lrffdt_1b_imbalance_skewed | sf_025C_1v80 | 248.4 | 218.6 | 12.77 | 20 | yes |
| cinder_lrffdt_1b_imbalance_skewed | fs_025C_1v80 | 216.7 | 235.5 | 8.34 | 20 | yes |

On the extracted netlist the chosen sizes meet the limit at all five corners. The worst corner is tt_125C_1v80 at 2.81 %.

At the process-skewed corners the worst is sf_025C_1v80 at 12.77 %, which is within the 20 % limit of cinder_lrffdt_1b_imbalance_skewed.

Note that MP3 (1.26 um), MN12 (0.84 um) and MP2 (1.26 um) sit on the bounds that the cell height allows (nfet 0.42 to 0.84 um, pfet 0.42 to 1.26 um).

## Sweep

Each pass runs ngspice sessions of at most two sizing points per corner, each point its own copy of the cell in one transient, because the extracted copies slow a session down more than in proportion. The pick is the point with the least worst-corner imbalance, and a tie goes to the smaller total width of the five devices. Each later pass is centred on the previous pick and clipped to the allowed widths, so the search is local to the first pass's best point. The later passes move MPS, MP3 and MN12 only, and hold the other devices at the first pass's pick.

| Pass | MN12 (um) | MPS, MP3, MP5, MP2 (um) | Points | Time step limit (ps) | Pick | Worst imbalance (%) |
|---|---|---|---|---|---|---|
| extracted | MN12 0.84 | MPS 0.84, 1.05, 1.26, MP3 0.84, 1.05, 1.26, MP5 0.70, 0.77, 0.84, MP2 0.84, 1.26 | 54 | 5 | MPS=1.26 MP3=1.05 MN12=0.84 MP5=0.84 MP2=1.26 | 2.65 |
| refine 1 | pick +/- 0.05 | pick +/- 0.10 | 12 | 5 | MPS=1.16 MP3=1.15 MN12=0.84 MP5=0.84 MP2=1.26 | 2.56 |

The edges above come from a separate run of the chosen point alone with a 1 ps time step limit. The simulator options were `gmin=1e-15 abstol=1e-14`, and every run folder holds the PDK's ngspice init file, which selects HSPICE compatibility.

## CLK charge and CLK-low width

The pick may not cost CLK charge or CLK-low time against the drawing it starts from. The candidates were taken in order of worst-corner imbalance over every point of every pass, and the first one kept was the first whose CLK charge per rising edge over VDD at tt_025C_1v80 is no more than today's at 0.01 fF (4.79 fF, from the CLK charge measure), and which still meets the CLK-low rule at ss_100C_1v60 after today's least CLK-low width of 1000 ps (clock-to-Q within 10 % of its settled value, capturing either level, from the CLK-low bench). Where clock-to-Q falls steadily as CLK low grows, as in every run of the CLK-low bench so far, a point that meets the rule at that width has a least CLK-low width no longer than today's. The pick draws 4.66 fF.

| Candidate | Worst imbalance (%) | CLK charge (fF) | CLK-low at 1000 ps |
|---|---|---|---|
| MPS=1.16 MP3=1.15 MN12=0.84 MP5=0.84 MP2=1.26 | 2.56 | 4.80 | met |
| MPS=1.26 MP3=1.05 MN12=0.84 MP5=0.84 MP2=1.26 | 2.65 | 4.80 | met |
| MPS=1.26 MP3=1.15 MN12=0.79 MP5=0.84 MP2=1.26 | 2.74 | 4.80 | met |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.84 MP2=0.84 | 2.76 | 4.81 | met |
| MPS=1.05 MP3=1.26 MN12=0.84 MP5=0.70 MP2=1.26 | 2.83 | 4.66 | met |

## How it was made

Made on 2026-12-20, on the cell drawn at commit 50fd7a6, with

    tclsh sizing/sweep.tcl -cell cinder_lrffdt_1b -options "gmin=1e-15 abstol=1e-14" -extracted build/extracted/cinder_lrffdt_1b.spice -clock-low 1000

from the project root, with PDK_ROOT pointing at the PDK. Work files go to build/sizing/.
