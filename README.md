# Catsy

Catsy is a quadrature single-sideband LO generator in SKY130 for the 2.40 to 2.48 GHz band of a
duty-cycled sensor radio. It takes a quadrature input at f/2 (f = 3.20 to 3.32 GHz from the
VCO), divides it to f/4 in a CML divider, adds f/2 and f/4 in two SSB mixers of Gilbert cells,
and selects 3f/4 in LC tanks whose loss is partly cancelled by a cross-coupled PMOS pair, the
load that the project calls the PNR (passive negative resistance). Each pair carries most of its
mixer's DC, and 300 ohm of poly from the inductor's centre tap takes the rest, so the tank level
and the swing stay bounded. The pair's bias comes from a half-scale replica of one side of the
load, whose current falls with temperature through a metal-1 resistor, so the pair gets stronger
as the inductor's loss rises. As built, the pair is negative from rest and its negative part
shrinks as the swing grows, which the pending list records against the specification's load. The
reference's four-device load was built beside it (`cells/catsy_pnr4.spice`) and measured worse.
Self-biased buffers, each taking both sides of its tank, drive the four outputs rail to rail. The image falls at f/4, the divider's own
frequency, so the tank's selectivity and the buffers' folding of 5f/4 set the image rejection.
The mixer core (four Gilbert cells, two PNR pairs, two cap arrays) is drawn in Magic, and every
generator figure below comes from the generator with that core extracted. A Python model, fitted
to block runs, carries the code sweeps and the long mismatch statistics, and the control logic has
its own testbench, power-up test and OpenROAD flow. The datasheet (`doc/datasheet.rst`) is the
document for a radio designer who integrates Catsy.

```
 LO2_IP/IN (f/2) ──┬──────────────────────────────┬─ 0.8 pF, 580 ohm ─ switching quads (gates at VDD)
 LO2_QP/QN (f/2) ──┼─ divider output stage clock   ┼─ 0.8 pF, 580 ohm ─ switching quads (gates at VDD)
                   └─ catsy_div (CML /2) ─ I4, Q4 (f/4) ─ 0.25 pF ─ Gm pairs
        SSB-I: GC(LO2_I, I4) - GC(LO2_Q, Q4) ─ PNR load I ─ 2 x catsy_buf ─ OUT_IP, OUT_IN
        SSB-Q: GC(LO2_Q, I4) + GC(LO2_I, Q4) ─ PNR load Q ─ 2 x catsy_buf ─ OUT_QP, OUT_QN
        each load: 3 + 3 nH (centre tap ─ 300 ohm ─ VDD), PMOS pair, 3-bit MIM array
 IBIAS, EN ─ catsy_bias        EN, CODE[2:0] ─ catsy_ctrl ─ enables, cap-switch drives
```

## Results

Every figure below comes from the clean-clone `.ci/run` of commit e6eca4a on 2026-12-22, which
runs `signoff run` on both configurations. Its circuit is that of 63c51d9. The mixer core in every generator bench is its extraction,
drawn from `layout/catsy_core.tcl` with each device's fingers merged, and the other blocks are
their schematics, which is why signoff labels the generator's figures "on the schematic". Each
figure is the worst over the four locked corners (tt 1.8 V 27 C; ss_cold 1.62 V -40 C; ss_hot
1.62 V 85 C; ff_hot 1.98 V 85 C), the three band points and, for kicks, the eight codes. The
generator ends SIGNOFF OPEN, with everything that fails in `signoff/pending`, and the core ends
SIGNOFF PASS.

| row | limit | worst | where | source |
|---|---|---|---|---|
| main_tt, quadrature of I and Q at 3f/4 | at least 30 dB | 50.1 dB | tt, 2.48 GHz | extracted |
| main | at least 30 dB | 47.0 dB | ss_cold, 2.48 GHz | extracted |
| isrr, image rejection at the outputs | at least 30 dB | 40.2 dB | ff_hot, 2.48 GHz | extracted |
| isrr_mismatch, 20 seeds | at least 26 dB | 43.8 dB (43.8 to 45.1) | tt, 2.44 GHz | extracted |
| isrr_40, stretch | at least 40 dB | 42.9 dB, met | tt, 2.48 GHz | extracted |
| tone, 3f/4 on each pin | at least 250 mV | 929 mV | ss_cold, 2.48 GHz | extracted |
| wake, EN to within 1 dB | at most 40 ns | 8.2 ns | ss_hot, 2.48 GHz | extracted |
| wake_isrr, 20 ns after wake | at least 30 dB | 36.6 dB | ff_hot, 2.40 GHz | extracted |
| idd, 1.8 V and 27 C | at most 24 mA | 20.5 mA | ff process, 2.48 GHz | extracted |
| pd, after running | at most 10 uA | 6.96 uA | ff_hot | extracted |
| kick_small, 50 mV kick | at most 10 mV | 0.0014 mV | ss_cold, code 0 | extracted |
| kick_large, 1.2 V kick | at most 10 mV | 0.004 mV | ss_hot, code 0 | extracted |
| loop_pm, buffer self-bias | at least 45 deg | 88.5 deg | tt | schematic |
| startup, supply ramp | at least 250 mV | 931 mV | ss_cold | extracted |
| model_agree, model against gen on rejection | at most 3 dB | 2.04 dB | tt, 2.44 GHz | model and extracted |
| pn_added, stretch, added phase noise at 1 MHz | 2.52 to 4.52 dB | 4.46 dB, met | tt | model, estimate from .noise |
| logic_bench, testbench failures | 0 | 0 | RTL and netlist | Icarus |
| logic_reset, unknown outputs after power-up | 0 | 0 | RTL and netlist | Icarus |
| flow_slack_slow, 5 % derate | at least 0 ns | 0.19 ns | ss, -40 C, 1.60 V | routed block |
| flow_slack_fast, 5 % derate | at least 0 ns | 0.25 ns | ff, 100 C, 1.95 V | routed block |
| flow_violations | 0 | 0 | | routed block |
| core_main, quadrature of the extracted core's tanks | at least 30 dB | 45.4 dB | ss_cold, 2.48 GHz | extracted |

Rows of our own:

| row | limit | worst | where | source |
|---|---|---|---|---|
| gm_headroom, least V_DS - V_dsat of the Gm devices (Gilbert bench) | at least 50 mV | 81.5 mV | ss_hot | schematic cell, LO through the core's network |
| load_passive, least net conductance of a load up to 1.4 V | at least 0 mS | 1.38 mS | ss_cold | extracted |
| load_single_branch | 1 | 1 | every corner | extracted |
| quad_headroom | at least 0 mV | 33 mV | ss_cold, 2.44 GHz | extracted |
| tank_swing, band centre | at least 500 mV | 273 mV, missed (372 mV at ss_hot, 480 mV at tt) | ff_hot | extracted |
| tank_drift, between the halves of gen's final window | at most 0.2 dB | 0.019 dB | tt, 2.44 GHz | extracted |
| rewake_wake, second wake after a 20 ns sleep | at most 40 ns | 8.0 ns | ss_hot, 2.44 GHz | extracted |
| rewake_wake_isrr, 20 ns after the second wake | at least 30 dB | 40.5 dB | ss_hot, 2.44 GHz | extracted |
| model_q, loaded Q at the model's swing | at least 9 | 9.78 | tt | model |
| core_drift, the core bench's tank drift | at most 0.2 dB | 0.052 dB | ss_cold, 2.48 GHz | extracted |

Against the aims of the load work, wake_isrr is at least 42.2 dB at ss_cold and 39.2 dB at ss_hot
at every band point, and every row holds at ss_hot but tank_swing. At the eight crossings gen meets
every binding row, with wake_isrr at least 34.0 dB, the tone at least 926 mV and the quads at least
56 mV of V_DS (`make gen-crossings` at 63c51d9, `doc/gen-crossings.md`). The kicks die at every
crossing and code (at most 2.1 mV), and every load is passive there by at least 52 % of the
inductor's loss (`make crossings` at 63c51d9 and the kick bench at every code on the crossing
configuration). `make gen-long` at 63c51d9 agrees with `signoff run` of the same commit, whose
records are CI's, within 0.11 dB on every figure in dB, 0.03 dB on the tank swing and 1.3 mV on the quads' V_DS. isrr_40 has 2.89 dB of margin at
tt, 0.11 dB short of 3 dB, which stands in the pending list as an aim.

The load's bias cost some figures. The half-scale replica draws 0.75 mA more (idd 20.5 mA), its
larger devices leak 1.5 uA more in sleep (pd 6.96 uA), and at ff_hot, where the pair now gives
almost nothing, the tank swings 273 against 287 mV. model_q falls from 10.16 to 9.78 and
model_agree rises from 1.75 to 2.04 dB.

In gen's final window the pins swing from about -0.05 V to 0.06 or 0.07 V above VDD with a duty cycle of
48.4 to 51.9 % (I and Q, ss_cold and ss_hot at 2.48 GHz and tt at band centre in the records of
00584cf, and ff_hot at 2.40 GHz with its new code in those of 1b30814, -0.04 to 2.04 V and 51.5 %),
so every output figure comes from buffers that limit.

gen prints the least V_DS of the eight Gm devices over its final window (`gm_vds_min_mv`): 444,
238, 237 and 657 mV at tt, ss_cold, ss_hot and ff_hot at band centre. The Gilbert bench's own row
reads 81.5 mV of V_DS - V_dsat at ss_hot with the same LO network, 4 mV less than before, as the
switch that opens VGM's replica in sleep lifts VGM by 10 mV.

The core bench reads the tanks' quadrature as gen does. core_main against gen's `quad_tank_db`,
2.40 / 2.44 / 2.48 GHz, in dB:

| corner | core_main | gen's quad_tank_db | largest difference |
|---|---|---|---|
| tt | 48.48 / 47.91 / 47.40 | 48.42 / 47.95 / 47.40 | 0.06 |
| ss_cold | 47.14 / 46.83 / 45.37 | 48.15 / 47.59 / 45.41 | 1.01 |
| ss_hot | 46.61 / 46.18 / 45.48 | 46.71 / 46.28 / 45.57 | 0.10 |
| ff_hot | 49.23 / 48.99 / 48.78 | 49.19 / 48.97 / 48.76 | 0.04 |

They agree within 0.5 dB everywhere but at ss_cold, 2.40 and 2.44 GHz, where the core bench reads
1.01 and 0.76 dB low. The core bench starts with EN high and records 80 ns at ss and 60 ns at tt
and ff, while gen wakes at 2 ns and records 120 and 100 ns.

### Block benches

These are not part of CI except the load and Gilbert benches, which carry our own rows. The load
figures come from the clean-clone run of e6eca4a. The Gilbert and tune figures come from the
clean-clone run of 00584cf and `make datasheet-runs` at the same commit, and at ff_hot, which takes code 7 in the present table, from the clean-clone run of
25b32e5 and `make datasheet-runs` at 4adc662, with the core extracted; the buffer's from its bench on the schematic (the buffer
design note, design of 9988066, the buffer of 00584cf); the inductor's from its own model. The
divider's f/4 at the Gm gates is gen's `gate_mv` at band centre.

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ind: inductor Q at 2.44 GHz | 8.00 | 10.83 | 6.52 | 6.52 |
| load: net conductance per side at rest | 1.92 mS | 1.49 mS | 1.59 mS | 3.36 mS |
| load: inductor's own loss per side | 2.68 mS | 1.99 mS | 3.26 mS | 3.26 mS |
| load: loaded Q at 0.6 V, against the inductor's | 8.70 (8.12) | 14.4 (10.9) | 8.13 (6.68) | 5.26 (6.68) |
| load: epsilon, d ln Q / d ln A at 0.6 V | -0.53 | -0.42 | -0.92 | -0.46 |
| load: single branch | yes | yes | yes | yes |
| tune: tank centre at the table's code | 2.460 GHz (4) | 2.470 GHz (2) | 2.469 GHz (2) | 2.455 GHz (7) |
| buf: f/4 gain against 3f/4, 550 mV tank, 2.40 and 2.48 GHz | -6.4, -6.6 dB | -2.3, -2.9 dB | -3.5, -4.0 dB | -7.4, -7.5 dB |
| gilbert: V_DS - V_dsat of the Gm devices, least | 341 mV | 140 mV | 85 mV | 548 mV |
| gilbert: tail-node minimum, Gm HD3 | 281 mV, -39.0 dBc | 263 mV, -33.0 dBc | 288 mV, -36.3 dBc | 284 mV, -42.5 dBc |
| div: f/4 at the core's Gm gates (gen) | 152 mV | 138 mV | 145 mV | 160 mV |

The buffer bench folds 5f/4 onto f/4 at -38.9 to -40.4 dBc from a -32 dBc tone, and its pins
reach both rails with a duty cycle of 48.9 to 51.4 % from a 550 mV tank and 49.8 to 53.0 % from a
150 mV tank.

The bias bench (`make bench-bias`, 63c51d9, schematic) wakes the block from a long sleep, after
sleeps of 1 to 6 ns and with IBIAS 5 and 10 ns late, with the Gm gates' caps driven from VDD in
sleep and the divider's running level after it and the present PNR pair on VBP. From a long sleep
NB_DIV and NB_GC reach 1 % in 6.3 to 13.3 ns, VGM and the Gm gates in 6.3 to 28.8 ns, VBP in 16 to
23 ns and the PNR gates in 25 to 34 ns. The wake pulse lasts 2.2 to 4.6 ns and the LO settle window
10.0 to 19.6 ns. After a short sleep every line comes up as fast or faster at tt and ff_hot. At
ss VGM takes up to 6.9 ns longer (13.1 against 6.3 ns at ss_hot), and at ss_cold the PNR gates
5.3 ns longer after a 1 ns sleep, which the pending list holds.

`make crossings` at 63c51d9 ran every block bench once at the eight crossings of the ranges (on
the schematic netlists, `doc/crossings.md`). Every one meets its criterion but the bias bench at
ff and 1.98 V, where the PNR gates reach 1 % in 42 and 44 ns and the Gm gates in 42 ns against the
table's 40 ns, which the pending list holds. The large kick at -40 C and 1.98 V leaves at most
0.045 mV, and the small kick at most 2.1 mV (ss, -40 C, 1.62 V, code 0). The buffer's duty cycle
there is 48.2 to 52.4 % from a 550 mV tank.

At tt, ss_cold and ss_hot the pair is negative from rest and its negative part shrinks as the
swing grows, so the load is a Q-enhanced load that limits its own swing and stays passive up to
1.4 V, not one that turns negative only at large swing. At ff_hot the pair adds 0.10 mS a side at
rest and its Q at 0.6 V is below the inductor's own (see the notes on the centre-tap feed, on the
load's strength tracking and on the four-device load, and the pending list). `make gen-epsilon`
was not rerun on this design.

## Model

`catsy/model.py` follows the signal chain over one f/4 period: the divider's f/4 with its
harmonics and I/Q error, the Gm pair's g1 and g3, the quads' switching series with the LO's own
harmonics at the gates, the two SSB sums, each tank's f0 and loaded Q from the load's amplitude
law, and each buffer as a limiter that folds 5f/4 onto f/4 and passes the tank's f/4 at its own gain, as
the buffer bench measures both.
Every line but 3f/4 sees the tank with the Q of a small tone beside the swing,
Q / (1 - epsilon / 2), since it meets the load's incremental conductance averaged over the 3f/4
cycle (`doc/notes/model-line-quality.md`). `catsy/fit.py` takes its parameters from the divider,
Gilbert, switching, tune, load and buffer benches, and `catsy/model_bench.py` is the signoff bench
that runs them, fits the model, runs gen once and compares. At tt, band centre, the model gives
46.5 dB of output rejection against gen's 44.5 dB (model_agree, 2.04 dB against at most 3 dB),
48.7 dB at the tank against 48.4 dB, a tank of 426 mV against 480 mV and a loaded Q of 9.8
(clean-clone CI of e6eca4a). The
phase-noise estimate (`catsy/noise.py`) comes from `.noise` at rest and is labelled as such. The
code sweeps (`make model-codes`) are recorded in the datasheet with a table of the model beside
the transistors at every corner and band point: within 3 dB at tt and at ss_cold from 2.42 GHz
up, 4.6 dB low at ss_cold and 2.40 GHz, and 3.4 to 7.7 dB high at ss_hot and ff_hot (4adc662). The model's
mismatch statistics (`make model-mismatch`) were not rerun on this design.

## Using it

Two commands do everything on a fresh machine with the tools below:

    make gen      # builds the core, runs the whole generator once at tt, band centre, and prints its figures
    make test     # builds everything, runs the unit tests and signoff, prints the pending list

`make gen` takes about one CPU minute on a fresh clone (70 s for 9a6477f, the build included). It
runs one gen at the corner's own supply and temperature, so that the idd row's 1.8 V, 27 C point
falls on the same run, and leaves its run in `build/gen/CORNER/`. Another corner or band point is
chosen with `CORNER` and `FVCO`, for example `make gen CORNER=ss_cold FVCO=3.30667e9`. signoff
judges every row that the run carries and `make gen` ends with its status, so it stops with an error
where a row misses at that point: at tt, band centre, our own row tank_swing (479.5 mV against 500
mV in the 100 ns record, 481.3 mV at 250 ns), which stands in the pending list, and `make gen` on a
fresh clone of e6eca4a, and again of 348dd99 and 9a6477f, prints every figure of that run (isrr 44.46 dB, quadrature 51.52 dB, tone
1077 mV, wake 5.23 ns, wake_isrr 39.58 dB, idd 20.29 mA) and then exits with status
2. `make test` is what CI runs. Block benches run one at a time through signoff, for example `make
bench-load CORNER=ss_cold`; `make bench-ind` runs the inductor model alone. Every target that
simulates the core builds the control netlist, the core's layout and its merged extraction first.

| target | what it runs |
|---|---|
| `make model` | the model bench at tt, as CI runs it |
| `make model-codes` (with `-j3`) | the model at each corner and every code across the band |
| `make model-mismatch` | block runs with 20 mismatch samples and 10,000 model draws |
| `make gen-long` | gen for 250 ns at every corner and band point |
| `make gen-epsilon` | gen with the drive stepped by plus and minus 1 dB at each corner |
| `make gen-crossings` | gen at the eight crossings of the ranges and both band edges, 120 ns each (`doc/gen-crossings.md`) |
| `make wake-table` | the rewake bench after sleeps of 1 to 100 ns at every corner, and gen with the LO started before, at and after EN (`doc/wake.md`) |
| `make tolerances` | gen at ss_cold, both band edges, with the LO's duty, offset and common mode moved, with the tank inductors coupled, and over 20 mismatch samples (`doc/tolerances.md`) |
| `make crossings` | every block bench at the eight crossings of the ranges (`doc/crossings.md`) |
| `make datasheet-runs`, `make datasheet-plots` | gen at five band points and tune at each corner, then the datasheet's plots |
| `make logic`, `make flow` | the control logic's benches and its OpenROAD flow |
| `make layout`, `make extract`, `make layout-png` | the core's layout, its merged extraction and its picture |

`make gen-crossings` and `make tolerances` run three simulations at a time, each on one core, and
take about 55 and 165 CPU minutes (16 and 49 runs of 120 ns). The tolerance runs change one thing
each against gen at ss_cold: the LO's duty to 49 and 51 % (`lo_duty`), an offset of plus and
minus 10 mV between its P and N sides (`lo_offset`), its common mode up and down by 50 mV
(`lo_shift`), all parameters of `benches/parts/lo2.sp` whose defaults give the LO of every other
bench, and a coupling K of 0 and of plus and minus 0.1, 0.3 and 1 % between the two tank
inductors (`coupling` in the bench gen_coupled, which adds it to a copy of gen's deck). K = 0
gives gen's figures to the last digit printed. On 00584cf every row holds with the LO changes and
up to 0.3 % of coupling, while 1 % takes main to 25.5 dB (`doc/tolerances.md`). The mismatch
samples come from signoff's own seeds (`--samples 20` at ss_cold, which puts the isrr_mismatch
row's samples there).

### Tools

- `signoff`, the project's sign-off command. Its last line is its verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in
  `signoff/pending`.
- ngspice 45, Yosys (with `read_slang`), Icarus Verilog, Magic, netgen and KLayout, the sky130A
  PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd).
- Python 3 with numpy, and pytest for the unit tests (`make setup` installs both from PyPI).
  The datasheet's plots also need matplotlib, which CI does not use.

The ports, the sequencing of EN, IBIAS and CODE, and the code table are in the datasheet.

## Layout and planted faults

`layout/catsy_core.tcl` draws the mixer core (217.5 by 204.7 um) with the kit's device
generators and explicit wires: quads and Gm pairs split ABBA, tails in a 2 by 2 common
centroid, each PNR pair ABBA with mirrored coupling caps, each cap array a 4 by 4 unit grid in
a ring of dummies, the four LO coupling caps in a mirrored row under the core, and the I half
the mirror image of the Q half. It is clean in Magic's rules
and the kit's KLayout deck, and it matches its schematic in netgen. The computed tank routes
are 0.03 to 0.29 ohm a side against a budget of 0.3 ohm; doc/layout.md gives each route and
the extracted tank capacitance.

![catsy_core](doc/catsy_core.png)

Six faults are planted, each a patch under `tests/faults/` that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| replica_switch_polarity | the load replica's PMOS sleep switch driven by ENA, so it conducts in sleep | pd: 499.3 uA at ff_hot |
| replica_overdrive_decimal | the replica's 100 ohm overdrive resistor drawn 41.5 um long, 1 kOhm | model_q: 4.51 at tt |
| gm_replica_resistor_length | the Gm replica's tail resistor drawn 19 um long, twice its 9.5 um | gm_headroom: -58 mV at ss_hot (2 of 4 corners outside) |
| wake_rearm_enable | the wake pulse's re-arm switch driven by ENB, so the pulse never ends and a short sleep leaves its timer part-charged | gm_headroom: -104 to -60 mV, every corner |
| q_tank_line_overrun | the Q half's tank lines run 150 um past their ports, about 28 fF more on each Q tank node | core_main: 10.7 to 18.3 dB, all 12 points |
| ctrl_code_bit_order | CODE0 and CODE2 swapped on their way to the cap switches | logic_bench: 9280 failures |

The catches are from the clean-clone run above.

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `catsy_core` and `catsy_top` are the parents |
| `layout/` | the Magic script of the mixer core and its extraction-only configuration |
| `rtl/` | the control logic, synthesised to sky130_fd_sc_hd by `scripts/` |
| `verif/` | the control logic's reference model, self-checking testbench and power-up test |
| `flow/` | the control block's OpenROAD configuration, constraints and flow script |
| `benches/` | ngspice decks of the signoff rows; `benches/blocks/` holds the block benches |
| `catsy/` | the rejection extractor, the benches' post scripts, the model, its fit and its bench, the phase-noise estimate, and the logic and flow benches |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of CI |
| `doc/` | the datasheet and its plots, the design review table, the layout note, the crossing, gen crossing, wake and tolerance tables, the notes on each design failure and the core's picture |
| `tests/` | unit tests; `tests/cases/` holds the inputs they write themselves; `tests/faults/` the planted faults |

## Run time

The clean-clone `.ci/run` of commit 9a6477f used 76 CPU minutes (4,468 s user and 66 s system,
`/usr/bin/time` on `.ci/run`) and took 14:52 of wall time on 8 cores, with a copy of the shared
folder beside the clone as CI has it, after a `make gen` in the same clone (exit status 2 on
tank_swing, 70 s of CPU, the figures given under Using it). It exited 0, catsy SIGNOFF OPEN with
only tank_swing failing and catsy_core SIGNOFF PASS, with every fault caught, and gave the same
figures as the clean-clone run of e6eca4a above (79 CPU minutes in 15:28). The commits after
e6eca4a change comments, the fault patch that quotes them, the load comparison's script and
documents. The clean-clone run of 348dd99 used 74 CPU minutes in 14:48. The earlier clean-clone run of 5b34e38 used 69 CPU minutes in 11:39; we did not measure
which runs take the extra minutes. The run of f86a182 used 111 CPU minutes in 18 minutes on this
host. All are within the 200 CPU minutes that let a machine with two cores finish within CI's 120
minutes.

The same runs took 239 and 246 CPU minutes (clean-clone runs of 00584cf and 1527240) on the host of
the previous landing, where a gen run took about 3.6 CPU minutes. Here one gen at tt, band centre,
takes 73 CPU seconds alone and 72 to 101 s with eight beside it. Nothing in the runs changed
between those measurements, so the difference is the host's speed, and on a host as slow as that
one CI would again need about 245 CPU minutes. The margin that does not depend on the host has to
come from shorter gen records, which wait for the load's bias line (`doc/notes/ci-cpu-time.md`).

The runs are as fast as their accuracy allows, with no corner, seed, band point or row left out,
and each change was held against a finer run (`doc/notes/gen-time-step.md`,
`doc/notes/ci-cpu-time.md`):

- gen runs trapezoidal integration with steps of at most 6 ps and KLU, in place of gear at 4 ps.
  Its output rejection stays within 0.3 dB of runs at 2 and 3 ps at tt, ss_cold, ss_hot and
  ff_hot, where gear at 4 ps read it up to 0.66 dB off. Newton's tolerances at vntol 10 uV and
  abstol 0.1 nA move no figure by more than 0.01 dB.
- gen's record is 100 ns at tt and ff and 120 ns at ss. Cut to 100 ns, the ss records' drift
  reaches 0.19 to 0.25 dB and their quadrature moves by up to 1.3 dB, so ss keeps 120 ns.
- kick runs trapezoidal at 20 ps, start at 12 ps and the load bench at 6 ps, each with KLU, and
  the core bench records 60 ns at tt and ff.

The run folders of the clean-clone run of 1b30814 give these times, each run on one core (the
rewake rows of 9f75838 add two runs of about 190 ns at ss):

| bench | runs | minutes |
|---|---|---|
| gen: rows at 4 corners and 3 band points, idd at each corner, 20 mismatch samples at tt | 36 | 60 |
| model bench with its gen and block runs | 1 | 10 |
| core bench, core configuration | 12 | 9 |
| load at 4 corners | 4 | 8 |
| kick: 8 codes at 4 corners | 32 | 7 |
| start at 4 corners | 4 | 5 |
| pd, loop, gilbert, logic, flow | 11 | 3 |
| faults: model, pd, gilbert and logic in the generator, the core's fault | 26 | 20 |

Rejected on their measured errors: gen at 8 ps (0.55 dB off the 3 ps run at ff_hot), ngspice's
device bypass (0.4 dB), the core bench at 12 ps (0.3 dB) and shorter ss records. signoff runs the
idd row's point at tt, 1.8 V, 27 C and 2.48 GHz apart from the identical point of the band rows,
which costs one gen run.
