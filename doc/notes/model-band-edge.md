# Model: the output's f/4 at the top of the band is not the tank's

The model agrees with gen at tt, band centre (46.1 against 44.6 dB of output rejection), but
across the band it stays at 45 to 46 dB while the transistors fall toward 2.48 GHz at every
corner: 41.1 dB at tt, 40.5 dB at ff_hot and 36.6 dB at ss_cold (`make datasheet-runs`,
aeac78c).

We read the I tank and I output of the ss_cold and tt records at 2.40 and 2.48 GHz over gen's
final window:

| corner, output | tank f/4, differential | tank f/4, common mode | tank f/2, common mode | tank 5f/4 | output f/4 |
|---|---|---|---|---|---|
| ss_cold, 2.40 GHz | -60.5 dBc | -74.6 dB | 1.3 mV | -41.1 dBc | -47.0 dBc |
| ss_cold, 2.48 GHz | -58.8 dBc | -67.4 dB | 0.8 mV | -40.4 dBc | -37.5 dBc |
| tt, 2.48 GHz | -54.2 dBc | -64.7 dB | 0.9 mV | -37.0 dBc | -41.8 dBc |

Levels are against the tank's differential 3f/4. At ss_cold and 2.48 GHz the output's f/4 is
3 dB above the tank's 5f/4, so neither the tank's own f/4 nor the buffers' fold of its 5f/4
(about half, as a limiter folds) accounts for it, and the tanks' common-mode f/2, which a
single-ended limiter could mix with 3f/4, is below 1.3 mV. Each output pin carries its own f/4
(-36.1 and -39.1 dBc at ss_cold, 2.48 GHz), so it is made in or around the buffers. The supply
and the buffers' own self-bias were not probed.

Not fixed. The model takes each buffer as a memoryless limiter of its tank pin, which cannot
make such a line, and the buffer bench at ss_cold already folds -33.2 dBc out of -32 dBc in,
more than any such limiter can. The model's agreement row is at tt, band centre, where it holds;
the datasheet gives the model's curves across the band beside the transistors' and says that
the model is optimistic there.
