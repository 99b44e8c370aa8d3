comparison: comparator trip points, delay, current and wake-up on the divider

.param t1=4u t2=28u t3=30u t4=54u t5=55u t6=56u t7=57u t8=58u
.param v0=5.88 v1=5.88 v2=6.12 v3=6.12 v4=5.88 v5=5.88 v6=5.88 v7=5.88 v8=5.88

* SUPPLIES AND INPUTS
Vbat vbat 0 {vdd}
Vload vload 0 {vdd}
Ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_source en 50
Vref vref_source 0 0.6
Rref vref_source vref 10k
Vtop top 0 pwl(0 {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4} {t5} {v5} {t6} {v6} {t7} {v7} {t8} {v8})

* DEVICES UNDER TEST
Xdivider top div 0 divider
Xcomparator vbat 0 en vref div out comparator

* FLIP-FLOP INPUT
XMff_p ffq out vload vload sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMff_n ffq out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_out out 0 5f $ estimated route to the clock generator

.control
set num_threads=1
save v(out) v(div) v(vref) v(en) v(top) v(vbat) i(vbat)

* SWEEP RUN
* The ratio is read before enable. The tap still carries the enable kick at 4 us, which set the
* step levels 1 mV low at ff_hot.
* The top of the divider ramps 0.24 V up and down at 10 V/ms, so div moves 1 mV/us.
tran 1n 54u 0 20n
let half = v(vbat)[0]/2
let off_avg = 1
let on_high_avg = 1
let on_low_avg = 1
let t_en = -1
let t_wake = -1
let out_awake = 0
let t_fall = -1
let t_rise = -1
let ratio_top = -1
let ratio_div = -1
meas tran off_avg avg i(vbat) from=0.5u to=1u
meas tran on_high_avg avg i(vbat) from=3u to=4u
meas tran on_low_avg avg i(vbat) from=29u to=30u
meas tran t_en when v(en)=$&half rise=1
meas tran t_wake when v(out)=$&half rise=last from=1u to=4u
meas tran out_awake find v(out) at=3.9u
meas tran t_fall when v(out)=$&half fall=1 from=4u
meas tran t_rise when v(out)=$&half rise=1 from=30u
meas tran ratio_top find v(top) at=0.9u
meas tran ratio_div find v(div) at=0.9u

let ok_sweep = 0
if t_fall > 0
  if t_rise > 0
    let ok_sweep = 1
  end
end
if ok_sweep = 0
  echo "sweep run: no trip seen, nothing printed from it"
  quit
end

meas tran div_high find v(div) at=$&t_fall
meas tran ref_high find v(vref) at=$&t_fall
meas tran div_low find v(div) at=$&t_rise
meas tran ref_low find v(vref) at=$&t_rise
let trip_high = div_high - ref_high
let trip_low = div_low - ref_low
let ratio = ratio_div / ratio_top
let vref_dc = ref_high

if off_avg < 0.5
  let off_current_ua = -off_avg*1e6
  echo "off_current_ua = $&off_current_ua"
end
if on_high_avg < 0.5
  if on_low_avg < 0.5
    let supply_ua = -on_high_avg*1e6
    if -on_low_avg*1e6 > supply_ua
      let supply_ua = -on_low_avg*1e6
    end
    echo "supply_ua = $&supply_ua"
  end
end
* The last rise before the ramp counts, so a runt pulse at enable does not pass for a wake-up.
let wake_ns = -1
if t_wake > 0 and out_awake > half
  if t_en > 0
    let wake_ns = (t_wake - t_en)*1e9
  end
end
set wake_below = $&wake_ns
let trip_high_mv = trip_high*1e3
let trip_low_mv = trip_low*1e3
let hysteresis_mv = trip_high_mv - trip_low_mv
echo "trip_high_mv = $&trip_high_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* STEP RUN
* Enabled above the band, then each step starts 1 mV inside the band and ends 3 mV past the trip point just measured.
let level_above = (vref_dc + trip_high + 5m)/ratio
let level_above_low = (vref_dc + trip_low + 1m)/ratio
let level_under_low = (vref_dc + trip_low - 3m)/ratio
let level_below_high = (vref_dc + trip_high - 1m)/ratio
let level_over_high = (vref_dc + trip_high + 3m)/ratio
alterparam v0 = $&level_above
alterparam v1 = $&level_above
alterparam t1 = 2u
alterparam v2 = $&level_above_low
alterparam t2 = 3u
alterparam v3 = $&level_above_low
alterparam t3 = 4u
alterparam v4 = $&level_under_low
alterparam t4 = 4.001u
alterparam v5 = $&level_under_low
alterparam t5 = 5u
alterparam v6 = $&level_below_high
alterparam t6 = 6u
alterparam v7 = $&level_below_high
alterparam t7 = 7u
alterparam v8 = $&level_over_high
alterparam t8 = 7.001u
reset
tran 0.5n 8u 0 5n
let half = v(vbat)[0]/2
let above_peak = 10
let above_end = 10
let out_before_rise = 10
let out_before_fall = 0
let t_enable = -1
let t_settle = -1
let t_step_rise = -1
let t_step_fall = -1
meas tran t_enable when v(en)=$&half rise=1
meas tran above_peak max v(out) from=1u to=2u
meas tran above_end max v(out) from=1.5u to=2u
meas tran out_before_rise max v(out) from=2u to=4u
meas tran t_step_rise when v(out)=$&half rise=1 from=4u to=5u
meas tran out_before_fall min v(out) from=5.5u to=7u
meas tran t_step_fall when v(out)=$&half fall=1 from=7u to=8u

* A pulse on out while the bias starts counts towards the wake-up time.
if above_end < half
  let wake_above_ns = 0
  if above_peak > half
    meas tran t_settle when v(out)=$&half fall=last from=1u to=2u
    let wake_above_ns = (t_settle - t_enable)*1e9
  end
  let wake_ns = $wake_below
  if wake_above_ns > wake_ns
    let wake_ns = wake_above_ns
  end
  if wake_ns > 0
    echo "wake_ns = $&wake_ns"
  end
end

if out_before_rise < half
  if t_step_rise > 0
    let delay_rise_ns = (t_step_rise - 4.0005u)*1e9
    echo "delay_rise_ns = $&delay_rise_ns"
  end
end
if out_before_fall > half
  if t_step_fall > 0
    let delay_fall_ns = (t_step_fall - 7.0005u)*1e9
    echo "delay_fall_ns = $&delay_fall_ns"
  end
end
.endc

.end
