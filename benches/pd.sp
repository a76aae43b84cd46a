Catsy power-down current after running
.include ../cells/catsy_top.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8
.include parts/code.sp

* SUPPLY THROUGH 1 OHM
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

.include parts/lo2.sp
.include parts/en.sp
VENS ens 0 pwl(0 0 1.95n 0 2n {vdd} 30n {vdd} 30.05n 0)
.include parts/dut.sp

.save i(vsup) v(fvco_v) v(en)
.tran 5p 100n 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let idd = -i(vsup)
let fvco = v(fvco_v)
wrdata pd.txt idd fvco
.endc
.end
