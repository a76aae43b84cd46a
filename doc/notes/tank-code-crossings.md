# Tank code table: out of band where the MIM corner opposes the transistors

The code table picks the cap code from the transistor process alone (0 at ss, 3 at tt, 6 at ff).
At the locked corners the MIM corner moves with the transistors (high with ss, low with ff), so
the table holds there. At the crossings, where the passives are set against the transistors, the
tune bench puts the tank well outside the band at the table's code:

| crossing | table code | centre at that code | centre at the nearest code |
|---|---|---|---|
| ss, low MIM, every supply and temperature | 0 | 2.697 to 2.718 GHz | 2.443 to 2.460 GHz (code 5) |
| ff, high MIM, every supply and temperature | 6 | 2.158 to 2.168 GHz | 2.464 to 2.477 GHz (code 0) |

The tank's centre follows the MIM corner and hardly the transistors. At code 0 the tune bench gives:

| transistors | high MIM, -40 C, 1.62 V | low MIM, 85 C, 1.98 V |
|---|---|---|
| ss | 2.452 GHz (ss_cold) | 2.718 GHz (ss_hot_1v98_low_rc) |
| ff | 2.464 GHz (ff_cold_1v62_high_rc) | 2.729 GHz (ff_hot) |

The transistor corner moves the centre by 11 to 12 MHz, and supply and temperature by under
25 MHz, so nearly all of the 250 MHz between the columns is the MIM corner. The array's range is
wide enough at every crossing, and only the choice of code is wrong.

In the whole generator (gen at 2.44 GHz, ss_cold_1v62_low_rc) the table's code 0 gives 176 mV of
tone, below the 250 mV of the tone row, and a 40.9 ns wake. Code 5 gives 263 mV and 39.7 ns. Both
codes still miss isrr and tank_swing there, but so does tt on the same design (27.8 dB and 180 mV),
because the load with its centre-tap feed has a loaded Q of 3.2 at tt. That part is not a
crossing case and is left to the load's redesign.

## Fix

The code table is now keyed by the MIM corner (`mim`, which defaults to the process index at the
locked corners and is set apart at the crossings): code 2 for high MIM, 4 for typical and 6 for
low, from the tune bench on the extracted core. The crossing sweep at commit 2c71bf7 then puts the tank within
the band at the table's code at all eight crossings (2.454 to 2.459 GHz with low MIM and 2.456 to
2.462 GHz with high MIM). A part's MIM corner is not known in use, so the code must come from a
trim at test or a MIM monitor on the wafer.

## Fast transistors after the LO coupling and the differential buffers

With the LO coupling and the differential buffers (design of 00584cf) the transistor corner moves
the tank's centre by more than before. At ff_hot the MIM corner's code 6 centred the tank at
2.490 GHz (tune bench, `make datasheet-runs` at 00584cf), and `make crossings` at d48e8d8 put the
four crossings of fast transistors with high MIM at 2.488 to 2.492 GHz with code 2, all outside
the band. The ss crossings with low MIM stayed inside it with code 6. Set beside each other at
the same MIM corner, fast transistors sit 20 to 35 MHz above slow ones, most of a step.

The table now takes one code more for fast transistors (`benches/parts/code.sp`). The crossing
sweep at 9815290 then centres the tank at 2.439 to 2.442 GHz at the fast, high-MIM crossings
(code 3) and at 2.469 to 2.472 GHz at the slow, low-MIM ones (code 6), and ff_hot takes code 7
(2.455 GHz). At ff_hot the rows barely move with the code: gen at code 7 gives 40.4 to 40.7 dB of
output rejection over the three band points against 40.6 to 40.8 dB at code 6, because the
tank's Q there is near 5 and the buffers' fold of 5f/4 sets the figure.
