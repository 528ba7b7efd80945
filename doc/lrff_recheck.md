<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrff_1b to renew it. -->
# LRFF balance on the drawn cell

The cell as drawn now (MN9 0.42, MP9 0.42, MPS 0.88, MP3 0.89 and MN12 0.82 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0, with a clock period of 2 ns.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrff_1b_imbalance | tt_025C_1v80 | 241.6 | 280.8 | 15.01 | 5 | no |
| cinder_lrff_1b_imbalance | ss_100C_1v60 | 357.0 | 431.6 | 18.90 | 5 | no |
| cinder_lrff_1b_imbalance | ff_n40C_1v95 | 176.8 | 204.9 | 14.72 | 5 | no |
| cinder_lrff_1b_imbalance | tt_n40C_1v80 | 244.4 | 280.3 | 13.67 | 5 | no |
| cinder_lrff_1b_imbalance | tt_125C_1v80 | 237.7 | 282.8 | 17.35 | 5 | no |
| cinder_lrff_1b_imbalance_skewed | sf_025C_1v80 | 261.3 | 273.4 | 4.54 | 20 | yes |
| cinder_lrff_1b_imbalance_skewed | fs_025C_1v80 | 237.7 | 297.3 | 22.27 | 20 | no |

For cinder_lrff_1b_imbalance the worst corner is ss_100C_1v60 at 18.90 %, against the limit of 5 %. For cinder_lrff_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 22.27 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

Made on 2026-12-20, on the cell drawn at commit 0a2820e, with `make recheck CELL=cinder_lrff_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
