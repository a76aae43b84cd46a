# wake_isrr at ss_cold, 2.48 GHz: the buffers settled with a slow tank

On the extracted core gen gave 28.2 dB of rejection over the 20 ns after the wake at ss_cold
and 2.48 GHz, against 30 dB. The tank itself rejected the image by 44 to 55 dB over that time.
The outputs carried it: their f/4 fell from 72 to 17 mV between 21 and 40 ns while their mean
level, and so their duty cycle, drifted with a tank that grew from 150 to 300 mV over the same
time. At ss_cold the load was lossy at rest and needed tens of ns of swing to turn negative.

The replica's PMOS sleep switch sets part of the pair's overdrive, most at ss_cold. Widening it
gives the pair more strength at every corner and most at ss_cold:

| switch | wake_isrr, ss_cold, 2.48 GHz | ss_cold tank | large kick, ss_cold, code 0 |
|---|---|---|---|
| 12 um | 28.2 dB | 415 mV | 0.002 mV |
| 18 um (kept) | 30.5 dB | 550 mV | 0.37 mV |
| 24 um | 31.7 dB | 615 mV | 11.2 mV |

A 50 ohm cut of the fixed drop gave 28.7 dB. The 24 um switch met wake_isrr with more margin
but left 11.2 mV of the large kick after 20 ns, against 10 mV, so we kept 18 um. The margin on
wake_isrr at ss_cold is thin, and it and kick_large pull the load's strength at cold in opposite
directions.
