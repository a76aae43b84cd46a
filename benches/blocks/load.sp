PNR load under a forced differential swing at 3f/4, in the core with its real neighbours

* SETTINGS
.param vdd=1.8 fvco=3.25333e9 swing=0.6 proc=0
.include ../parts/code.sp
.param f0={3*fvco/4}

* SUPPLY, BIAS AND CODE
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
IBIAS 0 ibias 50u
XBIAS vdd 0 ibias ena enb nb_div nb_gc vgm vbp losetb catsy_bias
XNBD 0 nb_div 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
VS0 sw0 0 {vdd*(code - 2*floor(code/2))}
VS1 sw1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VS2 sw2 0 {vdd*floor(code/4)}

* LO2 RUNNING, F/4 HELD AT THE DIVIDER'S OUTPUT LEVEL
* The quads switch as in the generator, so they load the tank troughs as they do there, but
* the Gm pairs carry DC only and the mixer adds no 3f/4 drive.
.include ../parts/lo2.sp
V4 f4dc 0 {vdd-0.5}

* CORE, INDUCTORS AND BUFFER INPUTS
XCORE tip tin tqp tqn cti ctq lo2_ip lo2_in lo2_qp lo2_qn f4dc f4dc f4dc f4dc vgm nb_gc vbp sw0 sw1 sw2 vdd 0 losetb catsy_core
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

* THE SWING FORCED ACROSS THE I LOAD
* Forcing the swing, not the drive, gives the load's admittance on every branch, so a swing
* that a current drive would jump over still shows.
VSWING tip tin sin(0 {swing} {f0} 0 0 0)
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg

.save v(tip) v(tin) v(cti) i(vswing) v(fvco_v)
* Trapezoidal steps of 6 ps with KLU give the same net conductance and single branch as gear at
* 4 ps at tt, in 23 % less time. KLU is set here because it breaks .noise elsewhere.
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
  let fvco = v(fvco_v)
  wrdata load_$&k v(tip) v(tin) v(cti) iswing fvco
  let k = k + 1
  destroy all
end
.endc
.end
