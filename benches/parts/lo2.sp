* LO2 QUADRATURE THROUGH 50 OHM, Q LAGGING I
.param period2={2/fvco}
.param edge=37.5p
VLIP slip 0 pulse({vdd-0.6} {vdd-0.1} 0 {edge} {edge} {period2/2-edge} {period2})
VLIN slin 0 pulse({vdd-0.1} {vdd-0.6} 0 {edge} {edge} {period2/2-edge} {period2})
VLQP slqp 0 pulse({vdd-0.6} {vdd-0.1} {period2/4} {edge} {edge} {period2/2-edge} {period2})
VLQN slqn 0 pulse({vdd-0.1} {vdd-0.6} {period2/4} {edge} {edge} {period2/2-edge} {period2})
RLIP slip lo2_ip 50
RLIN slin lo2_in 50
RLQP slqp lo2_qp 50
RLQN slqn lo2_qn 50
