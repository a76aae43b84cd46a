# Layout of the mixer core

`layout/catsy_core.tcl` draws `catsy_core` in Magic from the kit's device generators and wires
it with explicit rectangles. `make layout` writes `build/layout/catsy_core.gds` (and the .mag
files) and prints the DRC count and the route resistances below; `make layout-png` redraws
`doc/catsy_core.png`. Every device size sits in one block at the top of the script, named after
its schematic instance, and everything else is placed from the generated cells' extents. The
drain straps of the PNR pair are sized from the pair's width, because a 40 um pair left them
beyond the end of their m2 track; the script builds with zero Magic DRC errors at pair widths
of 40 and 56 um.

`make extract` runs Magic's extraction through `layout/catsy_core_extract.toml` and merges the
fingers of each device into one instance (`scripts/merge_fingers.py`), because Magic writes
every finger as a transistor of its own: 540 instances where the schematic has 66. The merged
netlist has the schematic's devices and sizes, every capacitor of the extraction, and runs
about four times faster. Both configurations simulate it (`extracted` in their catsy_core
entry), and signoff checks it against the schematic and Magic's capacitance.

## What is drawn

The core is 217.5 um wide and 204.7 um high. The Q half lies right of the axis and the I half
is its mirror image, so every route of one tank is the mirror of the other's.

- **Gilbert cell** (drawn once, placed four times). Bottom to top: the two input MIMs with the
  gate resistors and the degeneration resistor between them, the tails as a 2 x 2 common
  centroid (M5a M6a over M6b M5b, 20 fingers each), the GP and GN lines, the Gm pair as ABBA
  halves, and the quad as eight halves in the order 7 8 9 10 10 9 8 7. The cells nearest the
  axis are XGA (I) and XGD (Q), which take the LI lines; the outer ones XGB and XGC take LQ.
- **XGB** is drawn with both its outputs and its f/4 inputs crossed. That is the same circuit
  as the schematic's crossed outputs (the P and N halves of the cell swap names), and it lets
  all four cells meet their tank lines the same way round.
- **PNR load** (XPI, XPQ), near the axis: the coupling caps side by side at the bottom, the gate
  lines, then the PMOS pair as ABBA halves (M1a M2a M2b M1b) between its gate resistors, and
  XRCT at the outer end. The gate resistors sit in n-wells joined to the pair's well on VDD.
  A VDD plate on m4 and m5 covers the upper band.
- **Cap array** (XAI, XAQ), outside the PNR: the fixed caps side by side at the bottom, then a
  4 x 4 grid of unit MIMs inside a ring of 20 dummy units. The left two columns are the P side,
  the right two its mirror. Outer columns are bit 2 (four units); the inner columns hold bit 1
  in the first and third rows, bit 0 between them and one more dummy in the top row, next to
  the ring. Every dummy has both plates on VSS; LVS drops them. The
  switches and the pull-downs and pull-ups stand in a row above the grid.
- **Lines.** The f/4 lines run under the Gilbert cells on m2, the LO lines over them on m2.
  Each tank has two lines (TP under TN), each m4 and m5 together, 12 um wide, with the tank
  ports at the outer end. The array's switch lines, its VDD and VSS and the PNR's VBP line run
  to the axis, where the VDD strap (m5) and the VSS strap (m4) join the halves. The four LO
  resistors stand in the axis column, and the four gate bias resistors above the LO lines, with
  their tops on an m2 bar that an m3 riser takes up to the VDD strap. The four LO settle switches
  (XSLIP..XSLQN) stand in one row above the bias resistors, each over its own resistor in its
  own tapped n-well, mirrored about the axis with the I pair outside and the Q pair inside. Every
  drain reaches its LO line on an m3 riser that runs down over all four lines, so each line
  carries the same riser metal, and LOSETB runs on m2 over the row to all four gates.
- **LO coupling caps** (XCLIP..XCLQN, 20 x 20 um) lie in a row under the core, mirrored about
  the axis, LIP and LIN outside and LQP and LQN inside. Each top plate reaches its resistor's m3
  riser on an m4 track under the f/4 lines, the outer pair's tracks above the inner pair's.
- **Ports** are labelled in the top cell in the schematic's order: tank ports at the outer ends
  of the tank lines, CTI and CTQ and the array lines at the top, the LO2 ports on the coupling
  caps' bottom plates at the bottom edge, the f/4 ports on their lines, and VGM, NB_GC, VBP,
  LOSETB, VDD and VSS on their straps at the axis.

## Matching

| group | arrangement |
|---|---|
| quad (XM7..XM10) | eight halves, 7 8 9 10 10 9 8 7, on one row |
| Gm pair (XM1, XM2) | ABBA halves |
| tails (XM5, XM6) | 2 x 2 common centroid of 20-finger pieces |
| PNR pair | ABBA halves, coupling caps mirrored about the pair's centre |
| cap array | P side mirrors N side; bit 2 fills the outer columns, bits 1 and 0 the inner ones; ring of dummies |
| LO coupling caps | one row mirrored about the axis, the I pair outside, the Q pair inside |
| I and Q | the I half is the mirror image of the Q half |

The LO lines reach the I tank's cells and the Q tank's cells at mirror-image points. The f/4
lines are straight: each tank takes one cell from I4 and one from Q4, so the stubs of the two
tanks add to the same length.

## Route resistances

Computed by the script from its own lengths and widths, with the sheet resistances in the
extract section of the kit's Magic tech file (m3 and m4 47, m5 29 milliohm per square; m4 and
m5 together 17.9). A tank route runs along its line from the port to the riser and then up or
down the riser to the middle of the line. Vias are arrays and are left out. The I half equals
the Q half.

| route (Q half) | made of | ohm | budget |
|---|---|---|---|
| TP to array | m4+m5 37.0 x 12.0, m3 23.0 x 12.7, m5 2.4 x 13.5 | 0.145 | 0.3 |
| TN to array | m4+m5 15.6 x 12.0, m5 4.0 x 13.5 | 0.032 | 0.3 |
| TP to PNR | m4+m5 74.7 x 12.0, m3 24.0 x 6.3 | 0.290 | 0.3 |
| TN to PNR | m4+m5 83.1 x 12.0, m3 10.0 x 6.3 | 0.198 | 0.3 |
| TP to XGD (nearer) | m4+m5 89.7 x 12.0, m3 13.1 x 7.0 | 0.222 | 0.3 |
| TN to XGD | m4+m5 60.9 x 12.0, m3 28.3 x 7.0 | 0.281 | 0.3 |
| TP to XGC (outer) | m4+m5 38.9 x 12.0, m3 13.1 x 7.0 | 0.146 | 0.3 |
| TN to XGC | m4+m5 10.0 x 12.0, m3 28.3 x 7.0 | 0.205 | 0.3 |
| VDD port to the PNR pair's farthest source stack | m5 9.0 x 26.8, m4+m5 28.5 x 26.8 | 0.029 | 0.25 (1 mV at 4 mA) |

The VDD strap drops 0.12 mV at the 4 mA of one tank. The VBP replica is not on the pairs' strap,
because it lies in the bias block, which is not drawn.

## Extracted tank capacitance

The extracted tank nets carry far more than the 18 fF a side that the schematic's wire loads
estimated. On TIP: about 90 fF to VSS, 72 fF to TIN (mostly where one line's risers pass under
the other line), 16 fF to VDD, and smaller parts to the PNR gates, the array's bit nodes and
the LO lines. Counting the coupling to TIN twice, the first drawing put the tank about 350 fF a
side above the schematic and its centre 10 % low (2.18 GHz at code 3 at tt).

Part of it is Magic's: every MIM gets a parasitic between its two nets of about 0.097 fF per
um2 of its area, on top of the device. That is m4 over m3 under the cap's own top plate,
counted in parallel with the device.

We took the fixed caps of the arrays from 22.3 to 17.7 um a side and moved the code table to 2,
4 and 6 (high, typical and low MIM). The tune bench on the extracted core then puts the tank at
2.443 GHz at tt (code 4), 2.457 GHz at ss_cold (code 2) and 2.457 GHz at ff_hot (code 6).

## Checks

In the clean-clone run of commit c2bebd6, `signoff run signoff/catsy_core.toml` ends in SIGNOFF
PASS: no DRC error in Magic's rules or the kit's KLayout deck, LVS matches (132 devices and 22
ports, the shorted dummies dropped), capacitance extracted, the layout fault caught, and the
locked row core_main met on the extracted core with the `core` bench (`benches/core.sp`: the
divider, bias, inductors and buffer inputs of catsy_top around the core, 40 ns, the last 20 ns
analysed):

| corner | quad_db at fvco 3.200 / 3.253 / 3.307 GHz |
|---|---|
| tt | 45.3 / 45.1 / 44.5 |
| ss_cold | 39.3 / 39.1 / 38.9 |
| ff_hot | 46.2 / 45.6 / 44.8 |

With the LO coupling caps and gate bias resistors added, `signoff run signoff/catsy_core.toml
--only drc,lvs` passes: no DRC error in either deck, and LVS matches (146 device instances in
netgen's count). The route resistances above are unchanged, since the tank lines did not move.
The core bench at ss_cold on this drawing (`signoff sim signoff/catsy_core.toml core --corner
ss_cold`, extracted) gives quad_db 42.7 / 43.3 / 43.5 dB at the three band points, against 39.3 /
39.1 / 38.9 dB before.

## Not done

- No metal fill or density check, no antenna check, no LEF.
- The VBP replica lies in the bias block, which is not drawn, so it is not on the pairs' strap.
- The tank ports sit at the outer ends of the tank lines on m5; the LO2, f/4, VGM, NB_GC, VBP
  and LOSETB ports are labels inside the core where their lines cross the axis or at the bottom edge.
  The top level will have to reach them there.
- Substrate taps are the devices' own guard rings, tied to VSS at the tails, the switch row and
  through the dummy ring; no separate guard ring surrounds the Gilbert cells.
