.subckt adfbamp vdd vss inp inn out
xbias vdd vss ibias adfbamp_bias
xcore vdd vss inp inn out ibias adfbamp_core
.ends adfbamp
