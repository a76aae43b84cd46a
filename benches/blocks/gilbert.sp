Gilbert cell headroom and Gm linearity
.include ../../cells/catsy_gilbert.spice
.include ../../cells/catsy_bias.spice

* SETTINGS
.param vdd=1.8 proc=0 fvco=3.25333e9 a4=0.2 lostatic=1
.param f4={fvco/4} period2={2/fvco} edge=37.5p
.param tank={vdd-0.45-0.1*proc}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
IBIAS 0 ibias 50u
XBIAS vdd 0 ibias ena enb nb_div nb_gc vgm vbp catsy_bias
XNBD 0 nb_div 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* LO2 THROUGH 50 OHM, HELD BY DEFAULT SO THAT THE OUTPUT CURRENT IS THE GM CURRENT
VLOP slop 0 pulse({vdd-0.6} {vdd-0.1} 0 {edge} {edge} {period2/2-edge} {lostatic > 0.5 ? 1 : period2})
VLON slon 0 pulse({vdd-0.1} {vdd-0.6} 0 {edge} {edge} {period2/2-edge} {lostatic > 0.5 ? 1 : period2})
RLOP slop lop 50
RLON slon lon 50

* F/4 FROM THE DIVIDER'S OUTPUT LEVEL, 0.2 V PEAK DIFFERENTIAL AT THE SOURCE
VINP sinp 0 sin({vdd-0.25} {a4/2} {f4} 0 0 0)
VINN sinn 0 sin({vdd-0.25} {-a4/2} {f4} 0 0 0)
RINP sinp inp 300
RINN sinn inn 300

* TANK HELD AT ITS RUNNING LEVEL, CURRENT SENSED
XG outp outn lop lon inp inn vgm nb_gc 0 catsy_gilbert
VOP tank_v outp 0
VON tank_v outn 0
VTANK tank_v 0 {tank}

.save v(xg.sp) v(xg.sn) v(xg.gp) v(xg.gn) i(vop) i(von) v(fvco_v)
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
wrdata gilbert.txt iout v(xg.sp) v(xg.sn) vgate fvco
.endc
.end
