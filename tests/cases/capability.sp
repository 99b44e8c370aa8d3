Pulsed current through the capability figure
.option num_threads=1

* 100 uA pulses, 50 ns wide at half height, every 100 ns, so 50 uA mean
Vclk clk 0 PULSE(0 2.5 50n 1n 1n 49n 100n)
Rsense clk sense 25k
Vsense sense 0 0

.control
tran 1n 4.1u
let iout = i(vsense)
let vout = v(sense) + 6
write capability.raw clk vout iout
.endc
.end
