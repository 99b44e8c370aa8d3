* sonrise pump chain

* WELL KEEPER
* The well takes the higher of the node two cells ahead (c) and the switch's own terminals.
* A cross-coupled pair picks max(a, b) onto mid, and the second pair picks max(mid, c) onto the
* well. The two-ahead node reaches the well through xkd, whose gate (gk) is a node that is low
* while c is high (n2 for cells 2 and 3, w1 for the output cell, n1 for cell 1), so xkd has no
* threshold of dead band as c rises. Every device sits in the well it drives.
* The clock edges are a few hundred ps long, far faster than xkd can charge the well, so the
* well is coupled to the node it has to follow (follow): c in cells 1, 2 and 4, phi1 in cell 3,
* where n3 rises above w1 at high battery. The smaller lift goes to phi2 in cells 2 to 4, because
* n2 rises above c at the start of a burst at high battery, and to phi1 in cell 1.
.subckt pump_keeper a b c gk follow lift mid well
xka mid b a well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkb mid a b well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkc well c mid well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkd well gk c well sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16   ; twice the keepers, the well still lags c's edge by 0.4 V or more
xfollow well follow sky130_fd_pr__cap_mim_m3_1 w=12 l=12   ; 0.29 pF, about 1.5 times the drawn well's own capacitance
xlift well lift sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; about 0.5 V of lift, under a threshold, so kc does not drain it
.ends pump_keeper

* PUMP CELL
* Switch a to b, bias transistor parks the gate at b while bg is low, boost capacitor on the
* switch clock. The pump capacitor's top plate is on b, its bottom plate on the main clock.
.subckt pump_cell a b c phi phis gk follow lift bg gate mid well vbat vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4   ; Ron under 750 Ohm at ss_cold
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; the gate carries the boost capacitor and must follow b's fall
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF, about 5x the switch gate
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xkeep a b c gk follow lift mid well pump_keeper
xclamp b vbat vbat vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lifts b toward vbat less a threshold during start-up, too weak for a phi1 fall on n3
.ends pump_cell

* FIRST CELL
* The source is vbat, so a boosted gate parked near n1 cannot reach a full turn-on at 2.5 V.
* The gate is driven instead by an inverter on sw whose pull-up (xmb) ties it to n1. The
* pull-up's own gate (bias) follows the main clock phi, so it never sees more than vbat against
* n1, and is lifted to vbat during the switch window (swb low) so that it cannot fight the
* pull-down. The source never rises, so the two-ahead node reaches the well through xkd with
* its gate on n1. In start-up n1 falls with phi1 too, so xkd does not stay off while n3 is
* below n1.
.subckt pump_first a b c phi sw swb bias gate mid well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
xmb gate bias b well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; pulls the gate to n1 before phi rises
xmn gate sw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn bias swb phi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; passes phi outside the window
xbp bias swb a a sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xkeep a b c b c phi mid well pump_keeper
xclamp b a a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_first

* OUTPUT CELL
.subckt pump_output a b c phis gk follow lift bg gate mid well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xkeep a b c gk follow lift mid well pump_keeper
.ends pump_output

* WELL CELL
* Pumps a well bias only. Its well takes the higher of its source and drain, and a coupling
* capacitor moves it with the drain's steps before the pair can act.
* The bias transistor parks the switch gate only down to one threshold above a, while b falls
* to a, so its drain would stand a threshold above the switch's well. It has a well of its own
* (bwell), which a second pair holds at the higher of the gate and b.
.subckt pump_well a b phi phis gate well bwell vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb gate a b bwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gate on the steady side, slews the boost node with the drain
xga bwell b gate bwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgb bwell gate b bwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgc bwell a b bwell sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; the pair is dead while the gate is parked on b, so b lifts the well itself above a
xka well b a well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkb well a b well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 0.1 pF against a 20 fF gate
xcw well b sky130_fd_pr__cap_mim_m3_1 w=10 l=10    ; 0.2 pF
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=16 l=16     ; 0.5 pF, swing about 2.5 V or less with the wells it feeds
.ends pump_well

.subckt pump vbat vss phi1 phi2 phi1s phi2s sw1 vout
xcell1 vbat n1 n3 phi1 sw1 phi2s bias1 gate1 mid1 well1 vss pump_first
xcell2 n1 n2 vout phi2 phi1s n2 vout phi2 n1 gate2 mid2 well2 vbat vss pump_cell
xcell3 n2 n3 w1 phi1 phi2s n2 phi1 phi2 n2 gate3 mid3 well3 vbat vss pump_cell
xcell4 n3 vout w2 phi1s w1 w2 phi2 n3 gate4 mid4 well4 vss pump_output
xwell1 vout w1 phi1 phi2s gatew1 wellw1 bwellw1 vss pump_well
xwell2 w1 w2 phi2 phi1s gatew2 wellw2 bwellw2 vss pump_well
.ends pump
