<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrffdt_1b to renew it. -->
# Dual-threshold LRFF balance on the drawn cell

The cell as drawn now (MPS 1.05, MP3 1.26, MN12 0.84, MP5 0.70, MP2 1.26, MNY 0.70 and MP6 0.49 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrffdt_1b_imbalance | tt_025C_1v80 | 220.4 | 233.4 | 5.76 | 5 | no |
| cinder_lrffdt_1b_imbalance | ss_100C_1v60 | 337.0 | 363.6 | 7.60 | 5 | no |
| cinder_lrffdt_1b_imbalance | ff_n40C_1v95 | 159.8 | 165.9 | 3.74 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_n40C_1v80 | 221.6 | 232.9 | 5.00 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_125C_1v80 | 220.6 | 236.8 | 7.10 | 5 | no |
| cinder_lrffdt_1b_imbalance_skewed | sf_025C_1v80 | 242.6 | 237.1 | 2.29 | 20 | yes |
| cinder_lrffdt_1b_imbalance_skewed | fs_025C_1v80 | 213.5 | 238.1 | 10.90 | 20 | yes |

For cinder_lrffdt_1b_imbalance the worst corner is ss_100C_1v60 at 7.60 %, against the limit of 5 %. For cinder_lrffdt_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 10.90 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 220.4 | 220.5 | 0.049 | 233.4 | 233.6 | 0.082 | yes |
| ss_100C_1v60 | 337.0 | 337.5 | 0.147 | 363.6 | 364.2 | 0.153 | yes |
| ff_n40C_1v95 | 159.8 | 159.8 | 0.029 | 165.9 | 166.0 | 0.054 | yes |
| tt_n40C_1v80 | 221.6 | 221.7 | 0.040 | 232.9 | 233.1 | 0.061 | yes |
| tt_125C_1v80 | 220.6 | 220.7 | 0.064 | 236.8 | 237.1 | 0.117 | yes |
| sf_025C_1v80 | 242.6 | 242.7 | 0.042 | 237.1 | 237.3 | 0.069 | yes |
| fs_025C_1v80 | 213.5 | 213.6 | 0.059 | 238.1 | 238.3 | 0.095 | yes |

The largest shift is 0.153 %, of the fall at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-21, on the cell drawn at commit 7011a32, with `make recheck CELL=cinder_lrffdt_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrffdt_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
