Catsy CML divide-by-two: f/4 quadrature at the Gm gates, current, wake

* tt as below. For ss_cold use ss, vdd=1.62 and -40, for ff_hot use ff, vdd=1.98 and 85.
.param vdd=1.8

* STIMULUS
* f2 is the LO2 frequency (1.60 to 1.66 GHz), and the outputs run at f2/2
.param f2=1.63e9
.param t2={1/f2}
.param vhi={vdd-0.1} vlo={vdd-0.6}
.param edge={30p/0.8}
.param tstop=40n
.csparam f2={f2}
.csparam tstop={tstop}

.include ../../cells/catsy_latch.spice
.include ../../cells/catsy_div.spice

* SUPPLIES
Vdd vdd 0 {vdd}

* NB AND WAKE
* The diode sets the NB value and the B source scales it from zero at 2 ns to full at 3 ns.
Iref 0 nbref 25u
XREF nbref nbref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vramp ramp 0 PWL(0 0 2n 0 3n 1)
Bnb nb 0 V = v(nbref)*v(ramp)
Venb enb 0 PWL(0 {vdd} 2n {vdd} 3n 0)

* LO2 SOURCES
* 50 ohm, 30 ps 10-90 % edges, Q a quarter LO2 period after I
Vckp ckps 0 PULSE({vlo} {vhi} 0 {edge} {edge} {t2/2-edge} {t2})
Vckn ckns 0 PULSE({vhi} {vlo} 0 {edge} {edge} {t2/2-edge} {t2})
Vdmp dmps 0 PULSE({vlo} {vhi} {t2/4} {edge} {edge} {t2/2-edge} {t2})
Vdmn dmns 0 PULSE({vhi} {vlo} {t2/4} {edge} {edge} {t2/2-edge} {t2})
Rckp ckps ckp 50
Rckn ckns ckn 50
Rdmp dmps dmp 50
Rdmn dmns dmn 50

* DEVICE UNDER TEST
XDUT vdd 0 ckp ckn dmp dmn nb enb i4p i4n q4p q4n catsy_div

* THE MIXER CORE AS ITS LOAD
* The drawn core loads both the LO2 pins and the f/4 lines, with its own supply and bias and its
* tanks held at their running level, so the f/4 is read at the Gm gates that the generator has.
Cw_i4p i4p 0 22f
Cw_i4n i4n 0 22f
Cw_q4p q4p 0 22f
Cw_q4n q4n 0 22f
Vddc vddc 0 {vdd}
Ibc 0 ibias_c 50u
XBIAS vddc 0 ibias_c vddc 0 nb_div_c nb_gc vgm vbp losetb catsy_bias
XNBD 0 nb_div_c 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XCORE tip tin tqp tqn tank tank ckp ckn dmp dmn i4p i4n q4p q4n vgm nb_gc vbp 0 0 0 vddc 0 losetb catsy_core
Vtank tank 0 {vdd-0.47}
Vtip tank tip 0
Vtin tank tin 0
Vtqp tank tqp 0
Vtqn tank tqn 0

.control
set num_threads=1
save v(xcore.xga_gp) v(xcore.xga_gn) v(xcore.xgb_gp) v(xcore.xgb_gn) v(ckp) v(ckn) v(dmp) v(dmn) i(vdd)

* SLEEP
* The operating point is the sleep state (NB at zero, ENB high, LO2 static).
op
let idd_sleep_ua = -i(vdd)*1e6
set idd_sleep_ua = "$&idd_sleep_ua"

tran 2p $&tstop

* LO2 SKEW
* Q pin crossing minus I pin crossing, less a quarter period, shows the clock load balance
let vck = v(ckp) - v(ckn)
let vdm = v(dmp) - v(dmn)
meas tran tck when vck=0 rise=40
meas tran tdm when vdm=0 rise=40
let lo2_skew_ps = (tdm - tck - 1/(4*f2))*1e12
set lo2_skew_ps = "$&lo2_skew_ps"

* GM GATE RECORD
linearize v(xcore.xga_gp) v(xcore.xga_gn) v(xcore.xgb_gp) v(xcore.xgb_gn) i(vdd)
let fout = f2/2
let tout = 1/fout
let wout = 2*pi*fout
let tend = tstop
let tbeg = tend - 8*tout
let vi = v(xcore.xga_gp) - v(xcore.xga_gn)
let vq = v(xcore.xgb_gp) - v(xcore.xgb_gn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata div.txt vi vq
let win = (time ge tbeg) * (time lt tend)
let nwin = mean(win)

* FOURIER COEFFICIENTS
* over the last 8 output periods
let zi1 = 2*mean(vi*win*cos(wout*time))/nwin - j(2*mean(vi*win*sin(wout*time))/nwin)
let zi3 = 2*mean(vi*win*cos(3*wout*time))/nwin - j(2*mean(vi*win*sin(3*wout*time))/nwin)
let zi5 = 2*mean(vi*win*cos(5*wout*time))/nwin - j(2*mean(vi*win*sin(5*wout*time))/nwin)
let zq1 = 2*mean(vq*win*cos(wout*time))/nwin - j(2*mean(vq*win*sin(wout*time))/nwin)
let zq3 = 2*mean(vq*win*cos(3*wout*time))/nwin - j(2*mean(vq*win*sin(3*wout*time))/nwin)
let zq5 = 2*mean(vq*win*cos(5*wout*time))/nwin - j(2*mean(vq*win*sin(5*wout*time))/nwin)
let ai1 = mag(zi1)
let aq1 = mag(zq1)
let div_amp_mv = 1e3*(ai1 + aq1)/2
let div_amp_i_mv = 1e3*ai1
let div_amp_q_mv = 1e3*aq1
let div_hd3_dbc = max(db(mag(zi3)/ai1), db(mag(zq3)/aq1))
let div_hd5_dbc = max(db(mag(zi5)/ai1), db(mag(zq5)/aq1))

* I/Q PHASE
* Q relative to I, negative when Q lags. div_iq_deg is the signed error of the spacing from 90.
let dphi = ph(zq1/zi1)*180/pi
let div_q_minus_i_deg = real(dphi)
let div_iq_deg = abs(div_q_minus_i_deg) - 90

* DIVISION CHECK
* share of the AC power in the f/4 line, near 1 only when the block divides by two
let vim = mean(vi*win)/nwin
let div_fund_share = (ai1*ai1/2)/(mean((vi - vim)*(vi - vim)*win)/nwin)

* SUPPLY CURRENT
let idd_ma = -1e3*mean(i(vdd)*win)/nwin

* WAKE
* One-period amplitude, stepped by a quarter period. The figure is the end of the last window
* outside 1 dB of the final amplitude, counted from NB reaching its value at 3 ns.
let tw = 3e-9 - tout/2
let tlast = 3e-9
while tw + tout le tend
  let m = (time ge tw) * (time lt tw + tout)
  let nm = mean(m)
  let ak = mag(2*mean(vi*m*cos(wout*time))/nm - j(2*mean(vi*m*sin(wout*time))/nm))
  let bk = mag(2*mean(vq*m*cos(wout*time))/nm - j(2*mean(vq*m*sin(wout*time))/nm))
  if (abs(db(ak/ai1)) gt 1) or (abs(db(bk/aq1)) gt 1)
    let tlast = tw + tout
  end
  let tw = tw + tout/4
end
let wake_ns = (tlast - 3e-9)*1e9

* FIGURES
echo
echo "div_amp_mv = $&div_amp_mv"
echo "div_amp_i_mv = $&div_amp_i_mv"
echo "div_amp_q_mv = $&div_amp_q_mv"
echo "div_hd3_dbc = $&div_hd3_dbc"
echo "div_hd5_dbc = $&div_hd5_dbc"
echo "div_iq_deg = $&div_iq_deg"
echo "div_q_minus_i_deg = $&div_q_minus_i_deg"
echo "div_fund_share = $&div_fund_share"
echo "idd_ma = $&idd_ma"
echo "wake_ns = $&wake_ns"
echo "idd_sleep_ua = $idd_sleep_ua"
echo "lo2_skew_ps = $lo2_skew_ps"
.endc
.end
