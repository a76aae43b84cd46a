Catsy noise densities at rest for the phase-noise estimate
.include ../../cells/catsy_top.spice

* SETTINGS
* lo_i and lo_q hold each LO2 pair at a share of its half swing (1: P pin high, 0: crossing).
* quiet=1 silences the LO2 source resistors, whose noise belongs to the input's phase noise.
.param fvco=3.25333e9 vdd=1.8
.param lo_i=1 lo_q=1 quiet=0
.include ../parts/code.sp
.csparam fvco={fvco}

* SUPPLY THROUGH 1 OHM
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* LO2 HELD, THROUGH 50 OHM
VLIP slip 0 dc {vdd-0.35+0.25*lo_i} ac 1
VLIN slin 0 dc {vdd-0.35-0.25*lo_i} ac -1
VLQP slqp 0 {vdd-0.35+0.25*lo_q}
VLQN slqn 0 {vdd-0.35-0.25*lo_q}
RLIP slip lo2_ip 50 noisy={1-quiet}
RLIN slin lo2_in 50 noisy={1-quiet}
RLQP slqp lo2_qp 50 noisy={1-quiet}
RLQN slqn lo2_qn 50 noisy={1-quiet}

* GENERATOR ENABLED
* EN is static here, so a plain source stands in for the kit cell that drives it in gen.
VEN en 0 {vdd}
VC0 code0 0 {vdd*(code - 2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 code2 0 {vdd*floor(code/4)}
IBIAS 0 ibias 50u
XTOP vdd 0 lo2_ip lo2_in lo2_qp lo2_qn en code0 code1 code2 ibias out_ip out_in out_qp out_qn catsy_top
CLIP out_ip 0 150f
CLIN out_in 0 150f
CLQP out_qp 0 150f
CLQN out_qn 0 150f

* BUFFER ALONE
* Driven from quiet 50 ohm sources at the tank level on both inputs, so its output carries its
* own noise only.
VBDD bdd 0 {vdd}
VBSRC bsrc 0 dc {vdd-0.3} ac 1
RBSRC bsrc bin 50 noisy=0
VBSRCN bsrcn 0 dc {vdd-0.3}
RBSRCN bsrcn binn 50 noisy=0
XBUF bin binn bout bdd 0 bdd 0 catsy_buf
CBL bout 0 150f

* POLY RESISTORS ALONE
* Each carries 1 uA from a noiseless source. RREF is a plain resistor, so its noise over its
* resistance is 4kT at the deck's temperature.
IPH 0 ph dc 1u ac 1
XPH ph 0 0 sky130_fd_pr__res_high_po W=0.69 L=10
IPX 0 px dc 1u ac 1
XPX px 0 0 sky130_fd_pr__res_high_po_0p69 L=10
IPG 0 pg dc 1u ac 1
XPG pg 0 sky130_fd_pr__res_generic_po W=1 L=12
IREF 0 pref dc 1u ac 1
RREF pref 0 10k

.control
set num_threads=1
let f2 = fvco/2
let f4 = fvco/4
let f3 = 0.75*fvco
let f4top = 13*f4
let f4seven = 7*f4
let f2top = 7*f2
let f3top = 7*f3
let f3near = f3 + 1e6
let f3far = f3 + 2e6
echo "fvco = $&fvco"

* POLY CHECK
* Each ratio is the resistor's noise over 4kTR, from its own 1 uA operating point.
op
let ohms = v(pref)/1u
set r_ref = "$&ohms"
let ohms = v(ph)/1u
set r_high = "$&ohms"
let ohms = v(px)/1u
set r_high_x = "$&ohms"
let ohms = v(pg)/1u
set r_generic = "$&ohms"
noise v(pref) iref lin 2 1e6 2e6
setplot previous
let density = onoise_spectrum[0]^2/$r_ref
set kt4 = "$&density"
noise v(ph) iph lin 2 1e6 2e6
setplot previous
let ratio = onoise_spectrum[0]^2/($r_high*$kt4)
echo "poly_high_ratio = $&ratio"
noise v(px) ipx lin 2 1e6 2e6
setplot previous
let ratio = onoise_spectrum[0]^2/($r_high_x*$kt4)
echo "poly_high_x_ratio = $&ratio"
noise v(pg) ipg lin 2 1e6 2e6
setplot previous
let ratio = onoise_spectrum[0]^2/($r_generic*$kt4)
echo "poly_generic_ratio = $&ratio"

* LO2 PINS, SOURCE RESISTORS NOISY
* Odd harmonics of f/2 from the lin sweep f/2 to 7f/2.
noise v(lo2_ip, lo2_in) vlip lin 7 $&f2 $&f2top
setplot previous
let k = 0
while k < 7
  let s = onoise_spectrum[k]^2
  let n = k + 1
  let f = frequency[k]
  echo "s_pin_$&n = $&s"
  echo "f_pin_$&n = $&f"
  let k = k + 2
end

* QUIET SOURCE FROM HERE
alterparam quiet=1
reset

* LO TRANSFER TO THE QUAD GATES
* Its fundamental sets the near-sine that the quads see.
ac lin 1 $&f2 $&f2
let gain = mag(v(xtop.xcore.lip) - v(xtop.xcore.lin))/mag(v(slip) - v(slin))
set lo_gate_gain = "$&gain"
echo "lo_gate_gain = $lo_gate_gain"

* DIVIDER
* Both LO2 pairs held high: the master tracks with its tail fully steered, as while its output
* slews, and the divider buffers hold their full-weight pairs.
noise v(xtop.xdiv.mip, xtop.xdiv.min) vlip lin 7 $&f4 $&f4seven
setplot previous
let k = 0
while k < 7
  let s = onoise_spectrum[k]^2
  let n = k + 1
  let f = frequency[k]
  echo "s_latch_$&n = $&s"
  echo "f_latch_$&n = $&f"
  let k = k + 2
end

* GM GATES
noise v(xtop.xcore.xga_gp, xtop.xcore.xga_gn) vlip lin 13 $&f4 $&f4top
setplot previous
let k = 0
while k < 13
  let s = onoise_spectrum[k]^2
  let n = k + 1
  let f = frequency[k]
  echo "s_gm_$&n = $&s"
  echo "f_gm_$&n = $&f"
  let k = k + 2
end

* BUFFER OUTPUT
noise v(bout) vbsrc lin 7 $&f3 $&f3top
setplot previous
let k = 0
while k < 7
  let s = onoise_spectrum[k]^2
  let n = k + 1
  let f = frequency[k]
  echo "s_buf_$&n = $&s"
  echo "f_buf_$&n = $&f"
  let k = k + 2
end

* TANK OVER A QUARTER OF THE LO2 PERIOD
* The quad gates carry a near-sine of lo_gate_gain times the pin square's fundamental. Phases
* from 0 to 45 degrees hold I above Q, and the core's I/Q symmetry covers the rest of the period.
foreach step 0 1 2 3 4 5 6
  let theta = $step*pi/24
  let li = $lo_gate_gain*4/pi*cos(theta)
  let lq = $lo_gate_gain*4/pi*sin(theta)
  alterparam lo_i = $&li
  alterparam lo_q = $&lq
  reset
  noise v(xtop.tip, xtop.tin) vlip lin 2 $&f3near $&f3far
  setplot previous
  let s = onoise_spectrum[0]^2
  echo "s_tank_$step = $&s"
end
.endc
.end
