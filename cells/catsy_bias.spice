.subckt catsy_bias VDD VSS IBIAS ENA ENB NB_DIV NB_GC VGM VBP LOSETB

* WAKE PULSE
* PULSE is high from the EN edge until ENB_DLY falls through the NAND threshold (3.0 ns at tt, 4.6 ns at ss_cold).
* ENB_DLY is pulled back to VDD as soon as EN falls. Through the resistor alone it took about 5 ns, so
* a sleep of 1.5 to 4 ns left it part-charged and the next wake had no pulse.
XRPD ENB ENB_DLY VSS sky130_fd_pr__res_high_po W=0.35 L=20 ; about 20 kOhm, with XCPD sets the pulse width
XCPD ENB_DLY VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; about 0.1 pF
XMRA ENB_DLY ENA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; re-arm, recharges 0.1 pF within a 1 ns sleep
XMPA PRE_B ENA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND, drives about 0.3 pF of pull-up gates
XMPB PRE_B ENB_DLY VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND
XMNA PRE_B ENA NAND_MID VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND stack
XMNB NAND_MID ENB_DLY VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NAND stack
XMPI PULSE PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; inverter, drives the clamp switches
XMNI PULSE PRE_B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inverter
* PRE_B2 lags PRE_B, so the PMIR clamp lets go only after the PMIR pull-down has stopped.
XMPI2 PRE_B2 PULSE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; inverter
XMNI2 PRE_B2 PULSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inverter

* LO SETTLE WINDOW
* LOSETB is low for 10 to 20 ns from the EN edge (13 ns at tt) and closes the core's LO settle
* switches. The timer is a slower copy of the wake pulse's, re-armed the same way.
XRLS ENB ENB_LS VSS sky130_fd_pr__res_high_po W=0.35 L=72 ; about 72 kOhm
XCLS ENB_LS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; about 0.2 pF
XMRLS ENB_LS ENA VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; re-arm
XMLPA LOSETB ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND, drives four 3 um gates
XMLPB LOSETB ENB_LS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND
XMLNA LOSETB ENA LS_MID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND stack
XMLNB LS_MID ENB_LS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND stack

* REFERENCE DIODE
XMN0A IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 uA of IBIAS, L=1 to match XMN1 at its lower drain
XMN0B IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 uA of IBIAS
XMS0 IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sleep clamp, the source is off in sleep
* The pad is pulled up during PULSE and held near its running value by the switched clamp XMKIB.
XMPRE IBIAS PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=15.4 L=0.5 nf=2 ad=2.233 as=4.466 pd=15.98 ps=31.96 ; pull-up sized against XMKIB; L=0.5 keeps its leakage out of sleep
XMKIB IBIAS IBIAS KIB VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 ; wake clamp, six L=0.5 units
XMKSIB KIB PULSE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clamp switch

* PMOS MASTER
XMN1A PMIR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 uA
XMN1B PMIR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 uA
XMP0A PMIR PMIR VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 25 uA; wide so PMIR stays above 0.35 V at ss_cold
XMP0B PMIR PMIR VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 25 uA
XMPS0 PMIR ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sleep clamp
* PMIR carries about 1 pF of mirror gates, so it is pulled down during PULSE against the switched clamp XMKPM.
XMPPRE PMIR PULSE VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; pull-down, sized against XMKPM
XMKPM PMIR PMIR KPM VDD sky130_fd_pr__pfet_01v8 W=76.8 L=0.15 nf=16 ad=11.136 as=12.528 pd=81.44 ps=91.62 ; clamp, limits the undershoot at tt and ff
XMKSPM KPM PRE_B2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; clamp switch

* NB_DIV LINE
XMPDIV NB_DIV PMIR VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; 50 uA
XMDDIVA NB_DIV NB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit, narrowed for its drain at V_GS
XMDDIVB NB_DIV NB_DIV VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit, narrowed for its drain at V_GS
XMSDIV NB_DIV ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sleep clamp for 1.1 pF of tails
XMUDIV NB_DIV PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; wake pull-up
XMKDIV NB_DIV NB_DIV KDIV VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; wake clamp, eight units
XMKSDIV KDIV PULSE VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; clamp switch

* NB_GC LINE
XMPGC NB_GC PMIR VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 ; 150 uA, six units for 4.3 pF of tails
XMDGCA NB_GC NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit
XMDGCB NB_GC NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit
XMDGCC NB_GC NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit
XMDGCD NB_GC NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit
XMDGCE NB_GC NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit
XMDGCF NB_GC NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=4.54 L=0.5 nf=1 ad=1.317 as=1.317 pd=9.66 ps=9.66 ; one unit
XMSGC NB_GC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sleep clamp for 4.3 pF of tails
XMUGC NB_GC PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 ; wake pull-up
XMKGC NB_GC NB_GC KGC VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 ; wake clamp, twenty units
XMKSGC KGC PULSE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; clamp switch

* GM REPLICA
XMPGM VGM PMIR VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 ; 150 uA
* At twice the Gm devices' density the replica holds their tails 30 to 60 mV above its own
* 0.25 V. At their 25 uA/um (W=6) the tails sank by as much and the core bench's tank at tt
* fell by 0.55 dB, so the replica stays narrow.
XMRGM VGM_D VGM GM_TAIL VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 50 uA/um
XRGM GM_TAIL VSS VSS sky130_fd_pr__res_high_po W=2 L=9.5 ; 0.25 V at 150 uA
* In sleep VGM is parked at VDD with the replica opened and the tails off. At the wake the
* divider's outputs fall by about 0.5 V from VDD and pull the Gm gates down through their
* caps, so the gates start near their running level and the replica pulls VGM the rest of the
* way. Parked at VSS, the gates started 0.4 V below ground and the tails sat in triode near
* 30 mV for 10 ns at ss_hot.
XMSGM VGM ENA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sleep park, narrow so a short sleep moves VGM little
XMOGM VGM_D ENB VGM VGM sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; opens the replica in sleep; body on VGM, its drop lifts VGM by 10 mV

* LOAD REPLICA
* One side of a load at 1/2: its share of the centre-tap feed, 2 x (2 x 300 + 5.75) ohm of the
* same poly, beside half a pair device, both sunk by I_R, half the mixer's DC a side. VBP_X then
* sits at the tank's rest level, and VBP a diode, a switch and a resistor below it.
* At 1/8 scale the 4.85 kOhm node left VBP with a source impedance near 1 kOhm. The PNR gates'
* current as the tanks' level fell after the wake pulled VBP 15 mV low, and the tanks took
* 100 ns to recover (gen at ss_cold, 2.40 GHz: 1.1 dB of quadrature between 120 and 250 ns).
XRR VDD VBP_X sky130_fd_pr__res_generic_po W=8 L=201.1 ; 1.21 kOhm
XMR VBP_X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45 ; half a pair device
* The sleep switch's drop is part of the overdrive and is largest at ss_cold, where it takes
* strength from the pair. A third narrower, it left the ss_cold tank growing too slowly for
* wake_isrr at 2.48 GHz, and a third wider, the large kick at ss_cold no longer died out. Low in
* the stack as an NMOS its drop was largest at ff_hot.
XMSD VBP_S ENB VBP_X VDD sky130_fd_pr__pfet_01v8 W=72 L=0.15 nf=12 ad=10.44 as=10.44 pd=79 ps=79 ; opens the stack in sleep
* wide, near weak inversion, so its overdrive moves little over corners; body on its own source
XMD VBP_D VBP_D VBP_S VBP_S sky130_fd_pr__pfet_01v8 W=320 L=0.15 nf=64 ad=46.4 as=47.56 pd=370.6 ps=379.9
XRC VBP_D VBP sky130_fd_pr__res_generic_po W=8 L=4.15 ; 25 ohm, the fixed part of the overdrive

* REPLICA CURRENT
* I_R is a copy of the tails at 1/8, taken through a tail and Gm device of its own, so it
* follows the mixer's DC over process and supply as the replica's scale needs. On the way
* it passes a PMOS mirror whose two halves are degenerated by 1.2 kOhm of poly (reference) and
* 1.2 kOhm of metal 1 (copy). Metal loses conductance with temperature as the inductor's thick
* metal does, so I_R falls at hot and rises at cold, and the pair, which grows stronger as the
* replica's current falls, follows the inductor's loss. With a fixed I_R the pair cancelled 30 %
* of the inductor's loss at ss, -40 C and 18 % at 85 C, and more with supply.
XMTK TKS VGM TK VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/8 of a Gm device, holds the tail copy near the tails' V_DS (0.28 V at tt, 0.18 V at ss_cold, where it is in triode)
XMTA TK NB_GC VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=5 ad=3.625 as=4.35 pd=27.9 ps=33.48 ; 1/8 of a tail, about 125 uA at tt
XMTB TKS TKS TPS VDD sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=24 ad=17.4 as=18.125 pd=137.4 ps=143.12 ; wide for V_SG at ss_cold, 1.62 V
XRTP VDD TPS sky130_fd_pr__res_generic_po W=2 L=50 ; 1.2 kOhm, about 0.15 V at tt
XMTC TND TKS TMS VDD sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=24 ad=17.4 as=18.125 pd=137.4 ps=143.12 ; copy
RTM VDD TMS sky130_fd_pr__res_generic_m1 w=0.5 l=4460 ; 1.2 kOhm of metal 1, the tracking element
XMSTP TKS ENA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sleep clamp
XMTD TND TND VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=5 ad=3.625 as=4.35 pd=27.9 ps=33.48 ; tail units, as the sink
XMIR VBP TND VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=29.725 pd=223.2 ps=228.5 ; I_R, half a side's DC at 27 C; 4 % less left the settled ss_cold tank 3 mV of quad V_DS
* VBP is held at VSS in sleep and rises at wake, so the load pair comes up from deep triode,
* where it only adds loss. Coming down from above it passed through its negative-conductance
* region and the tanks rang for tens of ns.
XMSBP VBP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sleep clamp

.ends catsy_bias
