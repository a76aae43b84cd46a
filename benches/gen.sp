Catsy whole generator from EN to a settled LO
.include ../cells/catsy_top.spice

* SETTINGS
.param fvco=3.25333e9 proc=0 vdd=1.8
.include parts/code.sp
.param ten=2n tmax=6p

* RECORD LENGTH BY PROCESS, FROM EN
* At ss the bias line VBP settles with a time constant near 40 ns, and the tank meets the drift row
* only near the end of 118 ns after EN. At tt and ff the record ends 98 ns after EN: at tt, band
* centre, a 250 ns run reads the tank 0.21 dB and the output rejection 0.21 dB higher, with a
* drift of 0.09 dB at 98 ns.
.param tstop={ten + (proc < -0.5 ? 118e-9 : 98e-9)}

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
.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn) v(xtop.xcore.xga_dp) v(xtop.xcore.xga_dn) v(xtop.xcore.xga_sp) v(xtop.xcore.xga_sn) v(xtop.xcore.xgb_dp) v(xtop.xcore.xgb_dn) v(xtop.xcore.xgb_sp) v(xtop.xcore.xgb_sn) v(xtop.xcore.xgc_dp) v(xtop.xcore.xgc_dn) v(xtop.xcore.xgc_sp) v(xtop.xcore.xgc_sn) v(xtop.xcore.xgd_dp) v(xtop.xcore.xgd_dn) v(xtop.xcore.xgd_sp) v(xtop.xcore.xgd_sn) v(xtop.xcore.xga_gp) v(xtop.xcore.xga_gn) v(xtop.xcore.lip) v(xtop.xcore.lin) v(xtop.xcore.lqp) v(xtop.xcore.lqn) i(vsup) v(fvco_v) v(ten_v)
* Trapezoidal steps of at most 6 ps give the output rejection within 0.3 dB of runs at 2 and 3 ps,
* where gear at 4 ps read it 0.5 dB high and 8 ps reads it 0.55 dB low at ff_hot. KLU is set here, not in the configuration, because it breaks
* .noise in the other benches.
* Newton's tolerances at vntol 10 uV and abstol 0.1 nA leave every figure within 0.01 dB at tt,
* band centre, and took 190 against 213 s of CPU in one pair of runs.
.option method=trap klu vntol=1e-5 abstol=1e-10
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
wrdata gen.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xtop.tip) v(xtop.tin) v(xtop.tqp) v(xtop.tqn) v(xtop.xcore.xga_dp) v(xtop.xcore.xga_dn) v(xtop.xcore.xga_sp) v(xtop.xcore.xga_sn) v(xtop.xcore.xgb_dp) v(xtop.xcore.xgb_dn) v(xtop.xcore.xgb_sp) v(xtop.xcore.xgb_sn) v(xtop.xcore.xgc_dp) v(xtop.xcore.xgc_dn) v(xtop.xcore.xgc_sp) v(xtop.xcore.xgc_sn) v(xtop.xcore.xgd_dp) v(xtop.xcore.xgd_dn) v(xtop.xcore.xgd_sp) v(xtop.xcore.xgd_sn) v(xtop.xcore.xga_gp) v(xtop.xcore.xga_gn) v(xtop.xcore.lip) v(xtop.xcore.lin) v(xtop.xcore.lqp) v(xtop.xcore.lqn) idd fvco ten
.endc
.end
