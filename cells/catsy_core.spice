.subckt catsy_core TIP TIN TQP TQN CTI CTQ LO2_IP LO2_IN LO2_QP LO2_QN I4P I4N Q4P Q4N VGM NB_GC VBP SW0 SW1 SW2 VDD VSS LOSETB
* LO COUPLING AND LOW-PASS
* The pins' DC (VDD-0.35 V) left the Gm pairs in triode at ss, so each line is AC-coupled and
* its quad gates are biased at VDD. In the extracted core the gates swing from about VDD-0.19 V
* to VDD+0.17 V. The quad sources sit at 0.65 to 1.1 V, so the oxide sees about 1.2 V at most.
XCLIP LIPC LO2_IP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1 ; 0.8 pF against about 0.2 pF of gates and line
XCLIN LINC LO2_IN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCLQP LQPC LO2_QP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCLQN LQNC LO2_QN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
* 580 ohm of poly and the gates of four quad devices put a pole near 2 GHz. It takes the LO's
* 3rd harmonic down by about 6 dB more than its fundamental, and so the 5f/4 that the buffers
* fold onto the image.
XRIP LIPC LIP sky130_fd_pr__res_generic_po W=1 L=12
XRIN LINC LIN sky130_fd_pr__res_generic_po W=1 L=12
XRQP LQPC LQP sky130_fd_pr__res_generic_po W=1 L=12
XRQN LQNC LQN sky130_fd_pr__res_generic_po W=1 L=12
* 5 kOhm to VDD keeps the running gates' bias from loading the LO
XRBIP LIP VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRBIN LIN VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRBQP LQP VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRBQN LQN VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10

* LO SETTLE SWITCHES
* The caps hold whatever the LO pins sat at while it stood still, and 5 kOhm lets that offset
* decay with about 5 ns, into the wake window. For the first 10 to 20 ns after EN each switch puts
* 1.1 to 1.5 kOhm beside the 5 kOhm, so the gates settle to the LO's mean within a few ns of its
* start, still over more than one LO period.
XSLIP LIP LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLIN LIN LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLQP LQP LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLQN LQN LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SSB-I: cos(a)cos(b) - sin(a)sin(b), the second cell's outputs crossed
XGA TIP TIN LIP LIN I4P I4N VGM NB_GC VSS catsy_gilbert
XGB TIN TIP LQP LQN Q4P Q4N VGM NB_GC VSS catsy_gilbert

* SSB-Q: sin(a)cos(b) + cos(a)sin(b)
XGC TQP TQN LQP LQN I4P I4N VGM NB_GC VSS catsy_gilbert
XGD TQP TQN LIP LIN Q4P Q4N VGM NB_GC VSS catsy_gilbert

* LOADS
XPI TIP TIN CTI VBP VDD catsy_pnr
XAI TIP TIN SW0 SW1 SW2 VDD VSS catsy_caparray
XPQ TQP TQN CTQ VBP VDD catsy_pnr
XAQ TQP TQN SW0 SW1 SW2 VDD VSS catsy_caparray

.ends catsy_core
