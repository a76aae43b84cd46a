# Divider: the drawn core loads the f/4 lines more than the bench did

The model's first fit took the divider's f/4 from the divider bench, whose outputs drove eight
schematic Gm inputs and 20 fF of estimated wire. It gave 279 mV peak differential at the Gm
gates, and the model put the tank at 790 mV where gen gave 576 mV at tt, band centre.

A gen run at tt with the Gm gates and the I4 port probed (60 ns, extracted core) showed 198 mV at
I4 and 151 mV at the gates of XGA, HD3 -27.8 dBc. The drawn core's f/4 lines, coupling MIMs and
gate wiring load the divider's output stage far more than the estimate, and its second pole
(1.2 kOhm into the lines) now sits well below f/4.

Fix: the divider bench now drives the extracted core itself, with its bias and its tanks held at
their running level, and reads the f/4 at the core's Gm gates. At tt it gives 140 mV, HD3
-27.6 dBc and an I/Q error of 2.6 degrees (0.02 degrees with the old load), because the I and Q
f/4 lines of the drawn core differ. With that fit the model's tank is 515 mV against gen's
576 mV, and its output rejection 46.1 dB against 44.6 dB. The circuit was not changed. The plan
budgets 0.2 V at the Gm gates, so the mixers run on about 3 dB less drive than planned, which is
part of why the tank swing stays below the own row's 500 mV at ff_hot.
