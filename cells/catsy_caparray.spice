.subckt catsy_caparray TP TN SW0 SW1 SW2 VDD VSS
* FIXED PART
* 0.65 pF a side sets code 4 near 2.44 GHz at tt with the quads, pair, buffers and drawn wiring
XCF1 TP VSS sky130_fd_pr__cap_mim_m3_1 W=17.7 L=17.7 mult=1
XCF2 TN VSS sky130_fd_pr__cap_mim_m3_1 W=17.7 L=17.7 mult=1

* BIT 0
* Each bit is a MIM on each side with a switch between them, so the switch carries only the
* differential current and sees half the cap. A 5.6 um unit is one 61 fF step of tank C
* (1.1 % of f0), so the 3 bits span the ss to ff spread of the tank.
XC0P TP A0 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC0N TN B0 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
* 10 um per unit, about 70 ohm on at ss_cold, gives a unit Q near 30 by hand estimate
XS0 A0 SW0 B0 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* minimum pull-downs hold the plates at VSS when on, minimum pull-ups at VDD when off, so no
* plate floats and an off switch sees its smallest junction capacitance
XD0A A0 SW0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD0B B0 SW0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU0A A0 SW0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU0B B0 SW0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1
XC1PA TP A1 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC1PB TP A1 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC1NA TN B1 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC1NB TN B1 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
* switches scale with the bit weight
XS1 A1 SW1 B1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XD1A A1 SW1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1B B1 SW1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1A A1 SW1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1B B1 SW1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2
XC2PA TP A2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2PB TP A2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2PC TP A2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2PD TP A2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2NA TN B2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2NB TN B2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2NC TN B2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XC2ND TN B2 sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 mult=1
XS2 A2 SW2 B2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
XD2A A2 SW2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2B B2 SW2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2A A2 SW2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2B B2 SW2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends catsy_caparray
