Catsy crossing slopes and f/4 amplitude for the phase-noise estimate
.include ../../cells/catsy_bias.spice
.include ../../cells/catsy_latch.spice
.include ../../cells/catsy_div.spice
.include ../../cells/catsy_buf.spice

* SETTINGS
* swing is the settled tank swing at 3f/4, peak differential, from gen at tt band centre.
.param fvco=3.25333e9 vdd=1.8
.param swing=0.576
.param tstop=8n
.csparam fvco={fvco}
.csparam tstop={tstop}
.csparam swing={swing}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
IBIAS 0 ibias 50u
XBIAS vdd 0 ibias ena enb nb_div nb_gc vgm vbp losetb catsy_bias

.include ../parts/lo2.sp

* MIXER LO INPUTS
* each LO2 pin feeds 580 ohm of poly into four quad gates
.subckt noise_lo_input pin gate vs vd vss
XR pin gate sky130_fd_pr__res_generic_po W=1 L=12
XQA vd gate vs vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XQB vd gate vs vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XQC vd gate vs vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XQD vd gate vs vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
.ends noise_lo_input

* GM INPUTS
* coupling MIM, 5 kOhm to the replica line and one Gm device, two on every divider output
.subckt noise_gm_input in gate vgm vs vd vss
XCC in gate sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XRB gate vgm vss sky130_fd_pr__res_high_po W=0.69 L=10
XMG vd gate vs vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
.ends noise_gm_input

* QUAD AND GM TERMINALS AT THEIR RUNNING LEVELS
VQS qsrc 0 0.75
VQD qdrn 0 {vdd-0.45}
VGS gsrc 0 0.25

* DIVIDER WITH ITS LOADS
XDIV vdd 0 lo2_ip lo2_in lo2_qp lo2_qn nb_div enb i4p i4n q4p q4n catsy_div
XLIP lo2_ip lip qsrc qdrn 0 noise_lo_input
XLIN lo2_in lin qsrc qdrn 0 noise_lo_input
XLQP lo2_qp lqp qsrc qdrn 0 noise_lo_input
XLQN lo2_qn lqn qsrc qdrn 0 noise_lo_input
Cw_i4p i4p 0 22f
Cw_i4n i4n 0 22f
Cw_q4p q4p 0 22f
Cw_q4n q4n 0 22f
XGIPA i4p gip vgm gsrc qsrc 0 noise_gm_input
XGIPB i4p gipb vgm gsrc qsrc 0 noise_gm_input
XGINA i4n gin vgm gsrc qsrc 0 noise_gm_input
XGINB i4n ginb vgm gsrc qsrc 0 noise_gm_input
XGQPA q4p gqp vgm gsrc qsrc 0 noise_gm_input
XGQPB q4p gqpb vgm gsrc qsrc 0 noise_gm_input
XGQNA q4n gqn vgm gsrc qsrc 0 noise_gm_input
XGQNB q4n gqnb vgm gsrc qsrc 0 noise_gm_input

* BUFFER ON A TANK PAIR
* half the differential swing at 3f/4 on each side around the tank level, through 50 ohm
VTANK tank 0 dc {vdd-0.3} sin({vdd-0.3} {swing/2} {0.75*fvco})
RTANK tank bin 50
VTANKN tankn 0 dc {vdd-0.3} sin({vdd-0.3} {-swing/2} {0.75*fvco})
RTANKN tankn binn 50
XBUF bin binn bout vdd 0 vdd 0 catsy_buf
CBL bout 0 150f

.control
set num_threads=1
save v(xdiv.mip) v(xdiv.min) v(gip) v(gin) v(gqp) v(gqn) v(lo2_ip) v(lo2_in) v(lip) v(lin) v(bout)
tran 1p $&tstop 0 2p

* LATCH OUTPUT
let vlatch = v(xdiv.mip) - v(xdiv.min)
let dvlatch = deriv(vlatch)
meas tran latch_rise find dvlatch when vlatch=0 rise=last
meas tran latch_fall find dvlatch when vlatch=0 fall=last
echo "latch_slope_rise = $&latch_rise"
echo "latch_slope_fall = $&latch_fall"

* LO2 PINS AND QUAD GATES
let vpin = v(lo2_ip) - v(lo2_in)
let dvpin = deriv(vpin)
meas tran pin_rise find dvpin when vpin=0 rise=last
meas tran pin_fall find dvpin when vpin=0 fall=last
echo "pin_slope_rise = $&pin_rise"
echo "pin_slope_fall = $&pin_fall"

* BUFFER OUTPUT
* crossings of its own mean over the last four periods of 3f/4
let t3 = 4/(0.75*fvco)
let tbeg = tstop - t3
meas tran out_mean avg v(bout) from=$&tbeg to=$&tstop
let vout = v(bout) - out_mean
let dvout = deriv(vout)
meas tran out_rise find dvout when vout=0 rise=last
meas tran out_fall find dvout when vout=0 fall=last
echo "buf_slope_rise = $&out_rise"
echo "buf_slope_fall = $&out_fall"

* F/4 AT THE GM GATES
* fundamental over the last two f/4 periods, mean of I and Q
linearize v(gip) v(gin) v(gqp) v(gqn)
let w4 = 2*pi*fvco/4
let tend = tstop
let tfirst = tend - 2*4/fvco
let win = (time ge tfirst) * (time lt tend)
let nwin = mean(win)
let vi = v(gip) - v(gin)
let vq = v(gqp) - v(gqn)
let ai = mag(2*mean(vi*win*cos(w4*time))/nwin - j(2*mean(vi*win*sin(w4*time))/nwin))
let aq = mag(2*mean(vq*win*cos(w4*time))/nwin - j(2*mean(vq*win*sin(w4*time))/nwin))
let gm_amp = (ai + aq)/2
echo "gm_amp = $&gm_amp"
echo "tank_swing = $&swing"
echo "fvco = $&fvco"
.endc
.end
