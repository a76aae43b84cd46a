.subckt catsy_pnr TP TN CT VBP VDD
* PNR PAIR
* 40 um carries most of the mixer's 2 mA a side at rest, in triode, with V_SD near 0.25 V
XM1 TP GP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.28
XM2 TN GN VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.28

* CROSS COUPLING
* 0.6 pF against about 70 fF of gate keeps 90 % of the swing on the opposite gate
XC1 GP TN sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1
XC2 GN TP sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1

* GATE BIAS
* 8 kOhm with 0.7 pF: 6 ns to follow VBP at wake, 0.1 mS of loss at the tank
XR1 GP VBP VDD sky130_fd_pr__res_high_po W=0.69 L=16
XR2 GN VBP VDD sky130_fd_pr__res_high_po W=0.69 L=16

* CENTRE-TAP FEED
* As the swing grows the pair's mean current falls and the tank level with it, which is what
* turns the pair negative. 300 ohm takes over the mixer DC that the pair gives up, so the level
* stops falling and the pair conducts backwards at the peaks of a swing well above the operating
* one. The pair alone, with no feed, let the swing grow until the quads lost their headroom.
XRCT CT VDD sky130_fd_pr__res_generic_po W=3 L=18.67
.ends catsy_pnr
