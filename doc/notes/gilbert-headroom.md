# Gilbert cell: quads too narrow for 1 mA a side

With the tails raised to 1 mA a side, the first cut kept 8 um quad devices and 20 um Gm devices.
The quads then needed about 1.2 V of gate-source voltage, the quad sources sat near 0.44 V and
the Gm pair had under 0.25 V across it at tt. The Gm pair ran in triode and the tank reached only
0.23 V peak differential with 0.3 V of f/4 at the source.

We widened the quads to 20 um and the Gm pair to 40 um (25 uA per um), and cut the degeneration
to 50 ohm, because the tank rejects the Gm's third-order image by 30 dB anyway. The quad sources
now sit near 0.55 V at tt and the same input gives 0.48 V at the tank.
