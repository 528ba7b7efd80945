<!-- Written by sizing/recheck.tcl; run make recheck CELL=cinder_lrffdt_1b to renew it. -->
# Dual-threshold LRFF balance on the drawn cell

The cell as drawn now (MN9 0.42, MP9 0.42, MPS 0.88, MP3 0.89 and MN12 0.82 um) is extracted by `signoff extract` with parasitics = "rc" and run at the corners of the specification's two balance rows. The bench is the sizing sweep's: 50 ps clock transition (20 % to 80 % of a straight ramp), 5 fF on Q, delays from 50 % of CLK rising to 50 % of Q, after two captures of 0. Every measured edge follows 3 ns of CLK high and 3 ns of CLK low, with D changed 2.7 ns before it (a clock period of 6 ns).

| Row | Corner | Rise (ps) | Fall (ps) | Imbalance (%) | Limit (%) | Within limit |
|---|---|---|---|---|---|---|
| cinder_lrffdt_1b_imbalance | tt_025C_1v80 | 223.4 | 238.8 | 6.68 | 5 | no |
| cinder_lrffdt_1b_imbalance | ss_100C_1v60 | 336.9 | 368.4 | 8.94 | 5 | no |
| cinder_lrffdt_1b_imbalance | ff_n40C_1v95 | 163.2 | 174.6 | 6.72 | 5 | no |
| cinder_lrffdt_1b_imbalance | tt_n40C_1v80 | 225.7 | 238.3 | 5.41 | 5 | no |
| cinder_lrffdt_1b_imbalance | tt_125C_1v80 | 222.0 | 243.2 | 9.07 | 5 | no |
| cinder_lrffdt_1b_imbalance_skewed | sf_025C_1v80 | 247.0 | 235.0 | 4.97 | 20 | yes |
| cinder_lrffdt_1b_imbalance_skewed | fs_025C_1v80 | 215.1 | 249.0 | 14.59 | 20 | yes |

For cinder_lrffdt_1b_imbalance the worst corner is tt_125C_1v80 at 9.07 %, against the limit of 5 %. For cinder_lrffdt_1b_imbalance_skewed the worst corner is fs_025C_1v80 at 14.59 %, against the limit of 20 %. The drawn cell misses a row, so that row stays on the pending list.

## Doubled phases

To show that the phases above are long enough, every corner is run again with each time of the stimulus doubled, so that the measured edges follow 6 ns of CLK high and 6 ns of CLK low, with D changed 5.4 ns before it. The shift is how far that moves an edge, in % of its delay at the settled phases, and it must stay under 0.5 % for the edges above to count.

| Corner | Rise (ps) | Rise, doubled (ps) | Shift (%) | Fall (ps) | Fall, doubled (ps) | Shift (%) | Under 0.5 % |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 223.4 | 223.6 | 0.087 | 238.8 | 239.2 | 0.158 | yes |
| ss_100C_1v60 | 336.9 | 337.4 | 0.143 | 368.4 | 369.3 | 0.234 | yes |
| ff_n40C_1v95 | 163.2 | 163.3 | 0.051 | 174.6 | 174.8 | 0.115 | yes |
| tt_n40C_1v80 | 225.7 | 225.8 | 0.053 | 238.3 | 238.5 | 0.116 | yes |
| tt_125C_1v80 | 222.0 | 222.4 | 0.143 | 243.2 | 243.7 | 0.223 | yes |
| sf_025C_1v80 | 247.0 | 247.1 | 0.074 | 235.0 | 235.3 | 0.140 | yes |
| fs_025C_1v80 | 215.1 | 215.3 | 0.104 | 249.0 | 249.4 | 0.175 | yes |

The largest shift is 0.234 %, of the fall at ss_100C_1v60, so the settled phases hold at every corner.

Made on 2026-12-20, on the cell drawn at commit 1353786, with `make recheck CELL=cinder_lrffdt_1b` (`tclsh sizing/recheck.tcl -cell cinder_lrffdt_1b`, options `gmin=1e-15 abstol=1e-14`), from the project root.
