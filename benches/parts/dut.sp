* CODE PINS
VC0 code0 0 {vdd*(code - 2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 code2 0 {vdd*floor(code/4)}

* BIAS CURRENT FROM ITS OWN SUPPLY, SWITCHED WITH EN
* A run may hold it off until ibias_at, from where it ramps on over 100 ps.
.param ibias_at=0
BIB 0 ibias I={50u/vdd}*max(0, min(v(en), {vdd}))*({ibias_at} > 0 ? min(1, max(0, (time-{ibias_at})/100p)) : 1)
CPAD ibias 0 0.5p

* GENERATOR AND OUTPUT LOADS
XTOP vdd 0 lo2_ip lo2_in lo2_qp lo2_qn en code0 code1 code2 ibias out_ip out_in out_qp out_qn catsy_top
CLIP out_ip 0 150f
CLIN out_in 0 150f
CLQP out_qp 0 150f
CLQN out_qn 0 150f

* RECORD CONSTANTS
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg
