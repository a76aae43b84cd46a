Catsy whole generator from EN to a settled LO
.include ../cells/catsy_top.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8
.include parts/code.sp
.param ten=2n tstop=120n tmax=4p

* SUPPLY THROUGH 1 OHM
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

.include parts/lo2.sp
.include parts/en.sp
VENS ens 0 pulse(0 {vdd} {ten-50p} 50p 50p 1 2)
.include parts/dut.sp
VTEN ten_v 0 {ten}
RTEN ten_v 0 1meg

* The core is its flat extraction, so its inner nets go by Magic's names (xga_dp).
.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn) v(xtop.xcore.xga_dp) v(xtop.xcore.xga_dn) v(xtop.xcore.xga_sp) v(xtop.xcore.xga_sn) v(xtop.xcore.xgb_dp) v(xtop.xcore.xgb_dn) v(xtop.xcore.xgb_sp) v(xtop.xcore.xgb_sn) v(xtop.xcore.xgc_dp) v(xtop.xcore.xgc_dn) v(xtop.xcore.xgc_sp) v(xtop.xcore.xgc_sn) v(xtop.xcore.xgd_dp) v(xtop.xcore.xgd_dn) v(xtop.xcore.xgd_sp) v(xtop.xcore.xgd_sn) v(xtop.xcore.xga_gp) v(xtop.xcore.xga_gn) v(xtop.xcore.lip) v(xtop.xcore.lin) i(vsup) v(fvco_v) v(ten_v)
.tran 2p {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let idd = -i(vsup)
let fvco = v(fvco_v)
let ten = v(ten_v)
wrdata gen.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn) v(xtop.xcore.xga_dp) v(xtop.xcore.xga_dn) v(xtop.xcore.xga_sp) v(xtop.xcore.xga_sn) v(xtop.xcore.xgb_dp) v(xtop.xcore.xgb_dn) v(xtop.xcore.xgb_sp) v(xtop.xcore.xgb_sn) v(xtop.xcore.xgc_dp) v(xtop.xcore.xgc_dn) v(xtop.xcore.xgc_sp) v(xtop.xcore.xgc_sn) v(xtop.xcore.xgd_dp) v(xtop.xcore.xgd_dn) v(xtop.xcore.xgd_sp) v(xtop.xcore.xgd_sn) v(xtop.xcore.xga_gp) v(xtop.xcore.xga_gn) v(xtop.xcore.lip) v(xtop.xcore.lin) idd fvco ten
.endc
.end
