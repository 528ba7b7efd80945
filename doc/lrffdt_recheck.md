<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrffdt_1b to renew it. -->
# Dual-threshold LRFF balance on the drawn cell

The cell as drawn now (MPS 1.05, MP3 1.26, MN12 0.84, MP5 0.70 and MP2 1.26 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrffdt_1b_imbalance | tt_025C_1v80 | 220.8 | 246.0 | 10.81 | 5 | no |
| cinder_lrffdt_1b_imbalance | ss_100C_1v60 | 337.4 | 392.0 | 14.98 | 5 | no |
| cinder_lrffdt_1b_imbalance | ff_n40C_1v95 | 160.1 | 172.2 | 7.28 | 5 | no |
| cinder_lrffdt_1b_imbalance | tt_n40C_1v80 | 222.0 | 244.2 | 9.54 | 5 | no |
| cinder_lrffdt_1b_imbalance | tt_125C_1v80 | 221.0 | 250.7 | 12.60 | 5 | no |
| cinder_lrffdt_1b_imbalance_skewed | sf_025C_1v80 | 243.1 | 248.1 | 2.02 | 20 | yes |
| cinder_lrffdt_1b_imbalance_skewed | fs_025C_1v80 | 213.8 | 253.0 | 16.80 | 20 | yes |

For cinder_lrffdt_1b_imbalance the worst corner is ss_100C_1v60 at 14.98 %, against the limit of 5 %. For cinder_lrffdt_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 16.80 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 220.8 | 220.9 | 0.050 | 246.0 | 246.2 | 0.055 | yes |
| ss_100C_1v60 | 337.4 | 337.9 | 0.147 | 392.0 | 392.4 | 0.092 | yes |
| ff_n40C_1v95 | 160.1 | 160.1 | 0.030 | 172.2 | 172.2 | 0.039 | yes |
| tt_n40C_1v80 | 222.0 | 222.1 | 0.040 | 244.2 | 244.3 | 0.041 | yes |
| tt_125C_1v80 | 221.0 | 221.1 | 0.065 | 250.7 | 250.9 | 0.076 | yes |
| sf_025C_1v80 | 243.1 | 243.2 | 0.043 | 248.1 | 248.2 | 0.046 | yes |
| fs_025C_1v80 | 213.8 | 213.9 | 0.060 | 253.0 | 253.2 | 0.065 | yes |

The largest shift is 0.147 %, of the rise at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-21, on the cell drawn at commit 88eecfd, with `make recheck CELL=cinder_lrffdt_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrffdt_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
