Tank inductor Q against temperature
.include ../../cells/catsy_ind.spice

* ONE HALF, DRIVEN AT TP WITH THE CENTRE TAP GROUNDED
XL tp tn ct catsy_ind
VCT ct 0 0
RTN tn 0 1g
IAC 0 tp dc 0 ac 1

.control
set num_threads=1
option temp=27
ac lin 1 2.44e9 2.44e9
let q = imag(v(tp))/real(v(tp))
echo "q_27c = $&q"
option temp=-40
ac lin 1 2.44e9 2.44e9
let q = imag(v(tp))/real(v(tp))
echo "q_m40c = $&q"
option temp=85
ac lin 1 2.44e9 2.44e9
let q = imag(v(tp))/real(v(tp))
echo "q_85c = $&q"
.endc
.end
