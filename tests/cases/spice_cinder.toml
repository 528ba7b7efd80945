include = "cinder.limits.toml"

[spice]
# floors under the smallest leakage state
options = "gmin=1e-15 abstol=1e-14"
threads = 1

[[cell]]
name = "cinder_tgff_1b"
