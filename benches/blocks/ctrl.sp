catsy_ctrl block bench, levels, delay and leakage

.param vdd=1.98

.include ../../build/ctrl/catsy_ctrl.spice

* SUPPLIES
* The block has its own VDD source so that load gate leakage stays out of IDD.
Vdd VDD 0 {vdd}
Vload VLOAD 0 {vdd}

* INPUTS
* 100 ps edges through 100 Ohm. EN and the code bits toggle in turn so that
* every output is seen high and low with the others static.
Ven EN_SRC 0 PWL(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
Vc0 C0_SRC 0 PWL(0 0 15n 0 15.1n {vdd} 45n {vdd} 45.1n 0)
Vc1 C1_SRC 0 PWL(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0)
Vc2 C2_SRC 0 PWL(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
Ren EN_SRC EN 100
Rc0 C0_SRC CODE0 100
Rc1 C1_SRC CODE1 100
Rc2 C2_SRC CODE2 100

XCTRL EN CODE0 CODE1 CODE2 ENA ENB SW0 SW1 SW2 VDD 0 catsy_ctrl

* ENABLE LOADS
* About 1 pF of gates on each enable, half NMOS and half PMOS.
.subckt enable_load IN VLOAD
XN 0 IN 0 0 sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XP VLOAD IN VLOAD VLOAD sky130_fd_pr__pfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends enable_load
XLENA ENA VLOAD enable_load
XLENB ENB VLOAD enable_load

* SWITCH LOADS
* Two cap-array switch gates of about 100 fF on each code line.
.subckt switch_load IN
XN1 0 IN 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2 0 IN 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends switch_load
XLSW0 SW0 switch_load
XLSW1 SW1 switch_load
XLSW2 SW2 switch_load

.control
set num_threads=1
save v(VDD) v(EN) v(CODE0) v(CODE1) v(CODE2) v(ENA) v(ENB) v(SW0) v(SW1) v(SW2) i(Vdd)
tran 5p 60n 0 5p
meas tran vdd find v(VDD) at=1n
let vh = 0.9*vdd
let vl = 0.1*vdd
let vm = 0.5*vdd

* LEVELS
* Sampled before the first edge, with every input high and after every input fell.
let fails = 0
foreach t 8n 38n 58n
  meas tran ena_at find v(ENA) at=$t
  meas tran enb_at find v(ENB) at=$t
  meas tran sw0_at find v(SW0) at=$t
  meas tran sw1_at find v(SW1) at=$t
  meas tran sw2_at find v(SW2) at=$t
  meas tran en_at find v(EN) at=$t
  meas tran code0_at find v(CODE0) at=$t
  meas tran code1_at find v(CODE1) at=$t
  meas tran code2_at find v(CODE2) at=$t
  let fails = fails + ((ena_at gt vh) ne (en_at gt vm)) + ((ena_at lt vl) eq (en_at gt vm))
  let fails = fails + ((enb_at gt vh) eq (en_at gt vm)) + ((enb_at lt vl) ne (en_at gt vm))
  let fails = fails + ((sw0_at gt vh) ne (code0_at gt vm)) + ((sw0_at lt vl) eq (code0_at gt vm))
  let fails = fails + ((sw1_at gt vh) ne (code1_at gt vm)) + ((sw1_at lt vl) eq (code1_at gt vm))
  let fails = fails + ((sw2_at gt vh) ne (code2_at gt vm)) + ((sw2_at lt vl) eq (code2_at gt vm))
end

* DELAYS
* A failed meas keeps its old value, so every delay starts at 1 s and a miss shows as the worst.
let worst_delay = 0
let delay = 1
meas tran delay trig v(EN) val=$&vm rise=1 targ v(ENA) val=$&vm rise=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(EN) val=$&vm fall=1 targ v(ENA) val=$&vm fall=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(EN) val=$&vm rise=1 targ v(ENB) val=$&vm fall=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(EN) val=$&vm fall=1 targ v(ENB) val=$&vm rise=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(CODE0) val=$&vm rise=1 targ v(SW0) val=$&vm rise=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(CODE0) val=$&vm fall=1 targ v(SW0) val=$&vm fall=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(CODE1) val=$&vm rise=1 targ v(SW1) val=$&vm rise=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(CODE1) val=$&vm fall=1 targ v(SW1) val=$&vm fall=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(CODE2) val=$&vm rise=1 targ v(SW2) val=$&vm rise=1
if delay > worst_delay
  let worst_delay = delay
end
let delay = 1
meas tran delay trig v(CODE2) val=$&vm fall=1 targ v(SW2) val=$&vm fall=1
if delay > worst_delay
  let worst_delay = delay
end
let worst_delay_ps = worst_delay*1e12

* LEAKAGE
* Static windows with every input low and with every input high.
meas tran i_low avg i(Vdd) from=6n to=9n
meas tran i_high avg i(Vdd) from=33n to=39n
let leak_low_ua = -i_low*1e6
let leak_high_ua = -i_high*1e6

echo "RESULTS"
print fails worst_delay_ps leak_low_ua leak_high_ua
.endc
.end
