Catsy whole generator woken again after a sleep of tsleep
.include ../cells/catsy_top.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8
.include parts/code.sp
.param ten=2n tmax=6p
* The LO keeps running through the sleep, as it does between two packets.
.param trun=50n tsleep=3n
.param twake={ten+trun+tsleep}
.param tstop={twake + (proc < -0.5 ? 118e-9 : 98e-9)}

* SUPPLY THROUGH 1 OHM
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* EN HIGH, LOW FOR TSLEEP, HIGH AGAIN
.include parts/lo2.sp
.include parts/en.sp
VENS ens 0 pwl(0 0 {ten-50p} 0 {ten} {vdd} {ten+trun-50p} {vdd} {ten+trun} 0 {twake-50p} 0 {twake} {vdd})
.include parts/dut.sp
* The figures are taken after the second wake, so the record's EN is that edge.
VTEN ten_v 0 {twake}
RTEN ten_v 0 1meg

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn) v(xtop.xcore.xga_dp) v(xtop.xcore.xga_dn) v(xtop.xcore.xga_sp) v(xtop.xcore.xga_sn) v(xtop.xcore.xgb_dp) v(xtop.xcore.xgb_dn) v(xtop.xcore.xgb_sp) v(xtop.xcore.xgb_sn) v(xtop.xcore.xgc_dp) v(xtop.xcore.xgc_dn) v(xtop.xcore.xgc_sp) v(xtop.xcore.xgc_sn) v(xtop.xcore.xgd_dp) v(xtop.xcore.xgd_dn) v(xtop.xcore.xgd_sp) v(xtop.xcore.xgd_sn) v(xtop.xcore.xga_gp) v(xtop.xcore.xga_gn) v(xtop.xcore.lip) v(xtop.xcore.lin) v(xtop.xcore.lqp) v(xtop.xcore.lqn) i(vsup) v(fvco_v) v(ten_v)
* the same integration as gen; the record starts 2 ns before the sleep
.option method=trap klu vntol=1e-5 abstol=1e-10
.tran 2p {tstop} {ten+trun-2n} {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
let idd = -i(vsup)
let fvco = v(fvco_v)
let ten = v(ten_v)
wrdata rewake.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn) v(xtop.xcore.xga_dp) v(xtop.xcore.xga_dn) v(xtop.xcore.xga_sp) v(xtop.xcore.xga_sn) v(xtop.xcore.xgb_dp) v(xtop.xcore.xgb_dn) v(xtop.xcore.xgb_sp) v(xtop.xcore.xgb_sn) v(xtop.xcore.xgc_dp) v(xtop.xcore.xgc_dn) v(xtop.xcore.xgc_sp) v(xtop.xcore.xgc_sn) v(xtop.xcore.xgd_dp) v(xtop.xcore.xgd_dn) v(xtop.xcore.xgd_sp) v(xtop.xcore.xgd_sn) v(xtop.xcore.xga_gp) v(xtop.xcore.xga_gn) v(xtop.xcore.lip) v(xtop.xcore.lin) v(xtop.xcore.lqp) v(xtop.xcore.lqn) idd fvco ten
.endc
.end
