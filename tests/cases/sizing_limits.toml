kind = "cells"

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
name = "cell_imbalance"
figure = "edges.cell_imbalance_pct"
max = 5
corners = ["ss_100C_1v60", "tt_025C_1v80"]

[[spec]]
name = "cell_unknown_corner"
max = 5
corners = ["tt_025C_1v80", "nokit_025C_1v80"]

[[spec]]
name = "cell_no_max"
corners = ["tt_025C_1v80"]
