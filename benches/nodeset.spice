* Starting guesses for the operating point of the whole buffer, instance xdut of
* adfbamp with its bias generator, inp near 0.9 V, in either load range.
*
* Newton starts from these values and then runs free, so the point it finds is
* the circuit's own and the decks' checks on it stand. From zero the extracted
* buffer needs ngspice's gmin stepping, about 700 iterations, against 20 to 42
* from these at every corner (the offset benches' first seed at 0.9 V, in both
* ranges).
* The values are the light range's point at tt, inp at 0.9 V, taken from vdd
* where the node follows it. A node the netlist lacks is ignored by ngspice
* when its value is a plain number, but a brace expression on such a node stops
* the run. The stage-1 nodes are named x1_na and so on in the extraction, so
* they are given in both spellings at tt's values.
.nodeset v(out)=0.9
+ v(xdut.xcore.v1)={vdd - 0.6}
+ v(xdut.xcore.v2)={vdd - 1.0}
+ v(xdut.xcore.vf)=0.12
+ v(xdut.xcore.nr)={vdd - 0.55}
+ v(xdut.ibias)=0.6
+ v(xdut.xbias.vn)=0.49
+ v(xdut.xbias.vp)={vdd - 0.6}
+ v(xdut.xbias.vr)=0.05
+ v(xdut.xcore.x1.na)=1.11 v(xdut.xcore.x1_na)=1.11
+ v(xdut.xcore.x1.nb)=1.11 v(xdut.xcore.x1_nb)=1.11
+ v(xdut.xcore.x1.sa)=1.65 v(xdut.xcore.x1_sa)=1.65
+ v(xdut.xcore.x1.sb)=1.65 v(xdut.xcore.x1_sb)=1.65
+ v(xdut.xcore.x1.s81)=1.65 v(xdut.xcore.x1_s81)=1.65
+ v(xdut.xcore.x1.s82)=1.65 v(xdut.xcore.x1_s82)=1.65
+ v(xdut.xcore.x1.nt)=1.18 v(xdut.xcore.x1_nt)=1.18
+ v(xdut.xcore.x1.s83)=0.55 v(xdut.xcore.x1_s83)=0.55
+ v(xdut.xcore.x1.s84)=0.55 v(xdut.xcore.x1_s84)=0.55
