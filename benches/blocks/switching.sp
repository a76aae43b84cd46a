Mixer switching in the drawn core: I f/4 alone into the Gm pairs, tanks held at their level

* SETTINGS
.param vdd=1.8 fvco=3.25333e9 proc=0 a4=0.28
.include ../parts/code.sp
.param f4={fvco/4}
.param tank={vdd-0.47}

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

* LO2 RUNNING
.include ../parts/lo2.sp

* F/4 ON THE I INPUTS ONLY
* With Q4 still, the I tank carries the I-LO cell alone and the Q tank the Q-LO cell alone,
* each with the same Gm current, so the two tanks show both switching waveforms.
VI4P si4p 0 sin({vdd-0.5} {a4/2} {f4} 0 0 0)
VI4N si4n 0 sin({vdd-0.5} {-a4/2} {f4} 0 0 0)
RI4P si4p i4p 300
RI4N si4n i4n 300
VQ4 q4dc 0 {vdd-0.5}
RQ4P q4dc q4p 300
RQ4N q4dc q4n 300

* CORE WITH ITS TANKS HELD
* The sources carry every AC current of the tank nodes, and the centre taps sit at the tank
* level as the inductors would hold them.
XCORE tip tin tqp tqn tank_v tank_v lo2_ip lo2_in lo2_qp lo2_qn i4p i4n q4p q4n vgm nb_gc vbp sw0 sw1 sw2 vdd 0 losetb catsy_core
VTIP tank_v tip 0
VTIN tank_v tin 0
VTQP tank_v tqp 0
VTQN tank_v tqn 0
VTANK tank_v 0 {tank}

VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg
.save i(vtip) i(vtin) i(vtqp) i(vtqn) v(xcore.xga_gp) v(xcore.xga_gn) v(fvco_v)
.tran 2p 24n 0 4p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let itank_i = i(vtip) - i(vtin)
let itank_q = i(vtqp) - i(vtqn)
let vgate = v(xcore.xga_gp) - v(xcore.xga_gn)
let fvco = v(fvco_v)
wrdata switching.txt itank_i itank_q vgate fvco
.endc
.end
