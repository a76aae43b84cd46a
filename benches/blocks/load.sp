PNR load under a forced differential swing at 3f/4
.include ../../cells/catsy_ind.spice
.include ../../cells/catsy_pnr.spice
.include ../../cells/catsy_caparray.spice
.include ../../cells/catsy_bias.spice

* SETTINGS
.param vdd=1.8 f0=2.44e9 idc=2m swing=0.6 proc=0
.include ../parts/code.sp

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
IBIAS 0 ibias 50u
XBIAS vdd 0 ibias ena enb nb_div nb_gc vgm vbp catsy_bias
XNBD 0 nb_div 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XNBG 0 nb_gc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ONE LOAD
XL tp tn ct catsy_ind
XP tp tn ct vbp vdd catsy_pnr
XA tp tn sw0 sw1 sw2 vdd 0 catsy_caparray
VS0 sw0 0 {vdd*(code - 2*floor(code/2))}
VS1 sw1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VS2 sw2 0 {vdd*floor(code/4)}
* quad drains, buffer input and wiring as seen in the whole generator
CQP tp 0 140f
CQN tn 0 140f

* THE MIXER AS A DC SINK, AND THE SWING FORCED ACROSS THE LOAD
* Forcing the swing, not the drive, gives the load's admittance on every branch, so a swing
* that a current drive could jump over still shows.
IP tp 0 {idc}
IN tn 0 {idc}
VSWING tp tn sin(0 {swing} {f0} 0 0 0)

.save v(tp) v(tn) i(vswing)
.tran 2p 50n 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let k = 0
foreach level 0.02 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4
  alterparam swing = $level
  reset
  run
  let iswing = i(vswing)
  wrdata load_$&k v(tp) v(tn) iswing
  let k = k + 1
  destroy all
end
.endc
.end
