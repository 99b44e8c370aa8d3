sonrise start-up at full load from the disabled state

.include circuits/sonrise.sp

.param rload=120k
.param ten=2u
.param tstop=60u   ; the slow corner is in the band 32 us after enable, and the regulation bench covers the steady state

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

* DISABLED STATE
* The chain sits a threshold per cell below vbat and the output has bled into the load.
.ic v(vout)=0 v(xdut.xcomparator.vrep)=0.6 v(xdut.xcomparator.vrep1)=0.6 v(xdut.xpump.n1)={vdd-0.8} v(xdut.xpump.n2)={vdd-1.6} v(xdut.xpump.n3)={vdd-2.2}

.include benches/probes_save.inc

.tran 5n {tstop} uic

.control
set num_threads=1
run
source benches/probes.inc
write startup.raw time $probes
.endc
.end
