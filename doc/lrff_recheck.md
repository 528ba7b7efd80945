<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrff_1b to renew it. -->
# LRFF balance on the drawn cell

The cell as drawn now (MPS 1.26, MP3 1.26, MN12 0.84, MP5 0.63 and MP2 0.84 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 243.2 | 273.3 | 11.67 | 5 | no |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 379.3 | 435.3 | 13.75 | 5 | no |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 174.9 | 191.4 | 9.01 | 5 | no |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 245.3 | 271.2 | 10.00 | 5 | no |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 240.6 | 275.7 | 13.61 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 261.9 | 266.6 | 1.78 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 240.9 | 290.4 | 18.65 | 20 | yes |

For cinder_lrff_1b_imbalance the worst corner is ss_100C_1v60 at 13.75 %, against the limit of 5 %. For cinder_lrff_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 18.65 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 243.2 | 243.3 | 0.048 | 273.3 | 273.4 | 0.052 | yes |
| ss_100C_1v60 | 379.3 | 379.7 | 0.105 | 435.3 | 435.6 | 0.081 | yes |
| ff_n40C_1v95 | 174.9 | 174.9 | 0.026 | 191.4 | 191.5 | 0.032 | yes |
| tt_n40C_1v80 | 245.3 | 245.4 | 0.041 | 271.2 | 271.3 | 0.040 | yes |
| tt_125C_1v80 | 240.6 | 240.7 | 0.061 | 275.7 | 275.9 | 0.071 | yes |
| sf_025C_1v80 | 261.9 | 262.0 | 0.037 | 266.6 | 266.7 | 0.041 | yes |
| fs_025C_1v80 | 240.9 | 241.0 | 0.061 | 290.4 | 290.6 | 0.065 | yes |

The largest shift is 0.105 %, of the rise at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-21, on the cell drawn at commit 88eecfd, with `make recheck CELL=cinder_lrff_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
