# Buffer: CMOS gain stages fail at ss_cold

The first version used a CMOS inverter self-biased at its switching point, followed by plain inverters. At ss_cold it produced no output from a 0.15 V tank swing, and OUT sat at a rail.

At ss, 1.62 V and -40 C the thresholds are about 0.85 V (NMOS) and 0.91 V (PMOS), which together exceed VDD. At the switching point both devices are in weak inversion, the stage draws about 5 uA and its fT is near 3.6 GHz. The measured gain per stage at 2.48 GHz was 0.2 to 0.7, so no chain of such stages can amplify. A second problem showed up as soon as the first stage was made larger: its DC gain is near 30 while its gain at 2.48 GHz is below 1, so the small trip-point differences between stages drove the later stages to a rail.

We replaced the two gain stages with pseudo-NMOS stages whose PMOS loads are always on. The NMOS then runs near Vth + 0.15 V with gm of about 1.4 mS, and each stage gives a gain of about 4 at 2.48 GHz at ss_cold. The second stage is a scaled copy of the first, so both settle at the same DC point. The cost is a static current of about 0.4 mA at tt for the two stages.
