# two corners and a row
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[[spec]]
name = "cinder_lrff_1b_imbalance"
max = 5
at = {slew = "50p", load = "5f"}
