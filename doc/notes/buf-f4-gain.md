# Buffer: more gain at f/4 than at 3f/4

The first buffer took one tank side into two pseudo-NMOS stages and two inverters. In gen on the extracted core at ss_cold, 2.48 GHz, it did not limit: the pins reached 1.35 V of 1.62 V with 40 % duty, and the tank's own f/4 (-58.8 dBc of its 3f/4) left the pins at -37.5 dBc. The output rejection fell to 36.6 dB while the tanks gave 55.8 dB. At ss_hot, 2.48 GHz, the tank held only 150 mV peak differential and the buffers gave 30 mV of tone, so tone, rejection, quadrature and wake all failed.

## Cause

Each gain stage has its output pole below 3f/4 at the slow corners, so in its linear region it gives f/4 up to three times the gain of 3f/4. The old chain stayed linear at ss_cold and amplified the tank's f/4 by 21 dB more than 3f/4. A limiting stage does not remove this by itself. A hard limiter that settles to a rail each half period passes a weak f/4 6 dB below the 3f/4 ratio, but a stage whose output does not settle acts as a limiter followed by a low-pass. We measured this on the chain probe at ss_hot (2.48 GHz, 150 mV tank): the first slicer drove a 12 um inverter from 12 um and swung only 0.15 V to 1.41 V, and it lifted f/4 against 3f/4 by 5.3 dB. With a 38 kohm slicer resistor the lift was 7.5 dB.

## Fix

- Both tank sides drive a pseudo-differential first stage, so the buffer sees the differential tank signal only, and the tank's common-mode f/2 and f/4 meet the footers.
- The second stage's footer is bypassed by 250 fF, so its gain rises from f/4 to 3f/4.
- The second stage is AC-coupled into a slicer, an inverter self-biased at its own switching point through 9.5 kohm. The slicer's crossings stay centred whatever the DC level ahead of it, and its feedback also lowers its gain at f/4.
- After the slicer the taper is about 1, then 2.7 and 2.6, so every node settles to a rail within each half period at ss_hot.

The figures of the new buffer are in the buffer design note. In gen at ss_cold, 2.48 GHz, the output rejection is now 48.2 dB against the tanks' 55.5 dB. At ss_hot it is 42.1 dB with a 146 mV tank, and each pin carries a 930 mV tone.
