current_design catsy_ctrl

# VIRTUAL CLOCK
# The wake budget gives EN 1 ns to reach the enables at ss, -40 C, 1.62 V, and ngspice meets it with
# the synthesised block and its loads. The kit's slow Liberty view is 1.5 to 1.7 times slower than
# ngspice for a 16x driver into 1 pF, so no kit cell meets 1 ns in it. The block is timed here to twice
# the allotment, 2 ns, and each port gets 0.1 ns on top.
create_clock -name wake -period 2.2

# PORT BUDGETS
# EN and CODE come from kit cells with 100 ps edges. The input budget covers the route from the IP's
# pins, the output budget the resistance of the enable lines, whose capacitance is in the load.
# CODE is static while EN is high and shares EN's budget, so a code set with EN is in place as the
# enables are.
set inputs [get_ports {EN CODE0 CODE1 CODE2}]
set_input_transition 0.1 $inputs
set_input_delay -clock wake -max 0.1 $inputs
set_input_delay -clock wake -min 0.0 $inputs
set_output_delay -clock wake -max 0.1 [all_outputs]
set_output_delay -clock wake -min 0.0 [all_outputs]

# LOADS
set_load 1.0 [get_ports {ENA ENB}]
set_load 0.2 [get_ports {SW0 SW1 SW2}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
