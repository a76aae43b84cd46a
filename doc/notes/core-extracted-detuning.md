# Mixer core: the drawn wiring detuned the tanks by 10 %

The first extraction of the drawn core put each tank node about 350 fF above the schematic,
counting the coupling between the two lines of a tank twice. The tune bench on the extracted
core then placed the tank at 2.18 GHz at tt with code 3 (2.44 GHz on the schematic) and at
2.20 GHz at ss_cold with code 0, below the band at every code there.

The cause is the tank lines, 12 um wide on m4 and m5 to keep each route under 0.3 ohm, whose
risers pass under the other line of the same tank (69 fF from TIP to TIN), and Magic's
parasitic under every MIM (about 0.1 fF per um2), which lands on the tank through the fixed and
coupling caps. The schematic had estimated 18 fF a side.

We shrank the fixed caps of both arrays from 22.3 to 17.7 um a side in the schematic and the
layout script together, and moved the code table to 2, 4 and 6. The tune bench on the extracted
core now gives 2.457, 2.443 and 2.457 GHz at ss_cold, tt and ff_hot.
