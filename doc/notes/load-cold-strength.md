# PNR load: net conductance goes negative at ss_cold

The load bench forces a differential swing across one load, with the mixer's 2 mA a side drawn
as DC, and reads the load's own admittance from the source current. At ss_cold the net
conductance per side falls below zero between about 0.6 and 1.3 V of swing, and the drive that
holds a swing is not monotonic in it, so the load alone has two branches. This is the failing
case of the second review (the load settles on a low branch) and of R5 (the loss change at
-40 C drives the load negative) at once. In the whole generator the quads reach triode at the
troughs and load the tank, which is why every kick row still passes at ss_cold.

The cause is the replica bias. It holds the pair's V_SD to a fixed fraction of its overdrive at
every corner, and the pair's negative conductance at swing then grows about as A^2/V_ov^3. At
-40 C the mobility is higher, so V_ov is smaller, and the inductor's own loss is 26 % lower.

Attempts, each with the load bench at tt, ss_cold and ff_hot (net conductance minimum in mS,
loaded Q at 0.6 V in brackets):

| replica WD | tt | ss_cold | ff_hot | single branch at ss_cold |
|---|---|---|---|---|
| 14.4 um (drive bench) | 1.10 (14.9) | -0.09 | 2.38 (7.5) | no |
| 12 um | 1.16 (12.7) | -0.36 | 2.51 (6.8) | no |
| 10 um | 1.40 (9.6) | -0.08 | 2.70 (5.9) | no |
| 9 um | 1.54 (8.4) | +0.05 | 2.84 (5.4) | no |

A weaker ratio buys little at ss_cold and costs Q at ff_hot, where the inductor is worst. We
kept WD = 9 um, which cancels 43 % of the inductor's loss at tt (the plan's bound is about 40 %)
and leaves the load alone just passive at ss_cold, though still with two branches there. The
whole generator at ff_hot kept 34 dB of rejection with it. An
early bench with the overdrive set by a resistor drop (a constant V_ov) spread less over corners
(loaded Q 12, 22 and 9 at tt, ss_cold and ff_hot) and is the next thing to try, with a replica
current that rises at cold as the alternative.
