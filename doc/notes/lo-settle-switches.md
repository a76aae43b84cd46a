# LO coupling offset at the wake

Each quad gate is AC-coupled through 0.8 pF and biased at VDD through 5 kOhm. While the LO pins
stand still, the caps charge to the pins' static levels, P low and N high. When the LO starts,
each pair's gates carry half of that 0.5 V difference as an offset that decays with about 5 ns
at tt and 7 ns at ss_hot. The offset skews the quads' duty cycle, so f/4 passes straight to the
tank, and it set the rejection over the wake window. On cd96ac2 at ff_hot, 2.40 GHz, the I
gates' offset was 148, 52, 18 and 6 mV over the 5 ns windows after EN (LO started 2 ns before
EN), and wake_isrr read 31.7 dB, 31.1 dB with the LO started at EN.

We tried three ways to shorten the time constant, each in probe runs of gen at 2.40 GHz with the
Gm gates parked high (cd96ac2, extracted core with the extra devices added to its netlist):

| change | ss_hot | ff_hot | ff_hot, LO at EN | running tank, ff_hot |
|---|---|---|---|---|
| none | 31.4 dB | 33.2 dB | 32.2 dB | 296 mV |
| 2 kOhm bias resistors | 34.2 dB | 34.2 dB | 34.7 dB | 280 mV |
| 1 kOhm and a PMOS switch beside each, closed during the 3 ns wake pulse | 32.0 dB | 34.3 dB | 33.7 dB | 295 mV |
| a 3 um PMOS beside each, closed for its own 10 ns window | 34.6 dB | 34.5 dB | 34.6 dB | 295 mV |

The 2 kOhm resistors load the LO at every instant and cost 0.5 dB of tank swing, which the
tank_swing row cannot spare. The wake pulse ends before the offset has gone. We kept the
switches on their own window (LOSETB, from a second timer in the bias block), which leaves the
running circuit as it was. With a 3 um switch the gates settle with about 1 ns, still longer than
the LO's 0.62 ns period, so they settle to the LO's mean. The window lasts 10 ns at ff_hot and
20 ns at ss_cold, so an LO that starts up to 5 ns after EN is also settled by the end of it.

The switches are not free while running. Their drains and wiring add about 5 fF to each gate
line, and the LO at the quad gates falls from 338.7 to 332.5 mV at tt, band centre, with the
settled tank from 502.5 to 494.7 mV (gen for 250 ns, cd96ac2 against 6224b25). The tank_swing
row, which was already missed, moves further off by that much.
