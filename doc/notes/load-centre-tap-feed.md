# PNR load: a centre-tap feed that bounds the swing

In the first cut the pair carried all of its mixer's 2 mA a side. As the swing grew the pair's
mean current fell, the tank level fell with it, and the pair's V_SD and negative conductance
grew. Nothing but the quads stopped that at ss_cold, where the tank reached 1.15 V at 250 ns with
the quads below zero V_DS. We now feed part of the DC through the inductor's centre tap from a
kit poly resistor, with a 1/8 copy of the feed in the VBP replica. The load bench runs inside the
core (quads switching, f/4 held, buffer inputs on) and gives the net conductance per side at a
forced swing of 0.02, 0.6 and 1.2 V peak differential. The first rows ran on the core's schematic
and the last two on its extraction.

| attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| 96 ohm feed, 8 um pair, overdrive set by a diode | 3.34, 3.44, 3.70 mS | | |
| 150 ohm feed, 40 um pair, fixed overdrive | 2.18, 2.70, 3.72 | 2.71, 2.36, 3.04 | 2.97, 3.71, 4.87 |
| 300 ohm feed, 40 um pair | 1.63, 1.98, 2.90 | 2.15, 1.64, 2.20 | 2.36, 2.99, 4.21 |
| 400 ohm feed, 56 um pair | 1.41, 1.62, 2.60 | 2.58, 1.47, 2.00 | 2.13, 2.71, 3.95 |
| 300 ohm feed, 40 um pair, extracted | 1.93, 2.29, 3.23 | 2.32, 1.84, 2.38 | 2.64, 3.28, 4.52 |
| the same with an 18 um replica switch (kept) | 1.45, 2.06, 3.15 | 1.37, 1.42, 2.23 | 2.42, 3.16, 4.48 |
| inductor alone | 2.67 | 1.99 | 3.24 |

- With 96 ohm the feed held the level so stiffly that the pair's conductance hardly moved with
  the swing. The load only added loss.
- With 150 ohm and a bias that puts the pair's overdrive a fixed amount above its V_SD, the pair
  alone was negative at rest and lost its negative part as the swing grew, because it conducts
  backwards at the peaks once the swing per side nears its V_SD. At the operating swing the load
  was no better than the inductor at any corner.
- A softer feed lets the level, and with it V_SD, follow the swing. With 400 ohm the net
  conductance stays positive at every swing and corner, and the Q at 0.6 V is 13.4, 14.8 and 8.0
  at tt, ss_cold and ff_hot against the inductor's 8.1, 10.9 and 6.7.

With the 300 ohm feed and a 40 um pair, which settles the tank within the 120 ns record (the
400 ohm feed still drifted 0.36 dB at tt at 82 ns), the load showed the PNR's shape only at
ss_cold: its net conductance fell from 2.32 mS at rest, above the inductor's 1.99 mS, to 1.83 mS
at 0.5 V and rose again by 1.2 V. That load missed wake_isrr at ss_cold (see the note on
wake_isrr), and the wider replica switch that mends it makes the pair negative from rest at ss_cold
too. The kept load is therefore negative from rest at every corner (net 1.45, 1.37 and 2.42 mS
at tt, ss_cold and ff_hot) and its negative part shrinks as the swing grows, apart from a dip of
0.11 mS at ss_cold near 0.2 V. That is a
Q-enhanced load that limits its own swing, not a load that turns negative only at large swing,
so the specification's technique stands in the pending list.
