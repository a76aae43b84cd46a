# PNR load: the reference's four-device load

The reference ("A Quadrature Single Side-Band Mixer with Passive Negative Resistance in
Software-Defined Frequency Synthesizer", sections 3.1 and 3.2) builds its PNR from four PMOS
devices, M1 to M4, whose figure is missing from the text we have. We drew our reading of it as
`cells/catsy_pnr4.spice`, with the port list of catsy_pnr, and measured it beside the present
load. The core still holds catsy_pnr.

## Reading

Per side, an upper device (M3, M4) runs from VDD to a node of its own (AP, AN), with its gate
AC-coupled to its own side of the tank. A cross-coupled device (M1, M2) runs from that node to the
tank, with its gate AC-coupled to the opposite side. All four gates are biased from one tap between
VBP and VDD, and a poly resistor feeds the inductor's centre tap as in catsy_pnr.

| connection | fixed by the text, or chosen |
|---|---|
| M3 source on VDD, drain on v_a | fixed: as v_out_p falls, M3's v_sg and v_a rise and its v_sd falls (section 3.1), so v_sd is VDD - v_a |
| M3 gate follows its own output | fixed: M3's v_sg grows as v_out_p falls (section 3.1) |
| M1, M2 form the cross-coupled pair | fixed: the Q-enhanced load is the proposed one without M3/M4 (section 3.2), and a Q-enhanced load is the VCO's cross-coupled pair (section 2) |
| M1 between v_a and the output, one v_a a side | chosen: i_p = i_1 + i_2 at the output (section 3.1) needs M3's current to reach its own output. A v_a shared by both sides makes M3/M4 a tail, and the pair is then negative from rest |
| gates AC-coupled and biased | chosen: the text says only "biased properly". DC-coupled gates sit near the tank level and leave every device off |
| gate bias a fifth of the way from VBP to VDD | chosen: at VBP itself the upper devices sit in deep triode and the load is negative from rest |
| centre-tap feed of 120 ohm | chosen: the tank's rest level must stay near the present load's for the quads' headroom |
| bodies on VDD | chosen |

The bias needs no new port. The tap is a 200 kOhm divider from VDD to VBP, and its 6 uA flows
into the VBP line. In the loads bench it lifts VBP by 16 to 18 mV.

## Sizing

At tt we swept the widths and the two gate biases in a hand-run deck (the cell with ideal gate
biases, ideal 2 mA sinks a side, the tank inductor and the bias cell's VBP; not kept in the tree).
The pair stays positive at rest when the upper device keeps its gm above its g_ds, which takes a
V_SD above about half its overdrive. With the tank at 1.41 to 1.43 V that left two kinds of load:

- Upper gates 50 to 100 mV lower: negative from rest (-0.2 to -0.8 mS a side) and positive from
  about 0.6 V, the present load's shape.
- Gates a fifth of the way up: positive at rest (0.2 to 0.3 mS) and 0.4 to 0.5 mS at 0.6 V. The
  swing raises the output toward VDD for half of each cycle, and the stack's V_SD collapses there
  before the cross device starves on the other half.

Only with the tank near 1.1 V, and the stack's V_SD near 0.7 V, did the pair's conductance fall
with swing (from +0.9 mS at rest to zero at 0.8 V), and it never turned negative. That level takes
the quads' headroom. The kept sizes (60 um upper devices, 150 um cross devices, 120 ohm feed) are
the smallest of the positive-at-rest kind that hold the tank at the present rest level at tt. Two
devices in series need about four times the width of catsy_pnr's one device to carry the same
current on the same V_SD, and the load adds 65 to 94 fF a side to the tank (loads bench).

## Figures

All from the schematic, `make load-compare` on 63c51d9, with the load bias that follows the
inductor (`doc/load-compare.md` holds every figure). The loads bench holds a forced swing across one I
load in a schematic copy of the core's tanks (quads switching, f/4 held, inductors and buffers),
one copy for each load, each with its own bias cell. Conductances are per side, net of the tank.

| corner | load | G at rest (mS) | pair at rest (mS) | pair turns negative at | G at 0.6 V | G at 1.2 V | Q at 0.6 V | Q of the inductor | epsilon |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 1.56 | -1.11 | negative from rest | 2.12 | 7.36 | 10.3 | 8.1 | -0.58 |
| tt | four | 3.84 | +1.16 | never up to 1.4 V | 4.15 | 5.57 | 5.2 | 8.1 | -0.07 |
| ss_cold | present | 1.23 | -0.76 | negative from rest | 1.21 | 4.91 | 17.9 | 10.9 | -0.49 |
| ss_cold | four | 2.77 | +0.77 | never | 2.86 | 4.26 | 7.6 | 10.9 | -0.17 |
| ss_hot | present | 1.28 | -1.97 | negative from rest | 2.32 | 8.90 | 9.4 | 6.7 | -0.94 |
| ss_hot | four | 4.09 | +0.83 | never | 4.70 | 7.60 | 4.6 | 6.7 | -0.26 |
| ff_hot | present | 2.70 | -0.55 | negative from rest | 3.49 | 9.46 | 6.2 | 6.7 | -0.54 |
| ff_hot | four | 4.96 | +1.70 | never | 5.51 | 6.86 | 3.9 | 6.7 | -0.05 |

In the loads bench on 88ed60b the four-device load rested at 1.38 V at tt (present 1.43 V),
1.16 V at both ss corners (present 1.30 and 1.23 V) and 1.61 V at ff_hot (present 1.57 V).

gen at band centre, both loads on the schematic core:

| corner | load | tank (mV) | isrr (dB) | quad (dB) | tone (mV) | wake (ns) | wake_isrr (dB) | idd (mA) | quad V_DS min (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 338 | 30.1 | 93.4 | 1076 | 4.9 | 30.9 | 20.3 | 173 |
| tt | four | 223 | 33.0 | 77.4 | 1074 | 5.2 | 31.1 | 20.4 | 374 |
| ss_cold | present | 310 | 28.7 | 84.7 | 931 | 7.1 | 29.0 | 17.9 | 282 |
| ss_cold | four | 410 | 36.6 | 74.9 | 932 | 7.4 | 32.1 | 17.9 | 246 |
| ss_hot | present | 261 | 33.2 | 91.1 | 933 | 7.1 | 33.8 | 18.7 | 197 |
| ss_hot | four | 198 | 33.5 | 74.7 | 932 | 10.8 | 29.4 | 18.7 | 373 |
| ff_hot | present | 318 | 30.9 | 92.5 | 1192 | 4.6 | 29.8 | 22.6 | 126 |
| ff_hot | four | 161 | 31.0 | 93.9 | 1190 | 4.6 | 28.0 | 22.8 | 389 |

The band edges follow the same pattern (`doc/load-compare.md`). Note that gen on the schematic
core misses tank_swing with either load, because the schematic lacks the extraction's capacitance
and its tanks resonate above the band (the present load's tank grows from 308 to 374 mV across
the band at tt).

The four-device load's tanks had not settled by the end of gen's record (drift 0.18 to 0.59 dB,
row limit 0.2 dB), so the same gen ran over 250 ns at band centre in the same copies of the tree
(`--at tstop=250n`, one run each, on 88ed60b with the bias before the tracking):

| corner | load | tank (mV) | isrr (dB) | quad (dB) | wake_isrr (dB) | quad V_DS min (mV) | tank DC (V) | tank drift (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | present | 339 | 30.2 | 93.8 | 30.7 | 166 | 1.37 | 0.000 |
| tt | four | 363 | 34.6 | 79.1 | 31.0 | 196 | 1.42 | 0.009 |
| ss_cold | four | 379 | 34.5 | 78.4 | 31.2 | 203 | 1.20 | 0.12 |
| ss_hot | four | 261 | 38.1 | 72.7 | 29.1 | 282 | 1.25 | 0.08 |
| ff_hot | four | 283 | 33.4 | 81.5 | 28.0 | 218 | 1.63 | 0.08 |

VBP is held at VSS in sleep, which starts the four-device gates near 0.36 V, strongly on. The
stacks then hold the tank high (1.56 V at tt at 100 ns, 1.42 V at 250 ns) while VBP settles. gen
does not probe VBP, so we have not confirmed that the bias line alone sets this time.

gen and its post script probe the core's inner nets by the extraction's flat names (xga_dp), so
`gen --schematic` stops with "no such vector" in the tree as it is. `make load-compare` therefore
runs gen in a copy of the tree for each load, with those probes renamed to the schematic's
hierarchy (xga.dp), and for the four-device load with catsy_pnr4 in the core.

## Verdict

The four-device load as we read it is not the specification's load either. It is positive at rest
at every corner, as the reference's is, but its conductance grows with swing and never turns
negative up to 1.4 V, so it adds loss. Its Q at the operating swing is 3.9 to 7.6 against the
inductor's 6.7 to 10.9, where the present load's is 6.2 to 17.9 (63c51d9).

It does not meet every row at least as well as the present load:

- Its tanks settle far more slowly after a wake. At gen's record length they drift by 0.18 to
  0.59 dB, and every gen figure of it in the table above comes from an unsettled tank.
- wake_isrr is 2 to 6 dB lower at ss_hot and ff_hot on 88ed60b, and 4.4 and 1.8 dB lower at
  band centre on 63c51d9 (29.4 against 33.8 dB, 28.0 against 29.8 dB).
- Settled, its tank swings 12 % less at ff_hot (283 against 322 mV, 88ed60b).

On 88ed60b, settled, and against the present load's runs at gen's own length (drift 0.013 dB at most), its output rejection
is 2.3 to 5.7 dB higher at every corner, and its tanks swing 4 to
22 % more at tt and at both ss corners. We do not credit the load with this, because the figures
come from the schematic core, whose tanks resonate above the band. The four-device load adds 65
to 94 fF a side, which pulls them toward the band. On the drawn core, with the extraction's
capacitance, the same 80 fF would move the tanks about 2.8 % (two and a half code steps) below the
code table's tuning.

The core keeps catsy_pnr. In our sweeps the pair's conductance fell with swing only with the
stack's V_SD near 0.7 V, which the quads' headroom does not leave.

## Cost

The loads bench takes 131 to 149 CPU seconds at one corner. A schematic gen run takes 44 to 56 CPU
seconds.
