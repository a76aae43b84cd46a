.subckt catsy_gilbert OUTP OUTN LOP LON INP INN VGM NB VSS
* INPUT COUPLING
* 0.25 pF over about 40 fF of gate passes 85 % of the divider swing
XCIP INP GP sky130_fd_pr__cap_mim_m3_1 W=11 L=11 mult=1
XCIN INN GN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 mult=1
* 5 kOhm to the replica line keeps the input high-pass at 0.13 GHz and wakes in about 1.5 ns
XRGP GP VGM VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRGN GN VGM VSS sky130_fd_pr__res_high_po W=0.69 L=10

* GM PAIR
* 40 um at 1 mA runs at 25 uA/um, the density the replica copies
XM1 DP GP SP VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
XM2 DN GN SN VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
* degeneration across the split tails, no DC through it
* 50 ohm against 2/gm of about 200 ohm: the tank rejects the Gm's HD3 image by 30 dB anyway
XRD SP SN sky130_fd_pr__res_generic_po W=2 L=2

* SPLIT TAILS
* 40 units of 25 uA each, L=0.5 for output resistance at 0.25 V of headroom
XM5 SP NB VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XM6 SN NB VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240

* SWITCHING QUAD
* 20 um at 1 mA; with the gates biased at VDD the quad sources sit at 0.65 to 1.1 V over corners
XM7 OUTP LOP DP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XM8 OUTN LON DP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XM9 OUTP LON DN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XM10 OUTN LOP DN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
.ends catsy_gilbert
