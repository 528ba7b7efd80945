<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrff_1b to renew it. -->
# LRFF balance on the drawn cell

The cell as drawn now (MPS 1.26, MP3 1.26, MN12 0.84, MP5 0.63 and MP2 0.84 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 254.6 | 271.0 | 6.25 | 5 | no |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 393.5 | 428.3 | 8.46 | 5 | no |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 184.1 | 190.4 | 3.39 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 258.3 | 268.6 | 3.88 | 5 | yes |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 250.0 | 273.9 | 9.12 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 274.8 | 265.1 | 3.60 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 251.0 | 287.1 | 13.41 | 20 | yes |

For cinder_lrff_1b_imbalance the worst corner is tt_125C_1v80 at 9.12 %, against the limit of 5 %. For cinder_lrff_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 13.41 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 254.6 | 254.8 | 0.090 | 271.0 | 271.4 | 0.156 | yes |
| ss_100C_1v60 | 393.5 | 394.0 | 0.127 | 428.3 | 429.2 | 0.218 | yes |
| ff_n40C_1v95 | 184.1 | 184.2 | 0.069 | 190.4 | 190.7 | 0.110 | yes |
| tt_n40C_1v80 | 258.3 | 258.5 | 0.070 | 268.6 | 268.9 | 0.128 | yes |
| tt_125C_1v80 | 250.0 | 250.3 | 0.128 | 273.9 | 274.5 | 0.208 | yes |
| sf_025C_1v80 | 274.8 | 275.0 | 0.077 | 265.1 | 265.4 | 0.133 | yes |
| fs_025C_1v80 | 251.0 | 251.3 | 0.107 | 287.1 | 287.6 | 0.180 | yes |

The largest shift is 0.218 %, of the fall at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-20, on the cell drawn at commit e384caf, with `make recheck CELL=cinder_lrff_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
