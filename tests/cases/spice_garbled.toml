[spice]
options = gmin=1e-15 abstol=1e-14
