<!-- Written by sizing/tgff_recheck.tcl; run make recheck to renew it. -->
# TGFF balance on the drawn cell

The cell as drawn now (MN9 0.43, MP9 1.25, MN12 0.46 and MP12 1.22 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0.

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_tgff_1b_imbalance | tt_025C_1v80 | 286.6 | 284.1 | 0.85 | 5 | yes |
| cinder_tgff_1b_imbalance | ss_100C_1v60 | 422.8 | 416.1 | 1.58 | 5 | yes |
| cinder_tgff_1b_imbalance | ff_n40C_1v95 | 214.3 | 216.0 | 0.82 | 5 | yes |
| cinder_tgff_1b_imbalance | tt_n40C_1v80 | 289.4 | 282.8 | 2.30 | 5 | yes |
| cinder_tgff_1b_imbalance | tt_125C_1v80 | 283.9 | 285.8 | 0.67 | 5 | yes |
| cinder_tgff_1b_imbalance_skewed | sf_025C_1v80 | 288.8 | 280.4 | 2.95 | 20 | yes |
| cinder_tgff_1b_imbalance_skewed | fs_025C_1v80 | 292.1 | 292.7 | 0.21 | 20 | yes |

For cinder_tgff_1b_imbalance the worst corner is tt_n40C_1v80 at 2.30 %, against the limit of 5 %. For cinder_tgff_1b_imbalance_skewed the worst corner is sf_025C_1v80 at 2.95 %, against the limit of 20 %. The drawn cell meets both rows.

Made on 2026-12-19 with `make recheck` (`tclsh sizing/tgff_recheck.tcl`, options `gmin=1e-15 abstol=1e-14`), from the project root.
