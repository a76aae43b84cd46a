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

Each LO line is AC-coupled inside the core (0.8 pF MIM ahead of the 580 ohm), and the quad gates
are biased at VDD through 5 kOhm of poly. The low-pass is unchanged, since the cap sits on the
pin side. In the extracted core the gates swing from about VDD-0.19 V to VDD+0.17 V, and the Gm
drains now sit at 0.65 V mean at ss_cold against 0.38 V before.

Changing the bias block alone was not enough. In the Gilbert bench (schematic, LO through the
core's DC-coupled network) the least V_DS - V_dsat was -80 mV at ss_cold and -128 mV at ss_hot.
The replica at the Gm devices' 25 uA/um (W=6) gave -44 and -81 mV, and a tail setpoint near
0.18 V on top gave -7 and -38 mV, with the tail devices at the edge of saturation at ss_hot
(V_dsat 0.16 V).

We first took the replica to 25 uA/um together with the LO coupling. The Gm tails then sank by
60 to 75 mV, the chip drew about 0.2 mA less at tt, and the tank fell to 494 mV at tt at band centre
(gen through `signoff sim` on the design of 540a543), under the 500 mV of tank_swing. The core bench at tt put 0.55 dB of the
loss on the replica alone (337 mV with the old design, 316 mV with the new replica, 295 mV with
both changes, 40 ns runs). The replica therefore stays at 50 uA/um, and its comment now says so.

The bias resistors were 10 kOhm at first. With about 1 pF on the gate node the gates then took
some 10 ns to settle from their DC state at the LO's start, which gen sees because its LO starts
2 ns before EN. At ss_cold 2.48 GHz wake_isrr fell from 30.5 to 24.4 dB, and at 5 kOhm it was
28.3 dB (both with the replica at 25 uA/um).

## Results

Gilbert bench (schematic cell, band centre, `signoff sim signoff/catsy.toml gilbert` on the
design of d87eafe), least V_DS - V_dsat of the Gm devices over the last eight f/4 periods. The
"before" column is the same bench on the design of ff5e03c.

| corner | before | after |
|---|---|---|
| tt | 54 mV | 341 mV |
| ss_cold | -80 mV | 140 mV |
| ss_hot | -128 mV | 85 mV |
| ff_hot | 252 mV | 548 mV |

Gen with the extracted core at band centre, final design (`signoff sim` on the design of d87eafe):

| figure | tt | ss_cold |
|---|---|---|
| quad_db | 49.5 dB | 49.3 dB |
| quad_tank_db | 47.9 dB | 46.8 dB |
| isrr_tank_db | 49.0 dB | 53.6 dB |
| isrr_db | 41.4 dB | 39.7 dB |
| tank_mv | 510 mV | 707 mV |
| Gm drain, mean and least | 0.87, 0.77 V | 0.65, 0.56 V |
| Gm tail, mean | 0.30 V | 0.29 V |
| gm_vds_min_mv | 453 mV | 249 mV |
| quad_vds_min_mv | 105 mV | 29 mV |
| wake_ns, wake_isrr_db | 12.3 ns, 33.0 dB | 19.4 ns, 31.5 dB |
| idd_ma | 17.07 mA | 14.69 mA |

At 2.48 GHz, gen ran only with the replica at 25 uA/um (`signoff sim` on the design of 540a543). Against the design of
ff5e03c (`signoff sim` on that design) ss_cold went from 31.7 to 46.6 dB of quad_db, the tanks from
31.7 to 45.5 dB of quadrature and the Gm drains from 0.38 to 0.65 V mean. At ss_hot that run gave
quad_db 40.6 dB, quad_tank_db 44.8 dB, isrr_tank_db 45.7 dB, 277 mV of tank and a wake of 79 ns.

The Gm now passes more of its current as signal at ss, so the ss_cold tank swings more (707 mV
at band centre) and the quads keep only 29 mV of V_DS at its troughs. That row still passes, but
the quads spend the troughs in triode at ss_cold. A quad gate bias that tracks the process, lower
at tt and ff and at VDD at ss, would give that margin back.

The Gilbert bench reads the Gm devices' least V_DS 17 to 35 mV above gen at the same corner with
the replica at 25 uA/um (557, 327, 337 and 788 mV at tt, ss_cold, ss_hot and ff_hot, against
530, 310, 320 and 753 mV, the ss runs of gen at 2.48 GHz), and 29 mV above it at tt with the
final design (482 against 453 mV). Its LO lines lack the extracted wiring, and its gates swing up
to VDD+0.26 V against VDD+0.17 V in gen.
