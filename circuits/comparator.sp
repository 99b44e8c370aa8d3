.subckt comparator vbat vss en vref div out

* ENABLE
XMen_p enb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
XMbias_sw rtop enb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb1 rtop r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ 2.9 MOhm in four units, 0.73 uA at 3.0 V
XRb2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XRb3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XRb4 r3 nb vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XMbias_n nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet, small gate for a fast wake-up
XMbias_copy1 pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_p1 pb pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet, two in the diode
XMbias_p2 pb pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_nb nb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoff_pb pb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE REPLICA
* vref reaches its input device through a copy of the divider tap's source impedance, 270 kOhm
* and 2 pF, so the tail's kick at enable is common mode and both inputs recover together.
* Half of it let the tap recover last and held off the first request by about 1 us.
XRrep1 vref vrep1 vss sky130_fd_pr__res_xhigh_po_1p41 l=91.4
XRrep2 vrep1 vrep vss sky130_fd_pr__res_xhigh_po_1p41 l=91.4
XCrep1 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep2 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep3 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep4 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep5 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep6 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep7 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep8 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep9 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep10 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INPUT STAGE
* The pair's n-well is tied to vbat rather than to the tail, because a well on the tail moves at wake-up and couples a larger kick into the divider tap.
XMtail1 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units, 2.9 uA
XMtail2 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail3 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail4 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail5 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail6 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail7 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail8 tail pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_div d1 div tail vbat sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 200 um2 for offset
XMin_ref x vrep tail vbat sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMload_d1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long unit, low gm against the pair
XMload_d2 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_d3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_d4 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_x1 x d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_x2 x d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_x3 x d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_xd1 x x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode unit on x limits the first-stage gain, so x rests near its threshold

* HYSTERESIS
* The output steers a small sink to the load node that holds the present decision, so the trip points sit near +-Ih/gm of the pair.
XMhyst hs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=9.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ length sets the hysteresis current
XMhyst_x x out hs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhyst_d d1 yb hs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECOND STAGE
XMgain_nd pm d1 cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gain
XMgain_nx y x cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgain_tail1 cs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1.5 uA
XMgain_tail2 cs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgain_pd pm pm vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgain_px y pm vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_y y enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts from skip

* OUTPUT
XMinv_p yb y vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_n yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnor_pe nor enb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_py out yb nor vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_ny out yb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnor_ne out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds out low while disabled

.ends comparator
