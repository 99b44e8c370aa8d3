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

* LEVELS FOUND
* make disabled_state at commit 95d2137, schematic pump, in V. At every corner and both times
* phi1, phi2, sw1, bias1, cmp and the comparator's delay node are within 0.1 mV of vss, phi1s,
* phi2s and the clock generator's sense nodes at vbat, and vrep and vrep1 at 0.6 V. Between the
* two readings the output and the rail bleed away, while no node of the chain from n3 up falls by
* more than 0.3 V (w2).
*              40 us after en falls       400 us after en falls
*              ss_cold    tt  ff_hot      ss_cold    tt  ff_hot
* vout         4.25   4.24   4.27        0.19   0.19   0.20
* div          0.43   0.42   0.43        0.02   0.02   0.02
* n1           2.49   2.99   3.59        2.49   2.99   3.58
* gate1        2.49   2.99   3.59        2.49   2.99   3.58
* n2           2.43   2.55   2.79        2.43   2.56   2.87
* gate2        3.77   4.00   4.33        3.72   3.93   4.25
* n3           4.87   5.06   5.24        4.87   5.06   5.24
* gate3        4.87   5.06   5.24        4.87   5.06   5.24
* gate4        6.00   5.98   5.97        5.88   5.83   5.79
* w1           6.08   6.11   6.13        6.10   6.13   6.15
* gatew1       6.20   6.17   6.16        6.15   6.13   6.15
* w2           7.61   7.65   7.64        7.35   7.41   7.42
* gatew2       7.61   7.65   7.64        7.35   7.41   7.42
* wellw        8.99   9.05   9.01        8.94   9.00   8.97
* gateh        8.99   9.05   9.01        8.94   9.00   8.97
* r1           8.99   9.01   8.78        8.94   8.98   8.79
* r2           8.91   8.68   8.45        8.88   8.71   8.50
* r3           8.28   8.16   8.02        8.32   8.20   8.05
* b1t1         7.96   7.62   7.29        8.20   7.99   7.75
* b1t2         6.94   6.74   6.54        7.48   7.31   7.13
* b1t3         5.68   5.65   5.61        6.31   6.30   6.29
* b2t1         8.74   8.44   8.31        8.74   8.52   8.22
* b2t2         7.99   7.78   7.77        8.20   7.99   7.72
* b2t3         7.01   6.92   7.04        7.32   7.18   7.03
* vclk         2.04   2.34   2.38        0.29   0.54   0.76
* feedback     0.48   0.55   0.56        0.07   0.13   0.18
* pass_gate    2.39   2.93   3.55        2.49   2.99   3.59
* supply       2.55   2.96   3.45        2.57   2.97   3.49
* hold1        2.42   2.95   3.56        2.49   2.99   3.59
* hold2        2.45   2.97   3.58        2.50   2.99   3.59
* hold3        2.47   2.98   3.59        2.50   3.00   3.60
.end
