* pump idle between two bursts, output just under the lower trip
.ic v(vout)={vstart} v(xdut.div)={vstart/10} v(xdut.xcomparator.vrep)=0.6 v(xdut.xcomparator.vrep1)=0.6
+ v(xdut.xpump.n1)={vdd} v(xdut.xpump.gate1)={vdd} v(xdut.xpump.mid1)={vdd+0.5} v(xdut.xpump.well1)={vdd+2}
+ v(xdut.xpump.n2)={vdd-1} v(xdut.xpump.gate2)={vdd+1.1} v(xdut.xpump.mid2)={vdd} v(xdut.xpump.well2)={vstart}
+ v(xdut.xpump.n3)={vdd+2} v(xdut.xpump.gate3)={vdd+2} v(xdut.xpump.mid3)={vdd+2} v(xdut.xpump.well3)=6.1
+ v(xdut.xpump.gate4)={vstart} v(xdut.xpump.mid4)={vstart} v(xdut.xpump.well4)=8
+ v(xdut.xpump.w1)=6.1 v(xdut.xpump.gatew1)=6.1 v(xdut.xpump.wellw1)=6.5
+ v(xdut.xpump.w2)=8 v(xdut.xpump.gatew2)=8 v(xdut.xpump.wellw2)=8
