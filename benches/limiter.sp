sonrise clock swing limiter: level and dropout while pumping, droop, settling and off current

.include circuits/sonrise.sp

* Transient figures. The operating point and the loop gain are in benches/limiter_loop.sp.
.param rail={min(vdd, 2.55)}

* PUMP CHAIN, FREE-RUNNING INTO 6.0 V
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 200n 0 201n {vdd})
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 10k
xdut vbat 0 clk en 0 vref vout sonrise
vhold hold 0 6.0
rhold vout hold 1

.param vstart=6.0
.include benches/near_trip.inc
* The rail and the pass gate start where an earlier enable leaves them: the gate at vss in
* dropout and about 0.6 V under vbat above it. The first enable after power-up is run below.
.ic v(xdut.vclk)={rail} v(xdut.xlimiter.fb)={rail*4/17} v(xdut.xlimiter.xcore.gate)={vdd < 2.6 ? 0 : vdd - 0.6}

* LIMITER ALONE WITH A PARKED CLOCK GENERATOR
* The limiter has its own battery source so that its supply current can be read. Its rail
* starts charged, as an earlier enable leaves it, and en is low from 3.0 to 4.0 us. A second
* copy starts from a discharged rail, as at the first enable after power-up.
vsolo solo_battery 0 {vdd}
rsolo solo_battery solo_vbat 0.5
vsolo_enable solo_enable 0 pwl(0 0 200n 0 201n {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
rsolo_enable solo_enable solo_en 1k
vsolo_reference solo_reference 0 0.6
rsolo_reference solo_reference solo_vref 10k
xsolo solo_vbat 0 solo_en solo_vref solo_vclk limiter
xsolo_clock vbat solo_vclk 0 0 solo_en 0 0 solo_phi1 solo_phi2 solo_phi1s solo_phi2s solo_sw1 clockgen
.ic v(solo_vclk)={rail} v(xsolo.fb)={rail*4/17} v(xsolo.xcore.gate)={vdd}
rfirst_enable enable first_en 1k
xfirst vbat 0 first_en solo_vref first_vclk limiter
xfirst_clock vbat first_vclk 0 0 first_en 0 0 first_phi1 first_phi2 first_phi1s first_phi2s first_sw1 clockgen
.ic v(first_vclk)=0 v(xfirst.fb)=0 v(xfirst.xcore.gate)={vdd}

.save v(vbat) v(xdut.vclk) v(xdut.phi1) v(xdut.phi2) v(solo_vclk) v(solo_en) v(first_vclk) i(vsolo)

.control
set num_threads=1
tran 1n 6u

* LEVEL AND DROPOUT WHILE PUMPING, LAST 2 US
meas tran rail_mean avg v(xdut.vclk) from=4u to=6u
meas tran battery_mean avg v(vbat) from=4u to=6u
let dropout_v = battery_mean - rail_mean
echo "level_pumping_v = $&rail_mean"
echo "dropout_v = $&dropout_v"

* DROOP INSIDE A PHASE
* Each main-clock pulse from 3 us on is judged from 2 ns before its rising edge to its
* falling edge.
let half = rail_mean/2
let droop = 0
foreach phase xdut.phi1 xdut.phi2
  let k = 1
  while k le 25
    meas tran edge when v($phase)=half rise=$&k from=3u
    meas tran stop when v($phase)=half fall=1 td=edge
    let before = edge - 2n
    meas tran start_level find v(xdut.vclk) at=$&before
    meas tran lowest min v(xdut.vclk) from=before to=stop
    let droop = max(droop, start_level - lowest)
    let k = k + 1
  end
end
echo "droop_v = $&droop"

* SETTLING FROM EN RISING
* After 1 us with en low, to within 2 % of the level at the end of the run. A rail that
* never leaves the band has settled at once.
meas tran final find v(solo_vclk) at=5.99u
let error = abs(v(solo_vclk) - final) - 0.02*final
let window = (time gt 4.001u)*(time lt 5.99u)
let settle_ns = 0
if vecmax(error*window - 10*(1 - window)) gt 0
  meas tran settled when error=0 cross=LAST from=4.001u to=5.99u
  let settle_ns = (settled - 4.001u)*1e9
end
echo "settle_ns = $&settle_ns"
meas tran idle_level avg v(solo_vclk) from=5u to=5.99u
echo "level_idle_v = $&idle_level"

* FIRST ENABLE FROM A DISCHARGED RAIL
* Time for the rail to reach 2 % below the settled level, or the whole run if it does not.
let first_target = 0.98*idle_level
let settle_first_ns = 5799
if vecmax(v(first_vclk)) gt first_target
  meas tran first_settled when v(first_vclk)=first_target rise=1 from=201n
  let settle_first_ns = (first_settled - 201n)*1e9
end
echo "settle_first_ns = $&settle_first_ns"

* SUPPLY WITH EN LOW
* Settling nodes return a few nA to the battery after en falls, so the magnitude is printed.
meas tran off_current avg i(vsolo) from=3.8u to=4u
let off_current_ua = abs(off_current)*1e6
echo "off_current_ua = $&off_current_ua"
.endc
.end
