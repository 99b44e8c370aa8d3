* sonrise pump chain

* WELL KEEPER
* The well takes the highest of the switch's source (a), drain (b) and the node two cells ahead (c).
* A first pair picks max(a, b) onto mid, a second pair picks max(mid, c) onto the well, so the
* two-ahead node drives the well through one on-switch whenever it is the highest node.
.subckt pump_keeper a b c mid well
xka mid b a mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; follows a 2 ns clock edge
xkb mid a b mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkc well c mid well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; carries the whole well swing
xkd well mid c well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends pump_keeper

* PUMP CELL
* Switch a to b, bias transistor parks the gate at b while bg is low, boost capacitor on the
* switch clock. The pump capacitor's top plate is on b, its bottom plate on the main clock.
.subckt pump_cell a b c phi phis bg gate mid well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4   ; Ron under 750 Ohm at ss_cold
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; parks the gate within a few ns
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF, about 5x the switch gate
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xkeep a b c mid well pump_keeper
.ends pump_cell

* FIRST CELL
* The source is vbat, so a boosted gate parked near n1 cannot reach a full turn-on at 2.5 V.
* The gate is driven instead by an inverter on sw1 whose pull-up is the bias transistor to n1.
.subckt pump_first a b c phi sw gate mid well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
xmb gate sw b well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; pulls the gate to n1 before phi1 rises
xmn gate sw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b phi sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xkeep a b c mid well pump_keeper
.ends pump_first

* OUTPUT CELL
.subckt pump_output a b c phis bg gate mid well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=3.2 as=4.8 pd=21.6 ps=32.4
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc2 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc3 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xc4 b vss sky130_fd_pr__cap_mim_m3_1 w=35 l=36
xkeep a b c mid well pump_keeper
.ends pump_output

* WELL CELL
* Pumps a well bias only. Its own well takes the higher of its source and drain.
.subckt pump_well a b phi phis bg gate well vss
xms b gate a well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb gate bg b well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka well b a well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; keeps up with the phi1 edge
xkb well a b well sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcb gate phis sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; 0.1 pF against a 20 fF gate
xc1 b phi sky130_fd_pr__cap_mim_m3_1 w=16 l=16     ; 0.5 pF, swing about 2.7 V or less with the wells it feeds
xcw well b sky130_fd_pr__cap_mim_m3_1 w=10 l=10     ; the well follows a 1 ns step on b before the keeper acts
.ends pump_well

.subckt pump vbat vss phi1 phi2 phi1s phi2s sw1 vout
xcell1 vbat n1 n3 phi1 sw1 gate1 mid1 well1 vss pump_first
xcell2 n1 n2 vout phi2 phi1s n1 gate2 mid2 well2 vss pump_cell
xcell3 n2 n3 w1 phi1 phi2s n2 gate3 mid3 well3 vss pump_cell
xcell4 n3 vout w2 phi1s n3 gate4 mid4 well4 vss pump_output
xwell1 vout w1 phi1 phi2s n2 gatew1 wellw1 vss pump_well
xwell2 w1 w2 phi2 phi1s w1 gatew2 wellw2 vss pump_well
.ends pump
