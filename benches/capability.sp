sonrise output current at 6.0 V with regulation off

.include circuits/sonrise.sp

* SOURCES
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 200n 0 201n {vdd})
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 10k

* DEVICE, OUTPUT HELD AT 6.0 V
xdut vbat 0 clk en 0 vref vout sonrise
vhold hold 0 6.0
rhold vout hold 1

.param vstart=6.0
.include benches/near_trip.inc

.save v(clk) v(vout) i(vhold)
.tran 2n 8u uic

.control
set num_threads=1
run
let iout = i(vhold)
write capability.raw time clk vout iout
.endc
.end
