.subckt comparator vbat vss en vref div out

* ENABLE
XMen_p enb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
XMoff_pb pb en vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbias_p pb pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet, every tail repeats it
XRb1 pb r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=95 $ 5.6 MOhm in eight units, 0.36 uA at 3.0 V
XRb2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XRb3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XRb4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XRb5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XRb6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XRb7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XRb8 r7 rb vss sky130_fd_pr__res_xhigh_po_0p35 l=95
XMbias_sw rb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP BOOST
* For about 50 ns after en rises a second resistor draws about eight times the bias current from
* pb, so pb and every tail node settle well inside the two cycles that the clock generator skips.
* A coupling capacitor from enb was tried first. Its kick scales with vbat, and a size that woke
* ss_cold in time pulled pb 1.7 V down at ff_hot and lifted the input tail to 2.5 V.
XRdelay en delay vss sky130_fd_pr__res_xhigh_po_0p35 l=49 $ 360 kOhm into 200 fF
XCdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMdelay_reset delay enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ re-arms the boost and the hold within ns of any en fall
XMdelay_p early delay vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelay_n early delay vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRboost pb boost vss sky130_fd_pr__res_xhigh_po_0p35 l=96 $ 700 kOhm
XMboost_en boost en boost_en vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMboost_early boost_en early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE REPLICA
* vref reaches its input device through a copy of the divider tap's source impedance, 270 kOhm
* and seven MIM units, so the tail's kick at enable is common mode and both inputs recover together.
XRrep1 vref vrep1 vss sky130_fd_pr__res_xhigh_po_1p41 l=91.4
XRrep2 vrep1 vrep vss sky130_fd_pr__res_xhigh_po_1p41 l=91.4
XCrep1 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep2 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep3 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep4 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep5 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep6 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrep7 vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INPUT STAGE
* op1, op2 and op3 rise when div falls below vref. Every stage up to the decision stage has
* resistor loads, so no node before y swings more than its tail current times its load.
* The pair's n-well is tied to vbat rather than to the tail, because a well on the tail moves at wake-up and couples a larger kick into the divider tap.
XMtail1_1 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units, 2.9 uA
XMtail1_2 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail1_3 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail1_4 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail1_5 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail1_6 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail1_7 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail1_8 tail1 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_div cp div tail1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=250 l=2 ad=72.5 as=72.5 pd=500.6 ps=500.6 $ 500 um2 for offset, wide for weak inversion and a small cgs
XMin_ref cn vrep tail1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=250 l=2 ad=72.5 as=72.5 pd=500.6 ps=500.6
XMcas_div op1 vss cp vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ keeps the pair's 0.1 pF drains off the load node
XMcas_ref on1 vss cn vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRload1_div op1 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=109 $ 345 kOhm, gain 10, 0.35 mV of offset at the input
XRload1_ref on1 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=109

* HYSTERESIS
* The output steers a small source into the load that holds the present decision, so the trip
* points sit near +-Ih/gm of the pair. A long unit of the tails' width keeps Ih a steady fraction of
* the tail current, and the hysteresis follows the pair's I/gm: 2.3 mV at ss_cold, 1.9 mV at ff_hot.
XMhyst hs pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ length sets the hysteresis current, about 30 nA
XMhyst_div op1 yb hs vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhyst_ref on1 y hs vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECOND STAGE
XMtail2_1 tail2 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 0.7 uA
XMtail2_2 tail2 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgain2_p on2 op1 tail2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2, 0.5 mV at the input behind the first stage's gain
XMgain2_n op2 on1 tail2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRload2_p op2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=57 $ 420 kOhm, gain 2.4
XRload2_n on2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=57

* THIRD STAGE
XMtail3_1 tail3 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 0.7 uA
XMtail3_2 tail3 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgain3_p on3 op2 tail3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, its offset is divided by 25
XMgain3_n op3 on2 tail3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRload3_p op3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=68 $ 500 kOhm, gain 3.4
XRload3_n on3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=68

* PARKING
* The load nodes sit at vss while disabled anyway. Each switch's drain junction also keeps the
* solver off a false state of the poly resistor model, which once sent a load node to -1400 V at
* an output edge (ff_hot).
XMpark_op1 op1 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_on1 on1 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_op2 op2 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_on2 on2 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_op3 op3 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_on3 on3 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECISION STAGE
* Only y swings rail to rail. The pull-up copies its diode at half current and doubles it again
* at y, so its branch costs half the current that it delivers.
XMtail4_1 tail4 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, 1.4 uA, slews y
XMtail4_2 tail4 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail4_3 tail4 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail4_4 tail4 pb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdec_p down op3 tail4 vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, fully steered by 0.1 V
XMdec_n up on3 tail4 vbat sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMup_diode1 up up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMup_diode2 up up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_copy pgate up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpgate pgate pgate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpull_up1 y pgate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpull_up2 y pgate vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_diode down down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpull_down y down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* y is held low, which reads as skip, until the start-up boost ends. Released at en, the mirrors
* raised out for about 40 ns in 10 of 30 mismatch samples at tt while the stages settled. Held, the
* same samples still show a pulse of up to 5 ns at the release, which falls inside the clock
* generator's two skipped cycles.
XMhold_y y early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT
XMinv_p yb y vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_n yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnor_pe nor enb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_py out yb nor vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor_ny out yb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnor_ne out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds out low while disabled

.ends comparator
