* clock generator bench: whole cycles, gaps, nesting, skip current

.param duty=0.5 regen=1 chi=1 ctd=703n cpw=202n cper=410n
.param ten1=240n tenf=20u ten2=21u

* SUPPLY AND INPUTS
vbat vbat 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 49.5n 1n 1n {100n*duty-1n} 100n)
rclk clks clk 50
ven ens 0 pwl(0 0 {ten1} 0 {ten1+2n} {vdd} {tenf} {vdd} {tenf+2n} 0 {ten2} 0 {ten2+2n} {vdd})
ren ens en 1k
vreg regs 0 {regen*vdd}
rreg regs reg_en 1k
vcmp cmps 0 pulse({chi*vdd} 0 {ctd} 3n 3n {cpw} {cper})
rcmp cmps cmp 10k
cwcmp cmp 0 20f

* Clock rail at the limiter's level, less its dropout at low battery. The pump capacitors
* below sit on vss, so each main-clock edge takes far more charge than the pump draws, and
* the rail comes from a source rather than from the limiter.
vrail rail 0 {min(vdd - 0.02, 2.55)}
rrail rail vclk 1

xdut vbat vclk vss clk en reg_en cmp phi1 phi2 phi1s phi2s sw1 clockgen

* PUMP CAPACITORS, BOTTOM PLATE ON THE CLOCK
xlp1a vss phi1 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xlp1b vss phi1 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xlp1w vss phi1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbp1 phi1 vss 2.05p   ; bottom plate, 10 %
cwp1 phi1 vss 0.3p
xlp2a vss phi2 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xlp2w vss phi2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbp2 phi2 vss 1.05p
cwp2 phi2 vss 0.3p

* BOOST CAPACITORS AND SWITCH GATES
xls1a vss phi1s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xls1b vss phi1s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xls1c vss phi1s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbs1 phi1s vss 0.15p
cws1 phi1s vss 0.3p
xls2a vss phi2s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xls2b vss phi2s sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbs2 phi2s vss 0.1p
cws2 phi2s vss 0.3p
xlw vss sw1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
cww sw1 vss 0.3p

.control
set num_threads=1
save vbat vclk clk cmp en phi1 phi2 phi1s phi2s sw1 i(vbat)

* Run 1 sweeps the comparator edge over the period in 10 ns steps (cmp period 4.1 clock
* periods), run 2 is free-running at 45 % duty with an enable drop, run 3 is 55 % duty and
* then skips for the supply current.
set gap_s = 1
set on50_s = 1
set on45_s = 1
set on55_s = 1
set nest_s = 1
set rise_s = 0
set runt_s = 0
set park_s = 0
set holdmin_s = 99
set holdmax_s = 0
set pmin_s = 1
set lat_s = 0
set iskip_s = 0
set cyc_s = 0

let run = 1
while run le 3
  if run eq 2
    alterparam duty=0.45
    alterparam regen=0
    alterparam chi=0
    alterparam ten1=260n
    alterparam tenf=1.23u
    alterparam ten2=1.44u
    reset
  end
  if run eq 3
    alterparam duty=0.55
    alterparam regen=1
    alterparam chi=1
    alterparam ctd=900n
    alterparam cpw=10u
    alterparam cper=20u
    alterparam ten1=240n
    alterparam tenf=20u
    alterparam ten2=21u
    reset
  end

  * WINDOWS
  * wb ends the timing window 1 ns after a rising clock edge, so every cycle in it is complete.
  if run eq 1
    let tstop = 4.9u
    let wb = 4.851u
    let pa = 0
    let pb = 0.23u
  end
  if run eq 2
    let tstop = 1.9u
    let wb = 1.151u
    let pa = 1.27u
    let pb = 1.63u
  end
  if run eq 3
    let tstop = 1.6u
    let wb = 1.051u
    let pa = 1.15u
    let pb = 1.55u
  end
  tran 1n $&tstop

  let vb = v(vbat)[0]
  let v10 = 0.1*vb
  let v50 = 0.5*vb
  let v90 = 0.9*vb
  let vr = v(vclk)[0]
  let m10 = 0.1*vr
  let m50 = 0.5*vr
  let m90 = 0.9*vr
  let np = length(time)
  let inwin = time[1,np-1] lt wb
  let runts = 0
  let gapmin = 1
  let onmin = 1
  let nestmin = 1
  let risemax = 0
  let pmin = 1

  * MAIN CLOCKS
  * Main-clock levels are fractions of the clock rail. A pulse starts at one of two delays
  * after its clock edge (the later one waits for the
  * other phase to fall) and ends at one delay after the opposite edge, each within 2 ns.
  foreach mi 1 2
    set mn = phi1
    set cstart = rise
    set cend = fall
    if $mi eq 2
      set mn = phi2
      set cstart = fall
      set cend = rise
    end
    let hi10 = v($mn) gt m10
    let hi50 = v($mn) gt m50
    let hi90 = v($mn) gt m90
    let n10 = mean(hi10[1,np-1]*(1-hi10[0,np-2])*inwin)*(np-1)
    let n50 = mean(hi50[1,np-1]*(1-hi50[0,np-2])*inwin)*(np-1)
    let n90 = mean(hi90[1,np-1]*(1-hi90[0,np-2])*inwin)*(np-1)
    let n10 = floor(n10 + 0.5)
    let n50 = floor(n50 + 0.5)
    let n90 = floor(n90 + 0.5)
    let runts = runts + abs(n10 - n50) + abs(n90 - n50)
    let n_$mn = n50
    let nv = n50 + 1
    let r10 = vector(nv)
    let r50 = vector(nv)
    let r90 = vector(nv)
    let f90 = vector(nv)
    let f50 = vector(nv)
    let f10 = vector(nv)
    let ds = vector(nv)
    let de = vector(nv)
    let k = 1
    while k le n50
      meas tran mr10 when v($mn)=m10 rise=$&k > /dev/null
      meas tran mr50 when v($mn)=m50 rise=$&k > /dev/null
      meas tran mr90 when v($mn)=m90 rise=$&k > /dev/null
      meas tran mf90 when v($mn)=m90 fall=$&k > /dev/null
      meas tran mf50 when v($mn)=m50 fall=$&k > /dev/null
      meas tran mf10 when v($mn)=m10 fall=$&k > /dev/null
      let ta = mr50 - 100n
      meas tran cs when v(clk)=v50 $cstart=LAST from=ta to=mr50 > /dev/null
      let ta = mf50 - 100n
      meas tran ce when v(clk)=v50 $cend=LAST from=ta to=mf50 > /dev/null
      let r10[k-1] = mr10
      let r50[k-1] = mr50
      let r90[k-1] = mr90
      let f90[k-1] = mf90
      let f50[k-1] = mf50
      let f10[k-1] = mf10
      let ds[k-1] = mr50 - cs
      let de[k-1] = mf50 - ce
      let risemax = max(risemax, max(mr90 - mr10, mf10 - mf90))
      let pmin = min(pmin, mf50 - mr50)
      let k = k + 1
    end
    let dsmin = vecmin(ds)
    let demin = vecmin(de)
    if n50 ge 1
      let dsmin = vecmin(ds[0,n50-1])
      let demin = vecmin(de[0,n50-1])
    end
    let dsb = 1
    let k = 1
    while k le n50
      if ds[k-1] gt dsmin + 2n
        let dsb = min(dsb, ds[k-1])
      end
      let k = k + 1
    end
    let k = 1
    while k le n50
      if ds[k-1] gt max(dsmin, dsb) + 2n
        let runts = runts + 1
      end
      if de[k-1] gt demin + 2n
        let runts = runts + 1
      end
      let k = k + 1
    end
    let r10_$mn = r10
    let r50_$mn = r50
    let r90_$mn = r90
    let f90_$mn = f90
    let f50_$mn = f50
    let f10_$mn = f10
  end

  * WHOLE CYCLES AND GAPS
  * Every phi1 pulse is followed by its phi2 pulse within 20 ns, and a phi1 never starts
  * before the previous phi2 has ended.
  let runts = runts + abs(n_phi1 - n_phi2)
  let nc = min(n_phi1, n_phi2)
  let k = 1
  while k le nc
    let d12 = r50_phi2[k-1] - f50_phi1[k-1]
    if d12 lt 0
      let runts = runts + 1
    end
    if d12 gt 20n
      let runts = runts + 1
    end
    let gapmin = min(gapmin, r10_phi2[k-1] - f10_phi1[k-1])
    if k lt nc
      let gapmin = min(gapmin, r10_phi1[k] - f10_phi2[k-1])
    end
    let k = k + 1
  end

  * SWITCH CLOCKS
  * A switch clock is active from leaving its idle level by 10 % of vbat; on-time counts
  * while it is within 10 % of its active level.
  foreach idx 1 2 3
    set sw = phi1s
    set mn = phi1
    set go = fall
    set stop = rise
    let lvstart = v90
    let lvon = v10
    if $idx eq 2
      set sw = phi2s
      set mn = phi2
    end
    if $idx eq 3
      set sw = sw1
      set mn = phi2
      set go = rise
      set stop = fall
      let lvstart = v10
      let lvon = v90
    end
    let acts = v($sw) lt lvstart
    let acto = v($sw) lt lvon
    if $idx eq 3
      let acts = v($sw) gt lvstart
      let acto = v($sw) gt lvon
    end
    let na = mean(acts[1,np-1]*(1-acts[0,np-2])*inwin)*(np-1)
    let no = mean(acto[1,np-1]*(1-acto[0,np-2])*inwin)*(np-1)
    let na = floor(na + 0.5)
    let no = floor(no + 0.5)
    let runts = runts + abs(na - n_$mn) + abs(no - n_$mn)
    let ur50 = r50_$mn
    let ur90 = r90_$mn
    let uf90 = f90_$mn
    let onrun = 1
    let k = 1
    while k le min(na, n_$mn)
      let tr = ur50[k-1]
      meas tran sa when v($sw)=lvstart $go=1 td=tr > /dev/null
      meas tran son when v($sw)=lvon $go=1 td=tr > /dev/null
      meas tran soff when v($sw)=lvon $stop=1 td=son > /dev/null
      meas tran se when v($sw)=lvstart $stop=1 td=son > /dev/null
      let nestmin = min(nestmin, min(sa - ur90[k-1], uf90[k-1] - se))
      let onrun = min(onrun, soff - son)
      let k = k + 1
    end
    let onmin = min(onmin, onrun)
  end

  * ENABLE, HOLD AND PARKING
  * Hold counts the whole clock cycles from en rising to the first phi1.
  let hmin = $holdmin_s
  let hmax = $holdmax_s
  let clkhi = v(clk) gt v50
  let clkup = clkhi[1,np-1]*(1-clkhi[0,np-2])
  let enhi = v(en) gt v50
  let ner = floor(mean(enhi[1,np-1]*(1-enhi[0,np-2]))*(np-1) + 0.5)
  let j = 1
  while j le ner
    meas tran te when v(en)=v50 rise=$&j > /dev/null
    meas tran tfirst when v(phi1)=v50 rise=1 td=te > /dev/null
    let inhold = (time[1,np-1] gt te)*(time[1,np-1] lt tfirst)
    let hold = floor(mean(clkup*inhold)*(np-1) + 0.5) - 1
    let hmin = min(hmin, hold)
    let hmax = max(hmax, hold)
    let j = j + 1
  end
  let inpark = (time ge pa)*(time le pb)
  let parkerr = 0
  if vecmax(v(phi1)*inpark) gt m10
    let parkerr = parkerr + 1
  end
  if vecmax(v(phi2)*inpark) gt m10
    let parkerr = parkerr + 1
  end
  if vecmax(v(sw1)*inpark) gt v10
    let parkerr = parkerr + 1
  end
  if vecmin(v(phi1s) + 10*(1 - inpark)) lt v90
    let parkerr = parkerr + 1
  end
  if vecmin(v(phi2s) + 10*(1 - inpark)) lt v90
    let parkerr = parkerr + 1
  end

  * COMPARATOR SWEEP LATENCY
  * A rising cmp edge counts to the first phi1 after it; a falling edge to the first
  * phi1 slot left empty, one period after the last phi1 issued.
  let lat = $lat_s
  if run eq 1
    let cmphi = v(cmp) gt v50
    let ncr = floor(mean(cmphi[1,np-1]*(1-cmphi[0,np-2]))*(np-1) + 0.5)
    let k = 1
    while k le ncr
      meas tran tcr when v(cmp)=v50 rise=$&k > /dev/null
      meas tran tn when v(phi1)=v50 rise=1 td=tcr > /dev/null
      let lat = max(lat, tn - tcr)
      meas tran tcf when v(cmp)=v50 fall=$&k > /dev/null
      let ta = tcf - 100n
      let tb = tcf + 200n
      meas tran tl when v(phi1)=v50 rise=LAST from=ta to=tb > /dev/null
      let lat = max(lat, tl + 100n - tcf)
      let k = k + 1
    end
    let pm = $pmin_s
    let pm = min(pm, pmin)
    set pmin_s = "$&pm"
    let cyc = n_phi1
    set cyc_s = "$&cyc"
  end
  set lat_s = "$&lat"

  * SKIP CURRENT, four whole periods with every output parked
  if run eq 3
    meas tran iavg avg i(vbat) from=1.15u to=1.55u > /dev/null
    let isk = -iavg
    set iskip_s = "$&isk"
  end

  * A run without two whole cycles has nothing to judge, so its timing figures fail.
  if min(n_phi1, n_phi2) lt 2
    let gapmin = 0
    let onmin = 0
    let nestmin = 0
  end

  * RUN TOTALS
  let g = $gap_s
  let g = min(g, gapmin)
  set gap_s = "$&g"
  if run eq 1
    set on50_s = "$&onmin"
  end
  if run eq 2
    set on45_s = "$&onmin"
  end
  if run eq 3
    set on55_s = "$&onmin"
  end
  let g = $nest_s
  let g = min(g, nestmin)
  set nest_s = "$&g"
  let g = $rise_s
  let g = max(g, risemax)
  set rise_s = "$&g"
  let g = $runt_s
  let g = g + runts
  set runt_s = "$&g"
  let g = $park_s
  let g = g + parkerr
  set park_s = "$&g"
  set holdmin_s = "$&hmin"
  set holdmax_s = "$&hmax"
  let run = run + 1
end

* FIGURES
let gap_min_ns = $gap_s*1e9
let sw50 = $on50_s*1e9
let sw45 = $on45_s*1e9
let sw55 = $on55_s*1e9
let switch_on_min_ns = min(sw50, min(sw45, sw55))
let nest_margin_min_ns = $nest_s*1e9
let rise_max_ns = $rise_s*1e9
let skip_current_ua = $iskip_s*1e6
let runt_pulses = $runt_s
let park_errors = $park_s
let pulse_min_ns = $pmin_s*1e9
let latency_max_ns = $lat_s*1e9
let hold_cycles = $holdmin_s
let hold_cycles_max = $holdmax_s
let sweep_cycles = $cyc_s
echo "gap_min_ns = $&gap_min_ns"
echo "switch_on_min_ns = $&switch_on_min_ns"
echo "switch_on_50_ns = $&sw50"
echo "switch_on_45_ns = $&sw45"
echo "switch_on_55_ns = $&sw55"
echo "nest_margin_min_ns = $&nest_margin_min_ns"
echo "rise_max_ns = $&rise_max_ns"
echo "skip_current_ua = $&skip_current_ua"
echo "runt_pulses = $&runt_pulses"
echo "park_errors = $&park_errors"
echo "pulse_min_ns = $&pulse_min_ns"
echo "latency_max_ns = $&latency_max_ns"
echo "hold_cycles = $&hold_cycles"
echo "hold_cycles_max = $&hold_cycles_max"
echo "sweep_cycles = $&sweep_cycles"
.endc
.end
