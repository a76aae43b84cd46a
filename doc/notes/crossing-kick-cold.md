# Kick at the cold crossings at 1.98 V

The 1.2 V kick on each load, with the input static, must decay below 10 mV within 20 ns. At the
locked corners it does (0.89 mV at worst). At the crossings of the ranges the load pair is
strongest at -40 C and 1.98 V, where the inductor's loss is least and the replica gives the pair
the most overdrive, and there the kicked tank rings on (`make crossings`, kick at code 0, on the
schematic netlists):

| replica sleep switch | commit | ss, -40 C, 1.62 V | ss, -40 C, 1.98 V | ff, -40 C, 1.62 V | ff, -40 C, 1.98 V | load at ff, -40 C, 1.98 V |
|---|---|---|---|---|---|---|
| 12 um | 10223a2 | meets | 73 mV | meets | 155 mV | 0.25 mS |
| 24 um | 2c71bf7 | 11.6 mV | 430 mV | 35 mV | 325 mV | -0.06 mS |
| 18 um (kept) | 86c2bba | 0.17 mV | 340 mV | 4.96 mV | 279 mV | 0.034 mS |

The last column is the load's least net conductance per side up to 1.4 V. With 18 um the load
stays passive at every crossing, by 0.034 mS at ff, -40 C, 1.98 V, and every other block bench
meets its criterion at every crossing. The switch's drop takes overdrive away at cold, so a
narrower switch helps here, but at 12 um the ss_cold tank grew too slowly for wake_isrr at
2.48 GHz (28.2 dB, the note on wake_isrr at ss_cold). The width trades the two.

Not fixed. The two cold crossings at 1.98 V stay listed. What they need is a pair overdrive that
falls at cold and does not grow with supply, which the replica does not give and which has not
been tried.

## After the cold-margin step

The crossing sweep at 9815290 (`make crossings`, same 18 um switch, with the LO coupling and the
differential buffers) meets at every crossing: the 1.2 V kick at code 0 leaves 0.21 mV at ss and
0.045 mV at ff, -40 C, 1.98 V, and the load's least net conductance there is 0.57 and 0.47 mS a
side against 0.034 mS before. Nothing in the replica changed, so the load took the damping from
its new neighbours: the quads now switch with their gates at VDD and the buffers load both tank
sides. Which of the two gives it was not separated. The pair's strength still does not follow
the inductor's loss, which stays the load's next piece of work.
