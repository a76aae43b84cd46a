catsy_buf on a tank pair: f/4 gain, fold of 5f/4, limiting, duty and enable

.param vdd=1.8 fvco=3.25333e9
.include ../../cells/catsy_buf.spice

* TANK AS THE BUFFERS SEE IT
* swing and small are peak differential 3f/4 at the typical and at the smallest tank (ss_hot).
* Beside 3f/4 the tank carries 5f/4 at -32 dBc and the image at f/4 at -55 dBc. Each case runs
* twice with the image's sign flipped, so the post separates the image that passes the buffer
* from the f/4 that the buffer folds down from 5f/4.
.param swing=0.55 small=0.15
.param spur={10**(-32/20)} image={10**(-55/20)}
.param w1={2*3.14159265358979*fvco/4}

* Tank DC level of the generator at each corner (gen's tank_dc_mv).
BTANK tankdc 0 V={vdd} < 1.7 ? (temper < 0 ? 1.19 : 1.22) : ({vdd} < 1.9 ? 1.33 : 1.73)

.subckt tank_pair TP TN DC amplitude=0.55 sign=1 spur=0.025 image=0.0018 w1=5e9
BP TP0 DC V={amplitude/2}*(sin(3*{w1}*time) + {spur}*sin(5*{w1}*time) + {sign*image}*sin({w1}*time))
BN TN0 DC V={-amplitude/2}*(sin(3*{w1}*time) + {spur}*sin(5*{w1}*time) + {sign*image}*sin({w1}*time))
RP TP0 TP 50
RN TN0 TN 50
.ends tank_pair

.subckt buf_pair TP TN OUTP OUTN ENA ENB VDD
XP TP TN OUTP ENA ENB VDD 0 catsy_buf
XN TN TP OUTN ENA ENB VDD 0 catsy_buf
CP OUTP 0 150f
CN OUTN 0 150f
.ends buf_pair

* TYPICAL AND SMALLEST TANK, IMAGE OF EACH SIGN
VDDT vddt 0 {vdd}
VDDS vdds 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
XTA ta_p ta_n tankdc tank_pair amplitude={swing} sign=1 spur={spur} image={image} w1={w1}
XTB tb_p tb_n tankdc tank_pair amplitude={swing} sign=-1 spur={spur} image={image} w1={w1}
XSA sa_p sa_n tankdc tank_pair amplitude={small} sign=1 spur={spur} image={image} w1={w1}
XSB sb_p sb_n tankdc tank_pair amplitude={small} sign=-1 spur={spur} image={image} w1={w1}
XBTA ta_p ta_n outta_p outta_n on off vddt buf_pair
XBTB tb_p tb_n outtb_p outtb_n on off vdds buf_pair
XBSA sa_p sa_n outsa_p outsa_n on off vdds buf_pair
XBSB sb_p sb_n outsb_p outsb_n on off vdds buf_pair

* ENABLE
* Typical tank, 3f/4 alone. EN falls at 12 ns and rises at 36 ns with 100 ps edges.
VDDE vdde 0 {vdd}
XTE te_p te_n tankdc tank_pair amplitude={swing} sign=1 spur=0 image=0 w1={w1}
VENA ena 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 36n 0 36.1n {vdd})
VENB enb 0 pwl(0 0 12n 0 12.1n {vdd} 36n {vdd} 36.1n 0)
XBE te_p te_n oute_p oute_n ena enb vdde buf_pair

* RECORD CONSTANTS
VFV fvco_v 0 {fvco}
RFV fvco_v 0 1meg
VVD vdd_v 0 {vdd}
RVD vdd_v 0 1meg

.control
set num_threads=1
save v(ta_p) v(ta_n) v(outta_p) v(outta_n) v(outtb_p) v(outtb_n) v(outsa_p) v(outsa_n) v(outsb_p) v(outsb_n) v(oute_p) v(oute_n) v(xbe.xp.gp) v(xbe.xp.gn) i(vddt) i(vdde) v(fvco_v) v(vdd_v) v(ena)
tran 1p 48n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=8
let iddt = -i(vddt)
let idde = -i(vdde)
let fvco = v(fvco_v)
let vdd = v(vdd_v)
let gate_p = v(xbe.xp.gp)
let gate_n = v(xbe.xp.gn)
wrdata buf.txt v(ta_p) v(ta_n) v(outta_p) v(outta_n) v(outtb_p) v(outtb_n) v(outsa_p) v(outsa_n) v(outsb_p) v(outsb_n) v(oute_p) v(oute_n) gate_p gate_n iddt idde fvco vdd v(ena)
.endc
.end
