# Output harmonics

The Gm gates need about 0.2 V peak differential with HD3 at or below -20 dBc and HD5 at or below -25 dBc.

## What failed

The latches alone, driving the Gm inputs, gave 378 mV with HD3 at -10.5 dBc, a nearly square output. The Gm input load is small (the 0.25 pF coupling cap sits in series with about 25 fF of gate), so it rounds almost nothing.

Adding MIM to the latch outputs, with a series poly resistor to the pins, slowed the latch itself. The hold pair then regenerated weakly and the output became a sawtooth, 137 mV with HD3 at -17.8 dBc.

A clocked buffer after each latch kept the latches fast, and two RC poles on the buffer load reached 191 mV with HD3 at -21.3 dBc at tt, but only -20.8 dBc at ss_cold. A linear model of the square-wave current into two RC sections gave no setting better than about -22 dBc at 190 mV, so RC filtering alone leaves almost no margin.

## Fix

The buffers are clocked by LO2_Q and weight their current 1 and 0.4 over the two LO2_Q phases, which gives a three-level staircase with most of the 3rd and 5th harmonics cancelled. The two RC poles stay, lighter than before. The output is now 229 to 241 mV with HD3 from -24.1 to -26.2 dBc and HD5 below -34.7 dBc over the three corners and 1.60 to 1.66 GHz. The cancellation is limited by the latch delay, which skews the staircase by about 18 degrees of the output.
