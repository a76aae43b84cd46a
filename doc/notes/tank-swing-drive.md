# Tank swing: more divider drive pushes ss_cold onto the upper branch

At band centre the tanks swing 406 mV at tt and 263 mV at ff_hot, short of the 500 mV that the
plan gives as the operating swing. The load's Q passes the inductor's own only above about
0.6 V at tt, so the mixer's drive is short by about 1.5 times.

We raised the tail of each divider output stage from 20 to 30 units (f/4 at the Gm gates up by
about half, 0.5 mA more). The whole generator at band centre then gave:

| corner | tank swing | rejection | quad headroom |
|---|---|---|---|
| tt | 747 mV | 37.3 dB | 93 mV |
| ss_cold | 1158 mV | 38.0 dB | -163 mV |
| ff_hot | 394 mV | 34.4 dB | 386 mV |

The swing at tt reached its target, but ff_hot stayed short, and at ss_cold the load jumped to
its upper branch (see the note on the load's strength at cold), where the quads lose their
headroom again. We kept the 20-unit stages. The swing needs a load whose strength does not
grow at cold before the drive can rise.
