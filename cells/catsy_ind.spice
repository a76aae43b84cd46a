* Lumped model of the off-core tank inductor. The kit has no inductor model, so this is
* the one model of our own: two 3 nH halves, each with the series loss that gives Q = 8.0 at
* 2.44 GHz and 27 C, and the loss tempco of thick top metal (Q 10.8 at -40 C, 6.5 at 85 C).
* The centre tap carries the share of the mixer DC that the load's feed resistor takes.
.subckt catsy_ind TP TN CT
* HALF P
L1 TP N1 3n
R1 N1 CT 5.75 tc1=3.9e-3
* HALF N
L2 TN N2 3n
R2 N2 CT 5.75 tc1=3.9e-3
.ends catsy_ind
