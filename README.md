# Catsy

Catsy is a quadrature single-sideband LO generator in SKY130 for the 2.40 to 2.48 GHz band of a
duty-cycled sensor radio. It takes a quadrature input at f/2 (f = 3.20 to 3.32 GHz from the
VCO), divides it to f/4 in a CML divider, adds f/2 and f/4 in two SSB mixers of Gilbert cells,
and selects 3f/4 in LC tanks whose loss is partly cancelled by a passive negative resistance
(PNR). Self-biased inverter buffers drive the four outputs. The image falls at f/4, the
divider's own frequency, so the tank's selectivity and the buffers' folding of 5f/4 set the
image rejection.

```
 LO2_IP/IN (f/2) ──┬──────────────────────────────┬─ 580 ohm ─ switching quads
 LO2_QP/QN (f/2) ──┼─ divider output stage clock   ┼─ 580 ohm ─ switching quads
                   └─ catsy_div (CML /2) ─ I4, Q4 (f/4) ─ 0.25 pF ─ Gm pairs
        SSB-I: GC(LO2_I, I4) - GC(LO2_Q, Q4) ─ PNR load I ─ 2 x catsy_buf ─ OUT_IP, OUT_IN
        SSB-Q: GC(LO2_Q, I4) + GC(LO2_I, Q4) ─ PNR load Q ─ 2 x catsy_buf ─ OUT_QP, OUT_QN
 IBIAS, EN ─ catsy_bias        EN, CODE[2:0] ─ catsy_ctrl ─ enables, cap-switch drives
```

## Results

RESULTS_TABLE

## Using it

Two commands do everything on a fresh machine with the tools below:

    make gen      # the whole generator at typical, in ngspice, printing its figures
    make test     # builds everything, runs the unit tests and signoff, prints the pending list

`make test` is what CI runs. Block benches run one at a time through signoff, for example
`make bench-load CORNER=ss_cold`; `make bench-ind` runs the inductor model alone.

### Tools

- `signoff`, the project's sign-off command. Its last line is its verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in
  `signoff/pending`.
- ngspice 45, Yosys (with `read_slang`), the sky130A PDK under `$PDK_ROOT`.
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

| corner | code | tank centre (tune bench) |
|---|---|---|
| ss, 1.62 V, -40 C | 0 | 2.460 GHz |
| tt, 1.8 V, 27 C | 3 | 2.422 GHz |
| ff, 1.98 V, 85 C | 6 | 2.421 GHz |

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `catsy_core` and `catsy_top` are the parents |
| `rtl/` | the control logic, synthesised to sky130_fd_sc_hd by `scripts/` |
| `benches/` | ngspice decks of the signoff rows; `benches/blocks/` holds the block benches |
| `catsy/` | the rejection extractor and the benches' post scripts |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | the design review table and the notes on each design failure |
| `tests/` | unit tests of the extractor; `tests/cases/` holds the synthetic records they read |

## Run time

RUN_TIME
