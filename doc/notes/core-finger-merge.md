# Extracted core: one transistor per finger made gen four times slower

Magic extracts each finger of a generated device as a transistor of its own, so the core's
extraction held 540 MOS instances where the schematic holds 66 (each tail alone is 40). A
120 ns gen run on it had used over 20 CPU minutes when we stopped it, against about 5 on the
schematic, which would have put CI well over its two hours.

`make extract` now merges the fingers of each device, those that share gate, bulk, model and
length and join the same two nets, into one instance with the summed width and junction
areas and nf set to the finger count (`scripts/merge_fingers.py`). That is the schematic's own
form, and each device again takes one mismatch draw. Both configurations simulate the merged
netlist through their `extracted` key, and signoff checks it against the schematic and
Magic's capacitance. The run time of a gen run on it is in the README.
