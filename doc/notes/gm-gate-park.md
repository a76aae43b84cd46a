# Gm gates parked at VSS in sleep

VGM was clamped to VSS in sleep. At the wake the divider's outputs fall by about 0.5 V from VDD
to their running level and pull the Gm gates down through their 0.25 pF caps, so the gates
started 0.4 V below ground while VGM itself came up from 0 V. At ss_hot, 2.40 GHz (cd96ac2,
probe run) the Gm tails sat at 24 to 75 mV from EN + 1 to EN + 10 ns, IDD was 6 mA against 17.8 mA, and the
Gm gates' mean reached 1 % of its level 62 ns after EN.

VGM is now parked at VDD in sleep, with the replica opened and the tails off. The divider's fall
then brings the gates to near their running level, and the replica pulls VGM the rest of the way.
The same run gives tails of 313 mV at EN + 10 ns and the gates' mean within 1 % by 38 ns.

The switch that opens the replica took three tries:

| switch | VGM at tt | sleep current of the bias block, ff_hot |
|---|---|---|
| none (clamp to VSS) | 1.193 V | 0.632 uA |
| NMOS in the replica's drain, gate on ENA | 35 mV high at ss_hot (0.37 V of V_GS) | |
| PMOS 10/0.15, body on VDD, with a 2 um park switch | 1.202 V | 0.948 uA |
| PMOS 10/0.5, body on VDD | 1.486 V | 0.633 uA |
| PMOS 10/0.18, body on VDD, 0.42 um park switch | 1.218 V | 0.633 uA |
| PMOS 10/0.18, body on VGM, 0.42 um park switch (kept) | 1.203 V | 0.633 uA |

At L = 0.5 the body effect, with the source near 1.2 V, left the switch too weak and the replica
ran in triode. With its body on VGM the switch costs 10 mV of VGM and no sleep current. The
narrow park switch moves VGM little during a short sleep, so the gates need no more time after
a 1 ns sleep than after a long one at tt and ff_hot.

Parking the gates high has a price in sleep. With the Gm devices on, their sources sit near
VDD - V_T and the 1600 um of Gm tails, their gates at VSS, leak across that voltage. The pd bench
at ff_hot reads 5.50 uA against 2.42 uA with VGM clamped to VSS, the one change between two runs
on 9f75838's netlist. A source follower from VDD, which parks VGM one V_GS lower, gave 3.43 uA
in the same bench; we kept VDD, because the follower's V_GS grows at ss, where the gates need to
start highest, and we did not simulate its wake. The pd row's 10 uA still holds.

After a sleep of 1 to 6 ns VGM comes up more slowly than from a long sleep at ss: 13.9 against
7.2 ns at ss_hot and 19.8 against 17.7 ns at ss_cold to 1 % (bias bench, 27d1652). The divider's
outputs rise by 0.5 V in the sleep and fall again at the wake, and the Gm gates carry both steps
into VGM through their 5 kOhm. The 2 um park switch gave the same 13.9 against 7.2 ns at ss_hot,
so the park switch's strength does not set it. gen after those sleeps wakes faster and with more
rejection than from a long sleep (doc/wake.md), and the pending list holds the line's time.
