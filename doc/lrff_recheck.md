<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrff_1b to renew it. -->
# LRFF balance on the drawn cell

The cell as drawn now (MN9 0.42, MP9 0.42, MPS 0.88, MP3 0.89 and MN12 0.82 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 244.3 | 281.9 | 14.28 | 5 | no |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 375.3 | 435.6 | 14.87 | 5 | no |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 177.4 | 205.3 | 14.61 | 5 | no |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 247.9 | 281.2 | 12.59 | 5 | no |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 240.2 | 284.2 | 16.78 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 264.6 | 274.4 | 3.64 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 240.6 | 298.6 | 21.51 | 20 | no |

For cinder_lrff_1b_imbalance the worst corner is tt_125C_1v80 at 16.78 %, against the limit of 5 %. For cinder_lrff_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 21.51 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 244.3 | 244.5 | 0.095 | 281.9 | 282.3 | 0.142 | yes |
| ss_100C_1v60 | 375.3 | 375.8 | 0.132 | 435.6 | 436.5 | 0.200 | yes |
| ff_n40C_1v95 | 177.4 | 177.5 | 0.071 | 205.3 | 205.5 | 0.098 | yes |
| tt_n40C_1v80 | 247.9 | 248.1 | 0.075 | 281.2 | 281.5 | 0.113 | yes |
| tt_125C_1v80 | 240.2 | 240.5 | 0.130 | 284.2 | 284.7 | 0.191 | yes |
| sf_025C_1v80 | 264.6 | 264.8 | 0.078 | 274.4 | 274.7 | 0.123 | yes |
| fs_025C_1v80 | 240.6 | 240.9 | 0.115 | 298.6 | 299.1 | 0.164 | yes |

The largest shift is 0.200 %, of the fall at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-20, on the cell drawn at commit 1353786, with `make recheck CELL=cinder_lrff_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
