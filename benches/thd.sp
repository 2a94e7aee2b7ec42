adfbamp harmonic distortion, inp a 1 kHz sine of 0.9 +- 0.1 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 10u {vdd})

* SOURCE
vsrc src 0 sin(0.9 0.1 1k)
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
cl out 0 {cload}

.save v(inp) v(out)

.control
* The first period is the run-in from power-up, and the next two are measured.
* A 1 us step limit gives the same figures as 0.25 us within 0.01 dB, and inp
* itself fits at about -140 dB.
tran 1u 3m 0 1u
set wr_singlescale
set wr_vecnames
wrdata thd.txt inp out
.endc
.end
