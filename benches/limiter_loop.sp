sonrise clock swing limiter: level, supply and loop gain at the operating point

.include circuits/sonrise.sp

* Two powered copies, each with a parked clock generator (en high, clk low) as its load: the
* limiter itself for the level and the supply, and its core with injection sources at the input
* for the loop gain. No unpowered copy shares this deck, because it would only give the solver
* nodes to lose.
.param iload=0

* A mismatch sample is judged for the level alone, so its run skips the loop gain
* (MC_MM_SWITCH is the kit's mismatch switch, 1 in a sample).
vsampled sampled 0 {MC_MM_SWITCH}

* THE LIMITER
vlimiter battery 0 {vdd}
rlimiter battery vbat 0.5
venable en 0 {vdd}
vreference reference 0 0.6
rreference reference vref 10k
xlimiter vbat 0 en vref vclk limiter
vclock clock_battery 0 {vdd}
xclock clock_battery vclk 0 0 en 0 0 phi1 phi2 phi1s phi2s sw1 clockgen
* The clock load drawn from the rail, 0 (idle) or 600 uA (the mean of a free-running pump)
iclosed vclk 0 {iload}
* Node sets reach into every poly resistor, whose ends inside the model would otherwise start at
* 0 V and send the first solve far off.
.nodeset v(vclk)=2.55 v(xlimiter.fb)=0.6 v(xlimiter.xcore.gate)={vdd-0.75} v(xlimiter.xcore.pbias)={vdd-1.1}
.nodeset v(xlimiter.xcore.tail)=1.5 v(xlimiter.xcore.dfb)=0.6 v(xlimiter.xcore.dref)=0.6 v(xlimiter.xcore.mirror)={vdd-0.8} v(xlimiter.xcore.sense_supply)={vdd-0.02}
.nodeset v(xlimiter.xcore.low)=0.7 v(xlimiter.xcore.low_diode)=0.6 v(xlimiter.xcore.supply)={vdd} v(xlimiter.xcore.hold1)={vdd} v(xlimiter.xcore.hold2)={vdd} v(xlimiter.xcore.hold3)={vdd}
.nodeset v(xlimiter.xcore.rb1)={(vdd-1.1)*2/3} v(xlimiter.xcore.rb2)={(vdd-1.1)/3} v(xlimiter.xcore.pull_low)=0
.nodeset v(xlimiter.xcore.rd1)={2.55*16/17} v(xlimiter.xcore.rd2)={2.55*15/17} v(xlimiter.xcore.rd3)={2.55*14/17} v(xlimiter.xcore.rd4)={2.55*13/17} v(xlimiter.xcore.rd5)={2.55*12/17} v(xlimiter.xcore.rd6)={2.55*11/17} v(xlimiter.xcore.rd7)={2.55*10/17} v(xlimiter.xcore.rd8)={2.55*9/17} v(xlimiter.xcore.rd9)={2.55*8/17} v(xlimiter.xcore.rd10)={2.55*7/17} v(xlimiter.xcore.rd11)={2.55*6/17} v(xlimiter.xcore.rd12)={2.55*5/17} v(xlimiter.xcore.rd14)={2.55*3/17} v(xlimiter.xcore.rd15)={2.55*2/17} v(xlimiter.xcore.rd16)={2.55*1/17}
.nodeset v(xlimiter.xcore.xrd1.x0.t1)={2.55*17/17} v(xlimiter.xcore.xrd1.x0.t2)={2.55*16/17} v(xlimiter.xcore.xrd2.x0.t1)={2.55*16/17} v(xlimiter.xcore.xrd2.x0.t2)={2.55*15/17} v(xlimiter.xcore.xrd3.x0.t1)={2.55*15/17} v(xlimiter.xcore.xrd3.x0.t2)={2.55*14/17} v(xlimiter.xcore.xrd4.x0.t1)={2.55*14/17} v(xlimiter.xcore.xrd4.x0.t2)={2.55*13/17} v(xlimiter.xcore.xrd5.x0.t1)={2.55*13/17} v(xlimiter.xcore.xrd5.x0.t2)={2.55*12/17} v(xlimiter.xcore.xrd6.x0.t1)={2.55*12/17} v(xlimiter.xcore.xrd6.x0.t2)={2.55*11/17} v(xlimiter.xcore.xrd7.x0.t1)={2.55*11/17} v(xlimiter.xcore.xrd7.x0.t2)={2.55*10/17} v(xlimiter.xcore.xrd8.x0.t1)={2.55*10/17} v(xlimiter.xcore.xrd8.x0.t2)={2.55*9/17}
.nodeset v(xlimiter.xcore.xrd9.x0.t1)={2.55*9/17} v(xlimiter.xcore.xrd9.x0.t2)={2.55*8/17} v(xlimiter.xcore.xrd10.x0.t1)={2.55*8/17} v(xlimiter.xcore.xrd10.x0.t2)={2.55*7/17} v(xlimiter.xcore.xrd11.x0.t1)={2.55*7/17} v(xlimiter.xcore.xrd11.x0.t2)={2.55*6/17} v(xlimiter.xcore.xrd12.x0.t1)={2.55*6/17} v(xlimiter.xcore.xrd12.x0.t2)={2.55*5/17} v(xlimiter.xcore.xrd13.x0.t1)={2.55*5/17} v(xlimiter.xcore.xrd13.x0.t2)={2.55*4/17} v(xlimiter.xcore.xrd14.x0.t1)={2.55*4/17} v(xlimiter.xcore.xrd14.x0.t2)={2.55*3/17} v(xlimiter.xcore.xrd15.x0.t1)={2.55*3/17} v(xlimiter.xcore.xrd15.x0.t2)={2.55*2/17} v(xlimiter.xcore.xrd16.x0.t1)={2.55*2/17} v(xlimiter.xcore.xrd16.x0.t2)={2.55*1/17} v(xlimiter.xcore.xrd17.x0.t1)={2.55*1/17} v(xlimiter.xcore.xrd17.x0.t2)={2.55*0/17}
.nodeset v(xlimiter.xcore.xrb1.x0.t1)={vdd-1.1} v(xlimiter.xcore.xrb1.x0.t2)={(vdd-1.1)*2/3} v(xlimiter.xcore.xrb2.x0.t1)={(vdd-1.1)*2/3} v(xlimiter.xcore.xrb2.x0.t2)={(vdd-1.1)/3} v(xlimiter.xcore.xrb3.x0.t1)={(vdd-1.1)/3} v(xlimiter.xcore.xrb3.x0.t2)=0 v(xlimiter.xcore.xpull_r.x0.t1)=0 v(xlimiter.xcore.xpull_r.x0.t2)=0

* LOOP GAIN BY DOUBLE INJECTION
* The loop stays closed, so this copy has the same operating point as the limiter itself. A
* series voltage source between the divider tap and the input pair, then a current into the
* input side, each run alone: with the driving side v(tap) = -A v(fb) - Zo i and the input
* side v(fb) = Zi i, the two runs give A, Zo and Zi, and the loop gain is A Zi/(Zi + Zo).
vloop loop_battery 0 {vdd}
rloop loop_battery loop_vbat 0.5
vloop_enable loop_en 0 {vdd}
vloop_reference loop_reference 0 0.6
rloop_reference loop_reference loop_vref 10k
xloop loop_vbat 0 loop_en loop_vref loop_fb loop_tap loop_vclk limiter_core
vbreak loop_fb loop_tap dc 0 ac 1
ibreak 0 loop_fb dc 0 ac 0
vloop_clock loop_clock_battery 0 {vdd}
xloop_clock loop_clock_battery loop_vclk 0 0 loop_en 0 0 loop_phi1 loop_phi2 loop_phi1s loop_phi2s loop_sw1 clockgen
iload loop_vclk 0 {iload}
.nodeset v(loop_vclk)=2.55 v(loop_tap)=0.6 v(xloop.gate)={vdd-0.75} v(xloop.pbias)={vdd-1.1}
.nodeset v(xloop.tail)=1.5 v(xloop.dfb)=0.6 v(xloop.dref)=0.6 v(xloop.mirror)={vdd-0.8} v(xloop.sense_supply)={vdd-0.02}
.nodeset v(xloop.low)=0.7 v(xloop.low_diode)=0.6 v(xloop.supply)={vdd} v(xloop.hold1)={vdd} v(xloop.hold2)={vdd} v(xloop.hold3)={vdd}
.nodeset v(xloop.rb1)={(vdd-1.1)*2/3} v(xloop.rb2)={(vdd-1.1)/3} v(xloop.pull_low)=0
.nodeset v(xloop.rd1)={2.55*16/17} v(xloop.rd2)={2.55*15/17} v(xloop.rd3)={2.55*14/17} v(xloop.rd4)={2.55*13/17} v(xloop.rd5)={2.55*12/17} v(xloop.rd6)={2.55*11/17} v(xloop.rd7)={2.55*10/17} v(xloop.rd8)={2.55*9/17} v(xloop.rd9)={2.55*8/17} v(xloop.rd10)={2.55*7/17} v(xloop.rd11)={2.55*6/17} v(xloop.rd12)={2.55*5/17} v(xloop.rd14)={2.55*3/17} v(xloop.rd15)={2.55*2/17} v(xloop.rd16)={2.55*1/17}
.nodeset v(xloop.xrd1.x0.t1)={2.55*17/17} v(xloop.xrd1.x0.t2)={2.55*16/17} v(xloop.xrd2.x0.t1)={2.55*16/17} v(xloop.xrd2.x0.t2)={2.55*15/17} v(xloop.xrd3.x0.t1)={2.55*15/17} v(xloop.xrd3.x0.t2)={2.55*14/17} v(xloop.xrd4.x0.t1)={2.55*14/17} v(xloop.xrd4.x0.t2)={2.55*13/17} v(xloop.xrd5.x0.t1)={2.55*13/17} v(xloop.xrd5.x0.t2)={2.55*12/17} v(xloop.xrd6.x0.t1)={2.55*12/17} v(xloop.xrd6.x0.t2)={2.55*11/17} v(xloop.xrd7.x0.t1)={2.55*11/17} v(xloop.xrd7.x0.t2)={2.55*10/17} v(xloop.xrd8.x0.t1)={2.55*10/17} v(xloop.xrd8.x0.t2)={2.55*9/17}
.nodeset v(xloop.xrd9.x0.t1)={2.55*9/17} v(xloop.xrd9.x0.t2)={2.55*8/17} v(xloop.xrd10.x0.t1)={2.55*8/17} v(xloop.xrd10.x0.t2)={2.55*7/17} v(xloop.xrd11.x0.t1)={2.55*7/17} v(xloop.xrd11.x0.t2)={2.55*6/17} v(xloop.xrd12.x0.t1)={2.55*6/17} v(xloop.xrd12.x0.t2)={2.55*5/17} v(xloop.xrd13.x0.t1)={2.55*5/17} v(xloop.xrd13.x0.t2)={2.55*4/17} v(xloop.xrd14.x0.t1)={2.55*4/17} v(xloop.xrd14.x0.t2)={2.55*3/17} v(xloop.xrd15.x0.t1)={2.55*3/17} v(xloop.xrd15.x0.t2)={2.55*2/17} v(xloop.xrd16.x0.t1)={2.55*2/17} v(xloop.xrd16.x0.t2)={2.55*1/17} v(xloop.xrd17.x0.t1)={2.55*1/17} v(xloop.xrd17.x0.t2)={2.55*0/17}
.nodeset v(xloop.xrb1.x0.t1)={vdd-1.1} v(xloop.xrb1.x0.t2)={(vdd-1.1)*2/3} v(xloop.xrb2.x0.t1)={(vdd-1.1)*2/3} v(xloop.xrb2.x0.t2)={(vdd-1.1)/3} v(xloop.xrb3.x0.t1)={(vdd-1.1)/3} v(xloop.xrb3.x0.t2)=0 v(xloop.xpull_r.x0.t1)=0 v(xloop.xpull_r.x0.t2)=0

* The direct solve diverged from these node sets (an xhigh_po body overflowed), so gmin
* stepping starts at once.
.option noopiter

.save v(sampled) v(vbat) v(loop_vbat) v(xlimiter.fb) v(vclk) i(vlimiter) v(loop_vclk) v(loop_fb) i(vbreak)

.control
set num_threads=1
op
* A divider node outside the rails is a solution of the poly resistor model that no supply ramp
* reaches, with a negative body resistance at hundreds of volts. Gmin stepping can end there. The
* solve is then repeated as a 300 us transient from rest with the supplies on, which is a power-up,
* and the analyses below keep that setting. The source currents that such a solve leaves are
* not the quiescent ones (-45 uA in one run at ss_cold, 3.6 V), so the supply is then not printed.
let powered_up = 0
if (v(xlimiter.fb) < 0) or (v(xlimiter.fb) > v(vbat)) or (v(loop_fb) < 0) or (v(loop_fb) > v(loop_vbat))
  echo "note: gmin stepping ended outside the rails; solving again from a 300 us power-up"
  optran 0 0 0 100n 300u 0
  op
  let powered_up = 1
end
let level_v = v(vclk)
echo "level_v = $&level_v"
if powered_up < 0.5
  let supply_ua = -i(vlimiter)*1e6
  echo "supply_ua = $&supply_ua"
else
  echo "note: supply not measured after the power-up solve"
end
if v(sampled) > 0.5
  quit
end

* Voltage injected: v(fb) = 1/(1 + A + Zo/Zi), and the break carries i = v(fb)/Zi.
ac dec 20 1 1g
set injected = $curplot
let fb_v = v(loop_fb)
let break_i = -i(vbreak)
* Current injected into the input side: v(fb) = Zo/(1 + A + Zo/Zi).
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1 1g
let fb_i = v(loop_fb)
let zo_over_zi = fb_i*{$injected}.break_i/({$injected}.fb_v*{$injected}.fb_v)
let forward = 1/{$injected}.fb_v - 1 - zo_over_zi
let gain = forward/(1 + zo_over_zi)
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
.endc
.end
