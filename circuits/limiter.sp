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
xsense sense gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 1/950 of the pass device, so the tail follows the load while pumping
xsense_limit tail pbias sense vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; caps the tail near 4 uA in dropout and at start-up

* INPUT PAIR
xin_fb dfb fb tail vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 40 um2 each for offset
xin_ref dref vref tail vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_fb dfb dfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ref dref dref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_fb dfb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ref dref enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
xsink gate dfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; output mirrors of 2, so the idle crossover stays under the rail pole
xmirror_n mirror dref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_p mirror mirror vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource gate mirror vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_off gate en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE AND COMPENSATION
* The gate is a high-impedance node, so it can reach vss in dropout with no standing current.
xpass vclk gate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=63.8 pd=423.2 ps=465.52   ; under 50 mV of dropout at 2.5 V and ss_cold with its gate at vss
xmiller gate vclk sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3   ; 1 pF, larger than the pass gate, so the poles split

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
