sonrise re-enable at full load after a short disable

.include circuits/sonrise.sp

.param rload=120k
.param ten=500n
.param tstop=35u   ; the slow corner is back in the band 20 us after enable

* SOURCES
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
renable enable en 1k
vregulate reg_en 0 {vdd}
vreference reference 0 0.6
rreference reference vref 10k

* DEVICE AND LOAD
xdut vbat 0 clk en reg_en vref vout sonrise
chold vout 0 1n
vload vout load 0
rload load 0 {rload}

* STATE 40 US AFTER EN FALLS
* Levels from benches/disable_long.sp (make disabled_state, schematic pump, commit 95d2137), 40 us
* after en fell at 120 kOhm. The output is part-way down at 4.25 V, the rail has lost 0.2 to 0.5 V,
* and the wells and well cells stand where regulation left them. A level that follows vbat is
* given against vdd, and any other as a straight line in vdd through the three corners' levels,
* which it meets within 0.11 V. The bleed taps are set as well, because in 40 us they do not reach
* the levels that the operating point would give them (up to 0.66 V higher at tt). The nodes
* with a DC path are left to the operating point with en low.
.ic v(vout)=4.25 v(xdut.vclk)={1.33+0.3*vdd} v(xdut.xlimiter.xcore.gate)={vdd-0.07}
+ v(xdut.xpump.n1)={vdd} v(xdut.xpump.gate1)={vdd}
+ v(xdut.xpump.n2)={1.57+vdd/3} v(xdut.xpump.gate2)={2.5+vdd/2}
+ v(xdut.xpump.n3)={4.05+vdd/3} v(xdut.xpump.gate3)={4.05+vdd/3} v(xdut.xpump.gate4)=5.98
+ v(xdut.xpump.w1)=6.11 v(xdut.xpump.gatew1)=6.18
+ v(xdut.xpump.w2)=7.63 v(xdut.xpump.gatew2)=7.63
+ v(xdut.xpump.wellw)=9.02 v(xdut.xpump.gateh)=9.02
+ v(xdut.xpump.r1)={9.52-0.2*vdd} v(xdut.xpump.r2)={9.95-0.42*vdd} v(xdut.xpump.r3)={8.88-0.24*vdd}
+ v(xdut.xpump.b1t1)={9.46-0.6*vdd}
+ v(xdut.xpump.b2t1)={9.66-0.38*vdd} v(xdut.xpump.b2t2)={8.44-0.2*vdd} v(xdut.xpump.b2t3)=6.99

.include benches/probes_save.inc

.tran 5n {tstop}

.control
set num_threads=1
run
source benches/probes.inc
write restart.raw time $probes
.endc
.end
