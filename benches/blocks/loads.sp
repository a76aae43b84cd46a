Present and four-device PNR loads side by side under a forced swing at 3f/4, each in a schematic copy of the core's tanks
* The core's children are not library cells (the core simulates as its extraction), so their
* schematics are included here, as the Gilbert bench does.
.include ../../cells/catsy_gilbert.spice
.include ../../cells/catsy_caparray.spice
.include ../../cells/catsy_pnr.spice
.include ../../cells/catsy_pnr4.spice

* SETTINGS
.param vdd=1.8 fvco=3.25333e9 swing=0.6 proc=0
.include ../parts/code.sp
.param f0={3*fvco/4}

* CORE WITHOUT ITS LOADS
* A copy of catsy_core's netlist with XPI and XPQ left out, so that each load sits beside the same
* Gilbert cells, LO network and cap arrays. Keep it in step with cells/catsy_core.spice.
.subckt loads_tanks TIP TIN TQP TQN LO2_IP LO2_IN LO2_QP LO2_QN I4P I4N Q4P Q4N VGM NB_GC SW0 SW1 SW2 VDD VSS LOSETB
XCLIP LIPC LO2_IP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCLIN LINC LO2_IN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCLQP LQPC LO2_QP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCLQN LQNC LO2_QN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XRIP LIPC LIP sky130_fd_pr__res_generic_po W=1 L=12
XRIN LINC LIN sky130_fd_pr__res_generic_po W=1 L=12
XRQP LQPC LQP sky130_fd_pr__res_generic_po W=1 L=12
XRQN LQNC LQN sky130_fd_pr__res_generic_po W=1 L=12
XRBIP LIP VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRBIN LIN VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRBQP LQP VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XRBQN LQN VDD VSS sky130_fd_pr__res_high_po W=0.69 L=10
XSLIP LIP LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLIN LIN LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLQP LQP LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLQN LQN LOSETB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGA TIP TIN LIP LIN I4P I4N VGM NB_GC VSS catsy_gilbert
XGB TIN TIP LQP LQN Q4P Q4N VGM NB_GC VSS catsy_gilbert
XGC TQP TQN LQP LQN I4P I4N VGM NB_GC VSS catsy_gilbert
XGD TQP TQN LIP LIN Q4P Q4N VGM NB_GC VSS catsy_gilbert
XAI TIP TIN SW0 SW1 SW2 VDD VSS catsy_caparray
XAQ TQP TQN SW0 SW1 SW2 VDD VSS catsy_caparray
.ends loads_tanks

* SUPPLY AND CODE
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
VS0 sw0 0 {vdd*(code - 2*floor(code/2))}
VS1 sw1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VS2 sw2 0 {vdd*floor(code/4)}

* LO2 RUNNING, F/4 HELD AT THE DIVIDER'S OUTPUT LEVEL
* Each copy has its own 50 ohm from the same ideal edges, so neither loads the other's LO.
.include ../parts/lo2.sp
RLIP4 slip lo4_ip 50
RLIN4 slin lo4_in 50
RLQP4 slqp lo4_qp 50
RLQN4 slqn lo4_qn 50
V4 f4dc 0 {vdd-0.5}

* PRESENT LOAD
* Each copy has its own bias cell, because the four-device load draws current into its VBP line.
IBIAS 0 ibias 50u
XBIAS vdd 0 ibias ena enb nb_div nb_gc vgm vbp losetb catsy_bias
XNBD 0 nb_div 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XTANKS tip tin tqp tqn lo2_ip lo2_in lo2_qp lo2_qn f4dc f4dc f4dc f4dc vgm nb_gc sw0 sw1 sw2 vdd 0 losetb loads_tanks
XPI tip tin cti vbp vdd catsy_pnr
XPQ tqp tqn ctq vbp vdd catsy_pnr
XLI tip tin cti catsy_ind
XLQ tqp tqn ctq catsy_ind
XBIP tip tin out_ip ena enb vdd 0 catsy_buf
XBIN tin tip out_in ena enb vdd 0 catsy_buf
XBQP tqp tqn out_qp ena enb vdd 0 catsy_buf
XBQN tqn tqp out_qn ena enb vdd 0 catsy_buf
CLIP out_ip 0 150f
CLIN out_in 0 150f
CLQP out_qp 0 150f
CLQN out_qn 0 150f

* FOUR-DEVICE LOAD
IBIAS4 0 ibias4 50u
XBIAS4 vdd 0 ibias4 ena enb nb_div4 nb_gc4 vgm4 vbp4 losetb4 catsy_bias
XNBD4 0 nb_div4 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XTANKS4 fip fin fqp fqn lo4_ip lo4_in lo4_qp lo4_qn f4dc f4dc f4dc f4dc vgm4 nb_gc4 sw0 sw1 sw2 vdd 0 losetb4 loads_tanks
XFI fip fin fcti vbp4 vdd catsy_pnr4
XFQ fqp fqn fctq vbp4 vdd catsy_pnr4
XLFI fip fin fcti catsy_ind
XLFQ fqp fqn fctq catsy_ind
XBFIP fip fin fout_ip ena enb vdd 0 catsy_buf
XBFIN fin fip fout_in ena enb vdd 0 catsy_buf
XBFQP fqp fqn fout_qp ena enb vdd 0 catsy_buf
XBFQN fqn fqp fout_qn ena enb vdd 0 catsy_buf
CFIP fout_ip 0 150f
CFIN fout_in 0 150f
CFQP fout_qp 0 150f
CFQN fout_qn 0 150f

* THE SWING FORCED ACROSS BOTH I LOADS
VSWING tip tin sin(0 {swing} {f0} 0 0 0)
VSWING4 fip fin sin(0 {swing} {f0} 0 0 0)
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg

.save v(tip) v(tin) v(cti) i(vswing) v(fip) v(fin) v(fcti) i(vswing4) v(vbp) v(vbp4) v(fvco_v)
* trapezoidal at 6 ps with KLU, as the load bench
.option method=trap klu
.tran 2p 26n 0 6p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let k = 0
foreach level 0.02 0.2 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.4
  alterparam swing = $level
  reset
  run
  let iswing = i(vswing)
  let iswing4 = i(vswing4)
  let fvco = v(fvco_v)
  wrdata present_$&k v(tip) v(tin) v(cti) iswing v(vbp) fvco
  wrdata four_$&k v(fip) v(fin) v(fcti) iswing4 v(vbp4) fvco
  let k = k + 1
  destroy all
end
.endc
.end
