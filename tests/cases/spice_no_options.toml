[spice]
threads = 1

[other]
options = "gmin=1e-12"
