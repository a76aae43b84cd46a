catsy_buf two-tone fold, drive and enable

.param vdd=1.8

.include ../../cells/catsy_buf.spice

* TONES
* f is the VCO frequency. The tank carries 3f/4 and, from the mixers, 5f/4 at -32 dBc.
.param f=3.25333e9
.param tone=0.25
.param spur={tone*10**(-32/20)}

* TWO-TONE BUFFER
vdd_two vdd_two 0 {vdd}
vtone_two tank_two mid_two dc {vdd-0.3} sin({vdd-0.3} {tone} {0.75*f})
vspur_two mid_two 0 dc 0 sin(0 {spur} {1.25*f})
rsrc_two tank_two in_two 50
xtwo in_two out_two vdd_two 0 vdd_two 0 catsy_buf
cl_two out_two 0 150f

* CLEAN BUFFER
vdd_clean vdd_clean 0 {vdd}
vtone_clean tank_clean 0 dc {vdd-0.3} sin({vdd-0.3} {tone} {0.75*f})
rsrc_clean tank_clean in_clean 50
xclean in_clean out_clean vdd_clean 0 vdd_clean 0 catsy_buf
cl_clean out_clean 0 150f

* DRIVE BUFFER
* Weakest tank swing at the top of the band, tank DC at its lowest.
vdd_drive vdd_drive 0 {vdd}
vtone_drive tank_drive 0 dc {vdd-0.5} sin({vdd-0.5} 0.15 2.48e9)
rsrc_drive tank_drive in_drive 50
xdrive in_drive out_drive vdd_drive 0 vdd_drive 0 catsy_buf
cl_drive out_drive 0 150f

* ENABLE BUFFER
* Largest tank swing. EN falls at 12 ns and rises again at 36 ns, with 100 ps edges.
vdd_en vdd_en 0 {vdd}
vtone_en tank_en 0 dc {vdd-0.15} sin({vdd-0.15} 0.5 {0.75*f})
rsrc_en tank_en in_en 50
vena ena 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 36n 0 36.1n {vdd})
venb enb 0 pwl(0 0 12n 0 12.1n {vdd} 36n {vdd} 36.1n 0)
xen in_en out_en ena enb vdd_en 0 catsy_buf
cl_en out_en 0 150f

.control
set num_threads=1
save v(in_two) v(out_two) v(out_clean) v(out_drive) v(out_en) v(xen.gate) i(vdd_two) i(vdd_clean) i(vdd_en)
tran 1p 48n 0 2p

* same as .param f
let f = 3.25333e9
let w1 = 2*pi*0.25*f
let w3 = 2*pi*0.75*f
let w5 = 2*pi*1.25*f

* FOLD
* Eight periods of f/4 from 12 ns, where the self-bias has settled.
let t0 = 12n
let t1 = t0 + 8/(0.25*f)
let span = t1 - t0

let x = v(in_two)*cos(w3*time)
let y = v(in_two)*sin(w3*time)
meas tran in3c integ x from=$&t0 to=$&t1
meas tran in3s integ y from=$&t0 to=$&t1
let x = v(in_two)*cos(w5*time)
let y = v(in_two)*sin(w5*time)
meas tran in5c integ x from=$&t0 to=$&t1
meas tran in5s integ y from=$&t0 to=$&t1
let in_5f4_dbc = db(sqrt(in5c^2 + in5s^2)/sqrt(in3c^2 + in3s^2))

let x = v(out_two)*cos(w3*time)
let y = v(out_two)*sin(w3*time)
meas tran out3c integ x from=$&t0 to=$&t1
meas tran out3s integ y from=$&t0 to=$&t1
let x = v(out_two)*cos(w1*time)
let y = v(out_two)*sin(w1*time)
meas tran out1c integ x from=$&t0 to=$&t1
meas tran out1s integ y from=$&t0 to=$&t1
let x = v(out_two)*cos(w5*time)
let y = v(out_two)*sin(w5*time)
meas tran out5c integ x from=$&t0 to=$&t1
meas tran out5s integ y from=$&t0 to=$&t1
let tone_mv = 1000*2*sqrt(out3c^2 + out3s^2)/span
let fold_dbc = db(sqrt(out1c^2 + out1s^2)/sqrt(out3c^2 + out3s^2))
let out_5f4_dbc = db(sqrt(out5c^2 + out5s^2)/sqrt(out3c^2 + out3s^2))
meas tran idd_two avg i(vdd_two) from=$&t0 to=$&t1
let idd_ma = -1000*idd_two

let x = v(out_clean)*cos(w3*time)
let y = v(out_clean)*sin(w3*time)
meas tran clean3c integ x from=$&t0 to=$&t1
meas tran clean3s integ y from=$&t0 to=$&t1
let x = v(out_clean)*cos(w1*time)
let y = v(out_clean)*sin(w1*time)
meas tran clean1c integ x from=$&t0 to=$&t1
meas tran clean1s integ y from=$&t0 to=$&t1
let fold_clean_dbc = db(sqrt(clean1c^2 + clean1s^2)/sqrt(clean3c^2 + clean3s^2))
meas tran idd_clean avg i(vdd_clean) from=$&t0 to=$&t1
let idd_clean_ma = -1000*idd_clean

* DRIVE
* Twenty-four periods of 2.48 GHz from 12 ns.
let wd = 2*pi*2.48e9
let d1 = t0 + 24/2.48e9
let x = v(out_drive)*cos(wd*time)
let y = v(out_drive)*sin(wd*time)
meas tran drivec integ x from=$&t0 to=$&d1
meas tran drives integ y from=$&t0 to=$&d1
let drive_tone_mv = 1000*2*sqrt(drivec^2 + drives^2)/(d1 - t0)
meas tran drive_high_v max v(out_drive) from=$&t0 to=$&d1
meas tran drive_low_v min v(out_drive) from=$&t0 to=$&d1

* POWER-DOWN
* Running values over 12 periods of 3f/4 before EN falls, parked values over 24 periods ending
* at EN rise. Currents are averaged over whole periods of the input.
let p3 = 1/(0.75*f)
let run0 = 12n - 12*p3
meas tran gate_run_v avg v(xen.gate) from=$&run0 to=12n
let pd0 = 36n - 24*p3
meas tran gate_park_v avg v(xen.gate) from=$&pd0 to=36n
meas tran idd_pd avg i(vdd_en) from=$&pd0 to=36n
meas tran out_pd_max max v(out_en) from=$&pd0 to=36n
let pd_ua = -1e6*idd_pd
let out_pd_mv = 1000*out_pd_max
let park_shift_v = gate_park_v - gate_run_v
let en_cos = v(out_en)*cos(w3*time)
let en_sin = v(out_en)*sin(w3*time)
meas tran runc integ en_cos from=$&run0 to=12n
meas tran runs integ en_sin from=$&run0 to=12n
let run_amp = sqrt(runc^2 + runs^2)/(12*p3)

* WAKE
* One-period windows stepped by half a period after EN rises at 36.05 ns. wake_ns ends with the
* last window whose gate mean is off its running value by more than 50 mV, and wake_tone_ns with
* the last window whose 3f/4 output is off its running amplitude by more than 1 dB.
let ton = 36.05n
let wake_ns = 0
let wake_tone_ns = 0
let k = 0
while k < 48
  let ta = ton + k*p3/2
  let tb = ta + p3
  meas tran gate_win avg v(xen.gate) from=$&ta to=$&tb
  meas tran winc integ en_cos from=$&ta to=$&tb
  meas tran wins integ en_sin from=$&ta to=$&tb
  let win_amp = sqrt(winc^2 + wins^2)/p3
  if abs(gate_win - gate_run_v) > 0.05
    let wake_ns = 1e9*(tb - ton)
  end
  if abs(db(win_amp/run_amp)) > 1
    let wake_tone_ns = 1e9*(tb - ton)
  end
  let k = k + 1
end

print in_5f4_dbc fold_dbc fold_clean_dbc tone_mv out_5f4_dbc idd_ma idd_clean_ma
print drive_tone_mv drive_high_v drive_low_v
print pd_ua out_pd_mv gate_run_v gate_park_v park_shift_v wake_ns wake_tone_ns
.endc
.end
