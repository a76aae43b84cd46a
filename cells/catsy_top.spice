.subckt catsy_top VDD VSS LO2_IP LO2_IN LO2_QP LO2_QN EN CODE0 CODE1 CODE2 IBIAS OUT_IP OUT_IN OUT_QP OUT_QN
* CONTROL AND BIAS
XCTRL EN CODE0 CODE1 CODE2 ENA ENB SW0 SW1 SW2 VDD VSS catsy_ctrl
XBIAS VDD VSS IBIAS ENA ENB NB_DIV NB_GC VGM VBP LOSETB catsy_bias

* DIVIDER
XDIV VDD VSS LO2_IP LO2_IN LO2_QP LO2_QN NB_DIV ENB I4P I4N Q4P Q4N catsy_div

* MIXER CORE AND TANK INDUCTORS
XCORE TIP TIN TQP TQN CTI CTQ LO2_IP LO2_IN LO2_QP LO2_QN I4P I4N Q4P Q4N VGM NB_GC VBP SW0 SW1 SW2 VDD VSS LOSETB catsy_core
XLI TIP TIN CTI catsy_ind
XLQ TQP TQN CTQ catsy_ind

* OUTPUT BUFFERS
XBIP TIP TIN OUT_IP ENA ENB VDD VSS catsy_buf
XBIN TIN TIP OUT_IN ENA ENB VDD VSS catsy_buf
XBQP TQP TQN OUT_QP ENA ENB VDD VSS catsy_buf
XBQN TQN TQP OUT_QN ENA ENB VDD VSS catsy_buf

* SUPPLY DECOUPLING
* 40 pF holds the f/4 and buffer current ripple to a few mV behind the package
XCD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 mult=1
XCD2 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 mult=1

* WIRE LOAD ESTIMATES
* core edge to the inductor pads, about 100 um of met5 each
Cw_tip TIP VSS 15f
Cw_tin TIN VSS 15f
Cw_tqp TQP VSS 15f
Cw_tqn TQN VSS 15f
* divider to the core, about 150 um of met2
Cw_i4p I4P VSS 22f
Cw_i4n I4N VSS 22f
Cw_q4p Q4P VSS 22f
Cw_q4n Q4N VSS 22f
* bias lines, about 300 um of met1 across the core
Cw_nb_gc NB_GC VSS 40f
Cw_nb_div NB_DIV VSS 25f
Cw_vgm VGM VSS 40f
Cw_vbp VBP VSS 30f
Cw_losetb LOSETB VSS 30f
* enables to every block, about 400 um of met1
Cw_ena ENA VSS 50f
Cw_enb ENB VSS 50f
* cap-switch drives, about 250 um of met1 to both arrays
Cw_sw0 SW0 VSS 30f
Cw_sw1 SW1 VSS 30f
Cw_sw2 SW2 VSS 30f
* buffer outputs to the pins, about 100 um of met3
Cw_out_ip OUT_IP VSS 15f
Cw_out_in OUT_IN VSS 15f
Cw_out_qp OUT_QP VSS 15f
Cw_out_qn OUT_QN VSS 15f
.ends catsy_top
