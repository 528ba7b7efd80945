[spice]
options = "gmin=1e-15"
options = "gmin=1e-12"
