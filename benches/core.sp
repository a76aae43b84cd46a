Catsy drawn mixer core driven as in catsy_top: LO2, the divider's f/4, bias, inductors, buffers
* The core is the cell that signoff supplies; the blocks around it are their schematics.
.include ../cells/catsy_bias.spice
.include ../cells/catsy_div.spice
.include ../cells/catsy_latch.spice
.include ../cells/catsy_ind.spice
.include ../cells/catsy_buf.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8
.include parts/code.sp
.param tmax=8p
* RECORD LENGTH BY PROCESS
* At ss the tanks meet the drift row near the end of 80 ns (0.086 dB at ss_cold, 2.48 GHz). At tt
* and ff they have settled by 60 ns: tt at band centre reads 47.73 dB at 60 ns against 47.78 dB at
* 80 ns, while 50 ns reads 48.25 dB.
.param tstop={proc < -0.5 ? 80e-9 : 60e-9}

* SUPPLY THROUGH 1 OHM, DECOUPLED AS IN catsy_top
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
XCD1 vdd 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 mult=1
XCD2 vdd 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 mult=1

.include parts/lo2.sp

* ENABLED FROM THE START
* EN is high in the operating point, so the bias lines start near their running values. Woken
* from sleep, VBP settles with a time constant near 40 ns at ss_cold. From the operating point the
* tank still grows slowly, and at ss_cold, 2.48 GHz, its drift falls below 0.2 dB only after 70 ns,
* so the record runs 80 ns.
VEN en 0 {vdd}
VENB enb 0 0

* CODE PINS, WHICH THE CONTROL BLOCK PASSES TO SW0..SW2
VC0 code0 0 {vdd*(code - 2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 code2 0 {vdd*floor(code/4)}

* BIAS CURRENT FROM ITS OWN SUPPLY, SWITCHED WITH EN
BIB 0 ibias I={50u/vdd}*max(0, min(v(en), {vdd}))
CPAD ibias 0 0.5p

* THE CORE AND THE BLOCKS AROUND IT, WIRED AS IN catsy_top
XBIAS vdd 0 ibias en enb nb_div nb_gc vgm vbp losetb catsy_bias
XDIV vdd 0 lo2_ip lo2_in lo2_qp lo2_qn nb_div enb i4p i4n q4p q4n catsy_div
XCORE tip tin tqp tqn cti ctq lo2_ip lo2_in lo2_qp lo2_qn i4p i4n q4p q4n vgm nb_gc vbp code0 code1 code2 vdd 0 losetb catsy_core
XLI tip tin cti catsy_ind
XLQ tqp tqn ctq catsy_ind
XBIP tip tin out_ip en enb vdd 0 catsy_buf
XBIN tin tip out_in en enb vdd 0 catsy_buf
XBQP tqp tqn out_qp en enb vdd 0 catsy_buf
XBQN tqn tqp out_qn en enb vdd 0 catsy_buf
CLIP out_ip 0 150f
CLIN out_in 0 150f
CLQP out_qp 0 150f
CLQN out_qn 0 150f

* TOP-LEVEL WIRE LOADS OF catsy_top
Cw_tip tip 0 15f
Cw_tin tin 0 15f
Cw_tqp tqp 0 15f
Cw_tqn tqn 0 15f
Cw_i4p i4p 0 22f
Cw_i4n i4n 0 22f
Cw_q4p q4p 0 22f
Cw_q4n q4n 0 22f
Cw_nb_gc nb_gc 0 40f
Cw_nb_div nb_div 0 25f
Cw_vgm vgm 0 40f
Cw_vbp vbp 0 30f

* RECORD CONSTANTS
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg

.save v(tip) v(tin) v(tqp) v(tqn) v(fvco_v)
* gen's method and solver. The tanks' figures need no finer step than 8 ps: at tt, gen's tank
* quadrature reads 44.15 dB at 8 ps and 44.17 dB at 2 ps.
.option method=trap klu
.tran 2p {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let fvco = v(fvco_v)
wrdata core.txt v(tip) v(tin) v(tqp) v(tqn) fvco
.endc
.end
