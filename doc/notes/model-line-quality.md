# Model: the small lines saw the loaded Q of the swing

With the differential buffers and the AC-coupled LO in place, the model bench at tt missed
model_agree: the model gave 47.35 dB of output rejection against gen's 44.26 dB, 3.08 dB apart
against the row's 3 dB (whole `signoff run` on the design of 855a8c9, extracted core).

## Cause

The model ran every line of the tank through one parallel resonance with the loaded Q at the
operating swing, 10.2 at tt. That Q belongs to the large 3f/4 tone, whose describing-function
conductance the load bench measures. A small tone at another frequency (the image at f/4 and the
5f/4 that the buffers fold onto it) sees the load's incremental conductance averaged over the
3f/4 cycle instead. For a memoryless load that is G + (A/2) dG/dA, and since the load's net
conductance grows with swing (epsilon -0.59 at 0.6 V at tt), the small lines see more loss than
the swing does. The model's tank rejection read 50.15 dB against gen's 48.91 dB, and its tank
5f/4 -37.8 dBc against -35.0 dBc.

## Fix

`model.line_quality` gives every line but 3f/4 a Q of Q / (1 - epsilon / 2), with epsilon = d ln Q
/ d ln A taken from the load bench's table of Q against swing at the operating swing. The model
bench at tt (`signoff sim signoff/catsy.toml model --corner tt`, design of 855a8c9 with this
change) then gave a tank rejection of 48.73 dB against gen's 48.91 dB, an output rejection of
45.93 dB against 44.26 dB, and isrr_err_db 1.66 dB. The tests check the closed form, that a
falling Q raises the tank's image by 20 log(1 - epsilon / 2), and that a short table fails.
