.subckt catsy_pnr4 TP TN CT VBP VDD
* UPPER DEVICES
* Each side's upper device has its gate on its own side, so at rest it acts as a cascoded diode and
* the load is positive. 60 um rests at 0.12 V of V_SD at tt, where its gm just exceeds its g_ds.
XM3 AP G3P VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=66.96 ps=78.12
XM4 AN G3N VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=66.96 ps=78.12

* CROSS PAIR
* 150 um keeps the pair saturated at rest on the 0.27 V left below the upper device; drains on the
* tank, sources on the upper devices' drains (AP, AN)
XM1 TP G1P AP VDD sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30 ad=21.75 as=23.2 pd=167.4 ps=178.56
XM2 TN G1N AN VDD sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30 ad=21.75 as=23.2 pd=167.4 ps=178.56

* GATE COUPLING
* 0.6 pF on each gate, as in catsy_pnr
XC3P G3P TP sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1
XC3N G3N TN sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1
XC1P G1P TN sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1
XC1N G1N TP sky130_fd_pr__cap_mim_m3_1 W=17 L=17 mult=1

* GATE BIAS
* Every gate sits a fifth of the way from VBP to VDD (0.81 V at tt). At VBP itself the upper devices
* sat in deep triode and the load was negative from rest. The divider's 6 uA flows into the VBP line
* and lifts it by 16 to 18 mV; a 50 kOhm divider drew 25 uA and lifted it by 68 mV.
XRBT VDD VB VDD sky130_fd_pr__res_high_po W=0.35 L=160 ; 160 kOhm
XRBB VB VBP VDD sky130_fd_pr__res_high_po W=0.35 L=40 ; 40 kOhm
XR3P G3P VB VDD sky130_fd_pr__res_high_po W=0.69 L=16
XR3N G3N VB VDD sky130_fd_pr__res_high_po W=0.69 L=16
XR1P G1P VB VDD sky130_fd_pr__res_high_po W=0.69 L=16
XR1N G1N VB VDD sky130_fd_pr__res_high_po W=0.69 L=16

* CENTRE-TAP FEED
* Two devices in series carry less than one at the same V_SD, so the feed takes most of the mixer
* DC (1.6 of 2 mA a side at tt) and holds the tank near catsy_pnr's rest level (1.41 V at tt).
XRCT CT VDD sky130_fd_pr__res_generic_po W=3 L=7.47 ; 120 ohm
.ends catsy_pnr4
