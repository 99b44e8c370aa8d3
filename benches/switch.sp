sonrise pump switches at 45 % clock duty with the output held at 6.0 V

.include circuits/sonrise.sp

* SOURCES
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 44n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 200n 0 201n {vdd})
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 10k

* DEVICE, FREE-RUNNING INTO 6.0 V
xdut vbat 0 clk en 0 vref vout sonrise
vhold hold 0 6.0
rhold vout hold 1

.param vstart=6.0
.include benches/near_trip.inc

* CAPACITOR PROBE, ONE PUMP CELL OF MIM
* The drawn pump is simulated from its extraction, whose devices carry no schematic names, so
* a switch current is read as C dV/dt of the capacitor that it charges.
vcap plate 0 pwl(0 0 1u 0 3u 2)
xcap1 plate 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xcap2 plate 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xcap3 plate 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xcap4 plate 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=36

.save v(vbat) v(vout) v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.n3) i(vcap) i(vhold)
.save v(xdut.xpump.gate1) v(xdut.xpump.gate2) v(xdut.xpump.gate3) v(xdut.xpump.gate4)
.save v(xdut.xpump.w1) v(xdut.xpump.w2)

.tran 2n 6u uic


.control
set num_threads=1
run

* ON-RESISTANCE AT MID-WINDOW
* Cells 2 and 4 conduct while clk is high, cells 1 and 3 while it is low, so the last period's
* mid points are fixed by the bench clock. The receiving cell's clock rests low meanwhile.
meas tran icap avg i(vcap) from=1.5u to=2.5u
let cpump = -icap / 1e6
meas tran a1 find v(vbat) at=5.973u
meas tran b1 find v(xdut.xpump.n1) at=5.973u
meas tran e1 find v(xdut.xpump.n1) at=5.975u
meas tran f1 find v(xdut.xpump.n1) at=5.971u
meas tran a2 find v(xdut.xpump.n1) at=5.923u
meas tran b2 find v(xdut.xpump.n2) at=5.923u
meas tran e2 find v(xdut.xpump.n2) at=5.925u
meas tran f2 find v(xdut.xpump.n2) at=5.921u
meas tran a3 find v(xdut.xpump.n2) at=5.973u
meas tran b3 find v(xdut.xpump.n3) at=5.973u
meas tran e3 find v(xdut.xpump.n3) at=5.975u
meas tran f3 find v(xdut.xpump.n3) at=5.971u
meas tran a4 find v(xdut.xpump.n3) at=5.923u
meas tran b4 find v(vout) at=5.923u
meas tran i4 find i(vhold) at=5.923u
let i1 = cpump * (e1 - f1) / 4n
let i2 = cpump * (e2 - f2) / 4n
let i3 = cpump * (e3 - f3) / 4n

let ron1 = abs((a1 - b1) / i1)
let ron2 = abs((a2 - b2) / i2)
let ron3 = abs((a3 - b3) / i3)
let ron4 = abs((a4 - b4) / i4)
let ron_max = ron1
if ron2 > ron_max
  let ron_max = ron2
end
if ron3 > ron_max
  let ron_max = ron3
end
if ron4 > ron_max
  let ron_max = ron4
end
echo "ron_first_ohm = $&ron1"
echo "ron_max_ohm = $&ron_max"

* WELL MARGIN AND TURN-ON STRESS, LAST 3 US
let late = time ge 3u
let forward1 = max(v(vbat), v(xdut.xpump.n1)) - v(xdut.xpump.n3)
let forward2 = max(v(xdut.xpump.n1), v(xdut.xpump.n2)) - v(xdut.xpump.w1)
let forward3 = max(v(xdut.xpump.n2), v(xdut.xpump.n3)) - v(xdut.xpump.w2)
let forward4 = max(v(xdut.xpump.n3), v(vout)) - v(xdut.xpump.w2)
let forward = vecmax(late * max(max(forward1, forward2), max(forward3, forward4)) - 100 * (1 - late))
echo "well_forward_free = $&forward"
let turnon2 = max(v(xdut.xpump.n1), v(xdut.xpump.n2)) - v(xdut.xpump.gate2)
let turnon3 = max(v(xdut.xpump.n2), v(xdut.xpump.n3)) - v(xdut.xpump.gate3)
let turnon4 = max(v(xdut.xpump.n3), v(vout)) - v(xdut.xpump.gate4)
let turnon1 = max(v(vbat), v(xdut.xpump.n1)) - v(xdut.xpump.gate1)
let turnon = vecmax(late * max(max(turnon1, turnon2), max(turnon3, turnon4)))
echo "switch_vgs_max = $&turnon"
.endc
.end
