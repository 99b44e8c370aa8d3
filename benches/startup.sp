sonrise start-up at full load after a long disable

.include circuits/sonrise.sp

.param rload=120k
.param ten=2u
.param tstop=60u   ; the slow corner is in the band 47.7 us after enable (sign-off run of 45ea226), and the regulation bench covers the steady state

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

* STATE AFTER A LONG DISABLE
* Levels from the end of benches/disable_long.sp (make disabled_state, schematic pump, commit
* 95d2137), 400 us after en fell at 120 kOhm. The output has bled to 0.19 V and the rail to 0.3 to
* 0.8 V, the pass gate is back at vbat, and the chain from n3 up keeps its charge. A level that
* follows vbat is given against vdd, and any other as a straight line in vdd through the three
* corners' levels, which it meets within 0.05 V. The bleed taps and the nodes with a DC path are
* left to the operating point with en low, which puts the taps within 0.1 V of that run at tt.
.ic v(vout)=0.19 v(xdut.vclk)={0.42*vdd-0.75} v(xdut.xlimiter.xcore.gate)={vdd}
+ v(xdut.xpump.n1)={vdd} v(xdut.xpump.gate1)={vdd}
+ v(xdut.xpump.n2)={1.4+0.4*vdd} v(xdut.xpump.gate2)={2.45+vdd/2}
+ v(xdut.xpump.n3)={4.05+vdd/3} v(xdut.xpump.gate3)={4.05+vdd/3} v(xdut.xpump.gate4)=5.84
+ v(xdut.xpump.w1)=6.13 v(xdut.xpump.gatew1)=6.14
+ v(xdut.xpump.w2)=7.39 v(xdut.xpump.gatew2)=7.39
+ v(xdut.xpump.wellw)=8.97 v(xdut.xpump.gateh)=8.97

.include benches/probes_save.inc

.tran 5n {tstop}

.control
set num_threads=1
run
source benches/probes.inc
write startup.raw time $probes
.endc
.end
