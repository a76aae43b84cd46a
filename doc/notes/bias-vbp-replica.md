# VBP replica sink and sleep level

VBP is the gate of a 1/32 replica of the load pair (WR = 2 um in triode under a WD = 3.6 um diode), with I_R = 62.5 uA sunk from IBIAS. It sits at 0.51 V at tt, 0.19 V at ss_cold and 0.84 V at ff_hot.

## What failed

- VBP was parked at VSS in sleep, closer to its running value than the level it floats to. The replica diode then conducted into the clamp, and the sleep current rose to 99 uA at ss_cold and 186 uA at tt. VBP is again left to float up in sleep (1.27 V at ss_cold, 1.73 V at tt) and is pulled down during the wake pulse.
- The sink was drawn at L=0.5 to keep the IBIAS pad light, scaled by width from the L=1 reference. It carried 41 to 49 uA instead of 62.5 uA. It is now 2.5 reference units (W=12.5 L=1) and carries 62.4 to 65.7 uA.

## Still open

VBP and the PNR gate nodes take 31 to 68 ns to settle. The 62.5 uA sink slews 3 pF of gate nodes, and the 4 kOhm by 0.75 pF at each gate is a 3 ns time constant that the bias cannot hide.
