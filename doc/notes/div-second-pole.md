# Divider: second pole too low once the Gm grew

The divider's second output pole was set with a 10 um Gm gate as its load. With the 40 um Gm
devices of the final Gilbert cell, the 2.4 kOhm resistor and the Gm inputs put that pole near
0.46 GHz, under f/4 itself, and the f/4 amplitude at the Gm gates fell. We halved the resistor to
1.2 kOhm, which puts the pole near 0.9 GHz.
