loaded loop cut by a series source: inverting gain 100 with a pole at 1 MHz, 10 kOhm out, 20 kOhm || 2 pF in
vcut y x dc 0 ac 1
icut 0 x dc 0 ac 0
g1 a 0 y 0 1m
ra a 0 100k
ca a 0 1.591549p      ; 1/(2 pi 100k 1M)
e2 b 0 a 0 1
rout b x 10k
rin y 0 20k
cin y 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let vx = v(x)
let vy = v(y)
let iy = -i(vcut)
wrdata gft_voltage.txt vx vy iy
alter vcut acmag = 0
alter icut acmag = 1
ac dec 20 1k 1g
let vx = v(x)
let vy = v(y)
let iy = -i(vcut)
wrdata gft_current.txt vx vy iy
.endc
.end
