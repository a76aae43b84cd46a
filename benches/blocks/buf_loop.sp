catsy_buf self-bias loop stability

* CORNER
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include ../../cells/catsy_buf.spice

* SUPPLIES AND TANK
vdd vdd 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vtank tank 0 {vdd-0.3}
rtank tank in 50
vtank_ref tank_ref 0 {vdd-0.3} ac 1
rtank_ref tank_ref in_ref 50

* REFERENCE BUFFER
* Closed loop, for the operating point the open copy must reproduce and for the input admittance.
xref in_ref out_ref ena enb vdd 0 catsy_buf
cl_ref out_ref 0 150f

* OPEN COPY
* The loop lies inside the cell, so the cell is copied here with the resistor cut at its
* first-stage end. Keep the copy in step with cells/catsy_buf.spice.
xcc gate in sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xrb gate rend 0 sky130_fd_pr__res_high_po W=0.35 L=40
xn1 first gate foot1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1 foot1 ena 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 first enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu first ena vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 second first foot2 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2 foot2 ena 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 second enb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd second enb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 third second vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 third second 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 out third vdd vdd sky130_fd_pr__pfet_01v8 W=38 L=0.18 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74
xn4 out third 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
cl out 0 150f

* LOOP BREAK
* The first stage still drives a resistor and a coupling capacitor of the cell's sizes, the load it
* loses at the cut. The injection side sees an ideal source, which is close because the stage output
* is near 4 kohm against 38 kohm.
xrb_load gate_load first 0 sky130_fd_pr__res_high_po W=0.35 L=40
xcc_load gate_load in_load sky130_fd_pr__cap_mim_m3_1 W=5 L=5
rtank_load tank in_load 50
lbreak first rend 1g
cbreak inject rend 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save all
op
let bias_err_mv = 1000*(v(gate) - v(xref.gate))
let bias_v = v(xref.gate)
print bias_v bias_err_mv

ac dec 40 1e5 1e11
let loop = -v(first)/v(rend)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=$&ugf_hz
meas ac dc_gain_db find loop_db at=1e5
let pm_deg = 180 + loop_phase
print ugf_hz pm_deg dc_gain_db

* input admittance of the closed buffer at 3f/4
ac lin 1 2.44e9 2.44e9
let yin = -i(vtank_ref)/v(in_ref)
let cin_ff = 1e15*imag(yin)/(2*pi*2.44e9)
let gin_us = 1e6*real(yin)
print cin_ff gin_us
.endc
.end
