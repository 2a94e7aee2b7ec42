.subckt adfbamp vdd vss inp inn out heavy
xbias vdd vss ibias adfbamp_bias
xcore vdd vss inp inn out ibias heavy adfbamp_core
.ends adfbamp
