.subckt divider top tap vss

* STRING ABOVE THE TAP
XR1 top s1 vss sky130_fd_pr__res_xhigh_po_1p41 l=203 $ 300 kOhm units, 3.0 MOhm and 2.0 uA at 6.0 V
XR2 s1 s2 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR3 s2 s3 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR4 s3 s4 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR5 s4 s5 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR6 s5 s6 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR7 s6 s7 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR8 s7 s8 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR9 s8 tap vss sky130_fd_pr__res_xhigh_po_1p41 l=203

* STRING BELOW THE TAP
* The lower leg sets most of the ratio's spread, so it is one unit of resistance built from four
* units, two in series twice in parallel. The ratio stays exactly 1 of 10 equal units.
XR10 tap b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR11 b1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR12 tap b2 vss sky130_fd_pr__res_xhigh_po_1p41 l=203
XR13 b2 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=203

* FEED-FORWARD CAPACITORS
* Equal 10 um units, one above the tap and six below. The comparator's input pair adds about
* 0.5 pF at the tap, so six units rather than nine give the 1:10 capacitive ratio of the string.
XC1 top tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends divider
