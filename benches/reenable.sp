sonrise repeated enables from the upper trip with no load

.include circuits/sonrise.sp

* SOURCES
* en falls for about 1.2 us every 10 us, so the comparator is woken four times.
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pulse(0 {vdd} 200n 1n 1n 8.8u 10u)
renable enable en 1k
vregulate reg_en 0 {vdd}
vreference reference 0 0.6
rreference reference vref 10k

* DEVICE AND LOAD
xdut vbat 0 clk en reg_en vref vout sonrise
chold vout 0 1n

.param vstart=6.05
.include benches/near_trip.inc

.save v(vout) v(xdut.phi1)
.tran 5n 40u

.control
set num_threads=1
run
meas tran vout_peak max v(vout) from=200n to=40u
echo "reenable_vout_max = $&vout_peak"
.endc
.end
