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

## With the settled load and the drawn core

The load now enhances Q from rest (the note on the centre-tap feed), so the plan's reason for
500 mV no longer holds, but the own row stays. On the extracted core gen gives 576 mV at tt,
573 mV at ss_cold and 380 mV at ff_hot at band centre. The divider bench, now loaded by the drawn
core, shows why the drive is short: 140 mV of f/4 at the Gm gates against the plan's 0.2 V (the
note on the divider's load in the core).

- Second attempt: the divider output stage's second-pole resistors at 0.6 kOhm instead of
  1.2 kOhm. The f/4 at the Gm gates rose from 140 to 159 mV at tt (HD3 -26.4 dBc), 1.1 dB. We
  did not keep it, because it closes less than a third of the gap at ff_hot.
- Third attempt, on the model fitted at each corner (`make model-codes`): the tank swing at band
  centre against the divider's f/4 scaled by 1.0, 1.2, 1.4 and 1.6. At ff_hot it gives 334, 391,
  439 and 485 mV, so even 60 % more f/4, about 0.22 V at the gates and 4 dB more than the divider
  gives, leaves ff_hot short. The inductor's Q of 6.5 at 85 C and the load's Q of 7.9 at swing
  set the limit; the rejection stays at 44 to 46 dB throughout.

The row stays printed as unmet with its best figure, 380 mV at ff_hot.

## With a load bias that follows the inductor

Fourth attempt: the load's bias now makes the pair stronger at hot as the inductor's loss rises
(the note on the load's strength tracking). In the full signoff run of 63c51d9 on the extracted
core, the tank at band centre swings 479.5 mV at tt, 702.7 mV at ss_cold, 371.5 mV at ss_hot and
273.1 mV at ff_hot, against 483, 686, 278 and 287 mV before. ss_hot gained 2.5 dB and ff_hot
lost 0.4 dB.

At ff and 85 C the load bench with an ideal offset on VBP found no bias that gives the pair more
than 20 % of the inductor's loss at rest, or any negative share at 0.6 V. A weaker pair lowers
the tanks' rest level until the quads load them, and a stronger one is a triode resistor. With
this load, ff_hot cannot reach 500 mV. Four attempts are now recorded, and we ask for tank_swing
to be marked out of reach at ff_hot and ss_hot, with best figures of 380 mV (ff_hot) and
371.5 mV (ss_hot). At tt the settled tank is 509.7 mV in a 250 ns run with a bias 4 % stronger
than the kept one.
