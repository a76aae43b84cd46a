.subckt catsy_buf INP INN OUT ENA ENB VDD VSS

* INPUT COUPLING AND SELF-BIAS
* 53 fF each, about 8 times the gate node, so the tank swing reaches the gates almost whole.
* Bottom plates on the tank side, where their parasitic only adds to the tank capacitance.
XCP gp INP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCN gn INN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* about 38 kohm each, from the opposite drain, keeps the self-bias pole near 70 MHz and re-biases the gates within 3.5 ns of wake
XRBP gp firstn VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRBN gn firstp VSS sky130_fd_pr__res_high_po W=0.35 L=40

* FIRST STAGE
* A pseudo-NMOS pair, because at ss_cold a CMOS inverter at its switching point has both devices
* below threshold. Each side has its own footer and XCS1 joins the two sources, so the common
* mode of the tank (its f/2 and f/4) meets the footers while the differential 3f/4 passes the cap.
* sinks the load current near Vth + 0.15 V, differential gain about 2.5 at 3f/4
XN1P firstn gp tail1p VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1N firstp gn tail1n VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the driver, a few hundred ohms of degeneration under each side
XF1P tail1p ENA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1N tail1n ENA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 76 fF; a larger cap bypasses the footers at f/4 as well and raises its gain
XCS1 tail1p tail1n sky130_fd_pr__cap_mim_m3_1 W=6 L=6
* half the driver width puts the self-bias point near 1.0 V
XL1P firstn ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1N firstp ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, park the drains and the gates high when disabled
XPUP firstn ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUN firstp ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
* twice the first, gain about 3 into the slicer
XN2P secondp firstn tail2p VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate of the same size on the other drain, so both first-stage sides see the same load
XN2N VSS firstp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degenerates the stage at f/4; the 250 fF of XCS2 bypasses it at 3f/4
XF2P tail2p ENA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS2 tail2p VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
* half the driver, as in the first stage
XL2P secondp ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLICER
* AC-coupled inverter self-biased at its own switching point, so its crossings split the period
* evenly at every corner whatever the DC level of the second stage.
XC3 slice secondp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* about 9.5 kohm; a larger value lets the slicer pass f/4 with more gain than 3f/4
XR3 slice third VSS sky130_fd_pr__res_high_po W=0.35 L=10
* P/N of 1.8 puts the switching point, and with it the mean of the slicer output, where the
* output duty cycle is centred between ss_cold and tt
XP3 third slice VDD VDD sky130_fd_pr__pfet_01v8 W=5.5 L=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XN3 third slice foot3 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* twice the NMOS, stops the slicer's crowbar current when disabled
XF3 foot3 ENA VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* minimum, holds the slicer output high when disabled, so OUT is low
XPU3 third ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT TAPER
* A taper of about 1 after the slicer, then 2.7 and 2.6, so every node settles to a rail within
* each half period at ss_hot. A node that does not settle passes f/4 with more gain than 3f/4.
XP4 fourth third VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN4 fourth third VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP5 fifth fourth VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XN5 fifth fourth VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* charges 150 fF to within 5 % of VDD in half a period at ss_hot, 2.48 GHz. L=0.18 because at
* L=0.15 this PMOS leaks 45 nA/um when off at ff_hot. P/N of 3.4 centres the duty cycle.
XP6 OUT fifth VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.18 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XN6 OUT fifth VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

.ends catsy_buf
