# Mixer core: the buffers fold the LO's third harmonic onto the image

At ss_cold the first whole-generator run gave 60 dB of rejection at the tanks and only 27 to
32 dB at the outputs. The 5f/4 product of the quads' third harmonic sat at -33 dBc on the tank,
and every stage of the buffer folded part of it to 2(3f/4) - 5f/4 = f/4. The f/4 line grew from
-51 dBc at the buffer gate to -27 dBc at the pin.

The quad gates were driven straight from the 50 ohm pins, so the LO reached them as a square
wave with its third harmonic at -9.5 dBc. We put 580 ohm of poly in series with each LO line
inside the core. With the gates of four quad devices it forms a pole near 2 GHz. At ss_cold the
5f/4 line on the tank fell by 6 to 8 dB, and the output rejection rose to 32 to 39 dB. A 290 ohm
resistor was tried first and gained only 3 dB.
