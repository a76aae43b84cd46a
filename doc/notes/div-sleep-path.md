# Sleep current through the master track pair

The first sleep state used one header and pulldown, on the master N output only, with every other load tied to VDD.

## What failed

The operating point in sleep drew 161 uA. With the tails off, the slave outputs sat at VDD through their loads, which held both devices of the master track pair on. Current ran from the MIP load through the track pair into MIN and out through the pulldown.

## Fix

The slave outputs now sleep as well. MIN, MQP and MQN have headers driven by ENB and are pulled low, and only MIP keeps its load. With the slave outputs low the master track pair is off, and the hold pair is cut by MIN. Sleep current fell to 5 nA at tt.
