* pump idle between two bursts, output just under the lower trip
* Parked clocks leave every cell at its low level, one stage gain above the last, and every
* switch gate on its drain. The well cells continue the chain above n3 by one well swing each,
* and their well holds the peak of w2. The clock rail is at the limiter's level and the pass
* gate where the loop holds it (at vss in dropout at 2.5 V), as between bursts while en stays
* high. A short en-low pulse leaves the gate there, because the series switch keeps its charge.
.param stage={(vstart-vdd)/3}
.param swing={0.7*min(vdd,2.55)}
.ic v(vout)={vstart} v(xdut.div)={vstart/10} v(xdut.vclk)={min(vdd,2.55)} v(xdut.xlimiter.xcore.gate)={vdd < 2.6 ? 0 : vdd-0.75} v(xdut.xcomparator.vrep)=0.6 v(xdut.xcomparator.vrep1)=0.6
+ v(xdut.xpump.n1)={vdd} v(xdut.xpump.gate1)={vdd}
+ v(xdut.xpump.n2)={vdd+stage} v(xdut.xpump.gate2)={vdd+stage}
+ v(xdut.xpump.n3)={vdd+2*stage} v(xdut.xpump.gate3)={vdd+2*stage} v(xdut.xpump.gate4)={vstart}
+ v(xdut.xpump.w1)={vstart} v(xdut.xpump.gatew1)={vstart}
+ v(xdut.xpump.w2)={vstart+swing} v(xdut.xpump.gatew2)={vstart+swing}
+ v(xdut.xpump.wellw)={vstart+2*swing} v(xdut.xpump.gateh)={vstart+2*swing}
