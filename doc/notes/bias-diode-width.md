# NB line diode width

Every NB line is set by NMOS diodes fed from the PMOS mirror, and the tails that use the line run the unit device (nfet_01v8, W=5 L=0.5) with its drain at 0.25 V. Each diode finger is a separate single-finger device, narrowed to 4.54 um so that the unit at 0.25 V carries the same current as the diode at its own V_GS.

## Results

The unit probe on NB_GC carries 25.2 uA at tt, 23.8 uA at ss_cold and 26.2 uA at ff_hot, all within 5 % of 25 uA. The replica tail (GM_TAIL) sits at 0.247 V, 0.224 V and 0.268 V.

## What failed

- The second cut first built the NB_GC diode as one device with nf=6. The unit then carried only 21.3 uA at ss_cold. The model gives a multi-finger device more current per finger than the single-finger unit at the same bias (3 % at tt, 9.5 % at ss_cold, 0.6 % at ff_hot), so a diode drawn with nf fingers runs at a lower V_GS. The diodes are now single-finger devices, matched to the unit as the spec defines it.
- A series resistor between the line and the diode drain was tried, to hold the diode drain near 0.25 V. The drain followed the line voltage and the resistor tempco, from 0.20 V at ff_hot to 0.34 V at ss_cold, and the unit at ss_cold still carried only 20.9 uA. It was dropped.
- The NMOS copy that feeds PMIR lost about 5 % at ss_cold, because PMIR sat near 0.3 V there while the reference diode sits at 0.8 V. The reference and its copy now use L=1, and the PMOS master is 12 um wide per 25 uA so that PMIR stays at 0.37 V. A PMOS master at L=0.75 was 1.5 % more accurate but put about 2 pF of gates on PMIR, which was too slow to wake.

## Note for the mixer

The bench also prints tail_finger_ua, the current per finger of a multi-finger tail as drawn in the Gilbert cell. It is 26.1 uA at tt, 25.9 uA at ss_cold and 26.2 uA at ff_hot, about 4 % above the unit at tt and 9 % above it at ss_cold, for the model reason above. The split tails therefore run at about 8.3 mA in all, not 8 mA.
