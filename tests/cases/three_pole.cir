* three-pole loop gain with a 100 dB DC gain and poles at 2 Hz, 500 kHz and 2 MHz
vin n0 0 dc 0 ac 1
g1 0 n1 n0 0 1m
r1 n1 0 100k
c1 n1 0 795.7747n     ; 1/(2 pi 100k 2)
g2 0 n2 n1 0 1m
r2 n2 0 10k
c2 n2 0 31.83099p     ; 1/(2 pi 10k 500k)
g3 0 n3 n2 0 1m
r3 n3 0 100k
c3 n3 0 795.7747f     ; 1/(2 pi 100k 2M)

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10m 1g
let t = v(n3)/v(n0)
wrdata three_pole.txt t
.endc
.end
