# Catsy

Catsy is a quadrature single-sideband LO generator in SKY130 for the 2.40 to 2.48 GHz band of a
duty-cycled sensor radio. It takes a quadrature input at f/2 (f = 3.20 to 3.32 GHz from the
VCO), divides it to f/4 in a CML divider, adds f/2 and f/4 in two SSB mixers of Gilbert cells,
and selects 3f/4 in LC tanks whose loss is partly cancelled by a cross-coupled PMOS pair, the
load that the project calls the PNR (passive negative resistance). Each pair carries most of its
mixer's DC, and 300 ohm of poly from the inductor's centre tap takes the rest, so the tank level
and the swing stay bounded. As built, the pair is negative from rest and its negative part
shrinks as the swing grows, which the pending list records against the specification's load.
Self-biased inverter buffers drive the four outputs. The image falls at f/4, the divider's own
frequency, so the tank's selectivity and the buffers' folding of 5f/4 set the image rejection.
The mixer core (four Gilbert cells, two PNR pairs, two cap arrays) is drawn in Magic, and every
figure below comes from the generator with that core extracted.

```
 LO2_IP/IN (f/2) ──┬──────────────────────────────┬─ 580 ohm ─ switching quads
 LO2_QP/QN (f/2) ──┼─ divider output stage clock   ┼─ 580 ohm ─ switching quads
                   └─ catsy_div (CML /2) ─ I4, Q4 (f/4) ─ 0.25 pF ─ Gm pairs
        SSB-I: GC(LO2_I, I4) - GC(LO2_Q, Q4) ─ PNR load I ─ 2 x catsy_buf ─ OUT_IP, OUT_IN
        SSB-Q: GC(LO2_Q, I4) + GC(LO2_I, Q4) ─ PNR load Q ─ 2 x catsy_buf ─ OUT_QP, OUT_QN
        each load: 3 + 3 nH (centre tap ─ 300 ohm ─ VDD), PMOS pair, 3-bit MIM array
 IBIAS, EN ─ catsy_bias        EN, CODE[2:0] ─ catsy_ctrl ─ enables, cap-switch drives
```

## Results

Every figure below comes from the clean-clone `.ci/run` of commit c2bebd6 on 2026-12-21, which
runs `signoff run` on both configurations. The mixer core in every generator bench is its
extraction, drawn from `layout/catsy_core.tcl` with each device's fingers merged, and the other
blocks are their schematics, which is why signoff labels the generator's figures "on the
schematic". Each figure is the worst over the corners (tt 1.8 V 27 C; ss 1.62 V -40 C; ff
1.98 V 85 C), the three band points and, for kicks, the eight codes. The generator ends SIGNOFF
OPEN, with everything that fails in `signoff/pending`, and the core ends SIGNOFF PASS.

| row | limit | worst | where |
|---|---|---|---|
| main_tt, quadrature of I and Q at 3f/4 | at least 30 dB | 44.4 dB | tt, 2.48 GHz |
| main | at least 30 dB | 31.7 dB | ss_cold, 2.48 GHz |
| isrr, image rejection at the outputs | at least 30 dB | 36.6 dB | ss_cold, 2.48 GHz |
| isrr_mismatch, 20 seeds | at least 26 dB | 43.7 dB (43.7 to 45.9) | tt, 2.44 GHz |
| isrr_40, stretch | at least 40 dB | 41.1 dB, met | tt, 2.48 GHz |
| tone, 3f/4 on each pin | at least 250 mV | 739 mV | ss_cold, 2.48 GHz |
| wake, EN to within 1 dB | at most 40 ns | 20.3 ns | ss_cold, 2.48 GHz |
| wake_isrr, 20 ns after wake | at least 30 dB | 30.5 dB | ss_cold, 2.48 GHz |
| idd, 1.8 V and 27 C | at most 24 mA | 17.1 mA | ff process, 2.48 GHz |
| pd, after running | at most 10 uA | 1.87 uA | ff_hot |
| kick_small, 50 mV kick | at most 10 mV | 0.006 mV | ss_cold, code 1 |
| kick_large, 1.2 V kick | at most 10 mV | 0.89 mV | tt, code 0 |
| loop_pm, buffer self-bias | at least 45 deg | 81.0 deg | ss_cold |
| startup, supply ramp | at least 250 mV | 761 mV | ss_cold |
| core_main, quadrature of the extracted core's tanks | at least 30 dB | 38.9 dB | ss_cold, 2.48 GHz |
| model_agree, pn_added, logic and flow rows | | not built | |

Rows of our own:

| row | limit | worst | where |
|---|---|---|---|
| load_passive, least net conductance of a load up to 1.4 V | at least 0 mS | 1.27 mS | ss_cold |
| load_single_branch | 1 | 1 | every corner |
| quad_headroom | at least 0 mV | 313 mV | tt, 2.44 GHz |
| tank_swing, band centre | at least 500 mV | 380 mV, missed (576 mV at tt) | ff_hot |
| tank_drift, between the halves of gen's final window | at most 0.2 dB | 0.155 dB | ss_cold, 2.44 GHz |

The thin margins are at ss_cold: main (1.7 dB), wake_isrr (0.5 dB), and kick_large at the cold
crossings, which the pending list records.

`make gen-long` ran the same deck for 250 ns at every corner and band point on 2026-12-21, on
the design of c2bebd6 (later commits change documents and one comment only). Against the
120 ns run above, isrr, quadrature, tone, wake and wake_isrr agree within 0.25 dB (or 0.01 ns)
everywhere. The tank swing agrees within 0.12 dB at
tt and ff_hot, but at ss_cold at band centre it is 610 mV at 250 ns against 573 mV at 120 ns,
0.53 dB apart, because the ss_cold tank still creeps (the drift row's 0.155 dB).

### Block benches

These are not part of CI. The load and tune rows ran on 2026-12-21 through `signoff sim` at
each corner, as `make bench-load` and `make bench-tune` run them, with the core extracted. The
other rows are the first cut's runs of 2026-12-20 on the schematic, and the bias block's load
replica has changed since.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ind: inductor Q at 2.44 GHz (27, -40, 85 C) | 8.00 | 10.83 | 6.52 |
| load: net conductance per side at rest | 1.45 mS | 1.37 mS | 2.42 mS |
| load: inductor's own loss per side | 2.67 mS | 1.99 mS | 3.24 mS |
| load: net conductance at 0.6 V, and at 1.4 V | 2.06, 4.28 mS | 1.42, 3.17 mS | 3.16, 5.78 mS |
| load: loaded Q at 0.6 V (inductor alone 8.1, 10.9, 6.7) | 10.5 | 15.4 | 6.9 |
| load: epsilon, d ln Q / d ln A at 0.6 V | -0.40 | -0.34 | -0.30 |
| load: single branch | yes | yes | yes |
| tune: tank centre at the table's code | 2.443 GHz (4) | 2.457 GHz (2) | 2.457 GHz (6) |
| buf: f/4 folded from a 5f/4 tone at -32 dBc | -37.9 dBc | -33.2 dBc | -39.0 dBc |
| gilbert: tail-node minimum, Gm HD3 | | 264 mV, -33.1 dBc | |
| bias: slowest line to 1 % after EN | 27.4 ns | 27.4 ns | 25.6 ns |
| div: f/4 at the Gm gates, HD3, I/Q error | 279 mV, -24.3 dBc, 0.02 deg | | |

At every corner the pair is negative from rest and its negative part shrinks as the swing
grows, so the load is a Q-enhanced load that limits its own swing and stays passive up to
1.4 V, not one that turns negative only at large swing (see the notes on the centre-tap feed
and on wake_isrr, and the pending list). Its net conductance never falls below its value at
rest by more than 0.11 mS (at ss_cold, 0.2 V), so it has a single branch.

## Using it

Two commands do everything on a fresh machine with the tools below:

    make gen      # the whole generator at typical, in ngspice, printing its figures
    make test     # builds everything, runs the unit tests and signoff, prints the pending list

`make test` is what CI runs. Block benches run one at a time through signoff, for example
`make bench-load CORNER=ss_cold`; `make bench-ind` runs the inductor model alone.
`make crossings` runs every block bench at the eight crossings of the supply, temperature and
process ranges, outside CI, and writes the crossing table (doc/crossings.md). `make gen-long`
runs gen for 250 ns at every corner and band point. `make layout` draws the core into
`build/layout/`, `make extract` extracts it and merges each device's fingers into the netlist
that the benches simulate, and `make layout-png` redraws `doc/catsy_core.png`.

### Tools

- `signoff`, the project's sign-off command. Its last line is its verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in
  `signoff/pending`.
- ngspice 45, Yosys (with `read_slang`), Magic, netgen and KLayout, the sky130A PDK under
  `$PDK_ROOT`.
- Python 3 with numpy, and pytest for the unit tests (`make setup` installs both from PyPI).

## Ports of catsy_top

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, with 40 pF of MIM decoupling inside |
| LO2_IP/IN, LO2_QP/QN | in | f/2, DC-coupled, VDD - 0.6 V to VDD - 0.1 V, from 50 ohm |
| EN | in | CMOS, active high |
| CODE0, CODE1, CODE2 | in | binary tank code, static while EN is high, from the code table |
| IBIAS | in | 50 uA into an NMOS diode from a source on its own supply, off in sleep |
| OUT_IP/IN, OUT_QP/QN | out | CMOS square at 3f/4 into 150 fF, low while EN is low |

### Code table

The tank's centre follows the MIM corner, and the transistor corner moves it by about 12 MHz
(doc/crossings.md), so the code is chosen by the part's MIM corner. At the signoff corners the
MIM corner goes with the process. The centres are from the tune bench on the extracted core.

| MIM corner | signoff corner | code | tank centre |
|---|---|---|---|
| high | ss, 1.62 V, -40 C | 2 | 2.457 GHz |
| typical | tt, 1.8 V, 27 C | 4 | 2.443 GHz |
| low | ff, 1.98 V, 85 C | 6 | 2.457 GHz |

## Layout and planted faults

`layout/catsy_core.tcl` draws the mixer core (217.5 by 182.4 um) with the kit's device
generators and explicit wires: quads and Gm pairs split ABBA, tails in a 2 by 2 common
centroid, each PNR pair ABBA with mirrored coupling caps, each cap array a 4 by 4 unit grid in
a ring of dummies, and the I half the mirror image of the Q half. It is clean in Magic's rules
and the kit's KLayout deck, and it matches its schematic in netgen. The computed tank routes
are 0.03 to 0.29 ohm a side against a budget of 0.3 ohm; doc/layout.md gives each route and
the extracted tank capacitance.

![catsy_core](doc/catsy_core.png)

Two faults are planted, each a patch under `tests/faults/` that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| replica_switch_polarity | the load replica's PMOS sleep switch driven by ENA, so it conducts in sleep | pd: 495.6 uA at ff_hot |
| q_tank_line_overrun | the Q half's tank lines run 150 um past their ports, about 28 fF more on each Q tank node | core_main: 17.5 to 19.2 dB |

Both catches are from the clean-clone run above.

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `catsy_core` and `catsy_top` are the parents |
| `layout/` | the Magic script of the mixer core and its extraction-only configuration |
| `rtl/` | the control logic, synthesised to sky130_fd_sc_hd by `scripts/` |
| `benches/` | ngspice decks of the signoff rows; `benches/blocks/` holds the block benches |
| `catsy/` | the rejection extractor and the benches' post scripts |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, kept out of CI |
| `doc/` | the design review table, the layout note, the crossing table, the notes on each design failure and the core's picture |
| `tests/` | unit tests of the extractor, the crossing table and the finger merge; `tests/cases/` holds synthetic records; `tests/faults/` the planted faults |

## Run time

The clean-clone `.ci/run` of commit c2bebd6 took 35 minutes of wall time on 8 cores (226 CPU
minutes), above the 30 minutes that CI aims at. Most of it is gen: 32 runs of 120 ns on the
extracted core. One such run at ss_cold took 267 s of CPU time, measured with `/usr/bin/time`
on ngspice alone. Before the fingers of the extracted devices were merged, a run had used over
20 CPU minutes when we stopped it. The 120 ns record, in place of 82 ns, adds about half to
gen's time, and it is what lets the tank settle within the drift row.
