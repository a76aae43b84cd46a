# Header leakage at ff_hot

The latch loads are switched by PMOS headers (W=20) so that the sleep pulldowns draw no current.

## What failed

With L=0.15 headers the sleep current at ff_hot was 1.9 uA against the 1 uA limit. Each open header leaks about 0.63 uA at ff, 1.98 V and 85 C into its pulled-down output, and three of them are open in sleep.

## Fix

We lengthened the headers to L=0.25, where the leakage is about 10 pA. The on-resistance rises from 145-217 Ohm to 229-353 Ohm over the corners, and that is part of the 1 kOhm latch load. Sleep current at ff_hot is now 1.8 nA.
