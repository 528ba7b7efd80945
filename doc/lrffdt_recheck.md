<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrffdt_1b to renew it. -->
# Dual-threshold LRFF balance on the drawn cell

The cell as drawn now (MPS 1.05, MP3 1.26, MN12 0.84, MP5 0.70 and MP2 1.26 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrffdt_1b_imbalance | tt_025C_1v80 | 232.4 | 244.5 | 5.09 | 5 | no |
| cinder_lrffdt_1b_imbalance | ss_100C_1v60 | 352.7 | 386.9 | 9.25 | 5 | no |
| cinder_lrffdt_1b_imbalance | ff_n40C_1v95 | 169.3 | 171.7 | 1.44 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_n40C_1v80 | 234.5 | 242.3 | 3.31 | 5 | yes |
| cinder_lrffdt_1b_imbalance | tt_125C_1v80 | 231.2 | 249.6 | 7.64 | 5 | no |
| cinder_lrffdt_1b_imbalance_skewed | sf_025C_1v80 | 256.0 | 247.0 | 3.58 | 20 | yes |
| cinder_lrffdt_1b_imbalance_skewed | fs_025C_1v80 | 224.1 | 250.8 | 11.26 | 20 | yes |

For cinder_lrffdt_1b_imbalance the worst corner is ss_100C_1v60 at 9.25 %, against the limit of 5 %. For cinder_lrffdt_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 11.26 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 232.4 | 232.6 | 0.079 | 244.5 | 244.9 | 0.166 | yes |
| ss_100C_1v60 | 352.7 | 353.2 | 0.144 | 386.9 | 387.8 | 0.245 | yes |
| ff_n40C_1v95 | 169.3 | 169.3 | 0.045 | 171.7 | 171.9 | 0.125 | yes |
| tt_n40C_1v80 | 234.5 | 234.6 | 0.045 | 242.3 | 242.6 | 0.123 | yes |
| tt_125C_1v80 | 231.2 | 231.6 | 0.143 | 249.6 | 250.2 | 0.234 | yes |
| sf_025C_1v80 | 256.0 | 256.2 | 0.069 | 247.0 | 247.4 | 0.144 | yes |
| fs_025C_1v80 | 224.1 | 224.3 | 0.092 | 250.8 | 251.3 | 0.187 | yes |

The largest shift is 0.245 %, of the fall at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-20, on the cell drawn at commit e384caf, with `make recheck CELL=cinder_lrffdt_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrffdt_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
