* pump idle between two bursts, output just under the lower trip
* Parked clocks leave every cell at its low level, one stage gain above the last, and every
* switch gate on its drain. The well cells sit one well swing apart above the output. The clock
* rail is at the limiter's level, as it is between bursts while en stays high.
.param stage={(vstart-vdd)/3}
.param lift={vstart+2}
.ic v(vout)={vstart} v(xdut.div)={vstart/10} v(xdut.vclk)={min(vdd,2.55)} v(xdut.xcomparator.vrep)=0.6 v(xdut.xcomparator.vrep1)=0.6
+ v(xdut.xpump.n1)={vdd} v(xdut.xpump.gate1)={vdd} v(xdut.xpump.mid1)={vdd} v(xdut.xpump.well1)={vdd+2*stage}
+ v(xdut.xpump.n2)={vdd+stage} v(xdut.xpump.gate2)={vdd+stage} v(xdut.xpump.mid2)={vdd+stage} v(xdut.xpump.well2)={vstart}
+ v(xdut.xpump.n3)={vdd+2*stage} v(xdut.xpump.gate3)={vdd+2*stage} v(xdut.xpump.mid3)={vdd+2*stage} v(xdut.xpump.well3)={vstart}
+ v(xdut.xpump.gate4)={vstart} v(xdut.xpump.mid4)={vstart} v(xdut.xpump.well4)={lift}
+ v(xdut.xpump.w1)={vstart} v(xdut.xpump.gatew1)={vstart} v(xdut.xpump.wellw1)={vstart} v(xdut.xpump.bwellw1)={vstart}
+ v(xdut.xpump.w2)={lift} v(xdut.xpump.gatew2)={lift} v(xdut.xpump.wellw2)={lift} v(xdut.xpump.bwellw2)={lift}
