# The ss_cold tank still creeps at the end of gen's record

At ss_cold, band centre, gen's tank swing is 573 mV over its final window (100 to 120 ns) and
610 mV at 250 ns (`make gen-long`), 0.53 dB apart, while every locked figure agrees within
0.25 dB between the two records. The own drift row (0.155 dB across the final window) passes.

A 250 ns run of the same deck at ss_cold with the bias lines probed (2026-12-21, extracted core,
the design of 5958b46) gives, as means over one f/4 period:

| time after start | VBP | VGM | centre tap | I pair gate | tank swing |
|---|---|---|---|---|---|
| 20 ns | 0.144 V | 1.042 V | 1.409 V | 0.078 V | 147 mV |
| 60 ns | 0.164 V | 1.240 V | 1.236 V | 0.148 V | 455 mV |
| 120 ns | 0.172 V | 1.249 V | 1.184 V | 0.168 V | 581 mV |
| 248 ns | 0.173 V | 1.249 V | 1.172 V | 0.173 V | 610 mV |

VGM and the tails have settled by 80 ns. VBP and, behind it, the pairs' gates rise with a time
constant of about 40 ns, and the tank's level falls and its swing grows with them. At ss_cold
VBP sits only 0.17 V above ground, so the replica's current sink (XMIR, L = 1 um) has 0.17 V
across it. That may be why the line's last percent is slow, but its operating region was not
read. The bias bench's settling
figure (the slowest line within 1 % in 27 ns) does not show this tail.

Attempts so far: the gen record went from 82 to 120 ns so that the drift row holds; the feed
resistor was chosen at 300 ohm among 96 to 600 ohm partly for its settling (the note on the
centre-tap feed). A faster VBP line at cold (more headroom for the sink, or a wake pulse that
also covers VBP) has not been tried, because it moves the wake and kick figures at ss_cold,
which have the least margin. The agreement stays listed.
