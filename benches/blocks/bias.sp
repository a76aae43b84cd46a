catsy_bias block bench, wake after long and short sleeps and with a late IBIAS

.param vdd=1.8
.include ../../cells/catsy_bias.spice

* SEQUENCE
* EN rises at ten. With again=1 it falls after trun and rises again after tsleep, and the
* figures are taken from that second edge; with again=0 the first edge is a wake from a long
* sleep. IBIAS follows EN, the first time tlate after it.
.param ten=2n trun=50n tsleep=3n tlate=0 again=0
.param tfall={again > 0.5 ? ten + trun : 1u}
.param twake={again > 0.5 ? ten + trun + tsleep : 1.1u}
.param tref={again > 0.5 ? twake : ten}
.param tstop={tref + 100n}

* SUPPLIES
* The block has its own VDD source so that loads and stimulus stay out of IDD.
Vdd VDD 0 {vdd}
Vtail TAIL 0 0.25
Vgmd GM_DRAIN 0 0.8 ; Gm drains at the quad sources
Vload VLOAD 0 {vdd}

* ENABLE
* 100 ps edges through 100 Ohm
Vena ENA_SRC 0 PWL(0 0 {ten} 0 {ten+0.1n} {vdd} {tfall} {vdd} {tfall+0.1n} 0 {twake} 0 {twake+0.1n} {vdd})
Venb ENB_SRC 0 PWL(0 {vdd} {ten} {vdd} {ten+0.1n} 0 {tfall} 0 {tfall+0.1n} {vdd} {twake} {vdd} {twake+0.1n} 0)
Rena ENA_SRC ENA 100
Renb ENB_SRC ENB 100
* ENA and ENB also drive about 1 pF of gates in the other blocks.
Cena ENA 0 1p
Cenb ENB 0 1p

* IBIAS
* External 50 uA switched with EN, pad capacitance on the pin.
Iibias 0 IBIAS PWL(0 0 {ten+tlate} 0 {ten+tlate+0.1n} 50u {tfall} 50u {tfall+0.1n} 0 {twake} 0 {twake+0.1n} 50u)
Cpad IBIAS 0 0.5p

* DIVIDER OUTPUTS AND TANK LEVEL
* Both sit at VDD while their currents are off and fall to their running level within a few ns
* of the wake: the divider's outputs by 0.5 V, the tank by 0.45 V.
Vdivout DIVOUT 0 PWL(0 {vdd} {ten+1n} {vdd} {ten+3n} {vdd-0.5} {tfall} {vdd-0.5} {tfall+0.5n} {vdd} {twake+1n} {vdd} {twake+3n} {vdd-0.5})
Vtank TANK 0 PWL(0 {vdd} {ten+1n} {vdd} {ten+6n} {vdd-0.45} {tfall} {vdd-0.45} {tfall+2n} {vdd} {twake+1n} {vdd} {twake+6n} {vdd-0.45})

XBIAS VDD 0 IBIAS ENA ENB NB_DIV NB_GC VGM VBP LOSETB catsy_bias

* NB_DIV LOAD
* 80 units as four 20-finger tails, as in the divider
XLDIV1 TAIL NB_DIV 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XLDIV2 TAIL NB_DIV 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XLDIV3 TAIL NB_DIV 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XLDIV4 TAIL NB_DIV 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* NB_GC LOAD
* eight split tails of 40 units
XLGC1 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC2 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC3 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC4 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC5 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC6 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC7 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240
XLGC8 TAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=40 ad=29 as=30 pd=232 ps=240

* WIRES
* the same estimates as the top level
Cw_nb_gc NB_GC 0 40f
Cw_nb_div NB_DIV 0 25f
Cw_vgm VGM 0 40f
Cw_vbp VBP 0 30f
Cw_losetb LOSETB 0 30f

* UNIT PROBES
* One unit on each line with its drain at exactly 0.25 V.
Vudiv UDIV 0 0.25
Vugc UGC 0 0.25
XUDIV UDIV NB_DIV 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XUGC UGC NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Eight fingers of a split tail as drawn in the mixer, for the current per finger.
Vutail UTAIL 0 0.25
XUTAIL UTAIL NB_GC 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* VGM LOAD
* Eight 5 kOhm bias resistors into Gm gates, each behind 0.25 pF from a divider output.
.subckt gm_gate VGM TAIL DRAIN DIVOUT
XR G VGM 0 sky130_fd_pr__res_high_po W=0.69 L=10
XC DIVOUT G sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XM DRAIN G TAIL 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
.ends gm_gate
XGM1 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM2 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM3 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM4 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM5 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM6 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM7 VGM TAIL GM_DRAIN DIVOUT gm_gate
XGM8 VGM TAIL GM_DRAIN DIVOUT gm_gate

* VBP LOAD
* The four PMOS gates of the two PNR pairs, each behind 8 kOhm with 0.6 pF to the tank.
* The pair's sources are on VLOAD to keep the load current out of IDD.
.subckt pnr_gate VBP TANK VLOAD
XR G VBP VLOAD sky130_fd_pr__res_high_po W=0.69 L=16
XC G TANK sky130_fd_pr__cap_mim_m3_1 W=17 L=17
XM TANK G VLOAD VLOAD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.28
.ends pnr_gate
XLD1 VBP TANK VLOAD pnr_gate
XLD2 VBP TANK VLOAD pnr_gate
XLD3 VBP TANK VLOAD pnr_gate
XLD4 VBP TANK VLOAD pnr_gate

.control
set num_threads=1
save v(NB_DIV) v(NB_GC) v(VGM) v(VBP) v(IBIAS) v(XGM1.G) v(XLD1.G) v(LOSETB) i(Vdd) i(Vudiv) i(Vugc) i(Vutail) v(XBIAS.GM_TAIL) v(XBIAS.PULSE)

* LONG SLEEP
alterparam again=0
alterparam tlate=0
reset
tran 10p 102n 0 20p

* sleep current
meas tran idd_sleep avg i(Vdd) from=1.0n to=1.9n
let idd_sleep_ua = -idd_sleep*1e6

* running point
meas tran idd_run avg i(Vdd) from=97n to=102n
let idd_ua = -idd_run*1e6
meas tran final_nb_div find v(NB_DIV) at=102n
meas tran final_nb_gc find v(NB_GC) at=102n
meas tran final_vgm find v(VGM) at=102n
meas tran final_vbp find v(VBP) at=102n
meas tran final_gm_gate find v(XGM1.G) at=102n
meas tran final_pnr_gate find v(XLD1.G) at=102n
meas tran final_ibias find v(IBIAS) at=102n
meas tran gm_tail_v find v(XBIAS.GM_TAIL) at=102n
meas tran unit_div find i(Vudiv) at=102n
meas tran unit_gc find i(Vugc) at=102n
let unit_nb_div_ua = -unit_div*1e6
let unit_nb_gc_ua = -unit_gc*1e6
meas tran tail_gc find i(Vutail) at=102n
let tail_finger_ua = -tail_gc*1e6/8

* pulse, LO settle window and IBIAS at the end of the pulse
meas tran pulse_rise when v(XBIAS.PULSE)=0.8 rise=1
meas tran pulse_fall when v(XBIAS.PULSE)=0.8 fall=1
let pulse_ns = (pulse_fall-pulse_rise)*1e9
meas tran window_fall when v(LOSETB)=0.8 fall=1
meas tran window_rise when v(LOSETB)=0.8 rise=1
let lo_window_ns = (window_rise-window_fall)*1e9
meas tran ibias_pre find v(IBIAS) when v(XBIAS.PULSE)=0.8 fall=1
let ibias_pre_pct = 100*(ibias_pre-final_ibias)/final_ibias

* Gm gates while the tails come up
meas tran gm_gate_10ns find v(XGM1.G) at=12n

* settling: last instant outside 1 % of the final value, from EN at 2 ns
let bad = abs(v(NB_DIV)-final_nb_div) gt 0.01*abs(final_nb_div)
let settle_nb_div_ns = (vecmax(bad*time)-2n)*1e9
let bad = abs(v(NB_GC)-final_nb_gc) gt 0.01*abs(final_nb_gc)
let settle_nb_gc_ns = (vecmax(bad*time)-2n)*1e9
let bad = abs(v(VGM)-final_vgm) gt 0.01*abs(final_vgm)
let settle_vgm_ns = (vecmax(bad*time)-2n)*1e9
let bad = abs(v(VBP)-final_vbp) gt 0.01*abs(final_vbp)
let settle_vbp_ns = (vecmax(bad*time)-2n)*1e9
let bad = abs(v(XGM1.G)-final_gm_gate) gt 0.01*abs(final_gm_gate)
let settle_gm_gate_ns = (vecmax(bad*time)-2n)*1e9
let bad = abs(v(XLD1.G)-final_pnr_gate) gt 0.01*abs(final_pnr_gate)
let settle_pnr_gate_ns = (vecmax(bad*time)-2n)*1e9

echo "RESULTS"
print settle_nb_div_ns settle_nb_gc_ns settle_vgm_ns settle_vbp_ns settle_gm_gate_ns settle_pnr_gate_ns
print final_nb_div final_nb_gc final_vgm final_vbp final_gm_gate final_pnr_gate final_ibias
print unit_nb_div_ua unit_nb_gc_ua tail_finger_ua gm_tail_v gm_gate_10ns
print pulse_ns lo_window_ns ibias_pre_pct
print idd_ua idd_sleep_ua
destroy all

* SHORT SLEEPS
* 50 ns of running, a sleep of ts ns, and the lines counted from the second EN edge
foreach ts 1 2 3 4 6
  alterparam again=1
  alterparam tlate=0
  alterparam tsleep={$ts}e-9
  reset
  let ref = (52+$ts)*1e-9
  let stop = ref+100e-9
  tran 10p $&stop 0 20p
  meas tran pr when v(XBIAS.PULSE)=0.8 rise=2
  meas tran pf when v(XBIAS.PULSE)=0.8 fall=2
  let pulse_sleep{$ts}_ns = (pf-pr)*1e9
  meas tran wf when v(LOSETB)=0.8 fall=2
  meas tran wr when v(LOSETB)=0.8 rise=2
  let lo_window_sleep{$ts}_ns = (wr-wf)*1e9
  meas tran fd find v(NB_DIV) at=$&stop
  meas tran fg find v(NB_GC) at=$&stop
  meas tran fv find v(VGM) at=$&stop
  meas tran fb find v(VBP) at=$&stop
  meas tran fgg find v(XGM1.G) at=$&stop
  meas tran fpg find v(XLD1.G) at=$&stop
  let bad = abs(v(NB_DIV)-fd) gt 0.01*abs(fd)
  let settle_nb_div_sleep{$ts}_ns = (vecmax(bad*time)-ref)*1e9
  let bad = abs(v(NB_GC)-fg) gt 0.01*abs(fg)
  let settle_nb_gc_sleep{$ts}_ns = (vecmax(bad*time)-ref)*1e9
  let bad = abs(v(VGM)-fv) gt 0.01*abs(fv)
  let settle_vgm_sleep{$ts}_ns = (vecmax(bad*time)-ref)*1e9
  let bad = abs(v(VBP)-fb) gt 0.01*abs(fb)
  let settle_vbp_sleep{$ts}_ns = (vecmax(bad*time)-ref)*1e9
  let bad = abs(v(XGM1.G)-fgg) gt 0.01*abs(fgg)
  let settle_gm_gate_sleep{$ts}_ns = (vecmax(bad*time)-ref)*1e9
  let bad = abs(v(XLD1.G)-fpg) gt 0.01*abs(fpg)
  let settle_pnr_gate_sleep{$ts}_ns = (vecmax(bad*time)-ref)*1e9
  print settle_nb_div_sleep{$ts}_ns settle_nb_gc_sleep{$ts}_ns settle_vgm_sleep{$ts}_ns settle_vbp_sleep{$ts}_ns settle_gm_gate_sleep{$ts}_ns settle_pnr_gate_sleep{$ts}_ns pulse_sleep{$ts}_ns lo_window_sleep{$ts}_ns
  destroy all
end

* IBIAS LATE
* From a long sleep, IBIAS arriving tl ns after EN. Named apart from the settle_ figures, because
* the datasheet's sequencing, not the wake row, bounds them.
foreach tl 5 10
  alterparam again=0
  alterparam tlate={$tl}e-9
  reset
  tran 10p 102n 0 20p
  meas tran fd find v(NB_DIV) at=102n
  meas tran fg find v(NB_GC) at=102n
  meas tran fv find v(VGM) at=102n
  meas tran fb find v(VBP) at=102n
  meas tran fgg find v(XGM1.G) at=102n
  meas tran fpg find v(XLD1.G) at=102n
  let bad = abs(v(NB_DIV)-fd) gt 0.01*abs(fd)
  let late{$tl}_nb_div_ns = (vecmax(bad*time)-2n)*1e9
  let bad = abs(v(NB_GC)-fg) gt 0.01*abs(fg)
  let late{$tl}_nb_gc_ns = (vecmax(bad*time)-2n)*1e9
  let bad = abs(v(VGM)-fv) gt 0.01*abs(fv)
  let late{$tl}_vgm_ns = (vecmax(bad*time)-2n)*1e9
  let bad = abs(v(VBP)-fb) gt 0.01*abs(fb)
  let late{$tl}_vbp_ns = (vecmax(bad*time)-2n)*1e9
  let bad = abs(v(XGM1.G)-fgg) gt 0.01*abs(fgg)
  let late{$tl}_gm_gate_ns = (vecmax(bad*time)-2n)*1e9
  let bad = abs(v(XLD1.G)-fpg) gt 0.01*abs(fpg)
  let late{$tl}_pnr_gate_ns = (vecmax(bad*time)-2n)*1e9
  print late{$tl}_nb_div_ns late{$tl}_nb_gc_ns late{$tl}_vgm_ns late{$tl}_vbp_ns late{$tl}_gm_gate_ns late{$tl}_pnr_gate_ns
  destroy all
end
.endc
.end
