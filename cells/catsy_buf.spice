.subckt catsy_buf IN OUT ENA ENB VDD VSS

* INPUT COUPLING AND SELF-BIAS
* 53 fF, about 8 times the gate node, so the tank swing reaches the gate almost whole.
* Bottom plate on the tank side, where its parasitic only adds to the tank capacitance.
XCC gate IN sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* about 38 kohm, keeps the self-bias pole near 70 MHz and re-biases the gate within 3.5 ns of wake
XRB gate first VSS sky130_fd_pr__res_high_po W=0.35 L=40

* GAIN STAGES
* Pseudo-NMOS stages, because at ss_cold a CMOS inverter at its switching point has both devices
* below threshold and no gain at 2.48 GHz. The load gates sit on ENB, so they are on when running.
* sinks the load current near Vth + 0.15 V, gain about 4 into the second stage
XN1 first gate foot1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the driver, so its drop moves the bias by a few mV only
XF1 foot1 ENA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the driver width puts the self-bias point near 1.0 V
XL1 first ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, parks the first stage and the gate high when disabled
XPU first ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The second stage is the first scaled by 2, so it sits at the same DC point.
* twice the first stage, gain about 4 into the 12 um third stage
XN2 second first foot2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same ratio to its driver as the first footer
XF2 foot2 ENA VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same ratio to its driver as the first load
XL2 second ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, holds the second stage low when disabled, so OUT is low
XPD second ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT TAPER
* twice the NMOS, raises the switching point toward the 1.0 V bias
XP3 third second VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* taper about 4 to the output stage, pulls its 60 fF gate to ground at ss_cold
XN3 third second VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* charges 150 fF to 98 % of VDD in half a period at ss_cold, 2.48 GHz. L=0.18 because at
* L=0.15 this PMOS leaks 45 nA/um when off at ff_hot, twice the power-down budget.
XP4 OUT third VDD VDD sky130_fd_pr__pfet_01v8 W=38 L=0.18 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74
* NMOS is 3 to 4 times stronger per um at ss_cold, 12 um matches the PMOS edge
XN4 OUT third VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends catsy_buf
