sonrise regulation from a state near the lower trip

.include circuits/sonrise.sp

.param rload=120k
.param ten=200n
* A mismatch sample is judged for the band alone, which needs fewer bursts (MC_MM_SWITCH is
* the kit's mismatch switch, 1 in a sample).
.param sampled={MC_MM_SWITCH}
.param tstop={rload > 1e9 ? (sampled > 0.5 ? 65u : 125u) : 40u}
vsampled sampled 0 {sampled}

* SOURCES
vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
renable enable en 1k
vregulate reg_en 0 {vdd}
vreference reference 0 0.6
rreference reference vref 10k

* DEVICE AND LOAD
xdut vbat 0 clk en reg_en vref vout sonrise
chold vout 0 1n
vload vout load 0
rload load 0 {rload}

.param vstart=5.99
.include benches/near_trip.inc

.include benches/probes_save.inc
.save v(sampled)

.tran 5n {tstop}

.control
set num_threads=1
run
source benches/probes.inc
write regulation.raw time $probes sampled
.endc
.end
