Catsy loads kicked with the input held static
.include ../cells/catsy_top.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8 code=4
.param ten=2n
.param corner_process={proc}
.param mim={proc}
.param corner_mim={mim}

* TANK CAPACITANCE PER CODE
* From the tune bench at tt on the extracted core: 1.17 pF at code 0 and 58 fF a step.
* A kick of charge q on each side moves the load by 2q/C differential.
.param ctank={1.17p + 58f*code}
.param width=50p
.param ismall={0.05/2*ctank/width}
.param ilarge={1.2/2*ctank/width}

* SUPPLY THROUGH 1 OHM
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* LO2 HELD AT A STATIC DIFFERENTIAL LEVEL
VLIP lo2_ip 0 {vdd-0.1}
VLIN lo2_in 0 {vdd-0.6}
VLQP lo2_qp 0 {vdd-0.1}
VLQN lo2_qn 0 {vdd-0.6}

.include parts/en.sp
VENS ens 0 pulse(0 {vdd} {ten-50p} 50p 50p 1 2)
.include parts/dut.sp

* KICKS ON BOTH LOADS
IKSI xtop.tin xtop.tip pulse(0 {ismall} 20n 5p 5p {width-5p} 1)
IKSQ xtop.tqn xtop.tqp pulse(0 {ismall} 20n 5p 5p {width-5p} 1)
IKLI xtop.tin xtop.tip pulse(0 {ilarge} 60n 5p 5p {width-5p} 1)
IKLQ xtop.tqn xtop.tqp pulse(0 {ilarge} 60n 5p 5p {width-5p} 1)

.save v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn)
* Trapezoidal steps of at most 20 ps, twenty to the tank's period, read the residuals high: 1.02
* against 0.855 mV at 2.5 ps on an earlier design, and at ss_cold, code 0, 0.44 against 0.35 uV
* at 10 ps on this one, in 38 % less time.
* Gear damps the ringing it should measure, and KLU is set here because it breaks .noise elsewhere.
.option method=trap klu
.param tmax=20p
.tran 2p 90n 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata kick.txt v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn)
.endc
.end
