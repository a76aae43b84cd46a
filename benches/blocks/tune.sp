Tank centre frequency against code, whole generator biased with the input static
.include ../../cells/catsy_top.spice

* SETTINGS
.param vdd=1.8 proc=0 code=0 fvco=3.25333e9
.param corner_process={proc}

* SUPPLY, INPUT HELD, ENABLED
VSUP vdd 0 {vdd}
VLIP lo2_ip 0 {vdd-0.1}
VLIN lo2_in 0 {vdd-0.6}
VLQP lo2_qp 0 {vdd-0.1}
VLQN lo2_qn 0 {vdd-0.6}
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
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg

* DIFFERENTIAL TEST CURRENT INTO THE I TANK
IAC xtop.tin xtop.tip dc 0 ac 1m

.control
set num_threads=1
let k = 0
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  ac lin 241 1.9e9 3.1e9
  let z = mag(v(xtop.tip) - v(xtop.tin))/1m
  let slope = deriv(z)
  meas ac zpeak max z
  meas ac fpeak when slope=0 fall=1
  echo "f0_code$&k = $&fpeak"
  echo "z0_code$&k = $&zpeak"
  let k = k + 1
  destroy all
end
.endc
.end
