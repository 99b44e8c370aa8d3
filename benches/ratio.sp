ratio: divider ratio, current and tap settling, loaded by the comparator

* SUPPLIES AND INPUTS
Vbat vbat 0 {vdd}
Vtop top_source 0 pwl(0 6.0 2u 6.0 2.001u 6.05)
Vsense top_source top 0
Vref vref_source 0 0.6
Rref vref_source vref 10k

* DEVICES UNDER TEST
Xdivider top tap 0 divider
Xcomparator vbat 0 vbat vref tap out comparator
Cwire_out out 0 5f $ estimated route to the clock generator

.control
set num_threads=1
save v(top) v(tap) i(vsense)
tran 2n 6u 0 20n

* A false operating point of the poly string shows as a current far from 2 uA, so nothing is printed then.
let current_avg = 1
let top_avg = 0
let tap_avg = 0
let tap_final = 0
let t_settle = -1
meas tran current_avg avg i(vsense) from=1u to=2u
meas tran top_avg avg v(top) from=1u to=2u
meas tran tap_avg avg v(tap) from=1u to=2u
meas tran tap_final avg v(tap) from=5.5u to=6u
let current_ua = current_avg*1e6
if current_ua > 1
  if current_ua < 4
    let ratio = tap_avg/top_avg
    echo "current_ua = $&current_ua"
    echo "ratio = $&ratio"
    let band = tap_final - 0.1m
    meas tran t_settle when v(tap)=$&band cross=last from=2u to=6u
    if t_settle > 0
      let settle_ns = (t_settle - 2.0005u)*1e9
      echo "settle_ns = $&settle_ns"
    end
  end
end
.endc

.end
