.subckt catsy_core TIP TIN TQP TQN CTI CTQ LO2_IP LO2_IN LO2_QP LO2_QN I4P I4N Q4P Q4N VGM NB_GC VBP SW0 SW1 SW2 VDD VSS
* LO LOW-PASS
* 580 ohm of poly and the gates of four quad devices put a pole near 2 GHz. It takes the LO's
* 3rd harmonic down by about 6 dB more than its fundamental, and so the 5f/4 that the buffers
* fold onto the image.
XRIP LO2_IP LIP sky130_fd_pr__res_generic_po W=1 L=12
XRIN LO2_IN LIN sky130_fd_pr__res_generic_po W=1 L=12
XRQP LO2_QP LQP sky130_fd_pr__res_generic_po W=1 L=12
XRQN LO2_QN LQN sky130_fd_pr__res_generic_po W=1 L=12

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
