sonrise pump chain alone into 6.0 V, bench clocks

* SOURCES
* Phases as the clock generator makes them at 10 MHz: phi1 and phi2 do not overlap, the
* active-low switch clocks sit 6 ns inside their main clocks, and sw1 is the inverse of phi2s.
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vphi1 clock1 0 pulse(0 {vdd} 2n 1n 1n 45n 100n)
rphi1 clock1 phi1 50
vphi2 clock2 0 pulse(0 {vdd} 52n 1n 1n 45n 100n)
rphi2 clock2 phi2 50
vphi1s switch1 0 pulse({vdd} 0 9n 1n 1n 32n 100n)
rphi1s switch1 phi1s 100
vphi2s switch2 0 pulse({vdd} 0 59n 1n 1n 32n 100n)
rphi2s switch2 phi2s 100
vsw1 select 0 pulse(0 {vdd} 58n 1n 1n 34n 100n)
rsw1 select sw1 200

* DEVICE, OUTPUT HELD AT 6.0 V
xdut vbat 0 phi1 phi2 phi1s phi2s sw1 vout pump
vhold hold 0 6.0
rhold vout hold 1

* near the periodic state, so a few microseconds settle it
.ic v(vout)=6.0 v(xdut.n1)={vdd} v(xdut.gate1)={vdd}
+ v(xdut.n2)={vdd+1} v(xdut.gate2)={vdd+1}
+ v(xdut.n3)={vdd+2} v(xdut.gate3)={vdd+2} v(xdut.gate4)=6.0
+ v(xdut.w1)=6.1 v(xdut.gatew1)=6.1 v(xdut.w2)=7.5 v(xdut.gatew2)=7.5
+ v(xdut.wellw)=9 v(xdut.gateh)=9

.save v(vout) i(vhold)
.tran 1n 6u uic

.control
set num_threads=1
run
meas tran iout avg i(vhold) from=4u to=6u
let iout_ua = iout * 1e6
echo "iout_ua = $&iout_ua"
.endc
.end
