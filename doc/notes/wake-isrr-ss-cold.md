# wake_isrr at ss_cold, 2.48 GHz: the buffers settled with a slow tank

On the extracted core gen gave 28.2 dB of rejection over the 20 ns after the wake at ss_cold
and 2.48 GHz, against 30 dB. The tank itself rejected the image by 44 to 55 dB over that time.
The outputs carried it: their f/4 fell from 72 to 17 mV between 21 and 40 ns while their mean
level, and so their duty cycle, drifted with a tank that grew from 150 to 300 mV over the same
time. At ss_cold the load was lossy at rest and needed tens of ns of swing to turn negative.

The replica's PMOS sleep switch sets part of the pair's overdrive, most at ss_cold. Widening it
from 12 to 24 um gives the pair more strength at every corner and most at ss_cold. The ss_cold
tank then reached 615 mV and wake_isrr 31.7 dB at 2.48 GHz. A 50 ohm cut of the fixed drop
gave 28.7 dB, and an 18 um switch 30.5 dB.
