adfbamp DC load held in steps, idraw drawn from out and then ipush pushed into it, inp at 0.9 V through 10 kOhm into cload
.options num_threads=1
.include $ROOT/cells/adfbamp.spice
.include $ROOT/cells/adfbamp_core.spice
.param heavy=0 cload=100p idraw=20u ipush=20u

* SUPPLY
* The run starts at the operating point, so out is at rest before the first load
* edge.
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

* DC LOAD
* Drawn from out as iload is positive: none until 20 us, idraw from 21 to 100 us,
* none from 101 us, ipush pushed in from 121 us to the end, 1 us edges. vload
* reads the current the source carries.
vload out nload 0
iload nload 0 dc 0 pwl(0 0 20u 0 21u {idraw} 100u {idraw} 101u 0 120u 0 121u {-ipush})

.save v(inp) v(out) i(vload)

* A 200 ns step limit gave the same draw_mv and push_mv as 50 ns, within 1 nV,
* at ss_cold in both ranges. Into 100 pF it took 2.2 CPU-s against 6.4, and
* reltol=1e-4 left both figures as they were.
.control
tran 20n 200u 0 200n
let vin = v(inp)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
wrdata dcstep.txt vin out iload
.endc
.end
