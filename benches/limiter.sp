sonrise clock swing limiter: level, dropout, droop, settling, supply and loop gain

.include circuits/sonrise.sp

* loop = 0 runs the transient, loop = 1 the operating point and the broken loop
.param loop=0 iload=0
.param rail={min(vdd, 2.55)}
vmode mode 0 {loop}
rmode mode 0 1meg

* PUMP CHAIN, FREE-RUNNING INTO 6.0 V
vbattery battery 0 {vdd*(1-loop)}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd*(1-loop)} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 200n 0 201n {vdd*(1-loop)})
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
vsolo solo_battery 0 {vdd*(1-loop)}
rsolo solo_battery solo_vbat 0.5
vsolo_enable solo_enable 0 pwl(0 0 200n 0 201n {vdd*(1-loop)} 3u {vdd*(1-loop)} 3.001u 0 4u 0 4.001u {vdd*(1-loop)})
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

* LOOP BROKEN AT THE AMPLIFIER INPUT
* The divider tap reaches the input pair through 1 MH, and the test signal arrives through 1 F.
* Both shrink to nothing in the transient, where they would only slow the solver. This copy is
* powered in both modes, and in the transient its supplies ramp up over 50 ns, because a copy
* left unpowered or switched on at once stalls the solver at its first step (ff_hot, 2.5 V).
vloop loop_battery 0 pwl(0 {vdd*loop} 50n {vdd})
rloop loop_battery loop_vbat 0.5
vloop_enable loop_en 0 pwl(0 {vdd*loop} 50n {vdd})
vloop_reference loop_reference 0 0.6
rloop_reference loop_reference loop_vref 10k
xloop loop_vbat 0 loop_en loop_vref loop_fb loop_tap loop_vclk limiter_core
lbreak loop_tap loop_fb {1e-9 + 1e6*loop}
cbreak loop_fb loop_inject {1e-15 + loop}
vinject loop_inject 0 dc 0 ac 1
vloop_clock loop_clock_battery 0 pwl(0 {vdd*loop} 50n {vdd})
xloop_clock loop_clock_battery loop_vclk 0 0 loop_en 0 0 loop_phi1 loop_phi2 loop_phi1s loop_phi2s loop_sw1 clockgen
iload loop_vclk 0 {iload*loop}
.nodeset v(loop_vclk)=2.55 v(loop_tap)=0.6 v(loop_fb)=0.6 v(xloop.gate)={vdd-0.75} v(xloop.pbias)={vdd-1.1}
.nodeset v(xloop.tail)=1.5 v(xloop.dfb)=0.6 v(xloop.dref)=0.6 v(xloop.mirror)={vdd-0.8} v(xloop.sense_supply)={vdd-0.02}
.nodeset v(xloop.low)=0.7 v(xloop.low_diode)=0.6 v(xloop.supply)={vdd} v(xloop.hold1)={vdd} v(xloop.hold2)={vdd} v(xloop.hold3)={vdd}
.nodeset v(xloop.rd1)={2.55*(17-1)/17} v(xloop.rd2)={2.55*(17-2)/17} v(xloop.rd3)={2.55*(17-3)/17} v(xloop.rd4)={2.55*(17-4)/17} v(xloop.rd5)={2.55*(17-5)/17} v(xloop.rd6)={2.55*(17-6)/17} v(xloop.rd7)={2.55*(17-7)/17} v(xloop.rd8)={2.55*(17-8)/17} v(xloop.rd9)={2.55*(17-9)/17} v(xloop.rd10)={2.55*(17-10)/17} v(xloop.rd11)={2.55*(17-11)/17} v(xloop.rd12)={2.55*(17-12)/17} v(xloop.rd14)={2.55*(17-14)/17} v(xloop.rd15)={2.55*(17-15)/17} v(xloop.rd16)={2.55*(17-16)/17}

.save v(vbat) v(xdut.vclk) v(xdut.phi1) v(xdut.phi2) v(solo_vclk) v(solo_en) v(first_vclk) i(vsolo)
.save v(loop_vclk) v(loop_tap) v(loop_fb) i(vloop)

.control
set num_threads=1
let mode = @vmode[dc]

if mode > 0.5
  * LEVEL, SUPPLY AND LOOP GAIN
  op
  let level_v = v(loop_vclk)
  let supply_ua = -i(vloop)*1e6
  echo "level_v = $&level_v"
  echo "supply_ua = $&supply_ua"
  ac dec 20 1 1g
  let gain = -v(loop_tap)/v(loop_fb)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find phase at=unity
  meas ac dc_gain find gain_db at=10
  let phase_margin_deg = 180 + phase_unity
  let unity_khz = unity/1e3
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_khz = $&unity_khz"
  echo "loop_gain_db = $&dc_gain"
else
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
end
.endc
.end
