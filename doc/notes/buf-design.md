# Output buffer (catsy_buf)

## Design

Each of the four outputs has its own buffer, driven from one side of a tank. A 53 fF MIM couples the tank node into the gate of the first stage, and a high-po resistor of about 38 kohm from the first stage output back to that gate sets the DC point. Two pseudo-NMOS gain stages follow, then two CMOS inverters with a taper of about 4 drive the 150 fF pin load. The output is in phase with the tank node (four inversions).

The gain stages are pseudo-NMOS rather than CMOS inverters because at ss_cold the CMOS switching point leaves both devices below threshold (see the note on CMOS gain at ss_cold). Their PMOS loads are always on while ENB is low, so the NMOS sits near Vth + 0.15 V and keeps a useful fT. The second stage is the first scaled by 2, so it settles at the same DC point with no offset to amplify. The third stage has Wp/Wn = 2, which puts its switching point close to that bias.

| Port | Direction | Function |
|------|-----------|----------|
| IN | in | tank node, DC VDD-0.5 V to VDD-0.15 V, 0.15 V to 0.5 V peak at 3f/4 |
| OUT | out | CMOS square at 3f/4, 150 fF load |
| ENA | in | high when running |
| ENB | in | low when running |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## Power-down

With ENA low and ENB high the loads and footers turn off, the first stage output and the gate are pulled to VDD, and the second stage output is pulled low, so OUT is driven low. No node is left floating and no static path remains. The gate is parked at VDD, about 0.8 V above its running value, so the buffer relies on re-biasing instead: the first stage pulls its output low at once and the resistor brings the gate back within 50 mV of its running mean in 3.3 ns or less.

## Results

Figures from benches/blocks/buf.sp (two-tone at 0.25 V peak, f = 3.25333 GHz; drive at 0.15 V peak, 2.48 GHz; enable with 0.5 V peak) and benches/blocks/buf_loop.sp.

| Figure | tt | ss_cold | ff_hot | Target |
|--------|----|---------|--------|--------|
| tone_mv (3f/4 peak at OUT) | 1066 | 848 | 1183 | at least 250 |
| drive_tone_mv, 0.15 V in at 2.48 GHz | 1060 | 873 | 1178 | at least 250 |
| drive low / high (V) | -0.03 / 1.86 | -0.04 / 1.59 | -0.03 / 2.03 | rail to rail |
| idd_ma | 1.48 | 1.09 | 1.78 | about 1.8 at tt |
| in_5f4_dbc | -32.0 | -32.0 | -32.0 | -32 (stimulus) |
| fold_dbc (f/4 at OUT) | -37.9 | -33.7 | -38.9 | none set |
| fold_clean_dbc | -134 | -126 | -135 | none set |
| out_5f4_dbc | -39.7 | -40.2 | -40.4 | none set |
| pd_ua | 0.05 | 0.05 | 0.15 | below 0.75 at ff_hot |
| out_pd_mv | 0.004 | 0.005 | 0.004 | low |
| park_shift_v | 0.85 | 0.78 | 0.97 | within 0.3, or wake below 5 ns |
| wake_ns (gate within 50 mV) | 3.1 | 2.9 | 3.3 | below 5 at ss_cold |
| wake_tone_ns (tone within 1 dB) | 2.0 | 3.3 | 2.0 | none set |
| pm_deg | 92 | 79 | 95 | at least 45 |
| ugf_hz | 283 M | 361 M | 261 M | |
| cin_ff (small signal, 2.44 GHz) | 1.9 | 1.4 | 2.1 | at most 40 |
| gin_us (small signal, 2.44 GHz) | 80 | 83 | 79 | |

The fold is the weak point. A 5f/4 tone 32 dB down at the tank comes out as f/4 about 34 dB to 39 dB below the wanted tone, worst at ss_cold, and this lands directly on the image. The buffer cannot remove it, because any limiting stage folds the two tones, so the 5f/4 level at the tank has to be set with this in mind.

The input loads the tank with about 2 fF and 80 uS (12 kohm) in parallel. The MIM model carries no bottom-plate parasitic, which extraction will add on IN.

## Benches

Both decks carry a CORNER section set to tt. Other corners are run by changing its three lines to `ss`, 1.62 and -40, or to `ff`, 1.98 and 85. The loop bench holds a copy of the cell with the resistor cut at its first-stage end, closed for DC by 1 GH and driven through 1 F. It also simulates the cell itself and prints `bias_err_mv`, which must stay near zero, as a check that the copy matches the cell.

No wire load is included. In the intended floorplan every signal net stays under 20 um, with the resistor folded so that both ends sit next to the first stage.
