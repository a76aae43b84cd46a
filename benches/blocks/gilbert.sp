Gilbert cell headroom and Gm linearity
.include ../../cells/catsy_gilbert.spice
.include ../../cells/catsy_bias.spice

* SETTINGS
.param vdd=1.8 proc=0 fvco=3.25333e9 a4=0.2 i4=0.115m
.param f4={fvco/4} period2={2/fvco} edge=37.5p

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
IBIAS 0 ibias 50u
XBIAS vdd 0 ibias ena enb nb_div nb_gc vgm vbp losetb catsy_bias
XNBD 0 nb_div 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* HELD CELL
* The LO is held, so the output current is the Gm current. The model fits g1 and g3 to it.
VLOP slop 0 {vdd-0.1}
VLON slon 0 {vdd-0.6}
RLOP slop lop 50
RLON slon lon 50
VINP sinp 0 sin({vdd-0.25} {a4/2} {f4} 0 0 0)
VINN sinn 0 sin({vdd-0.25} {-a4/2} {f4} 0 0 0)
RINP sinp inp 300
RINN sinn inn 300
XG outp outn lop lon inp inn vgm nb_gc 0 catsy_gilbert
VOP tank_v outp 0
VON tank_v outn 0

* LO2 THROUGH THE CORE'S LO NETWORK
* Two cells share the I line as XGA and XGD do in the core, one on I4 and one on Q4.
VLIP slip 0 pulse({vdd-0.6} {vdd-0.1} 0 {edge} {edge} {period2/2-edge} {period2})
VLIN slin 0 pulse({vdd-0.1} {vdd-0.6} 0 {edge} {edge} {period2/2-edge} {period2})
RLIP slip lo2_ip 50
RLIN slin lo2_in 50
XCLIP lipc lo2_ip sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCLIN linc lo2_in sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XRIP lipc lip sky130_fd_pr__res_generic_po W=1 L=12
XRIN linc lin sky130_fd_pr__res_generic_po W=1 L=12
XRBIP lip vdd 0 sky130_fd_pr__res_high_po W=0.69 L=10
XRBIN lin vdd 0 sky130_fd_pr__res_high_po W=0.69 L=10
* the LO settle switches, open while running
XSLIP lip losetb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSLIN lin losetb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* F/4 FROM THE DIVIDER'S OUTPUT NETWORK
* A current into the divider buffer's load and second pole, Q lagging I. At i4=0.115 mA peak
* a side the Gm gates see about 140 mV peak differential, the level gen prints.
IIP ap 0 sin(0.25m {i4} {f4} 0 0 0)
IIN an 0 sin(0.25m {-i4} {f4} 0 0 0)
IQP aqp 0 sin(0.25m {i4} {f4} {1/(4*f4)} 0 0)
IQN aqn 0 sin(0.25m {-i4} {f4} {1/(4*f4)} 0 0)
XRLP vdd ap 0 sky130_fd_pr__res_high_po W=1.41 L=7.5
XRLN vdd an 0 sky130_fd_pr__res_high_po W=1.41 L=7.5
XRLQP vdd aqp 0 sky130_fd_pr__res_high_po W=1.41 L=7.5
XRLQN vdd aqn 0 sky130_fd_pr__res_high_po W=1.41 L=7.5
XCAP ap 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCAN an 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCAQP aqp 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCAQN aqn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XRFP ap i4p 0 sky130_fd_pr__res_high_po W=0.69 L=2
XRFN an i4n 0 sky130_fd_pr__res_high_po W=0.69 L=2
XRFQP aqp q4p 0 sky130_fd_pr__res_high_po W=0.69 L=2
XRFQN aqn q4n 0 sky130_fd_pr__res_high_po W=0.69 L=2
XCOP i4p 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
XCON i4n 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
XCOQP q4p 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4
XCOQN q4n 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* SWITCHING CELLS, TANKS HELD AT GEN'S LEVEL
XS1 souta soutb lip lin i4p i4n vgm nb_gc 0 catsy_gilbert
XS2 soutb souta lip lin q4p q4n vgm nb_gc 0 catsy_gilbert
VSA tank_v souta 0
VSB tank_v soutb 0
* gen's tank_dc_mv at each corner: tt and ff_hot at 2.44 GHz, ss_cold and ss_hot at 2.48 GHz
BTANK tank_v 0 V={proc} < -0.5 ? (temper < 0 ? 1.161 : 1.204) : ({proc} > 0.5 ? 1.546 : 1.355)

.save v(xg.sp) v(xg.sn) v(xg.gp) v(xg.gn) i(vop) i(von) v(fvco_v)
+ v(xs1.dp) v(xs1.dn) v(xs1.sp) v(xs1.sn) v(xs1.gp) v(xs1.gn) v(xs2.dp) v(xs2.dn) v(xs2.sp) v(xs2.sn)
+ @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xs1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xs2.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xs2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.tran 2p 30n 0 5p
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let iout = i(vop) - i(von)
let fvco = v(fvco_v)
let vgate = v(xg.gp) - v(xg.gn)
let sgate = v(xs1.gp) - v(xs1.gn)
let vdsat_a1 = @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_a2 = @m.xs1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_b1 = @m.xs2.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_b2 = @m.xs2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
wrdata gilbert.txt iout v(xg.sp) v(xg.sn) vgate fvco sgate v(xs1.dp) v(xs1.dn) v(xs1.sp) v(xs1.sn) v(xs2.dp) v(xs2.dn) v(xs2.sp) v(xs2.sn) vdsat_a1 vdsat_a2 vdsat_b1 vdsat_b2
.endc
.end
