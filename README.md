# Catsy

Catsy is a quadrature single-sideband LO generator in SKY130 for the 2.40 to 2.48 GHz band of a
duty-cycled sensor radio. It takes a quadrature input at f/2 (f = 3.20 to 3.32 GHz from the
VCO), divides it to f/4 in a CML divider, adds f/2 and f/4 in two SSB mixers of Gilbert cells,
and selects 3f/4 in LC tanks whose loss is partly cancelled by a cross-coupled PMOS pair, the
load that the project calls the PNR (passive negative resistance). Each pair carries most of its
mixer's DC, and 300 ohm of poly from the inductor's centre tap takes the rest, so the tank level
and the swing stay bounded. As built, the pair is negative from rest and its negative part
shrinks as the swing grows, which the pending list records against the specification's load.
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

Every figure below comes from the clean-clone `.ci/run` of commit 601445d on 2026-12-21, which runs
`signoff run` on both configurations. The mixer core in every generator bench is its extraction,
drawn from `layout/catsy_core.tcl` with each device's fingers merged, and the other blocks are
their schematics, which is why signoff labels the generator's figures "on the schematic". Each
figure is the worst over the corners (tt 1.8 V 27 C; ss 1.62 V -40 C; ff 1.98 V 85 C), the
three band points and, for kicks, the eight codes. The generator ends SIGNOFF OPEN, with everything
that fails in `signoff/pending`, and the core ends SIGNOFF PASS.

| row | limit | worst | where | source |
|---|---|---|---|---|
| main_tt, quadrature of I and Q at 3f/4 | at least 30 dB | 44.4 dB | tt, 2.48 GHz | extracted |
| main | at least 30 dB | 31.7 dB | ss_cold, 2.48 GHz | extracted |
| isrr, image rejection at the outputs | at least 30 dB | 36.6 dB | ss_cold, 2.48 GHz | extracted |
| isrr_mismatch, 20 seeds | at least 26 dB | 43.7 dB (43.7 to 45.9) | tt, 2.44 GHz | extracted |
| isrr_40, stretch | at least 40 dB | 41.1 dB, met | tt, 2.48 GHz | extracted |
| tone, 3f/4 on each pin | at least 250 mV | 739 mV | ss_cold, 2.48 GHz | extracted |
| wake, EN to within 1 dB | at most 40 ns | 20.3 ns | ss_cold, 2.48 GHz | extracted |
| wake_isrr, 20 ns after wake | at least 30 dB | 30.5 dB | ss_cold, 2.48 GHz | extracted |
| idd, 1.8 V and 27 C | at most 24 mA | 17.1 mA | ff process, 2.48 GHz | extracted |
| pd, after running | at most 10 uA | 1.87 uA | ff_hot | extracted |
| kick_small, 50 mV kick | at most 10 mV | 0.006 mV | ss_cold, code 1 | extracted |
| kick_large, 1.2 V kick | at most 10 mV | 0.89 mV | tt, code 0 | extracted |
| loop_pm, buffer self-bias | at least 45 deg | 81.0 deg | ss_cold | schematic |
| startup, supply ramp | at least 250 mV | 761 mV | ss_cold | extracted |
| model_agree, model against gen on rejection | at most 3 dB | 1.48 dB | tt, 2.44 GHz | model and extracted |
| pn_added, stretch, added phase noise at 1 MHz | 2.52 to 4.52 dB | 3.53 dB, met | tt | model, estimate from .noise |
| logic_bench, testbench failures | 0 | 0 | RTL and netlist | Icarus |
| logic_reset, unknown outputs after power-up | 0 | 0 | RTL and netlist | Icarus |
| flow_slack_slow, 5 % derate | at least 0 ns | 0.19 ns | ss, -40 C, 1.60 V | routed block |
| flow_slack_fast, 5 % derate | at least 0 ns | 0.25 ns | ff, 100 C, 1.95 V | routed block |
| flow_violations | 0 | 0 | | routed block |
| core_main, quadrature of the extracted core's tanks | at least 30 dB | 38.9 dB | ss_cold, 2.48 GHz | extracted |

Rows of our own:

| row | limit | worst | where | source |
|---|---|---|---|---|
| load_passive, least net conductance of a load up to 1.4 V | at least 0 mS | 1.27 mS | ss_cold | extracted |
| load_single_branch | 1 | 1 | every corner | extracted |
| quad_headroom | at least 0 mV | 313 mV | tt, 2.44 GHz | extracted |
| tank_swing, band centre | at least 500 mV | 380 mV, missed (576 mV at tt) | ff_hot | extracted |
| tank_drift, between the halves of gen's final window | at most 0.2 dB | 0.155 dB | ss_cold, 2.44 GHz | extracted |
| model_q, loaded Q at the model's swing | at least 9 | 11.2 | tt | model |

The thin margins are at ss_cold: main (1.7 dB) and wake_isrr (0.5 dB).

`make gen-long` ran the same deck for 250 ns at every corner and band point on 2026-12-21, on
the design of c2bebd6, which is the design of 601445d. Against the 120 ns record, isrr,
quadrature, tone, wake and wake_isrr agree within 0.25 dB (or 0.01 ns) everywhere. The tank
swing agrees within 0.12 dB at tt and ff_hot, but at ss_cold at band centre it is 610 mV at
250 ns against 573 mV at 120 ns, 0.53 dB apart, because the ss_cold tank still creeps (the drift
row's 0.155 dB).

`make gen-epsilon` stepped the mixers' drive by plus and minus 1 dB in gen at band centre (a bench
current on the divider's tail line moves the f/4 at the Gm gates by 0.97 dB) at commit b057935 (the
design of 601445d). The bench `gen_step` adds that current to a copy of gen's deck, so the deck of
the rows carries no such source. A rerun of the upward step at tt through that bench gave the same
619.3 mV of tank and 168.7 mV at the gates. The tank's epsilon, 1 - d ln(drive) / d ln(swing),
is -0.46 and -0.54 at tt, -0.31 and -0.41 at ss_cold and -0.28 and -0.33 at ff_hot for the step
down and up, against -0.40, -0.34 and -0.30 from the load bench at 0.6 V, so the load bench, with
the quads and buffers in it, sees the load as gen does.

### Block benches

These are not part of CI. They ran on 2026-12-21 through `signoff sim` at each corner, with the
core extracted, except the inductor (its own model) and the buffer, Gilbert and bias rows, which
are the first cut's runs of 2026-12-20 on the schematic.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ind: inductor Q at 2.44 GHz (27, -40, 85 C) | 8.00 | 10.83 | 6.52 |
| load: net conductance per side at rest | 1.45 mS | 1.37 mS | 2.42 mS |
| load: inductor's own loss per side | 2.67 mS | 1.99 mS | 3.24 mS |
| load: net conductance at 0.6 V, and at 1.4 V | 2.06, 4.28 mS | 1.42, 3.17 mS | 3.16, 5.78 mS |
| load: loaded Q at 0.6 V (inductor alone 8.1, 10.9, 6.7) | 10.5 | 15.4 | 6.9 |
| load: epsilon, d ln Q / d ln A at 0.6 V | -0.40 | -0.34 | -0.30 |
| load: single branch | yes | yes | yes |
| tune: tank centre at the table's code | 2.442 GHz (4) | 2.458 GHz (2) | 2.456 GHz (6) |
| buf: f/4 folded from a 5f/4 tone at -32 dBc | -37.9 dBc | -33.2 dBc | -39.0 dBc |
| gilbert: tail-node minimum, Gm HD3 | | 264 mV, -33.1 dBc | |
| bias: slowest line to 1 % after EN | 27.4 ns | 27.4 ns | 25.6 ns |
| div: f/4 at the core's Gm gates, HD3, I/Q error | 140 mV, -27.6 dBc, 2.6 deg | | |

The divider bench now drives the extracted core itself. With the schematic Gm inputs it had as a
load before, it gave 279 mV at the gates; the drawn core's f/4 lines load it far more (see the
note on the divider's load in the core).

At every corner the pair is negative from rest and its negative part shrinks as the swing
grows, so the load is a Q-enhanced load that limits its own swing and stays passive up to
1.4 V, not one that turns negative only at large swing (see the notes on the centre-tap feed
and on wake_isrr, and the pending list).

## Model

`catsy/model.py` follows the signal chain over one f/4 period: the divider's f/4 with its
harmonics and I/Q error, the Gm pair's g1 and g3, the quads' switching series with the LO's own
harmonics at the gates, the two SSB sums, each tank's f0 and loaded Q from the load's amplitude
law, and each buffer as a limiter that folds 5f/4 onto f/4 and passes the tank's f/4 at its own gain, as
the buffer bench measures both.
`catsy/fit.py` takes its parameters from the divider, Gilbert, switching, tune, load and buffer
benches, and `catsy/model_bench.py` is the signoff bench that runs them, fits the model, runs gen
once and compares. At tt, band centre, the model gives 46.1 dB of output rejection against gen's
44.6 dB (model_agree, at most 3 dB), a tank of 515 mV against 576 mV and a loaded Q of 11.2. The
phase-noise estimate (`catsy/noise.py`) comes from `.noise` at rest and is labelled as such. The
code sweeps (`make model-codes`) and the mismatch statistics (`make model-mismatch`, 10,000
draws) are recorded in the datasheet. Away from tt, band centre, the model is optimistic: it
does not follow the transistors' fall of the output rejection toward 2.48 GHz (36.6 dB at ss_cold
against the model's 45.8 dB).

## Using it

Two commands do everything on a fresh machine with the tools below:

    make gen      # builds the core, runs the whole generator once at tt, band centre, and prints its figures
    make test     # builds everything, runs the unit tests and signoff, prints the pending list

`make gen` takes about three CPU minutes. It runs one gen at the corner's own supply and
temperature, so that the idd row's 1.8 V, 27 C point falls on the same run, and leaves its run in
`build/gen/CORNER/`. Another corner or band point is chosen with `CORNER` and `FVCO`, for example
`make gen CORNER=ss_cold FVCO=3.30667e9`. signoff judges every row that the run carries and
`make gen` ends with its status, so it stops with an error where a row misses at that point: at
tt, band centre, our own row tank_swing (490 mV against 500 mV), which stands in the pending list. `make test` is what CI runs. Block benches run one at
a time through signoff, for example `make bench-load CORNER=ss_cold`; `make bench-ind` runs the
inductor model alone. Every target that simulates the core builds the control netlist, the
core's layout and its merged extraction first.

| target | what it runs |
|---|---|
| `make model` | the model bench at tt, as CI runs it |
| `make model-codes` (with `-j3`) | the model at each corner and every code across the band |
| `make model-mismatch` | block runs with 20 mismatch samples and 10,000 model draws |
| `make gen-long` | gen for 250 ns at every corner and band point |
| `make gen-epsilon` | gen with the drive stepped by plus and minus 1 dB at each corner |
| `make gen-crossings` | gen at the eight crossings of the ranges and both band edges, 120 ns each (`doc/gen-crossings.md`) |
| `make tolerances` | gen at ss_cold, both band edges, with the LO's duty, offset and common mode moved, with the tank inductors coupled, and over 20 mismatch samples (`doc/tolerances.md`) |
| `make crossings` | every block bench at the eight crossings of the ranges (`doc/crossings.md`) |
| `make datasheet-runs`, `make datasheet-plots` | gen at five band points and tune at each corner, then the datasheet's plots |
| `make logic`, `make flow` | the control logic's benches and its OpenROAD flow |
| `make layout`, `make extract`, `make layout-png` | the core's layout, its merged extraction and its picture |

`make gen-crossings` and `make tolerances` run three simulations at a time, each on one core, and
take about 45 and 135 CPU minutes (16 and 49 runs of about 165 s). The tolerance runs change one thing each against gen at
ss_cold: the LO's duty to 49 and 51 % (`lo_duty`), an offset of plus and minus 10 mV between its P
and N sides (`lo_offset`), its common mode up and down by 50 mV (`lo_shift`), all parameters of
`benches/parts/lo2.sp` whose defaults give the LO of every other bench, and a coupling K of 0 and
of plus and minus 0.1, 0.3 and 1 % between the two tank inductors (`coupling` in the
bench gen_coupled, which adds it to a copy of gen's deck). The nominal and K = 0 runs must agree, and at
ss_cold, 2.48 GHz, K = 0 gives gen's figures to the last digit printed. Both signs are run because the outputs do
not follow the tanks: K = +0.3 % took the tanks' quadrature from 31.7 to 26.4 dB and the outputs'
from 31.7 to 35.9 dB (`make tolerances` cases coupling_0_high and coupling_0.003_high at 0f26ad1,
extracted core). A duty of 49 % at ss_cold, 2.48 GHz (case lo_duty_0.49_high at ddc4768) takes main
to 29.1 dB, below its 30 dB, so the LO's duty tolerance is tighter than 1 % there. The mismatch samples come from signoff's own seeds
(`--samples 20` at ss_cold, which puts the isrr_mismatch row's samples there).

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

Five faults are planted, each a patch under `tests/faults/` that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| replica_switch_polarity | the load replica's PMOS sleep switch driven by ENA, so it conducts in sleep | pd: 495.6 uA at ff_hot |
| replica_overdrive_decimal | the replica's 100 ohm overdrive resistor drawn 41.5 um long, 1 kOhm | model_q: 4.79 at tt |
| q_tank_line_overrun | the Q half's tank lines run 150 um past their ports, about 28 fF more on each Q tank node | core_main: 17.5 to 19.2 dB |
| ctrl_code_bit_order | CODE0 and CODE2 swapped on their way to the cap switches | logic_bench: 9280 failures |

The catches are from the clean-clone run above. In a patched copy's run of the model bench
(2026-12-21) the overdrive slip took the loaded Q to 4.8 while gen at tt, band centre, still gave
35.8 dB of rejection against the isrr row's 30 dB, with a 260 mV tank. The other rows were not run
on that copy.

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
| `doc/` | the datasheet and its plots, the design review table, the layout note, the crossing table, the notes on each design failure and the core's picture |
| `tests/` | unit tests; `tests/cases/` holds the inputs they write themselves; `tests/faults/` the planted faults |

## Run time

The clean-clone `.ci/run` of commit 601445d took 46 minutes of wall time on 8 cores (304 CPU
minutes) with three corners. CI must stay within 200 CPU minutes, so that a machine with two
cores finishes within CI's 120 minutes, and the fourth corner (ss_hot) alone would have taken it
to about 330. Most of the time is gen, whose runs are the whole generator on the extracted core.

We made the runs faster, with no corner, seed, band point or row left out:

- gen runs trapezoidal integration with steps of at most 6 ps, in place of gear at 4 ps, and KLU.
  Its figures stay within 0.3 dB of runs at 2 ps at tt, ss_cold and ss_hot, where gear at 4 ps
  read the output rejection up to 0.66 dB off (`doc/notes/gen-time-step.md`).
- gen's record is 100 ns at tt and ff and 120 ns at ss, where VBP settles slowest. At tt and
  ff_hot every figure of a 100 ns run is within 0.05 dB of a 120 ns run, except the tank swing at
  tt (0.17 dB), and the drift row holds (0.12 dB at tt).
- The kick bench runs trapezoidal at 10 ps, the start bench at 8 ps and the core bench at 8 ps,
  each with KLU. KLU is set in the decks, because it breaks `.noise` in the other benches.
- The core bench starts with EN high, so its bias lines start from their operating point, and
  reads 60 to 80 ns. Its tank quadrature agrees with gen's within 0.1 dB at every corner.

Single runs on the shared 8-core machine, one thread each, gave these CPU seconds:

| run | before | after |
|---|---|---|
| gen, 120 ns (ss), plain ngspice | 267 to 322 (gear 4 ps) | 162 to 191 |
| gen, 100 ns (tt, ff) | | about 145, scaled from the 120 ns runs |
| `make gen` on a fresh clone, with the build (100 ns at tt) | | 142 |
| kick, one code, plain ngspice and through signoff | 128 | 39 to 54 |
| core bench, through signoff | 61 (40 ns, gear 4 ps) | 55 (80 ns, 8 ps) |
| core configuration, whole `signoff run` with its fault | | 1289 |
| start, through signoff (tt, ss_cold) | 202 | 109 to 119 |
| load, through signoff | 187 | 187 |
| pd, through signoff | 101 | 101 |
| model bench at tt, with its gen | 750 | 413 |
| flow | 110 | 110 |
| logic, loop | 6, 2.4 | 6, 2.4 |

A whole `.ci/run` with four corners, from those runs:

| bench and row | runs | before, CPU min | after, CPU min |
|---|---|---|---|
| gen: main, isrr, tone, wake, wake_isrr and our rows, 4 corners by 3 band points | 12 | 60 | 31 |
| gen: idd, 1.8 V and 27 C at each corner | 4 | 20 | 10 |
| gen: isrr_mismatch, 20 samples at tt | 20 | 100 | 48 |
| kick: 8 codes at 4 corners | 32 | 68 | 24 |
| start, load, loop at 4 corners | 12 | 26 | 21 |
| pd | 1 | 2 | 2 |
| model bench | 1 | 12.5 | 7 |
| logic, flow | 2 | 2 | 2 |
| faults: pd, model, logic | 3 | 14 | 9 |
| core configuration: DRC, LVS, 12 core runs, its fault (make extract, 12 runs) | 24 | 26 | 21.5 |
| build and unit tests | | 1 | 1 |
| total | | 332 | 176 |

The same sum for three corners gives 282 minutes against the 304 measured, so we read the
estimate as about 8 % low, which puts the run near 190 CPU minutes, close to the limit. The
clean-clone figure of this commit will be recorded here. The load bench (10 swings at gear 4 ps,
six runs with the model's) is the largest cost left untouched.
