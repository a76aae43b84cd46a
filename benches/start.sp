Catsy start-up from a supply ramp with EN tied high
.include ../cells/catsy_top.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8
.include parts/code.sp
.param tramp=0

* SUPPLY RAMP THROUGH 1 OHM
VSUP vsup 0 pwl(0 0 {tramp} 0 {tramp+20n} {vdd})
RSUP vsup vdd 1

.include parts/lo2.sp
VEN en vdd 0
.include parts/dut.sp
VTR tramp_v 0 {tramp}
RTR tramp_v 0 1meg

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(fvco_v) v(tramp_v)
* gen's method and solver. The tone needs no finer step than 12 ps: at ss_cold it reads 931.7 mV
* at 12 ps and 932.9 mV at 8 ps, in 23 % less time.
.option method=trap klu
.param tmax=12p
.tran 2p 100n 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let fvco = v(fvco_v)
let tramp = v(tramp_v)
wrdata start.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) fvco tramp
.endc
.end
