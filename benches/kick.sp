adfbamp charge kicks of 1 pC into out and out of it in 10 ns, into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p charge=1p

* SUPPLY
* The run starts at the operating point.
vdd vdd 0 {vdd}
vsrc src 0 0.9
rsrc src inp 10k

* LOAD RANGE
* heavy follows the supply, through a gate driver's resistance
eheavy hdrive 0 vdd 0 {heavy}
rheavy hdrive heavy 1k

* BUFFER AND LOAD
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
cl out 0 {cload}

* KICKS
* charge pushed into out at 20 us and taken out of it at 60 us, each in 10 ns
ikick 0 out pwl(0 0 20u 0 20.001u {charge/10n} 20.01u {charge/10n} 20.011u 0
+ 60u 0 60.001u {-charge/10n} 60.01u {-charge/10n} 60.011u 0)

.save v(out)

.control
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata kick.txt out
.endc
.end
