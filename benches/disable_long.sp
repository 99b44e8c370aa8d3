sonrise long disable at full load: the states that a short and a long disable leave

.include circuits/sonrise.sp

.param rload=120k
.param ten=200n
.param toff=8u
.param tshort={toff+40u}
.param tstop={toff+400u}

* SOURCES
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
renable enable en 1k
vregulate reg_en 0 {vdd}
vreference reference 0 0.6
rreference reference vref 10k
vshort short 0 {tshort}   ; carries the reading time into the control block

* DEVICE AND LOAD
xdut vbat 0 clk en reg_en vref vout sonrise
chold vout 0 1n
vload vout load 0
rload load 0 {rload}

.param vstart=5.99
.include benches/near_trip.inc

* NODES THAT HOLD CHARGE
.include benches/probes_save.inc
.save v(xdut.vclk) v(xdut.xlimiter.xcore.gate) v(xdut.xlimiter.fb) v(xdut.xlimiter.xcore.supply)
.save v(xdut.xlimiter.xcore.hold1) v(xdut.xlimiter.xcore.hold2) v(xdut.xlimiter.xcore.hold3)
.save v(xdut.div) v(xdut.cmp) v(xdut.xcomparator.vrep) v(xdut.xcomparator.vrep1) v(xdut.xcomparator.delay)
.save v(xdut.xclock.n1) v(xdut.xclock.n2) v(short)

.tran 5n {tstop}

.control
set num_threads=1
run
source benches/probes.inc
let vclk = v(xdut.vclk)
let pass_gate = v(xdut.xlimiter.xcore.gate)
let feedback = v(xdut.xlimiter.fb)
let supply = v(xdut.xlimiter.xcore.supply)
let hold1 = v(xdut.xlimiter.xcore.hold1)
let hold2 = v(xdut.xlimiter.xcore.hold2)
let hold3 = v(xdut.xlimiter.xcore.hold3)
let div = v(xdut.div)
let cmp = v(xdut.cmp)
let vrep = v(xdut.xcomparator.vrep)
let vrep1 = v(xdut.xcomparator.vrep1)
let delay = v(xdut.xcomparator.delay)
let sense1 = v(xdut.xclock.n1)
let sense2 = v(xdut.xclock.n2)
set held = ( vclk pass_gate feedback supply hold1 hold2 hold3 div cmp vrep vrep1 delay sense1 sense2 )

* LEVELS AT THE SHORT DISABLE AND AT THE END
let tshort = v(short)[0]
let tend = time[length(time) - 1] - 10n
foreach name $probes $held
  meas tran short_$name find $name at=$&tshort
end
foreach name $probes $held
  meas tran long_$name find $name at=$&tend
end
.endc
.end
