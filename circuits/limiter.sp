* sonrise clock swing limiter

.subckt limiter_core vbat vss en vref fb tap vclk

* ENABLE
xenp enb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
xbias pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; about 0.8 uA at 3.0 V, so the bias is up within tens of ns
xrb1 pbias rb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=115
xrb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=115
xrb3 rb2 rbot vss sky130_fd_pr__res_xhigh_po_0p35 l=115
xbias_switch rbot en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off pbias en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAIL
xtail_a tail_mid pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; two long devices make a tail of a few nA, which keeps the idle loop slow enough to be stable
xtail_b tail pbias tail_mid vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit sense_supply pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; about 2 uA, the most that the sense can add to the tail
xsense tail gate sense_supply vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; 1/950 of the pass device, so the tail follows the load while pumping

* INPUT PAIR
xin_fb dfb fb tail vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 40 um2 each for offset
xin_ref dref vref tail vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_fb dfb dfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 32 um2 for offset, because the diode loads leave the stage a gain near one
xload_ref dref dref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_fb dfb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ref dref enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
xsink gate dfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; output mirrors of 2, so the idle crossover stays under the rail pole, and 64 um2 for offset
xmirror_n mirror dref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_p mirror mirror vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 64 um2, the largest share of the offset at 4 um2
xsource gate mirror vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RAIL-LOW PULL-DOWN
* While vclk is under about two thresholds (1.0 to 1.9 V over the corners), the gate is pulled
* down through 200 kOhm. This starts a discharged rail and recovers one that the clocks have
* pulled down while the pass device was off. It lets go well below Vlim, so its delay cannot
* carry vclk past the limit.
xlow_sense low vclk low_diode vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_diode low_diode low_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_load low pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 80 nA
xlow_off low enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull gate low pull vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; long, so its leakage at 85 C stays well under the amplifier current
xpull_diode pull pull pull_low vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches the detector's diode, so the pull-down is off with low at one diode drop
xpull_r pull_low vss vss sky130_fd_pr__res_xhigh_po_0p35 l=27.6   ; 200 kOhm, about 10 uA

* PASS DEVICE AND COMPENSATION
* The gate is a high-impedance node, so it can reach vss in dropout with no standing current.
* While en is low the switch blocks the current and the gate keeps its charge, so the loop
* resumes at once after a short disable. A weak pull-up brings the gate to vbat over a long
* disable, so that an enable after power-up starts with the pass device off.
xswitch supply enb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1055.8 ps=1102.2   ; in series with the pass device, wide enough for the dropout
xpass vclk gate supply vbat sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=845.8 ps=892.2   ; under 50 mV of dropout with the switch at 2.5 V and ss_cold
xhold1 gate en hold1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; under 1 uA, so a disable of about a microsecond keeps the gate
xhold2 hold1 en hold2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold3 hold2 en hold3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold4 hold3 en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiller gate vclk sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   ; 2 pF, comparable with the pass gate, so the poles split

* FEEDBACK DIVIDER
xrd1 vclk rd1 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6   ; 17 equal units tapped at 4 give 0.6 V x 17/4 = 2.55 V, 1.6 uA
xrd2 rd1 rd2 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd3 rd2 rd3 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd4 rd3 rd4 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd5 rd4 rd5 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd6 rd5 rd6 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd7 rd6 rd7 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd8 rd7 rd8 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd9 rd8 rd9 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd10 rd9 rd10 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd11 rd10 rd11 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd12 rd11 rd12 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd13 rd12 tap vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd14 tap rd14 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd15 rd14 rd15 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd16 rd15 rd16 vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xrd17 rd16 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=63.6
xfeed_top vclk tap sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8   ; the tap keeps the ratio above the pole of the divider and the pair's gates
xfeed_bottom tap vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* RAIL CAPACITOR
* The pump takes up to 40 pC from vclk within 10 ns of a main-clock edge (ff_hot, 3.6 V). No
* loop at a few uA answers that fast, so the rail capacitor supplies it and the loop refills
* the rail at the mean current.
xrail1 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56   ; 15 units, 150 pF, carry the charge of a main-clock edge
xrail2 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail3 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail4 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail5 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail6 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail7 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail8 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail9 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail10 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail11 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail12 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail13 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail14 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xrail15 vclk vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
.ends limiter_core

* The loop can be broken between the divider tap and the amplifier input, which the testbench
* does to measure its phase margin.
.subckt limiter vbat vss en vref vclk
xcore vbat vss en vref fb fb vclk limiter_core
.ends limiter
