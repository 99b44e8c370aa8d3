* sonrise pump chain

* PUMP CELL
* Switch a to b, bias transistor parks the gate at b while bg is low, boost capacitor on the
* switch clock. The pump capacitor's top plate is on b, its bottom plate on the main clock. The
* well is a port, tied in the chain to the node two cells ahead.
.subckt pump_cell a b phi phis bg gate well vbat vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4   ; sized for 750 Ohm at ss_cold from the parked gate; cell 3 misses it under its well on w2
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; the gate carries the boost capacitor and must follow b's fall
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF, about 5x the switch gate
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xclamp b vbat vbat vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lifts b toward vbat less a threshold during start-up
.ends pump_cell

* FIRST CELL
* The source is vbat, so a boosted gate parked near n1 cannot reach a full turn-on at 2.5 V.
* The gate is driven instead by an inverter on sw whose pull-up (xmb) ties it to n1. The
* pull-up's own gate (bias) follows the main clock phi, so it never sees more than vbat against
* n1, and is lifted to vbat during the switch window (swb low) so that it cannot fight the
* pull-down.
.subckt pump_first a b phi sw swb bias gate well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
xmb gate bias b well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; pulls the gate to n1 before phi rises
xmn gate sw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn bias swb phi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; passes phi outside the window
xbp bias swb a a sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xclamp b a a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_first

* OUTPUT CELL
.subckt pump_output a b phis bg gate well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
.ends pump_output

* WELL CELL
* Pumps a well bias only, so it carries no load. Both well cells sit in one well that holds the
* peak of w2. The gate is coupled to the cell's own clock as well as boosted, so it trails the
* drain's 0.4 ns steps by less, which would let the switch conduct back on a rising drain and
* leave the gate's p+ above the well on a falling one. xmb parks the gate only once the drain
* stands above the source, so a gate left low (at power-up, or pumped down through its own p+)
* would keep the switch on in both phases for good. xlift lets it up to a threshold under the
* drain, and the cell then pumps again.
.subckt pump_well a b phi phis bg gate well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlift gate gate b well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 1 uA at a volt past threshold, a few per cent of the boost over a window
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 0.1 pF
xcf gate phi sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 0.1 pF, the gate moves with about half of the clock step
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=10 l=10     ; 0.2 pF, about the well node's own, so the cell steps by about one loaded stage gain at ss_cold
.ends pump_well

* WELL HOLD
* The well cells' well holds the peak of w2. xhold joins it to w2 only inside the phi1 switch
* window, when w2 stands at its peak, and xpark ties the hold gate back to the well in every phi2
* window, when gatew2 is boosted low. The edges of w2 are faster than any device can follow, so
* xtrack couples the well to w2 and moves it with most of each step, and a first step after a
* park, taller than the held ones because the clock rail sags in a burst, overshoots it by a
* small part of the difference. The well has no capacitor to vss for the same reason.
.subckt pump_hold w2 phis park well gate
xhold well gate w2 well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark gate park well well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch gate phis sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 0.1 pF, the gate falls by most of the switch clock's swing
xgt gate w2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF, the gate moves with part of each step of w2, so it stays under the well
xtrack well w2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 0.1 pF
.ends pump_hold

* RELEASE AND BLEEDS
* A node that the chain can only charge is let down to the node below it through a stack of
* diodes once it stands more than the stack's thresholds above it. While pumping, the held well
* stands at most a well swing above w2, w1 at most a well swing and a clock swing (about 4.3 V)
* above n3, and w2 two well swings above w1. From w1 to n3 two long diodes let w1 down within a
* few cycles when n3 is pinned to a discharged output in start-up, where mbw1, gated by n3,
* otherwise sees w1 against n3 (5.9 V at ss_cold with six diodes, 5.8 V with four, 5.6 V with
* three). They conduct a few uA in phi2 while pumping, which is charge taken from n3. The bleed
* stacks sit in the well on w2, the highest node near them, because a tap in the held well
* followed a step of w2 that the well follows only in part.
.subckt pump_stack4 high low well t1 t2 t3
xd1 high t1 t1 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 t1 t2 t2 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 t2 t3 t3 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 t3 low low well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_stack4

.subckt pump_stack2 high low well t1
xd1 high t1 t1 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; long, so the stack passes about 10 uA at ff_hot in phi2
xd2 t1 low low well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_stack2

.subckt pump_stack6 high low well t1 t2 t3 t4 t5
xd1 high t1 t1 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 t1 t2 t2 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 t2 t3 t3 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 t3 t4 t4 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 t4 t5 t5 well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 t5 low low well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_stack6

* CHAIN
* Each switch's well is the node two cells ahead: n3, w1, w2, and w2 for the output cell, whose
* source n3 is in phase with w2. The well cells continue the chain from n3.
.subckt pump vbat vss phi1 phi2 phi1s phi2s sw1 vout
xcell1 vbat n1 phi1 sw1 phi2s bias1 gate1 n3 vss pump_first
xcell2 n1 n2 phi2 phi1s n1 gate2 w1 vbat vss pump_cell
xcell3 n2 n3 phi1 phi2s n2 gate3 w2 vbat vss pump_cell
xcell4 n3 vout phi1s n3 gate4 w2 vss pump_output
xwell1 n3 w1 phi2 phi1s n3 gatew1 wellw vss pump_well
xwell2 w1 w2 phi1 phi2s w1 gatew2 wellw vss pump_well
xhold w2 phi1s gatew2 wellw gateh pump_hold
xrelease wellw w2 wellw r1 r2 r3 pump_stack4
xbleed1 w1 n3 w2 b1t1 pump_stack2
xbleed2 w2 w1 w2 b2t1 b2t2 b2t3 b2t4 b2t5 pump_stack6
.ends pump
