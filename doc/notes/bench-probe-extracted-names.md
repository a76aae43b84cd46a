# gen: probes into the core failed on the extracted netlist

Once the generator simulated the drawn core, gen ended with "no such vector
xtop.xcore.xga.dp". The extraction is flat inside catsy_core, so the quad source node of the
first I cell is xga_dp, and the deck still named it by the schematic's hierarchy. gen and its
post script now use xtop.xcore.xga_dp and xtop.xcore.xga_dn, because the generator's
configuration always simulates the extracted core.
