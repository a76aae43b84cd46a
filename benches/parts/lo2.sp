* LO2 QUADRATURE THROUGH 50 OHM, Q LAGGING I
* lo_duty is each P side's high time over the period, lo_offset is added to every P side and taken
* from every N side in equal halves, and lo_shift moves the common mode of all four. Each pin holds
* its first level until lo_start, as an idle LO would.
.param period2={2/fvco}
.param edge=37.5p
.param lo_duty=0.5 lo_offset=0 lo_shift=0 lo_start=0
.param lo_high={vdd-0.1+lo_shift} lo_low={vdd-0.6+lo_shift}
.param lo_width={lo_duty*period2-edge}
VLIP slip 0 pulse({lo_low+lo_offset/2} {lo_high+lo_offset/2} {lo_start} {edge} {edge} {lo_width} {period2})
VLIN slin 0 pulse({lo_high-lo_offset/2} {lo_low-lo_offset/2} {lo_start} {edge} {edge} {lo_width} {period2})
VLQP slqp 0 pulse({lo_low+lo_offset/2} {lo_high+lo_offset/2} {lo_start+period2/4} {edge} {edge} {lo_width} {period2})
VLQN slqn 0 pulse({lo_high-lo_offset/2} {lo_low-lo_offset/2} {lo_start+period2/4} {edge} {edge} {lo_width} {period2})
RLIP slip lo2_ip 50
RLIN slin lo2_in 50
RLQP slqp lo2_qp 50
RLQN slqn lo2_qn 50
