<!-- Written by sizing/recheck.tcl; run make recheck to renew it. -->
# TGFF balance on the drawn cell

The cell as drawn now (MN9 0.43, MP9 1.26, MN12 0.84 and MP12 1.18 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_tgff_1b_imbalance | tt_025C_1v80 | 307.0 | 310.5 | 1.14 | 5 | yes |
| cinder_tgff_1b_imbalance | ss_100C_1v60 | 451.1 | 447.3 | 0.83 | 5 | yes |
| cinder_tgff_1b_imbalance | ff_n40C_1v95 | 229.4 | 231.4 | 0.88 | 5 | yes |
| cinder_tgff_1b_imbalance | tt_n40C_1v80 | 309.6 | 315.6 | 1.93 | 5 | yes |
| cinder_tgff_1b_imbalance | tt_125C_1v80 | 304.9 | 304.0 | 0.28 | 5 | yes |
| cinder_tgff_1b_imbalance_skewed | sf_025C_1v80 | 309.2 | 317.0 | 2.50 | 20 | yes |
| cinder_tgff_1b_imbalance_skewed | fs_025C_1v80 | 314.0 | 310.1 | 1.23 | 20 | yes |

For cinder_tgff_1b_imbalance the worst corner is tt_n40C_1v80 at 1.93 %, against the limit of 5 %. For cinder_tgff_1b_imbalance_skewed the worst corner is sf_025C_1v80 at 2.50 %, against the limit of 20 %. The drawn cell meets both rows.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 307.0 | 307.0 | 0.000 | 310.5 | 310.5 | 0.000 | yes |
| ss_100C_1v60 | 451.1 | 451.1 | 0.000 | 447.3 | 447.3 | 0.000 | yes |
| ff_n40C_1v95 | 229.4 | 229.4 | 0.000 | 231.4 | 231.4 | 0.000 | yes |
| tt_n40C_1v80 | 309.6 | 309.6 | 0.000 | 315.6 | 315.6 | 0.000 | yes |
| tt_125C_1v80 | 304.9 | 304.9 | 0.000 | 304.0 | 304.0 | 0.000 | yes |
| sf_025C_1v80 | 309.2 | 309.2 | 0.000 | 317.0 | 317.0 | 0.000 | yes |
| fs_025C_1v80 | 314.0 | 314.0 | 0.000 | 310.1 | 310.1 | 0.000 | yes |

The largest shift is 0.000 %, of the rise at tt_025C_1v80, so the settled phases hold at every corner.

Made on 2026-12-20, on the cell drawn at commit 1353786, with `make recheck` (`tclsh sizing/recheck.tcl -cell cinder_tgff_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
