# LO and coupling tolerances at ss_cold

The whole generator with the core extracted at ss_cold, from `make tolerances` on 00584cf, written by scripts/tolerances_table.py. Each change is one run at one band edge with everything else as in gen. The coupling runs use the bench gen_coupled, which adds to a copy of gen's deck a coupling of each half of the I inductor to the same half of the Q inductor. A cell gives the figure and whether the locked row holds it.

### fvco 3.2 GHz (output 2.4 GHz)

| change | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) | quad_tank_db |
|---|---|---|---|---|---|---|---|
| today's LO, no coupling | 53.16 met | 50.02 met | 936.9 met | 12.81 met | 35.22 met | 0.08492 met | 47.04 |
| LO duty 49 % | 37.44 met | 50.19 met | 936.9 met | 12.81 met | 34.81 met | 0.08585 met | 37.41 |
| LO duty 51 % | 40.9 met | 49.53 met | 936.8 met | 13.12 met | 33.89 met | 0.08711 met | 37.11 |
| LO offset, P over N 10 mV | 53.46 met | 49.85 met | 936.9 met | 12.81 met | 35.13 met | 0.08491 met | 47.15 |
| LO offset, P over N -10 mV | 52.86 met | 50.21 met | 936.9 met | 12.81 met | 35.31 met | 0.08494 met | 46.93 |
| LO common mode 50 mV | 53.37 met | 50.16 met | 936.9 met | 12.81 met | 35.24 met | 0.08419 met | 47.15 |
| LO common mode -50 mV | 52.99 met | 49.86 met | 936.9 met | 12.81 met | 35.21 met | 0.08576 met | 46.93 |
| K between the tank inductors 0 % | 53.16 met | 50.02 met | 936.9 met | 12.81 met | 35.22 met | 0.08492 met | 47.04 |
| K between the tank inductors 0.1 % | 42.78 met | 49.93 met | 936.8 met | 13.12 met | 33.95 met | 0.08631 met | 37.06 |
| K between the tank inductors 0.3 % | 35.19 met | 49.7 met | 936.8 met | 13.12 met | 33.82 met | 0.08916 met | 29.57 |
| K between the tank inductors 1 % | 25.47 missed | 48.75 met | 936.7 met | 13.12 met | 33.39 met | 0.1003 met | 19.97 |
| K between the tank inductors -0.1 % | 50.86 met | 50.1 met | 936.9 met | 12.81 met | 35.15 met | 0.08478 met | 45.74 |
| K between the tank inductors -0.3 % | 37.73 met | 50.27 met | 936.9 met | 12.81 met | 35.03 met | 0.0877 met | 32.27 |
| K between the tank inductors -1 % | 26.26 missed | 50.56 met | 936.7 met | 12.81 met | 34.57 met | 0.09895 met | 20.77 |

### fvco 3.3067 GHz (output 2.48 GHz)

| change | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) | quad_tank_db |
|---|---|---|---|---|---|---|---|
| today's LO, no coupling | 46.83 met | 42.67 met | 930.3 met | 13 met | 34.34 met | 0.08706 met | 45.1 |
| LO duty 49 % | 39.94 met | 42.65 met | 930.3 met | 13 met | 33.84 met | 0.08914 met | 38.78 |
| LO duty 51 % | 60.64 met | 42.82 met | 930.3 met | 13.31 met | 34.02 met | 0.09037 met | 39.07 |
| LO offset, P over N 10 mV | 47.02 met | 42.61 met | 930.3 met | 13 met | 34.29 met | 0.08703 met | 45.25 |
| LO offset, P over N -10 mV | 46.64 met | 42.74 met | 930.3 met | 13 met | 34.39 met | 0.08705 met | 44.94 |
| LO common mode 50 mV | 46.93 met | 42.57 met | 930.3 met | 13 met | 34.44 met | 0.08594 met | 45.18 |
| LO common mode -50 mV | 46.74 met | 42.78 met | 930.3 met | 13 met | 34.24 met | 0.08828 met | 45.01 |
| K between the tank inductors 0 % | 46.83 met | 42.67 met | 930.3 met | 13 met | 34.34 met | 0.08706 met | 45.1 |
| K between the tank inductors 0.1 % | 59.79 met | 42.7 met | 930.3 met | 13 met | 34.41 met | 0.08922 met | 39.19 |
| K between the tank inductors 0.3 % | 44.36 met | 42.76 met | 930.3 met | 13.31 met | 33.95 met | 0.09374 met | 31.28 |
| K between the tank inductors 1 % | 30.1 met | 42.97 met | 930.1 met | 13.61 met | 35.72 met | 0.1107 met | 21.05 |
| K between the tank inductors -0.1 % | 41.85 met | 42.64 met | 930.3 met | 13 met | 34.27 met | 0.0877 met | 40.52 |
| K between the tank inductors -0.3 % | 36.39 met | 42.58 met | 930.2 met | 13 met | 34.14 met | 0.09213 met | 31.89 |
| K between the tank inductors -1 % | 27.88 missed | 42.39 met | 930.1 met | 13 met | 33.63 met | 0.1087 met | 21.27 |

### Mismatch, 20 samples, fvco 3.3067 GHz

| figure | worst | sample | least | greatest |
|---|---|---|---|---|
| quad_db (main, at least 30 dB) | 29.76 missed | 17 | 29.76 | 57.3 |
| isrr_db (isrr, at least 30 dB) | 41.53 met | 6 | 41.53 | 43.71 |

