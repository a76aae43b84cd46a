# Release order of the wake clamps

The wake pulse drives pull-ups from PRE_B (active low) and the clamp switches from PULSE, its inverse. At the end of the pulse PRE_B rises first and PULSE falls one gate later.

## What failed

The PMIR clamp switch was first driven from PRE_B, while the PMIR pull-down was driven from PULSE. At the end of the pulse the clamp let go while the pull-down was still on, and PMIR fell to 0.33 V against a final value of 0.67 V at tt. Every PMOS mirror then overdrove its line, and NB_GC overshot by 10 %.

The pull-ups were first drawn at L=0.15. Their leakage with the gate at VDD took the sleep current to 1.3 uA at ff_hot.

## Fix

The PMIR clamp switch is now driven by PRE_B2, a second inverter after PULSE, so the clamp lets go after the pull-down has stopped. The NAND was widened to 4 um, because PRE_B drives about 0.4 pF of pull-up gates. The pull-ups now use L=0.5, and the sleep current at ff_hot is 0.15 uA.
