* nodes that benches/probes.inc renames
.save v(clk) v(en) v(vbat) i(vbattery) v(vout) i(vload)
.save v(xdut.phi1) v(xdut.phi2) v(xdut.phi1s) v(xdut.phi2s) v(xdut.sw1)
.save v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) v(xdut.xpump.w1) v(xdut.xpump.w2)
.save v(xdut.xpump.well1) v(xdut.xpump.well2) v(xdut.xpump.well3) v(xdut.xpump.well4) v(xdut.xpump.wellw1) v(xdut.xpump.wellw2) v(xdut.xpump.bwellw1) v(xdut.xpump.bwellw2)
.save v(xdut.xpump.gate1) v(xdut.xpump.gate2) v(xdut.xpump.gate3) v(xdut.xpump.gate4) v(xdut.xpump.gatew1) v(xdut.xpump.gatew2) v(xdut.xpump.bias1)
.save v(xdut.xpump.mid1) v(xdut.xpump.mid2) v(xdut.xpump.mid3) v(xdut.xpump.mid4)
