[[spec]]
name = "cinder_lrff_1b_imbalance"
at = {slew = "50p"}
