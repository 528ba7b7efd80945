<!-- Written by sizing/recheck.tcl; run make recheck to renew it. -->
# TGFF balance on the drawn cell

The cell as drawn now (MN9 0.43, MP9 1.26, MN12 0.84 and MP12 1.18 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_tgff_1b_imbalance | tt_025C_1v80 | 307.0 | 310.4 | 1.10 | 5 | yes |
| cinder_tgff_1b_imbalance | ss_100C_1v60 | 450.5 | 445.2 | 1.20 | 5 | yes |
| cinder_tgff_1b_imbalance | ff_n40C_1v95 | 229.4 | 231.4 | 0.86 | 5 | yes |
| cinder_tgff_1b_imbalance | tt_n40C_1v80 | 309.5 | 315.4 | 1.87 | 5 | yes |
| cinder_tgff_1b_imbalance | tt_125C_1v80 | 304.8 | 303.9 | 0.30 | 5 | yes |
| cinder_tgff_1b_imbalance_skewed | sf_025C_1v80 | 309.1 | 316.7 | 2.42 | 20 | yes |
| cinder_tgff_1b_imbalance_skewed | fs_025C_1v80 | 313.9 | 310.0 | 1.25 | 20 | yes |

For cinder_tgff_1b_imbalance the worst corner is tt_n40C_1v80 at 1.87 %, against the limit of 5 %. For cinder_tgff_1b_imbalance_skewed the worst corner is sf_025C_1v80 at 2.42 %, against the limit of 20 %. The drawn cell meets both rows.

Made on 2026-12-20, on the cell drawn at commit 6e3d105, with `make recheck` (`tclsh sizing/recheck.tcl -cell cinder_tgff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
