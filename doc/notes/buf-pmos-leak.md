# Buffer: power-down leakage at ff_hot

With the output PMOS at L=0.15 the power-down current was 1.49 uA at ff_hot, twice the 0.75 uA allowed per buffer. An operating-point run showed 1.34 uA in the 30 um output PMOS, which is off in power-down with the full supply across it.

The sky130 PMOS leaks about 45 nA/um at L=0.15 and 0.14 nA/um at L=0.18 at ff, 1.98 V and 85 C. We moved the output PMOS to L=0.18 and widened it to 38 um to recover its drive. The power-down current is now 0.15 uA at ff_hot, most of it in the second-stage load.
