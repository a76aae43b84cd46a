Catsy buffer self-bias loop, broken at one bias resistor
* The loops lie inside catsy_buf. catsy.loop copies the cell from the netlist under test with one
* bias resistor cut at its driven end, as catsy_buf_open, and runs this deck on it once a resistor.
.param vdd=1.8 proc=0
.param tank_dc={vdd-0.3}
.param mim={proc}
.param corner_mim={mim}

* SUPPLIES AND TANK
VDD vdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
VTANK tank 0 {tank_dc}
RTANKP tank inp 50
RTANKN tank inn 50

* OPEN BUFFER WITH ITS LOAD
XOPEN inp inn out ena enb vdd 0 first rend catsy_buf_open
CL out 0 150f

* LOAD LOST AT THE CUT
* The cut node still drives a bias resistor and coupling capacitor of the cell's sizes.
XLOAD in_load gate_load first 0 catsy_buf_cut_load
RTANKL tank in_load 50

* BREAK
LBREAK first rend 1g
CBREAK inject rend 1
VINJECT inject 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1e5 1e11
let loop = -v(first)/v(rend)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=$&ugf_hz
meas ac dc_gain_db find loop_db at=1e5
let pm_deg = 180 + loop_phase
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
