<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrff_1b to renew it. -->
# LRFF balance on the drawn cell

The cell as drawn now (MPS 1.26, MP3 1.26, MN12 0.84, MP5 0.63, MP2 0.84, MNY 0.84 and MP6 0.42 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 243.0 | 256.6 | 5.44 | 5 | no |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 379.2 | 397.1 | 4.60 | 5 | yes |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 174.7 | 182.6 | 4.37 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 245.2 | 255.7 | 4.18 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 240.4 | 258.4 | 7.22 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 261.8 | 253.8 | 3.10 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 240.7 | 268.0 | 10.72 | 20 | yes |

For cinder_lrff_1b_imbalance the worst corner is tt_125C_1v80 at 7.22 %, against the limit of 5 %. For cinder_lrff_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 10.72 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 243.0 | 243.1 | 0.048 | 256.6 | 256.8 | 0.091 | yes |
| ss_100C_1v60 | 379.2 | 379.6 | 0.105 | 397.1 | 397.8 | 0.162 | yes |
| ff_n40C_1v95 | 174.7 | 174.8 | 0.026 | 182.6 | 182.7 | 0.056 | yes |
| tt_n40C_1v80 | 245.2 | 245.3 | 0.041 | 255.7 | 255.9 | 0.070 | yes |
| tt_125C_1v80 | 240.4 | 240.5 | 0.059 | 258.4 | 258.7 | 0.127 | yes |
| sf_025C_1v80 | 261.8 | 261.9 | 0.037 | 253.8 | 254.0 | 0.075 | yes |
| fs_025C_1v80 | 240.7 | 240.9 | 0.061 | 268.0 | 268.3 | 0.111 | yes |

The largest shift is 0.162 %, of the fall at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-21, on the cell drawn at commit 7011a32, with `make recheck CELL=cinder_lrff_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
