# Gilbert cell: Gm pairs in triode under switching at ss

At ss_cold the extracted core's tanks came out 2.9 degrees apart with equal amplitudes, and the
main row read 31.7 dB at 2.48 GHz against 44 to 45 dB at tt. Gen at ss_cold and fvco 3.30667 GHz
(extracted core, design of ff5e03c) showed the Gm drains (the quad sources) at 0.38 V mean and
0.30 V least, with the Gm tails at 0.25 V. The least V_DS of the eight Gm devices was 59 mV over
the final window (`gm_vds_min_mv`), while their V_dsat is 0.13 to 0.21 V over corners.

## Cause

The quad gates sat at the LO pins' DC level, VDD-0.35 V on average, behind the 580 ohm low-pass.
At 1.62 V the stack did not fit under that level: a quad needs about 1.0 V of V_GS at 1 mA at ss
(its threshold rises with the source), the Gm device 0.13 to 0.21 V of V_dsat and the tail node
sits near 0.25 V. At every LO crossing the quad sources dip further, so the Gm devices spent part
of each cycle in triode. We take it that a Gm in triode mixes the f/2 ripple on its drain into a
second LO harmonic, and that 2(f/2) - f/4 then lands on 3f/4 with the sequence reversed. With
the LO levels 0.1 V higher, gen at ss_cold and 2.48 GHz raised the Gm drain to 0.46 V mean and
main from 31.7 to 38.0 dB.

The Gm replica in catsy_bias ran at 50 uA/um (W=3 at 150 uA) while the Gm devices run at
25 uA/um, so VGM was high by the difference in V_GS and held the Gm tails 30 to 60 mV above the
replica's 0.25 V.

## Fix

- Each LO line is AC-coupled inside the core (0.8 pF MIM ahead of the 580 ohm), and the quad
  gates are biased at VDD through 5 kOhm of poly. The low-pass is unchanged, since the cap sits
  on the pin side. The gates swing from about VDD-0.2 V to VDD+0.26 V.
- The replica is 6 um wide, at the Gm devices' 25 uA/um, so the Gm tails sit at the replica's
  0.25 V at ss_hot and 0.23 V at ss_cold.

Changing the bias alone was not enough. In the Gilbert bench (schematic, LO through the core's
DC-coupled network) the least V_DS - V_dsat was -80 mV at ss_cold and -128 mV at ss_hot. The
replica at 25 uA/um gave -44 and -81 mV, and a tail setpoint near 0.18 V on top gave -7 and
-38 mV, with the tail devices at the edge of saturation at ss_hot (V_dsat 0.16 V).

The bias resistors were 10 kOhm at first. With about 1 pF on the gate node the gates then took
some 10 ns to settle from their DC state at the LO's start, which gen sees because its LO starts
2 ns before EN. At ss_cold 2.48 GHz wake_isrr fell from 30.5 to 24.4 dB. At 5 kOhm it is 28.3 dB.

## Results

Gilbert bench (schematic cell, `signoff sim signoff/catsy.toml gilbert`), least V_DS - V_dsat of
the Gm devices over the last eight f/4 periods:

| corner | before | after |
|---|---|---|
| tt | 54 mV | GM_TT |
| ss_cold | -80 mV | GM_SSC |
| ss_hot | -128 mV | GM_SSH |
| ff_hot | 252 mV | GM_FFH |

Gen with the extracted core, fvco 3.30667 GHz (runs /tmp/gm/gen_base_ssc before, /tmp/gm/gen2 after):

| figure | ss_cold before | ss_cold after | ss_hot after |
|---|---|---|---|
| quad_db | 31.7 dB | 46.6 dB | 40.6 dB |
| quad_tank_db | 31.7 dB | 45.5 dB | 44.8 dB |
| isrr_tank_db | 55.8 dB | 51.4 dB | 45.7 dB |
| isrr_db | 36.6 dB | 33.8 dB | 27.7 dB |
| tank_mv | 550 mV | 669 mV | 277 mV |
| Gm drain, mean and least | 0.38, 0.30 V | 0.65, 0.56 V | 0.68, 0.59 V |
| Gm tail, mean | 0.25 V | 0.23 V | 0.25 V |
| gm_vds_min_mv | 59 mV | 310 mV | 320 mV |
| quad_vds_min_mv | 433 mV | 60 mV | 297 mV |
| wake_ns | 20.3 ns | 21.5 ns | 78.9 ns |
| wake_isrr_db | 30.5 dB | 28.3 dB | 26.8 dB |

The Gm now passes more of its current as signal at ss, so the ss_cold tank swings 1.7 dB more at
this point and the quads keep only 60 mV of V_DS at the tank troughs. The larger swing, and a
5f/4 line on the tank about 2 dB higher, let the buffers fold more of the image: output rejection
at ss_cold fell by 2.8 dB, and wake_isrr misses its 30 dB.
