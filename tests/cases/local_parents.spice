.subckt adfbamp vdd vss inp inn out
xbias vdd vss ibias adfbamp_bias
xcore vdd vss inp inn out ibias adfbamp_core
.ends adfbamp
.subckt adfbamp_core vdd vss inp inn out ibias
x2 vdd vss v1 v2 ibias adfbamp_stage2
xf vdd vss v1 vf adfbamp_fb
.ends adfbamp_core
