.subckt catsy_pnr TP TN CT VBP VDD
* PNR PAIR
* 64 um carries the mixer's 2 mA per side at about 0.25 V source-drain, in triode at rest
XM1 TP GP VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.86 as=11.14 pd=76.6 ps=86.6
XM2 TN GN VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.86 as=11.14 pd=76.6 ps=86.6

* CROSS COUPLING
* 0.6 pF against about 0.1 pF of gate keeps 85 % of the swing on the opposite gate
XC1 GP TN sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1
XC2 GN TP sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1

* GATE BIAS
* 4 kOhm with 0.75 pF: high-pass at 53 MHz, 3 ns to follow VBP at wake, 0.2 mS of loss at the tank
XR1 GP VBP VDD sky130_fd_pr__res_high_po W=0.69 L=8
XR2 GN VBP VDD sky130_fd_pr__res_high_po W=0.69 L=8

* CENTRE-TAP FEED
* 96 ohm carries most of the mixer DC through the inductor halves and holds the tank level
XRCT CT VDD sky130_fd_pr__res_generic_po W=5 L=10
.ends catsy_pnr
