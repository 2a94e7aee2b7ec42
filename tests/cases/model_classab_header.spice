* M8 of tests/cases/model_classab.spice as an EKV law, 16 uA ln(1 + exp((vsg - 0.94 V) / 0.1 V))^2,
* so that its slope in weak inversion is 50 mV
.subckt pekv d g s b
b8 s d i = 16u*pow(ln(1 + exp((v(s) - v(g) - 0.94)/0.1)), 2)
.ends pekv
