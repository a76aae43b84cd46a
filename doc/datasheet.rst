Catsy quadrature SSB LO generator
=================================

Catsy makes the quadrature LO of a 2.40 to 2.48 GHz sensor radio from a quadrature input at half
the VCO frequency. A CML divider turns the f/2 input into f/4, two single-sideband mixers of
Gilbert cells add f/2 and f/4, and LC tanks select the sum at 3f/4. Each tank's loss is partly
cancelled by a cross-coupled PMOS pair whose gates are biased into triode, the passive negative
resistance (PNR) load of "A Quadrature Single Side-Band Mixer with Passive Negative Resistance in
Software-Defined Frequency Synthesizer" (Liu, Hu and Zhang, 2018). The pair's bias comes from a
half-scale replica of one side of the load, whose current falls with temperature through a metal-1
resistor, so the pair's strength follows the inductor's loss. Four self-biased buffers, each
taking both sides of its tank, drive the outputs rail to rail. The image of the mixers falls at f/4, which is the divider's own
frequency, so the tanks' selectivity and the buffers' folding of 5f/4 onto f/4 set the image
rejection. There is no I/Q trim.

The block is built in SKY130 (sky130A). The mixer core (four Gilbert cells, two PNR pairs and two
cap arrays) is drawn in Magic and every figure of the generator below comes from its C-only
extraction. The divider, bias, buffers, control and the inductor model are schematics.

.. code-block:: text

    LO2_I, LO2_Q (f/2) ──┬──── 0.8 pF, 580 ohm ─────── switching quads, gates biased at VDD
                         └─ catsy_div (CML /2) ── I4, Q4 (f/4) ── Gm pairs
    SSB-I: GC(LO2_I, I4) - GC(LO2_Q, Q4) ── tank I ── 2 buffers ── OUT_IP, OUT_IN
    SSB-Q: GC(LO2_Q, I4) + GC(LO2_I, Q4) ── tank Q ── 2 buffers ── OUT_QP, OUT_QN
    each tank: 3 + 3 nH inductor outside the core, PNR pair, 3-bit MIM array
    IBIAS, EN ── catsy_bias        EN, CODE[2:0] ── catsy_ctrl

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The IP carries 40 pF of MIM decoupling. Every bench feeds VDD through 1 ohm.
   * - LO2_IP, LO2_IN, LO2_QP, LO2_QN
     - in
     - f/2 = 1.60 to 1.66 GHz, of which 1.60 to 1.653 GHz gives the 2.40 to 2.48 GHz band.
       DC-coupled. Each pin swings from VDD - 0.6 V to VDD - 0.1 V with 30 ps 10-90 % edges from
       50 ohm. Q lags I by a quarter period.
   * - EN
     - in
     - CMOS, active high, from a kit standard cell.
   * - CODE0, CODE1, CODE2
     - in
     - CMOS, binary tank code, code 0 is the least tank capacitance. Static while EN is high.
   * - IBIAS
     - in
     - 50 uA sunk by an NMOS diode, from a source on its own supply (not part of IDD).
   * - OUT_IP, OUT_IN, OUT_QP, OUT_QN
     - out
     - Rail-to-rail square at 3f/4 into 150 fF each, duty cycle 50 +/- 3 % without device
       mismatch (gen at the signoff corners, the buffer bench at the signoff corners and
       crossings); with device mismatch at ss_cold it falls outside that band on some samples.
       OUT_IP is in phase with the I tank's positive side, and I leads Q by 90 degrees. Low while
       EN is low.

The inductors (two 3 nH halves with 5.75 ohm of loss each, Q 8.0 at 2.44 GHz and 27 C,
tc1 = 3.9e-3/K) are lumped parts outside the drawn core. The kit has no inductor model, so
``cells/catsy_ind.spice`` stands for them, and a user must supply inductors with at least this Q.

Operation
---------

Sequencing
~~~~~~~~~~

- CODE must be set from the code table before EN rises and held while EN is high. The control
  block is combinational, so the code reaches the cap arrays from power-up on, also when EN is
  tied high.
- IBIAS should be switched on with EN and off in sleep; with IBIAS on in sleep the sleep current
  grows by 50 uA. It may come up to 10 ns after EN. With IBIAS 5 ns late the outputs are within
  1 dB of their final level 7.5 ns (ss_cold) and 8.1 ns (ss_hot) after EN at 2.40 GHz, and with
  it 10 ns late 7.5 and 18.4 ns, with every row of the specification held and at least 39.0 dB of
  rejection over the 20 ns that follow (gen with ``--at ibias_at`` on 63c51d9).
- The LO may run through sleep, start before EN or start with it. Running from 38 ns before EN,
  starting 2 ns before it or starting at EN gives the same wake at tt, ff_hot and the fast
  crossings at 1.98 V, within 0.4 ns and 0.5 dB of rejection. Started 5 ns after EN, the outputs
  come up to 1.6 ns later and every row still holds (``make wake-table`` at 63c51d9,
  doc/wake.md).
- EN rising wakes the generator. A 2.2 to 4.6 ns pulse pulls every bias line up, and for the
  first 10 to 20 ns the LO settle switches, 3 um PMOS beside the quad gates' 5 kOhm bias
  resistors, let the coupling caps lose whatever the idle LO left on them. From a long sleep the
  outputs are within 1 dB of their final level 4.8 to 8.2 ns after EN, with at least 36.6 dB of
  image rejection over the 20 ns that follow (clean-clone CI of e6eca4a, every corner and band
  point).
- EN falling stops every current but leakage, drives the outputs low and parks the load pairs'
  bias at VSS, so the tanks cannot ring in sleep. The wake pulse's timer is re-armed at once, so
  any sleep from 1 ns up is followed by a full wake. After 50 ns of running and a sleep of 1 to
  100 ns the outputs are within 1 dB 4.9 to 8.0 ns after EN, with at least 35.7 dB of rejection
  over the 20 ns that follow (``make wake-table`` at 63c51d9, doc/wake.md). In sleep VGM is
  parked at VDD, so the Gm tails leak. The sleep current is 6.96 uA at ff, 1.98 V and 85 C
  (clean-clone CI of e6eca4a), of which about 3.1 uA is that leakage. It was 5.50 uA before the
  load replica went to half scale and gained its tracking mirror.
- With EN high and no LO the outputs carry no tone. All four move together, swing between the
  rails for about 40 ns after EN and then settle near 0.87 V at tt, with about 20 mV of ripple
  when the LO pins idle at their common mode and the divider free-runs (gen at tt with
  ``--at lo_start=1u``, on 63c51d9). A receiver must not use them until the LO runs.

Sleep levels of the AC-coupled nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each AC-coupled node is parked in sleep so that it starts near its running level, or so that its
recovery is part of the wake. Running levels are from the bias bench at 63c51d9 (ss_cold to
ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 20 20

   * - Node
     - Coupling
     - In sleep
     - Running
     - Restored by
   * - Quad gates
     - 0.8 pF from the LO pins, 5 kOhm to VDD
     - VDD, plus the LO's swing if it runs
     - the LO's swing around VDD
     - the LO settle switches for 10 to 20 ns from EN, then 5 kOhm
   * - Gm gates
     - 0.25 pF from the divider's outputs, 5 kOhm to VGM
     - VGM parked at VDD, divider outputs at VDD
     - VGM 1.14 to 1.27 V, divider outputs 0.5 V below VDD
     - the divider outputs' fall at the wake, then the replica (1 % in 10 to 30 ns)
   * - PNR gates
     - 0.6 pF from the opposite tank side, 8 kOhm to VBP
     - VBP clamped to VSS, tank at VDD
     - VBP 0.18 to 0.89 V, tank about 0.45 V below VDD
     - the half-scale VBP replica (1 % in 16 to 23 ns, the PNR gates in 25 to 34 ns, bias bench
       at 63c51d9). The pair comes up from deep triode, where it only adds loss, on purpose.
   * - Buffer input gates
     - 53 fF from the tank, 38 kOhm from the opposite first-stage drain
     - VDD, drains pulled up
     - about 1.0 V
     - 38 kOhm with 53 fF and the gate, about 3.5 ns (estimated)
   * - Buffer slicer input
     - 53 fF from the second stage, 9.5 kOhm from the slicer's output
     - VDD
     - the slicer's switching point
     - 9.5 kOhm with 53 fF, a time constant of about 0.5 ns (estimated)

Output phase after a wake
~~~~~~~~~~~~~~~~~~~~~~~~~

The divider's state is reset in sleep, but EN is not synchronous to LO2, so the divider can start
on either LO2 edge. From one wake to the next, I and Q can therefore both turn by 180 degrees.
Their quadrature and sense (I leads Q) do not change. A receiver that needs an absolute LO phase
must take it after each wake.

LO and inductor tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows hold at ss_cold, both band edges, with the LO's duty cycle at 49 or 51 %, a 10 mV
offset between its P and N sides either way, or its common mode 50 mV up or down
(``make tolerances`` at commit 00584cf, extracted core, ``doc/tolerances.md``). The duty
cycle is the one that counts: at 49 % the quadrature falls from 53.2 to 37.4 dB at 2.40 GHz and
from 46.8 to 39.9 dB at 2.48 GHz, while the offset and the common mode move it by less than
0.4 dB. The LO must therefore hold its duty within 49 to 51 %, its P/N offset within 10 mV and
its common mode within 50 mV of VDD - 0.35 V.

The I and Q inductors must couple by no more than 0.3 % (K between the two differential
inductances, either sign). At 0.3 % the quadrature is at least 35.2 dB, while at 1 % it falls to
25.5 dB at 2.40 GHz, below the 30 dB of the main row. Coupling turns one tank's current into the
other's voltage and rotates the I/Q phase directly, so the inductors should be placed apart or
with their fields crossed.

Code table
~~~~~~~~~~

The MIM corner moves the tank's centre by about 250 MHz between its high and low corners, and the
transistors move it by another 20 to 35 MHz, higher with fast devices, which is most of one
code's step. The code is therefore chosen by the part's MIM corner, with one code more for fast
transistors. At the signoff corners the MIM corner goes with the process. A part's corners are
not known in use, so the code must come from a trim at test (the code whose tank centre is
nearest 2.44 GHz) or from a MIM monitor on the wafer.

.. list-table:: Code table
   :header-rows: 1

   * - MIM corner
     - CODE, ss or tt transistors
     - CODE, ff transistors
     - Signoff corners and their tank centre
   * - high
     - 2
     - 3
     - ss_cold and ss_hot (ss, 1.62 V, -40 C and 85 C), code 2: 2.470 and 2.469 GHz
   * - typical
     - 4
     - 5
     - tt, 1.8 V, 27 C, code 4: 2.460 GHz
   * - low
     - 6
     - 7
     - ff_hot, 1.98 V, 85 C, code 7: 2.455 GHz

The centres come from the tune bench, an AC run of the whole generator with the input held and
a test current into the I tank (``make datasheet-runs`` at commit 00584cf, extracted core, and
``make crossings`` for the crossings, on the schematic netlists). The design of 00584cf, with the
LO coupling and the differential buffers, put the centres 0.7 to 1.4 % above those of the design
before it, and at ff_hot the code of the MIM corner alone (6) centred the tank at 2.490 GHz,
outside the band, as it did at the four crossings of fast transistors with high MIM (2.488 to
2.492 GHz at code 2). One code more for fast transistors puts the centre back inside the band:
2.455 GHz at ff_hot (code 7) and 2.439 to 2.442 GHz at the fast, high-MIM crossings (code 3,
``make crossings`` at 9815290), where the slow, low-MIM crossings sit at 2.469 to 2.472 GHz
(code 6). The table below gives the tank centre of every code, and the plot of f0 against code shows it
with the band.

.. list-table:: Tank centre (GHz) against code (tune bench, 00584cf, extracted core)
   :header-rows: 1

   * - CODE
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - 2.708
     - 2.604
     - 2.602
     - 2.830
   * - 1
     - 2.646
     - 2.540
     - 2.538
     - 2.769
   * - 2
     - 2.577
     - **2.470**
     - **2.469**
     - 2.702
   * - 3
     - 2.531
     - 2.422
     - 2.420
     - 2.657
   * - 4
     - **2.460**
     - 2.352
     - 2.351
     - 2.586
   * - 5
     - 2.414
     - 2.305
     - 2.303
     - 2.540
   * - 6
     - 2.363
     - 2.254
     - 2.252
     - 2.490
   * - 7
     - 2.327
     - 2.218
     - 2.216
     - **2.455**

Performance
-----------

Each figure is the worst over the four signoff corners (tt 1.8 V 27 C, ss_cold 1.62 V -40 C,
ss_hot 1.62 V 85 C, ff_hot 1.98 V 85 C), the band's edges and centre and, for kicks, every code.
The source column says whether the figure comes from the generator with the drawn core extracted,
a schematic bench, the model or the logic's own tools.

.. list-table:: Rows of the specification (clean-clone CI of commit e6eca4a, 2026-12-22)
   :header-rows: 1
   :widths: 14 30 14 14 18 10

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - main_tt
     - quadrature of the outputs at 3f/4, tt
     - at least 30 dB
     - 50.1 dB
     - tt, 2.48 GHz
     - extracted
   * - main
     - quadrature of the outputs at 3f/4
     - at least 30 dB
     - 47.0 dB
     - ss_cold, 2.48 GHz
     - extracted
   * - isrr
     - image rejection at the outputs
     - at least 30 dB
     - 40.2 dB
     - ff_hot, 2.48 GHz
     - extracted
   * - isrr_mismatch
     - rejection on 20 mismatch seeds, tt
     - at least 26 dB
     - 43.8 dB
     - tt, 2.44 GHz, seed 5
     - extracted
   * - isrr_40
     - stretch: rejection at tt
     - at least 40 dB
     - 42.9 dB, met
     - tt, 2.48 GHz
     - extracted
   * - tone
     - 3f/4 on each output pin
     - at least 250 mV
     - 929 mV
     - ss_cold, 2.48 GHz
     - extracted
   * - wake
     - EN to within 1 dB of the final tone
     - at most 40 ns
     - 8.2 ns
     - ss_hot, 2.48 GHz
     - extracted
   * - wake_isrr
     - rejection over the 20 ns after the wake
     - at least 30 dB
     - 36.6 dB
     - ff_hot, 2.40 GHz
     - extracted
   * - idd
     - supply current at 1.8 V, 27 C
     - at most 24 mA
     - 20.5 mA
     - ff process, 2.48 GHz
     - extracted
   * - pd
     - sleep current after running
     - at most 10 uA
     - 6.96 uA
     - ff_hot
     - extracted
   * - kick_small
     - residual of a 50 mV kick
     - at most 10 mV
     - 0.0014 mV
     - ss_cold, code 0
     - extracted
   * - kick_large
     - residual of a 1.2 V kick
     - at most 10 mV
     - 0.004 mV
     - ss_hot, code 0
     - extracted
   * - loop_pm
     - phase margin of the buffers' self-bias loops
     - at least 45 deg
     - 88.5 deg
     - tt
     - schematic
   * - startup
     - tone 100 ns after a supply ramp, EN tied high
     - at least 250 mV
     - 931 mV
     - ss_cold
     - extracted
   * - model_agree
     - model against gen on rejection
     - at most 3 dB
     - 2.04 dB
     - tt, 2.44 GHz
     - model and extracted
   * - pn_added
     - stretch: added phase noise at 1 MHz
     - 2.52 to 4.52 dB
     - 4.46 dB, met
     - tt
     - model, estimate
   * - logic_bench
     - testbench failures
     - 0
     - 0
     - RTL and netlist
     - Icarus
   * - logic_reset
     - unknown outputs after power-up
     - 0
     - 0
     - RTL and netlist
     - Icarus
   * - flow_slack_slow
     - worst slack, slow corner, 5 % derate
     - at least 0 ns
     - 0.19 ns
     - ss, -40 C, 1.60 V
     - routed block
   * - flow_slack_fast
     - worst slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.25 ns
     - ff, 100 C, 1.95 V
     - routed block
   * - flow_violations
     - routing violations and unrouted nets
     - 0
     - 0
     -
     - routed block
   * - core_main
     - quadrature of the extracted core's tanks
     - at least 30 dB
     - 45.4 dB
     - ss_cold, 2.48 GHz
     - extracted

.. list-table:: Rows of our own (clean-clone CI of commit e6eca4a, 2026-12-22)
   :header-rows: 1
   :widths: 14 30 14 14 18 10

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - gm_headroom
     - least V_DS - V_dsat of the Gm devices, Gilbert bench
     - at least 50 mV
     - 81.5 mV
     - ss_hot
     - schematic cell
   * - load_passive
     - least net conductance of a load up to 1.4 V
     - at least 0 mS
     - 1.38 mS
     - ss_cold
     - extracted
   * - load_single_branch
     - the load's drive rises with its swing
     - 1
     - 1
     - every corner
     - extracted
   * - quad_headroom
     - least V_DS of a quad device
     - at least 0 mV
     - 33 mV
     - ss_cold, 2.44 GHz
     - extracted
   * - tank_swing
     - tank swing at band centre
     - at least 500 mV
     - 273 mV, missed
     - ff_hot
     - extracted
   * - tank_drift
     - tank drift across gen's final window
     - at most 0.2 dB
     - 0.019 dB
     - tt, 2.44 GHz
     - extracted
   * - rewake_wake
     - EN to within 1 dB at the second wake, after a 20 ns sleep
     - at most 40 ns
     - 8.0 ns
     - ss_hot, 2.44 GHz
     - extracted
   * - rewake_wake_isrr
     - rejection over the 20 ns after the second wake
     - at least 30 dB
     - 40.5 dB
     - ss_hot, 2.44 GHz
     - extracted
   * - model_q
     - loaded Q at the model's swing
     - at least 9
     - 9.8
     - tt
     - model
   * - core_drift
     - tank drift across the core bench's final window
     - at most 0.2 dB
     - 0.052 dB
     - ss_cold, 2.48 GHz
     - extracted

Extracted means the generator with its core drawn and extracted and its other blocks as
schematics. The loop bench runs on the buffer's schematic. The model's rows come from the model
bench, which fits the model to block runs at tt and runs gen once. The logic rows come from
Icarus and the flow's rows from OpenROAD on the routed control block.


Plots
-----

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the runs of
``make datasheet-runs`` at commit 4adc662: gen at five band points and the tune bench at each
corner, with the core extracted. The model's curves come from ``make model-codes`` at the same
commit. The design is that of 00584cf, with the code table's step for fast transistors, which
moves ff_hot from code 6 to code 7; the other corners gave the same figures as at 00584cf.

.. image:: plot_isrr_band.png
   :width: 640

Output image rejection across the band. The transistors give 40.4 to 50.0 dB, least at ff_hot
and ss_hot, where the tanks' own rejection is 44 to 47 dB and the buffers take about 3.5 dB off
it. At tt and ss_cold the rejection falls toward 2.48 GHz, where the tanks' 5f/4 is largest
against 3f/4. The model's table below sets it beside the transistors at every corner and band
point.

.. list-table:: Output image rejection, model against transistors (make datasheet-runs and make model-codes, 4adc662, extracted core)
   :header-rows: 1

   * - Corner
     - 2.40 GHz
     - 2.42 GHz
     - 2.44 GHz
     - 2.46 GHz
     - 2.48 GHz
   * - tt
     - 45.3 / 45.9
     - 45.0 / 46.0
     - 44.3 / 45.9
     - 43.8 / 45.7
     - 42.9 / 44.9
   * - ss_cold
     - 50.0 / 45.4
     - 47.8 / 45.8
     - 46.8 / 46.1
     - 45.4 / 45.6
     - 42.7 / 44.7
   * - ss_hot
     - 41.1 / 47.1
     - 40.9 / 46.3
     - 41.0 / 45.5
     - 41.1 / 45.0
     - 41.2 / 44.6
   * - ff_hot
     - 40.7 / 48.4
     - 40.5 / 48.0
     - 40.6 / 47.6
     - 40.7 / 47.2
     - 40.4 / 46.7

Each cell gives the transistors, then the model, in dB. The model lies within 3 dB of the
transistors at tt and at ss_cold from 2.42 to 2.48 GHz. It reads 4.6 dB low at ss_cold and
2.40 GHz, and 3.4 to 7.7 dB high at ss_hot and ff_hot, where the inductor's Q is lowest. There
the tanks' own rejection agrees better (ff_hot, 2.44 GHz: 44.3 dB in gen), so most of the gap
lies in the buffer term, whose f/4 gain and fold come from the buffer bench with a sinusoidal
tank at a fixed swing.

.. image:: plot_f0_code.png
   :width: 640

Tank centre against code at each corner, with the output band shaded and the table's codes
circled.

.. image:: plot_wake.png
   :width: 640

The I tank and I output after EN at tt, band centre. The outputs limit, so they are within 1 dB
of their final level 5.8 ns after EN, while the tank grows with the loaded tank's time constant
and is still rising slowly at 80 ns, which is why the gen record runs to 100 ns at tt and 120 ns
at ss. In the first 6 ns the outputs show a burst of 3f/4 as the bias lines and the buffers'
self-bias come up. A receiver should use the LO only after the wake time, at most 8.2 ns at the
signoff corners from a long sleep and 8.0 ns after any sleep from 1 to 100 ns.

.. image:: plot_spectrum_tt.png
   :width: 640

Lines at multiples of f/4 over gen's final 19.7 ns at tt, band centre, at the I tank and the I
output. The tank's largest spur is 5f/4 at -35 dBc, which the buffers fold onto f/4, so the
output's image is -44.3 dBc against -48.9 dBc at the tank.

The model
---------

``catsy/model.py`` computes one period of f/4 of every signal and reads its lines off a DFT. It
follows the signal chain:

- the divider's I and Q f/4 at the Gm gates, with their 3rd, 5th and 7th harmonics and their
  gain and phase error, as the divider bench gives them with the drawn core as its load;
- the Gm pair as g1 v + g3 v^3, from the Gilbert bench with its LO held;
- the quads' switching at f/2 as the series b_n = 2(1 - cos n pi)/(n pi), each term scaled by the
  LO's own harmonic at the quad gates, taken from the switching bench (the drawn core with f/4 on
  its I inputs alone and its tanks held);
- the two SSB sums, the I tank taking the difference of its two cells and the Q tank the sum;
- each tank as a parallel resonance with f0 from the tune bench's AC run and the loaded Q at the
  swing that the load bench's amplitude law gives for the mixer's 3f/4 current. Every other line
  sees the Q of a small tone beside that swing, Q / (1 - epsilon / 2), because it meets the load's
  incremental conductance averaged over the 3f/4 cycle;
- each buffer as a limiter of its tank, whose knee is set so that it folds 5f/4 onto f/4 as
  much as the buffer bench measures, and which passes the tank's f/4 at the buffer's own gain
  relative to 3f/4 (``f4_gain_db`` of the buffer bench).

It predicts the tank swing, the rejection at the tank and at the output, the 5f/4 spurs and the
quadrature. The model bench (``signoff/catsy.toml``, bench ``model``) runs the block benches
through the netlist that signoff gives it, with the core extracted, fits the model, runs one gen
of its own at band centre and compares. At tt it gives:

.. list-table:: Model against transistors, tt, 2.44 GHz (model bench in the clean-clone CI of 00584cf, extracted core)
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (gen)
   * - Tank swing, peak differential
     - 449 mV
     - 490 mV
   * - Image rejection at the tank
     - 48.7 dB
     - 48.9 dB
   * - Image rejection at the output
     - 45.9 dB
     - 44.3 dB
   * - 5f/4 at the tank
     - -36.4 dBc
     - -35.0 dBc
   * - 5f/4 at the output
     - -39.6 dBc
     - -45.5 dBc
   * - Loaded Q at the swing
     - 10.2
     -

The model leaves out the sources of quadrature error that the transistors show (50.7 dB against
57.7 dB), so its quadrature is not a figure to use. Its tank swing is 0.8 dB low. The rejection
error, 1.66 dB, is the figure of the model_agree row (at most 3 dB). The buffer bench gives the
tank's f/4 6.5 dB less gain than 3f/4 at tt and folds 5f/4 onto f/4 at -8.35 dB, which the fitted
limiter matches. The model's 5f/4 at the output reads 6 dB above gen's. It does not enter the
rejection, and its cause was not looked into.

Code sweeps
~~~~~~~~~~~

``make model-codes`` fits the model at each corner and sweeps every code across the band. A code
covers an output frequency when the model's output rejection there is at least 30 dB and the tank
swings at least 150 mV peak differential, the smallest tank from which the buffer bench shows the
pins reaching both rails. Q is the loaded Q at the table code's swing, used for every code.

The model's code sweep at each corner (``make model-codes`` at commit 4adc662, block runs on the
extracted core). The table's code is marked with an asterisk.

======= ==== ======== ====== ============ ============= ==================
corner  code f0 (GHz) Q      worst isrr   least swing   covers (GHz)
======= ==== ======== ====== ============ ============= ==================
tt      0       2.708  10.17      45.4 dB        204 mV 2.40 to 2.48
tt      1       2.646  10.17      45.8 dB        235 mV 2.40 to 2.48
tt      2       2.577  10.17      45.7 dB        284 mV 2.40 to 2.48
tt      3       2.531  10.17      45.7 dB        331 mV 2.40 to 2.48
tt      4*      2.460  10.17      44.9 dB        417 mV 2.40 to 2.48
tt      5       2.414  10.17      43.6 dB        411 mV 2.40 to 2.48
tt      6       2.363  10.17      42.9 dB        345 mV 2.40 to 2.48
tt      7       2.327  10.17      42.6 dB        303 mV 2.40 to 2.48
ss_cold 0       2.604  14.35      42.7 dB        273 mV 2.40 to 2.48
ss_cold 1       2.540  14.35      43.7 dB        362 mV 2.40 to 2.48
ss_cold 2*      2.470  14.35      44.7 dB        507 mV 2.40 to 2.48
ss_cold 3       2.422  14.35      43.3 dB        536 mV 2.40 to 2.48
ss_cold 4       2.352  14.35      41.5 dB        380 mV 2.40 to 2.48
ss_cold 5       2.305  14.35      40.6 dB        298 mV 2.40 to 2.48
ss_cold 6       2.254  14.35      40.1 dB        239 mV 2.40 to 2.48
ss_cold 7       2.218  14.35      39.7 dB        208 mV 2.40 to 2.48
ss_hot  0       2.602   8.09      49.9 dB        160 mV 2.40 to 2.48
ss_hot  1       2.538   8.09      46.6 dB        195 mV 2.40 to 2.48
ss_hot  2*      2.469   8.09      44.6 dB        237 mV 2.40 to 2.48
ss_hot  3       2.420   8.09      44.1 dB        242 mV 2.40 to 2.48
ss_hot  4       2.351   8.09      43.9 dB        199 mV 2.40 to 2.48
ss_hot  5       2.303   8.09      43.7 dB        169 mV 2.40 to 2.48
ss_hot  6       2.252   8.09      43.1 dB        142 mV 2.40 to 2.46
ss_hot  7       2.216   8.09      42.6 dB        126 mV 2.40 to 2.42
ff_hot  0       2.830   6.75      47.6 dB        113 mV none
ff_hot  1       2.769   6.75      48.6 dB        126 mV 2.48 to 2.48
ff_hot  2       2.702   6.75      49.8 dB        146 mV 2.42 to 2.48
ff_hot  3       2.657   6.75      49.8 dB        162 mV 2.40 to 2.48
ff_hot  4       2.586   6.75      49.1 dB        194 mV 2.40 to 2.48
ff_hot  5       2.540   6.75      48.5 dB        215 mV 2.40 to 2.48
ff_hot  6       2.490   6.75      47.5 dB        238 mV 2.40 to 2.48
ff_hot  7*      2.455   6.75      46.7 dB        252 mV 2.40 to 2.48
======= ==== ======== ====== ============ ============= ==================

Every code keeps at least 39.7 dB of rejection in the model, so the swing sets which codes cover,
not the rejection. The model's swing reads low against gen (417 against 490 mV at tt, 252 against
294 mV at ff_hot), so the coverage is a cautious one. The table's code covers the whole band at
every corner, and so do most of its neighbours, which leaves room for a part whose MIM lies
between corners.

Mismatch statistics
~~~~~~~~~~~~~~~~~~~

The transistors were run with 20 mismatch samples at tt, band centre (the isrr_mismatch row) and at
ss_cold, 2.48 GHz (``make tolerances``), each sample a whole gen run with the core extracted and
signoff's fixed seeds.

.. list-table:: Rejection and quadrature of the outputs under mismatch, 20 samples (extracted core)
   :header-rows: 1

   * - Corner, run
     - Rejection, least / median / greatest
     - Quadrature, least / median / greatest
   * - tt, 2.44 GHz (clean-clone CI of 00584cf)
     - 43.4 / 44.1 / 45.1 dB
     - 37.7 / 45.9 / 58.5 dB
   * - ss_cold, 2.48 GHz (``make tolerances`` at 00584cf)
     - 41.5 / 42.6 / 43.7 dB
     - 29.8 / 37.0 / 57.3 dB

No sample falls below the specification's 26 dB of rejection, and the rejection hardly moves under
mismatch, because the tanks reject the image current by 46 to 56 dB and the buffers' fold of
5f/4 does not depend on I/Q balance. The quadrature moves more: at ss_cold one sample of the 20
gives 29.8 dB, 0.2 dB short of 30 dB, while the others give 33.1 dB or more. On the design before
the LO coupling and the differential buffers the same corner gave 17 to 29 dB.

``make model-mismatch`` runs the divider, Gilbert and tune benches with 20 mismatch samples each at
tt, takes their standard deviations, and draws every mismatch at once 10,000 times in the model
with a fixed seed. Its last run was on the design before the LO coupling and the differential
buffers (block runs at commit b0297c8, draws at 84b5f70: least 44.7 dB, median 46.0 dB), and it was
not rerun on this design.

Phase noise
~~~~~~~~~~~

The phase noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and
its devices are silent in transient. We linearise each block at rest: noise in the tank and at the
mixer inputs becomes phase noise against the signal's amplitude there (S_v/A^2 for the PM half),
and noise at the divider latch and buffer outputs becomes jitter through the slope of their
crossings in a short transient. These terms are added to 1.5^2 times the input's phase noise,
which is a stated figure, -120 dBc/Hz at 1 MHz at f/2, for a bench VCO and divider.

.. list-table:: Phase noise at 1 MHz offset, tt (model bench in the clean-clone CI of 00584cf, estimate)
   :header-rows: 1

   * - Term
     - At the output
   * - Input, 1.5^2 times -120 dBc/Hz
     - -116.5 dBc/Hz
   * - Divider latches
     - -157.6 dBc/Hz
   * - Gm inputs folded by the quads
     - -145.4 dBc/Hz
   * - Tank and load
     - -151.8 dBc/Hz
   * - Buffers
     - -122.7 dBc/Hz
   * - Added, output over input (pn_added, stretch)
     - 4.46 dB, against 3.52 dB ideal

The buffers' term is 49 dB above that of the single-ended buffers before them, and it takes the
added figure to 4.46 dB, 0.06 dB inside the stretch row's band. At rest the new buffers' slicer
and taper sit at their own switching point, where the noise bench sees the whole chain's gain, so
this term is the estimate's weakest; it was not checked against a transient with noise. The
other blocks lie 25 dB or more under the input. The estimate is only as good as its at-rest
linearisation: the tank term is taken with the load's loss at rest, which is higher than at
swing, and flicker noise is not carried.



Control logic
-------------

``rtl/catsy_ctrl.sv`` is combinational: ENA follows EN, ENB is its complement, and SW0 to SW2
follow CODE0 to CODE2. It is synthesised to sky130_fd_sc_hd with a 16x driver on each enable
and 4x drivers on the switch lines, and every transistor bench simulates that netlist.

We check it against a reference model written from its function. The self-checking testbench
(``verif/``) applies all 16 input vectors and every change between them, with the changed inputs
applied all at once and one at a time in every order, 4640 steps in all, and compares every output
after every step. It runs in Icarus on the RTL and on the synthesised netlist with the kit's cell
models. A power-up test starts from unknown inputs with EN low and with EN high and each code,
and counts any unknown output once the inputs settle. The block also goes through the stock
OpenROAD flow for sky130hd (``flow/run.sh``) and is timed after routing, one corner at a time,
with a 5 % derate.

.. list-table:: Logic and flow (signoff, 2026-12-21)
   :header-rows: 1

   * - Figure
     - Result
   * - Testbench failures, RTL and netlist
     - 0 of 4640 steps each
   * - Unknown outputs after power-up
     - 0
   * - Worst slack, slow corner (ss, -40 C, 1.60 V)
     - 0.19 ns
   * - Worst slack, fast corner (ff, 100 C, 1.95 V)
     - 0.25 ns
   * - Routing DRC violations and unrouted nets
     - 0

The flow times EN and CODE against a virtual clock of 2.2 ns, that is 2 ns for the block and 0.1 ns
for each port. The wake budget gives the enables 1 ns, but the kit's slow Liberty view is 1.5 to
1.7 times slower than ngspice for a 16x driver into 1 pF, so no kit cell meets 1 ns in that view.
The real delay is in every transistor run of the generator, whose wake is at most 8.2 ns against
40 ns.


Layout
------

The mixer core is drawn by ``layout/catsy_core.tcl`` in Magic (217.5 by 204.7 um): Gilbert quads
and Gm pairs split ABBA, tails in a 2 by 2 common centroid, each PNR pair ABBA with mirrored
coupling caps, each cap array a 4 by 4 grid of unit caps in a ring of dummies, the four LO
coupling caps in a mirrored row under the core, and the I half the mirror image of the Q half. It has no DRC error in Magic or in the kit's KLayout deck and matches
its schematic in netgen. The extraction is capacitance only, so the script keeps every tank route
at 0.03 to 0.29 ohm a side and the supply strap in front of the pairs at 0.03 ohm
(``doc/layout.md``).

.. image:: catsy_core.png
   :width: 480


Caveats
-------

- Every generator figure comes from a C-only extraction of the core. Magic extracts no
  inductance and no resistance here, so the tank routes' resistance (at most 0.29 ohm a side) is
  computed by the layout script, not simulated. The divider, bias, buffers and control are
  schematics with estimated wire loads, and each buffer input's two MIM bottom plates on the tank
  are not in the MIM model.
- The inductors are a model of lumped parts outside the core, Q 8.0 at 27 C. With a lower Q the
  tank swing, and the margins that depend on it, fall. They must couple by no more than 0.3 %.
- The load is negative from rest at tt, ss_cold and ss_hot and its negative part shrinks as the
  swing grows. It enhances Q from rest and limits its own swing, but it is not the specification's
  load that turns negative only at large swing. At ff the pair gives almost nothing, and at
  ff_hot its Q at 0.6 V (5.3) lies below the inductor's own. A four-device load read from the
  reference (``cells/catsy_pnr4.spice``, ``doc/load-compare.md``) stays positive at every swing.
  Both stay on the pending list.
- The pair's bias follows the inductor's loss at ss and tt, but the share of the loss it cancels
  moves very fast with the replica's current at cold, and at -40 C and 1.98 V the pair adds a
  little loss at rest.
- The tank swing at band centre is 273 mV at ff_hot and 372 mV at ss_hot, short of our own 500 mV
  target, and 480 mV at tt. The buffers limit from 150 mV, so the outputs still reach both rails.
- The outputs settle within 8.2 ns of EN and the tanks' drift across gen's final window is at most
  0.02 dB (100 ns at tt and ff, 120 ns at ss).
- At ss_cold the quads keep only about 33 mV of V_DS at the tank's troughs at band centre, because
  the quad gates sit at VDD, which the Gm pairs' headroom needs at ss, and the high inductor Q at
  -40 C gives the largest swing (703 mV). The tank's troughs there see the quads near triode.
- The phase-noise figure is an estimate from ``.noise`` at rest with an assumed input of
  -120 dBc/Hz at f/2, and its buffer term is the least certain.
- The control block is timed in the flow to 2 ns from EN to the enables, not to the 1 ns of the
  wake budget, because the kit's slow Liberty view cannot meet 1 ns into 1 pF. The transistor
  runs, which include the real delay, meet the wake row.
- At the crossings of the ranges every block bench meets its criterion but the bias bench at ff
  and 1.98 V, where the PNR gates reach 1 % in 42 and 44 ns against 40 ns (``make crossings`` at
  63c51d9, ``doc/crossings.md``, on the schematic netlists). The whole generator at the eight
  crossings and both band edges (``make gen-crossings`` at 63c51d9, ``doc/gen-crossings.md``)
  meets every binding row, with at least 34.0 dB of rejection in the wake window and at least
  56 mV of V_DS on the quads.
- The VBP replica of the load lies in the bias block, which is not drawn. The bias block must take
  its VDD from the core's supply strap, so that the replica sees the pairs' supply within 1 mV. Its
  tracking resistor is 4460 um of 0.5 um metal 1, which the drawn bias block must hold as a
  serpentine at that width.
  Every mV between them moves each pair's conductance by about 0.075 mS.
