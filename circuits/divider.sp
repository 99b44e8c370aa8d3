.subckt divider top tap vss

* STRING ABOVE THE TAP
XR1 top s1 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5 $ 150 kOhm, 2.0 uA at 6.0 V over 20 units
XR2 s1 s2 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR3 s2 s3 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR4 s3 s4 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR5 s4 s5 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR6 s5 s6 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR7 s6 s7 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR8 s7 s8 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR9 s8 s9 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR10 s9 s10 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR11 s10 s11 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR12 s11 s12 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR13 s12 s13 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR14 s13 s14 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR15 s14 s15 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR16 s15 s16 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR17 s16 s17 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR18 s17 tap vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5

* STRING BELOW THE TAP
XR19 tap b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5
XR20 b1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=101.5

* FEED-FORWARD CAPACITORS
* Equal 10 um units, one above the tap and nine below, so the capacitive ratio tracks the resistive one.
XC1 top tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC10 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends divider
