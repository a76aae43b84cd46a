# PNR load: replica current must match the pair's

The load bench first ran the pair at 2 mA per side while the VBP replica was still sized for
1.5 mA (1/32 of the pair at 47 uA). The pair then sat deeper in its rest point than the replica,
and the load's own conductance at rest fell to 0.17 mS per side, with 0.03 mS at 0.2 V of swing.
That is a load a few percent from oscillating.

The rest conductance of the pair, k(V_ov - 2 V_SD), moves by about 70 mS per volt of overdrive
at tt, so a 25 % error in the replica's current is enough to cancel the whole inductor loss.

We now sink 62.5 uA from the replica, exactly 1/32 of the 2 mA that each side of the pair
carries. The load bench then gives 3.3 mS at rest, 1.7 mS at its minimum and a loaded Q of 12
at 0.6 V of swing at tt, on a single branch.
