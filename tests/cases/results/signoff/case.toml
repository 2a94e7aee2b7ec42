include = "signoff/case.limits.toml"

[[spec]]
name = "hold_quiet"
figure = "hold.pp_mv"
max = 10
unit = "mV"
about = "Output peak-to-peak with inp held"
