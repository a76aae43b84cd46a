# gen's output rejection was not converged at gear's 4 ps step

With gear integration (the configuration's method) and a 4 ps step, gen at tt, band centre,
read 44.64 dB of output rejection. At 8 and 12 ps it read 46.86 and 49.12 dB, while the tank's
rejection and the quadrature stayed within 0.4 dB. The f/4 line 45 dB below the tone at the
outputs is set by the buffers' edge timing at the 1 ps level, and gear damps those edges by an
amount that depends on the step. Gear at 2 ps and trapezoidal integration at 2 and 4 ps agree
within 0.07 dB, at 44.2 dB, so gear at 4 ps read 0.45 dB high.

The runs below are plain ngspice runs of the decks that `signoff sim` composes (the core
extracted, 120 ns, one thread, KLU for the trapezoidal runs, CPU seconds on the shared 8-core
machine). Each corner is at the band point named.

| corner | settings | isrr_db | quad_db | isrr_tank_db | wake_isrr_db | wake_ns | tone_mv | tank_mv | points | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.44 GHz | gear 2 ps | 44.20 | 45.32 | 49.42 | 34.20 | 11.99 | 1040 | 576.2 | 64819 | |
| tt, 2.44 GHz | trap 2 ps | 44.15 | 45.34 | 49.41 | 34.20 | 11.99 | 1040 | 576.2 | 64819 | 456 |
| tt, 2.44 GHz | trap 4 ps | 44.22 | 45.32 | 49.42 | 34.18 | 11.99 | 1039 | 576.1 | 34371 | |
| tt, 2.44 GHz | gear 4 ps (before) | 44.64 | 45.27 | 49.45 | 34.58 | 12.30 | 1039 | 575.7 | 34371 | 322 |
| tt, 2.44 GHz | trap 6 ps (chosen) | 44.44 | 45.29 | 49.43 | 34.58 | 12.30 | 1039 | 575.9 | 24222 | 191 |
| tt, 2.44 GHz | trap 8 ps | 44.76 | 45.29 | 49.45 | 34.58 | 12.30 | 1038 | 575.8 | 21098 | 169 |
| tt, 2.44 GHz | trap 10 ps, trtol 1 | 45.04 | 45.26 | 49.59 | 34.62 | 12.30 | 1038 | 575.7 | 20897 | 204 |
| tt, 2.44 GHz | gear 8 ps | 46.86 | 45.09 | 49.55 | 34.65 | 12.30 | 1037 | 571.9 | 20487 | |
| ss_cold, 2.48 GHz | trap 4 ps | 37.23 | 31.72 | 55.88 | 30.66 | 20.26 | 739.2 | 554.9 | 34142 | 238 |
| ss_cold, 2.48 GHz | gear 4 ps (before) | 36.57 | 31.70 | 55.78 | 30.54 | 20.26 | 738.7 | 550.4 | 34142 | |
| ss_cold, 2.48 GHz | trap 6 ps (chosen) | 36.99 | 31.71 | 55.85 | 30.63 | 20.26 | 738.7 | 553.1 | 24619 | 164 |
| ss_cold, 2.48 GHz | trap 8 ps | 36.74 | 31.69 | 55.81 | 30.61 | 20.26 | 738.0 | 550.5 | 19858 | 163 |
| ss_hot, 2.48 GHz | trap 4 ps | 26.00 | 22.06 | 52.99 | 27.92 | 82.26 | 30.70 | 150.9 | 34142 | 237 |
| ss_hot, 2.48 GHz | gear 4 ps (before) | 26.41 | 22.35 | 52.99 | 28.47 | 81.35 | 30.37 | 150.5 | 34142 | |
| ss_hot, 2.48 GHz | trap 6 ps (chosen) | 26.13 | 22.16 | 52.99 | 28.06 | 81.96 | 30.57 | 150.7 | 24619 | 162 |

We take trapezoidal integration at 2 ps (tt) and 4 ps (ss_cold, ss_hot) as the reference and hold
every rejection and quadrature figure within 0.3 dB of it. Trapezoidal integration at 6 ps does
that at every corner (44.44 against 44.15 dB at tt, 36.99 against 37.23 dB at ss_cold, 26.13
against 26.00 dB at ss_hot), and 8 ps does not (0.61 dB at tt). A tighter truncation tolerance at
a longer step (trtol 1, 10 ps) was slower and further off. The wake instant is found on a grid of
a quarter of an f/4 period (0.31 ns), so wake_ns and the wake window's rejection move in steps of
that grid when the envelope moves slightly (11.99 or 12.30 ns at tt).

KLU is set in each deck that uses it (gen, core and kick; gen_coupled runs a copy of gen's deck) and not in the
configuration, because it breaks `.noise`. It gives the same figures as ngspice's default sparse
solver, about 16 % faster (163 against 193 s at ss_cold, trap 8 ps). No trapezoidal ringing shows
in the records: the tank's spurs and the supply current agree with the reference runs.

## Kick bench

With input static the kick bench's step is set by its 5 ps maximum alone, so it took as long as
a gen run of the same length. Its residuals (tt and ss_cold, code 0) are:

| corner | settings | small_mv | large_mv | points | CPU s |
|---|---|---|---|---|---|
| tt | trap 2.5 ps (reference) | 0.002460 | 0.8554 | 36038 | 178 |
| tt | gear 5 ps (before) | 0.002459 | 0.889 | 18039 | 128 |
| tt | trap 10 ps (chosen) | 0.002459 | 0.9311 | 9048 | 54 |
| tt | trap 20 ps | 0.002457 | 1.02 | 4571 | 30 |
| ss_cold | trap 2.5 ps (reference) | 0.005571 | 0.3719 | 36038 | 190 |
| ss_cold | trap 10 ps (chosen) | 0.005538 | 0.3859 | 9048 | 46 |

The large kick's residual is the tail of a ring that decays with a time constant of about 3.4 ns,
so a small error in the damping grows over the 20 ns before the window. Trapezoidal integration
adds no damping and reads high, which is the safe side for a stability row, and at 10 ps it stays
within 10 % of the reference. Gear would hide a slowly decaying ring as its step grows.
