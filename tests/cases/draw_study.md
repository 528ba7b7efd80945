## Function and the falling edge

Each cell is run as 154 copies on one clock of 1 ns period, each loaded with the opposite value by two captures and then given D at an offset from the third rising edge, every 25 ps from -950 to +950 ps, for both values (50 ps clock and D transitions, 5 fF on Q, the sign-off's simulator options `gmin=1e-15 abstol=1e-14`).
Q is sampled just before every clock edge and must sit within 10 % of a rail, hold the value D had at the tested edge outside one unbroken setup and hold window, and hold D one edge later whatever the offset. The exception is an offset that puts D's move inside the window of the next edge (or of the edge before), which that edge is then free to miss, because it is a capture inside the window of its own.
From 0.4 ns after each rising edge to just before the next one, which takes in the falling edge and the whole low phase, Q may move by no more than 10 % of VDD.
A capture whose D moved inside the setup window of its edge may still be resolving 0.45 ns later, as in any flip-flop, so for such a copy the sample before that edge's falling edge need not sit at a rail and the swing after that edge is not judged. Its captured value still counts in the window, and Q must be at a rail before the next rising edge. The setup window is measured in the same run by the setup bench's rule (clock-to-Q 10 % over its value with D settled 700 ps before the edge).

| Cell | Corner | Window D=1 (ps) | Window D=0 (ps) | Setup D=1 (ps) | Setup D=0 (ps) | Function | Largest swing (mV) | Falling edge | Run (s) |
|---|---|---|---|---|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | -125 to 0 | -50 to 0 | 200 | 125 | pass | 13.1 (0.73 %) | pass | 219 |
| cinder_lrff_1b | ss_100C_1v60 | -225 to 0 | -75 to 0 | 325 | 175 | pass | 115.0 (7.19 %) | pass | 220 |
| cinder_tcff_1b | tt_025C_1v80 | -200 to 0 | -75 to 0 | 275 | 150 | pass | 33.1 (1.84 %) | pass | 197 |
| cinder_tcff_1b | ss_100C_1v60 | -275 to 0 | -125 to 0 | 450 | 200 | pass | 74.4 (4.65 %) | pass | 189 |

| Cell | Corner | Largest swing in | Q before the falling edge (V) | Q before the next rising edge (V) |
|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | D=1 at -200 ps after edge 3 | 1.795 | 1.800 |
| cinder_lrff_1b | ss_100C_1v60 | D=1 at -325 ps after edge 3 | 1.541 | 1.600 |
| cinder_tcff_1b | tt_025C_1v80 | D=1 at 25 ps after edge 3 | 0.000 | 0.007 |
| cinder_tcff_1b | ss_100C_1v60 | D=0 at -200 ps after edge 3 | 0.010 | 0.000 |

A window is the span of offsets whose capture differs from D at the edge, together with the edge itself, so a negative edge is the setup side and a positive one the hold side. The last table shows where the largest swing of each run lies and what Q was just before and just after the falling edge of that interval, so a capture that is still completing can be told from one that the falling edge undoes.

| Cell | Widths as run (um) |
|---|---|
| cinder_lrff_1b | MP1 0.84, MN1 0.42, MP2 0.84, MN2 0.42, MP6 0.84, MN6 0.42, MNM 0.42, MNG 0.42, MP3 0.89, MP4 0.84, MP5 0.84, MNX 0.42, MNY 0.42, MNF 0.42, MN9 0.42, MPS 0.88, MNW 0.42, MP7 0.84, MN7 0.42, MPK 0.42, MNK 0.42, MP9 0.42, MN12 0.82 |
| cinder_tcff_1b | MP1 0.84, MN1 0.42, MP2 0.84, MN2 0.42, MN3 0.42, MN4 0.42, MN5 0.42, MP3 0.84, MP4 0.84, MP5 0.84, MP6 0.84, MN6 0.42, MP7 0.84, MN7 0.42, MP8 0.84, MN8 0.42, MN9 0.42, MN10 0.42, MN11 0.42, MP9 0.84, MN12 0.42 |

## Hold states

Each cell was brought into the eight hold states (CLK, D, stored Q) as 180 copies in one transient. There was a normal capture per state, D moved at 20 offsets from 350 ps before the last capture edge to 30 ps after it, and power-up with 0.1, 1, 10 ns supply ramps, and every copy was then held for 1 ms after the clock stopped. A second ngspice session ran an operating point seeded with every node's voltage at the end of the transient as a .nodeset, and each copy was judged there device by device, a device conducting when its gate passes vth from the lower side of its channel (the upper side for a pfet). Both sessions used the sign-off options (gmin=1e-15 abstol=1e-14) on the schematic at tt_025C_1v80 and ss_100C_1v60, and the 6 transients and operating points took 954 s with 2 ngspice processes.

A floating net fails the floating row when it drives a gate or stores state, and the other floating nets, inner nodes of stacks, are listed. The limit of the dc_path row is twice the summed off currents of the devices that are off in the copy, each from a lone device of its model and width at VGS = 0 with VDD across it. Where a route put several copies in one state, the table gives the largest ratio of supply current to limit and the largest storage-node distance among them.

| Cell | Corner | Requirement | Verdict | Deciding figure |
|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | floating | miss | floating DB at 0.043 V in c1d0q1 (normal capture, setup window) |
| cinder_lrff_1b | tt_025C_1v80 | rails | pass | M at 0.00 % of VDD from its rail in c0d1q1 (normal capture) |
| cinder_lrff_1b | tt_025C_1v80 | dc_path | pass | 0.863 nA against 2 x 1.097 nA in c0d1q1 (normal capture) |
| cinder_lrffdt_1b | tt_025C_1v80 | floating | miss | floating DB at 0.088 V in c1d0q1 (normal capture, setup window) |
| cinder_lrffdt_1b | tt_025C_1v80 | rails | pass | S at 0.00 % of VDD from its rail in c0d1q1 (normal capture) |
| cinder_lrffdt_1b | tt_025C_1v80 | dc_path | pass | 0.022 nA against 2 x 0.020 nA in c1d0q0 (normal capture) |
| cinder_tcff_1b | tt_025C_1v80 | floating | pass | no floating gate or storage node in 180 copies |
| cinder_tcff_1b | tt_025C_1v80 | rails | pass | SB at 0.00 % of VDD from its rail in c0d0q1 (normal capture) |
| cinder_tcff_1b | tt_025C_1v80 | dc_path | pass | 0.845 nA against 2 x 1.056 nA in c0d1q0 (power-up over 10 ns) |
| cinder_lrff_1b | ss_100C_1v60 | floating | miss | floating DB at 0.003 V in c1d0q1 (normal capture, setup window) |
| cinder_lrff_1b | ss_100C_1v60 | rails | pass | M at 0.00 % of VDD from its rail in c0d1q1 (normal capture) |
| cinder_lrff_1b | ss_100C_1v60 | dc_path | pass | 5.644 nA against 2 x 7.139 nA in c0d1q1 (normal capture) |
| cinder_lrffdt_1b | ss_100C_1v60 | floating | miss | floating DB at 0.027 V in c1d0q1 (normal capture, setup window) |
| cinder_lrffdt_1b | ss_100C_1v60 | rails | pass | S at 0.00 % of VDD from its rail in c0d1q1 (normal capture) |
| cinder_lrffdt_1b | ss_100C_1v60 | dc_path | pass | 0.128 nA against 2 x 0.129 nA in c1d0q0 (normal capture) |
| cinder_tcff_1b | ss_100C_1v60 | floating | pass | no floating gate or storage node in 180 copies |
| cinder_tcff_1b | ss_100C_1v60 | rails | pass | SB at 0.00 % of VDD from its rail in c0d0q1 (normal capture) |
| cinder_tcff_1b | ss_100C_1v60 | dc_path | pass | 5.564 nA against 2 x 6.955 nA in c0d1q0 (normal capture) |

### cinder_lrff_1b at tt_025C_1v80

| State | Route | Copies | Supply (nA) | Limit (nA) | Worst storage node (% of VDD) | Floating, failing | Floating, listed |
|---|---|---|---|---|---|---|---|
| c0d0q0 | normal capture | 1 | 0.237 | 1.355 | 0.000 (S) |  | F |
| c0d0q0 | setup window | 24 | 0.237 | 1.355 | 0.000 (S) |  | F |
| c0d0q0 | power-up | 0 | | | | | |
| c0d0q1 | normal capture | 1 | 0.652 | 1.727 | 0.000 (S) |  | F |
| c0d0q1 | setup window | 16 | 0.652 | 1.727 | 0.000 (S) |  | F |
| c0d0q1 | power-up | 3 | 0.652 | 1.727 | 0.000 (S) |  | F |
| c0d1q0 | normal capture | 1 | 0.448 | 1.823 | 0.000 (S) |  | G, F |
| c0d1q0 | setup window | 24 | 0.448 | 1.823 | 0.000 (S) |  | G, F |
| c0d1q0 | power-up | 0 | | | | | |
| c0d1q1 | normal capture | 1 | 0.863 | 2.195 | 0.000 (M) |  | G |
| c0d1q1 | setup window | 16 | 0.863 | 2.195 | 0.000 (M) |  | G |
| c0d1q1 | power-up | 3 | 0.863 | 2.195 | 0.000 (M) |  | G |
| c1d0q0 | normal capture | 1 | 0.450 | 1.318 | 0.000 (S) |  | W |
| c1d0q0 | setup window | 24 | 0.450 | 1.318 | 0.000 (S) |  | W |
| c1d0q0 | power-up | 3 | 0.450 | 1.318 | 0.000 (S) |  | W |
| c1d0q1 | normal capture | 1 | 0.662 | 2.617 | 0.000 (MB) | DB |  |
| c1d0q1 | setup window | 16 | 0.662 | 2.617 | 0.000 (MB) | DB |  |
| c1d0q1 | power-up | 0 | | | | | |
| c1d1q0 | normal capture | 1 | 0.659 | 1.740 | 0.000 (S) |  | W |
| c1d1q0 | setup window | 24 | 0.659 | 1.740 | 0.000 (S) |  | W |
| c1d1q0 | power-up | 1 | 0.659 | 1.740 | 0.000 (S) |  | W |
| c1d1q1 | normal capture | 1 | 0.665 | 2.617 | 0.000 (MB) |  |  |
| c1d1q1 | setup window | 16 | 0.665 | 2.617 | 0.000 (MB) |  |  |
| c1d1q1 | power-up | 2 | 0.665 | 2.617 | 0.000 (MB) |  |  |

Power-up landed in these states.

| CLK | D | 0.1 ns ramp | 1 ns ramp | 10 ns ramp |
|---|---|---|---|---|
| 0 | 0 | c0d0q1 | c0d0q1 | c0d0q1 |
| 0 | 1 | c0d1q1 | c0d1q1 | c0d1q1 |
| 1 | 0 | c1d0q0 | c1d0q0 | c1d0q0 |
| 1 | 1 | c1d1q1 | c1d1q1 | c1d1q0 |

No power-up copy reached c0d0q0, c0d1q0, c1d0q1.

Lone devices at VGS = 0 with VDD across them draw these currents.

| Model | W (um) | L (um) | Off current (pA) |
|---|---|---|---|
| pfet_01v8 | 0.84 | 0.15 | 211.18 |
| nfet_01v8 | 0.42 | 0.15 | 0.04 |
| pfet_01v8 | 0.89 | 0.15 | 233.92 |
| pfet_01v8 | 0.88 | 0.15 | 229.47 |
| pfet_01v8 | 0.42 | 0.15 | 12.63 |
| nfet_01v8 | 0.82 | 0.15 | 0.18 |

Drain currents of the devices that are off after the normal capture (pA).

| Device | Model | W (um) | c0d0q0 | c0d0q1 | c0d1q0 | c0d1q1 | c1d0q0 | c1d0q1 | c1d1q0 | c1d1q1 |
|---|---|---|---|---|---|---|---|---|---|---|
| MP1 | pfet_01v8 | 0.84 | on | on | 210 | 210 | on | 0.00268 | 210 | 3.61e-29 |
| MN1 | nfet_01v8 | 0.42 | 0.0302 | 0.0302 | on | on | 0.0302 | 0.00176 | on | on |
| MP2 | pfet_01v8 | 0.84 | 210 | 210 | on | on | 2.75e-29 | on | 3.88e-08 | on |
| MN2 | nfet_01v8 | 0.42 | on | on | 0.0302 | 0.0302 | on | 0.0973 | 3.76e-12 | 0.0302 |
| MP6 | pfet_01v8 | 0.84 | on | on | 210 | 210 | on | 210 | on | 210 |
| MN6 | nfet_01v8 | 0.42 | 0.0302 | 0.0302 | on | on | 0.0302 | on | 0.0302 | on |
| MNM | nfet_01v8 | 0.42 | on | on | 0.0121 | 0.0121 | on | 0.0302 | on | 0.0302 |
| MNG | nfet_01v8 | 0.42 | 3.37e-08 | 3.37e-08 | 0.0013 | 0.0013 | on | on | on | on |
| MP3 | pfet_01v8 | 0.89 | on | on | 0.000118 | 0.000364 | on | 233 | on | 233 |
| MP4 | pfet_01v8 | 0.84 | 0.000119 | 0.00024 | on | on | 210 | on | 210 | on |
| MP5 | pfet_01v8 | 0.84 | on | on | on | on | 210 | 210 | 210 | 210 |
| MNX | nfet_01v8 | 0.42 | 6.88e-30 | 2.12e-29 | 0.0302 | 0.0302 | 7.13e-12 | on | 1.43e-11 | on |
| MNY | nfet_01v8 | 0.42 | 0.0565 | 0.0781 | 1.38e-24 | 0.0302 | on | 0.0302 | on | 0.0302 |
| MNF | nfet_01v8 | 0.42 | 0.0221 | 0.0219 | 0.0221 | 1.4e-07 | on | on | on | on |
| MN9 | nfet_01v8 | 0.42 | 1.38e-24 | 0.0219 | 0.0565 | on | 0.0302 | on | 0.0302 | on |
| MPS | pfet_01v8 | 0.88 | 1.53e-08 | 228 | 3.13e-08 | 228 | on | 3.47e-29 | on | 3.48e-29 |
| MNW | nfet_01v8 | 0.42 | on | on | on | on | 0.0013 | on | 0.0013 | on |
| MP7 | pfet_01v8 | 0.84 | on | 210 | on | 210 | on | 3.59e-29 | on | 3.6e-29 |
| MN7 | nfet_01v8 | 0.42 | 0.0302 | on | 0.0302 | on | 0.0121 | on | 0.0121 | on |
| MPK | pfet_01v8 | 0.42 | 11.5 | on | 11.5 | on | 11.5 | on | 11.5 | on |
| MNK | nfet_01v8 | 0.42 | on | 0.0302 | on | 0.0302 | on | 0.0302 | on | 0.0302 |
| MP9 | pfet_01v8 | 0.42 | 11.5 | on | 11.5 | on | 11.5 | on | 11.5 | on |
| MN12 | nfet_01v8 | 0.82 | on | 0.165 | on | 0.165 | on | 0.165 | on | 0.165 |

### cinder_lrff_1b at ss_100C_1v60

| State | Route | Copies | Supply (nA) | Limit (nA) | Worst storage node (% of VDD) | Floating, failing | Floating, listed |
|---|---|---|---|---|---|---|---|
| c0d0q0 | normal capture | 1 | 1.631 | 8.989 | 0.000 (S) |  | F |
| c0d0q0 | setup window | 26 | 1.631 | 8.989 | 0.000 (S) |  | F |
| c0d0q0 | power-up | 0 | | | | | |
| c0d0q1 | normal capture | 1 | 4.256 | 11.296 | 0.001 (S) |  | F |
| c0d0q1 | setup window | 14 | 4.256 | 11.296 | 0.001 (S) |  | F |
| c0d0q1 | power-up | 3 | 4.256 | 11.296 | 0.001 (S) |  | F |
| c0d1q0 | normal capture | 1 | 3.022 | 11.971 | 0.001 (S) |  | G, F |
| c0d1q0 | setup window | 26 | 3.022 | 11.971 | 0.001 (S) |  | G, F |
| c0d1q0 | power-up | 0 | | | | | |
| c0d1q1 | normal capture | 1 | 5.644 | 14.279 | 0.002 (M) |  | G |
| c0d1q1 | setup window | 14 | 5.644 | 14.279 | 0.002 (M) |  | G |
| c0d1q1 | power-up | 3 | 5.644 | 14.279 | 0.002 (M) |  | G |
| c1d0q0 | normal capture | 1 | 3.022 | 8.826 | 0.000 (S) |  | W |
| c1d0q0 | setup window | 26 | 3.022 | 8.826 | 0.000 (S) |  | W |
| c1d0q0 | power-up | 3 | 3.022 | 8.826 | 0.000 (S) |  | W |
| c1d0q1 | normal capture | 1 | 4.277 | 17.060 | 0.001 (MB) | DB |  |
| c1d0q1 | setup window | 14 | 4.277 | 17.060 | 0.001 (MB) | DB |  |
| c1d0q1 | power-up | 0 | | | | | |
| c1d1q0 | normal capture | 1 | 4.412 | 11.608 | 0.001 (S) |  | W |
| c1d1q0 | setup window | 26 | 4.412 | 11.608 | 0.001 (S) |  | W |
| c1d1q0 | power-up | 0 | | | | | |
| c1d1q1 | normal capture | 1 | 4.278 | 17.060 | 0.001 (MB) |  |  |
| c1d1q1 | setup window | 14 | 4.278 | 17.060 | 0.001 (MB) |  |  |
| c1d1q1 | power-up | 3 | 4.278 | 17.060 | 0.001 (MB) |  |  |

Power-up landed in these states.

| CLK | D | 0.1 ns ramp | 1 ns ramp | 10 ns ramp |
|---|---|---|---|---|
| 0 | 0 | c0d0q1 | c0d0q1 | c0d0q1 |
| 0 | 1 | c0d1q1 | c0d1q1 | c0d1q1 |
| 1 | 0 | c1d0q0 | c1d0q0 | c1d0q0 |
| 1 | 1 | c1d1q1 | c1d1q1 | c1d1q1 |

No power-up copy reached c0d0q0, c0d1q0, c1d0q1, c1d1q0.

Lone devices at VGS = 0 with VDD across them draw these currents.

| Model | W (um) | L (um) | Off current (pA) |
|---|---|---|---|
| pfet_01v8 | 0.84 | 0.15 | 1390.94 |
| nfet_01v8 | 0.42 | 0.15 | 0.11 |
| pfet_01v8 | 0.89 | 0.15 | 1491.31 |
| pfet_01v8 | 0.88 | 0.15 | 1471.85 |
| pfet_01v8 | 0.42 | 0.15 | 119.86 |
| nfet_01v8 | 0.82 | 0.15 | 2.58 |

Drain currents of the devices that are off after the normal capture (pA).

| Device | Model | W (um) | c0d0q0 | c0d0q1 | c0d1q0 | c0d1q1 | c1d0q0 | c1d0q1 | c1d1q0 | c1d1q1 |
|---|---|---|---|---|---|---|---|---|---|---|
| MP1 | pfet_01v8 | 0.84 | on | on | 1.39e+03 | 1.39e+03 | on | 0.01 | 1.39e+03 | 6.27e-23 |
| MN1 | nfet_01v8 | 0.42 | 0.095 | 0.095 | on | on | 0.095 | 0.000919 | on | on |
| MP2 | pfet_01v8 | 0.84 | 1.39e+03 | 1.39e+03 | on | on | 4.87e-23 | on | 7.22e-05 | on |
| MN2 | nfet_01v8 | 0.42 | on | on | 0.095 | 0.095 | on | 0.102 | 3.01e-11 | 0.095 |
| MP6 | pfet_01v8 | 0.84 | on | on | 1.39e+03 | 1.39e+03 | on | 1.39e+03 | on | 1.39e+03 |
| MN6 | nfet_01v8 | 0.42 | 0.095 | 0.095 | on | on | 0.095 | on | 0.095 | on |
| MNM | nfet_01v8 | 0.42 | on | on | 0.0225 | 0.0225 | on | 0.0951 | on | 0.0951 |
| MNG | nfet_01v8 | 0.42 | 1.79e-06 | 1.79e-06 | 0.00929 | 0.00929 | on | on | on | on |
| MP3 | pfet_01v8 | 0.89 | on | on | 0.0555 | 0.17 | on | 1.49e+03 | on | 1.49e+03 |
| MP4 | pfet_01v8 | 0.84 | 0.0534 | 0.107 | on | on | 1.39e+03 | on | 1.39e+03 | on |
| MP5 | pfet_01v8 | 0.84 | on | on | on | on | 1.39e+03 | 1.39e+03 | 1.39e+03 | 1.39e+03 |
| MNX | nfet_01v8 | 0.42 | 6.94e-28 | 2.12e-27 | 0.095 | 0.095 | 1.63e-09 | on | 3.26e-09 | on |
| MNY | nfet_01v8 | 0.42 | 0.108 | 0.179 | 1.58e-20 | 0.095 | on | 0.0951 | on | 0.0951 |
| MNF | nfet_01v8 | 0.42 | 0.0736 | 0.0725 | 0.0736 | 7.38e-06 | on | on | on | on |
| MN9 | nfet_01v8 | 0.42 | 1.58e-20 | 0.0724 | 0.108 | on | 0.095 | on | 0.095 | on |
| MPS | pfet_01v8 | 0.88 | 2.36e-06 | 1.47e+03 | 4.5e-06 | 1.47e+03 | on | 5.55e-23 | on | 5.55e-23 |
| MNW | nfet_01v8 | 0.42 | on | on | on | on | 0.0093 | on | 0.0093 | on |
| MP7 | pfet_01v8 | 0.84 | on | 1.39e+03 | on | 1.39e+03 | on | 6.27e-23 | on | 6.27e-23 |
| MN7 | nfet_01v8 | 0.42 | 0.095 | on | 0.095 | on | 0.0225 | on | 0.0225 | on |
| MPK | pfet_01v8 | 0.42 | 119 | on | 119 | on | 119 | on | 119 | on |
| MNK | nfet_01v8 | 0.42 | on | 0.0951 | on | 0.0951 | on | 0.095 | on | 0.095 |
| MP9 | pfet_01v8 | 0.42 | 119 | on | 119 | on | 119 | on | 119 | on |
| MN12 | nfet_01v8 | 0.82 | on | 2.57 | on | 2.57 | on | 2.56 | on | 2.56 |

## Capture currents

Four copies of each cell, each on a supply of its own, are loaded with a value by two captures and then make one capture (0 over 0, 1 over 0, 0 over 1, 1 over 1) at 3 ns with 50 ps clock and D transitions and 5 fF on Q, after which CLK stays high for 2.4 ns. The hold current is the supply current of the same copy from 2.0 to 2.4 ns after the edge, and the charge and peak are taken from 50 ps before the edge to 600 ps after it.
Because the trapezoidal integration rings on a source's current, the current is judged as its mean over 50 ps windows every 10 ps. A capture settles at the centre of the last window whose mean is at least twice the hold current. The settle times are given for reading only, because exponential tails of a few nA (X recovering through MP3 after sharing charge with S, for example) keep even a capture that writes nothing above twice its hold current for hundreds of ps. The simulator options are the sign-off's, `gmin=1e-15 abstol=1e-14`.
The ratioed_write row is judged from the device listing of the two captures that write S. A device that conducts and pulls S away from the new value at S's midpoint may carry at most 25 % of the writer's current there. A strict reading, in which no device of the opposite type may conduct at all during a write, fails both cells, because each has a short overlap while its write path turns on (MPS and MNW while Y falls in the LRFF). The listing gives the shares.

| Cell | Corner | Capture | Charge (fC) | Peak (uA) | Hold (nA) | End of window / hold | Settles (ps) |
|---|---|---|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | 0 over 0 | 1.75 | 48.7 | 3.066 | 1.8 | 545 |
| cinder_lrff_1b | tt_025C_1v80 | 1 over 0 | 15.99 | 102.6 | 0.665 | 71.0 | did not settle |
| cinder_lrff_1b | tt_025C_1v80 | 0 over 1 | 9.23 | 73.8 | 0.450 | 58.8 | did not settle |
| cinder_lrff_1b | tt_025C_1v80 | 1 over 1 | 0.28 | 37.0 | 0.665 | 1.0 | 385 |
| cinder_lrff_1b | ss_100C_1v60 | 0 over 0 | 1.64 | 28.6 | 4.677 | 3.7 | did not settle |
| cinder_lrff_1b | ss_100C_1v60 | 1 over 0 | 15.29 | 61.2 | 4.278 | 171.3 | did not settle |
| cinder_lrff_1b | ss_100C_1v60 | 0 over 1 | 8.16 | 43.6 | 3.022 | 115.1 | did not settle |
| cinder_lrff_1b | ss_100C_1v60 | 1 over 1 | 0.41 | 37.0 | 4.278 | 1.1 | 425 |
| cinder_tcff_1b | tt_025C_1v80 | 0 over 0 | -1.61 | 0.1 | 27.066 | 3.0 | did not settle |
| cinder_tcff_1b | tt_025C_1v80 | 1 over 0 | 17.37 | 149.3 | 0.217 | 43.9 | did not settle |
| cinder_tcff_1b | tt_025C_1v80 | 0 over 1 | 6.99 | 61.5 | 0.215 | 58.5 | did not settle |
| cinder_tcff_1b | tt_025C_1v80 | 1 over 1 | -1.57 | 0.1 | 22.439 | 2.9 | did not settle |
| cinder_tcff_1b | ss_100C_1v60 | 0 over 0 | -1.39 | 0.1 | 31.381 | 3.5 | did not settle |
| cinder_tcff_1b | ss_100C_1v60 | 1 over 0 | 17.08 | 89.9 | 1.471 | 178.7 | did not settle |
| cinder_tcff_1b | ss_100C_1v60 | 0 over 1 | 6.33 | 32.5 | 1.428 | 154.1 | did not settle |
| cinder_tcff_1b | ss_100C_1v60 | 1 over 1 | -1.34 | 0.1 | 25.765 | 3.3 | did not settle |

| Cell | Corner | Verdict | Figure | Run (s) |
|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | pass | MN7 fights 0 over 1 at S's midpoint with 12.8 % of MPS's current | 7 |
| cinder_lrff_1b | ss_100C_1v60 | pass | MN7 fights 0 over 1 at S's midpoint with 11.5 % of MPS's current | 6 |
| cinder_tcff_1b | tt_025C_1v80 | pass | MP7 fights 1 over 0 at S's midpoint with 8.6 % of MN9's current | 6 |
| cinder_tcff_1b | ss_100C_1v60 | pass | MP7 fights 1 over 0 at S's midpoint with 6.9 % of MN9's current | 6 |

The listing below gives every device with a channel end on S at the moment S is halfway through its swing. Values of a pfet are source to gate, as ngspice reports them, and a device conducts when the larger of its VGS and VGD exceeds VTH. A device fights when it conducts and pulls S away from the value being written, and its current is given against the writer's.

| Cell | Corner | Capture | Device | Far end | VGS (V) | VGD (V) | VTH (V) | Current (uA) | Role | Of writer |
|---|---|---|---|---|---|---|---|---|---|---|
| cinder_lrff_1b | tt_025C_1v80 | 1 over 0 | MN9 | F | 1.480 | 0.951 | 0.832 | 93.22 | writes | 1.000 |
| cinder_lrff_1b | tt_025C_1v80 | 1 over 0 | MPS | X | -1.391 | -0.942 | 0.833 | 0.00 | off | 0.000 |
| cinder_lrff_1b | tt_025C_1v80 | 1 over 0 | MP7 | X | 0.553 | 0.999 | 0.830 | 5.35 | writes | 0.057 |
| cinder_lrff_1b | tt_025C_1v80 | 1 over 0 | MN7 | W | -0.164 | -0.997 | 0.775 | 0.00 | off | 0.000 |
| cinder_lrff_1b | tt_025C_1v80 | 0 over 1 | MN9 | F | -0.007 | -0.897 | 0.778 | 0.00 | off | 0.000 |
| cinder_lrff_1b | tt_025C_1v80 | 0 over 1 | MPS | X | 1.470 | 0.901 | 0.738 | 63.53 | writes | 1.000 |
| cinder_lrff_1b | tt_025C_1v80 | 0 over 1 | MP7 | X | -0.479 | -1.087 | 0.728 | 0.00 | off | 0.000 |
| cinder_lrff_1b | tt_025C_1v80 | 0 over 1 | MN7 | W | 1.147 | 1.089 | 0.910 | 8.16 | fights | 0.128 |
| cinder_lrff_1b | ss_100C_1v60 | 1 over 0 | MN9 | F | 1.313 | 0.912 | 0.824 | 40.51 | writes | 1.000 |
| cinder_lrff_1b | ss_100C_1v60 | 1 over 0 | MPS | X | -1.293 | -0.930 | 0.775 | 0.00 | off | 0.000 |
| cinder_lrff_1b | ss_100C_1v60 | 1 over 0 | MP7 | X | 0.420 | 0.783 | 0.773 | 0.80 | writes | 0.020 |
| cinder_lrff_1b | ss_100C_1v60 | 1 over 0 | MN7 | W | -0.175 | -0.781 | 0.778 | 0.00 | off | 0.000 |
| cinder_lrff_1b | ss_100C_1v60 | 0 over 1 | MN9 | F | -0.015 | -0.789 | 0.783 | 0.00 | off | 0.000 |
| cinder_lrff_1b | ss_100C_1v60 | 0 over 1 | MPS | X | 1.309 | 0.774 | 0.640 | 42.91 | writes | 1.000 |
| cinder_lrff_1b | ss_100C_1v60 | 0 over 1 | MP7 | X | -0.457 | -1.018 | 0.635 | 0.00 | off | 0.000 |
| cinder_lrff_1b | ss_100C_1v60 | 0 over 1 | MN7 | W | 1.095 | 1.019 | 0.912 | 4.94 | fights | 0.115 |
| cinder_tcff_1b | tt_025C_1v80 | 1 over 0 | MP7 | X | 1.021 | 0.632 | 0.824 | 6.62 | fights | 0.086 |
| cinder_tcff_1b | tt_025C_1v80 | 1 over 0 | MN7 | VGND | -0.044 | -0.628 | 0.776 | 0.00 | off | 0.000 |
| cinder_tcff_1b | tt_025C_1v80 | 1 over 0 | MN9 | FS | 1.438 | 1.101 | 0.823 | 77.28 | writes | 1.000 |
| cinder_tcff_1b | tt_025C_1v80 | 0 over 1 | MP7 | X | 1.450 | 0.874 | 0.734 | 58.83 | writes | 1.000 |
| cinder_tcff_1b | tt_025C_1v80 | 0 over 1 | MN7 | VGND | 0.043 | -0.856 | 0.776 | 0.00 | off | 0.000 |
| cinder_tcff_1b | tt_025C_1v80 | 0 over 1 | MN9 | FS | -0.020 | -0.897 | 0.781 | 0.00 | off | 0.000 |
| cinder_tcff_1b | ss_100C_1v60 | 1 over 0 | MP7 | X | 0.849 | 0.558 | 0.755 | 2.11 | fights | 0.069 |
| cinder_tcff_1b | ss_100C_1v60 | 1 over 0 | MN7 | VGND | -0.047 | -0.556 | 0.778 | 0.00 | off | 0.000 |
| cinder_tcff_1b | ss_100C_1v60 | 1 over 0 | MN9 | FS | 1.217 | 0.855 | 0.812 | 30.47 | writes | 1.000 |
| cinder_tcff_1b | ss_100C_1v60 | 0 over 1 | MP7 | X | 1.287 | 0.747 | 0.638 | 39.14 | writes | 1.000 |
| cinder_tcff_1b | ss_100C_1v60 | 0 over 1 | MN7 | VGND | 0.057 | -0.735 | 0.778 | 0.00 | off | 0.000 |
| cinder_tcff_1b | ss_100C_1v60 | 0 over 1 | MN9 | FS | -0.028 | -0.790 | 0.786 | 0.00 | off | 0.000 |

| Cell | Widths as run (um) |
|---|---|
| cinder_lrff_1b | MP1 0.84, MN1 0.42, MP2 0.84, MN2 0.42, MP6 0.84, MN6 0.42, MNM 0.42, MNG 0.42, MP3 0.89, MP4 0.84, MP5 0.84, MNX 0.42, MNY 0.42, MNF 0.42, MN9 0.42, MPS 0.88, MNW 0.42, MP7 0.84, MN7 0.42, MPK 0.42, MNK 0.42, MP9 0.42, MN12 0.82 |
| cinder_tcff_1b | MP1 0.84, MN1 0.42, MP2 0.84, MN2 0.42, MN3 0.42, MN4 0.42, MN5 0.42, MP3 0.84, MP4 0.84, MP5 0.84, MP6 0.84, MN6 0.42, MP7 0.84, MN7 0.42, MP8 0.84, MN8 0.42, MN9 0.42, MN10 0.42, MN11 0.42, MP9 0.84, MN12 0.42 |

## Setup

Setup is the D-to-CLK offset (50 % to 50 %) at which clock-to-Q has grown by 10 % over its value with D long settled, for D rising (capture 1) and falling (capture 0). Each copy first loads the opposite value at two edges, D then moves at one offset before the third edge, and the offsets run from 600 ps down to 0 in 20 ps steps, then in 2 ps steps across the coarse crossing. Equal sizes are nfets 0.42 um and pfets 0.84 um for every device. The clock transition and load are the reference point of the imbalance rows, and the options are `gmin=1e-15 abstol=1e-14`.

| Circuit | Corner | Setup, capture 1 (ps) | Setup, capture 0 (ps) | Clock-to-Q rise, settled (ps) | Clock-to-Q fall, settled (ps) |
|---|---|---|---|---|---|
| cinder_lrff_1b at equal sizes | tt_025C_1v80 | 186 | 108 | 115.0 | 194.5 |
| cinder_lrff_1b at equal sizes | ss_100C_1v60 | 312 | 156 | 165.9 | 303.5 |
| cinder_tcff_1b at equal sizes | tt_025C_1v80 | 270 | 136 | 124.8 | 185.1 |
| cinder_tcff_1b at equal sizes | ss_100C_1v60 | 452 | 196 | 175.1 | 295.0 |
| cinder_lrff_1b at its CDL sizes | tt_025C_1v80 | 182 | 112 | 154.5 | 152.9 |
| cinder_lrff_1b at its CDL sizes | ss_100C_1v60 | 302 | 166 | 226.2 | 232.1 |
| cinder_lrffdt_1b at its CDL sizes | tt_025C_1v80 | 220 | 146 | 141.5 | 128.7 |
| cinder_lrffdt_1b at its CDL sizes | ss_100C_1v60 | 364 | 228 | 222.1 | 195.3 |
| 19-device candidate at equal sizes | tt_025C_1v80 | 146 | 102 | 110.1 | 168.1 |
| 19-device candidate at equal sizes | ss_100C_1v60 | 240 | 148 | 159.0 | 266.0 |
| 22-device variant, M held to Y, at equal sizes | tt_025C_1v80 | 148 | 108 | 115.2 | 177.1 |
| 22-device variant, M held to Y, at equal sizes | ss_100C_1v60 | 246 | 158 | 168.3 | 271.9 |
| 24-device variant, DB held by MND, at equal sizes | tt_025C_1v80 | 244 | 138 | 113.4 | 194.1 |
| 24-device variant, DB held by MND, at equal sizes | ss_100C_1v60 | 386 | 200 | 176.5 | 302.7 |
| 24-device variant, DB held by MND, at the LRFF's sizes | tt_025C_1v80 | 238 | 142 | 153.0 | 152.6 |
| 24-device variant, DB held by MND, at the LRFF's sizes | ss_100C_1v60 | 374 | 208 | 234.6 | 231.4 |
