Design review
=============

The plan was reviewed twice before and during the first cut, the first cut once, the landed design
once and the cold-margin landing once.
Reviewers worked concrete cases through it and reported only faults that they could
show. These tables keep each finding, its fix or the reason for none, and the bench or run that
now covers it. Figures are from the generator with its core drawn and extracted unless a row
says otherwise; the README lists the runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the centre tap and the PMOS sources both at VDD, the pair sees no DC and can only
       absorb power; wired straight across it would be a -gm pair and oscillate.
     - blocks the technique
     - The pair carries most of its mixer's 2 mA a side from VDD at rest, its gates
       cross-coupled through 0.6 pF of MIM and biased into triode by a replica. Since the first
       cut's review the centre tap carries the rest through 300 ohm of poly (C1).
     - ``make bench-load`` and the load bench at each corner: net conductance at rest positive,
       loaded Q at swing above the inductor's own. Rows kick_small, kick_large, tone, isrr.
   * - R2
     - 3.8 ohm of inductor loss gave Q = 10.1, not 8.
     - costs margin
     - 5.75 ohm per 3 nH half with tc1 = 3.9e-3/K.
     - ``make bench-ind``: Q at 2.44 GHz at 27, -40 and 85 C.
   * - R3
     - The whole differential current was put into each side's resistance, doubling the swing.
     - costs margin
     - Swing is 46 ohm times the desired current per unit of loaded Q; the gen bench prints the
       tank swing (tank_mv).
     - gen (tank_mv); load bench (swing against drive).
   * - R4
     - The quads' third harmonic gives 5f/4, which every limiting buffer stage folds onto f/4.
     - blocks isrr_40, thins isrr
     - 580 ohm in series with each LO line in the core filters the quads' LO; the buffer is
       budgeted for the fold.
     - buffer two-tone bench (fold_dbc); gen prints spur5_tank_dbc and spur5_out_dbc.
   * - R5
     - A PNR that cancels most of the loss at tt goes negative at -40 C and large swing.
     - blocks kick_large and wake at ss_cold
     - The centre-tap feed bounds the swing (C1), and the replica holds the pair's overdrive a
       fixed voltage above its V_SD, so its strength does not grow with mobility at cold. The
       load's net conductance stays positive at every swing up to 1.4 V at every corner.
     - kick_large at every corner and code; load_passive. At the crossings (``make crossings``
       at commit 9815290, doc/crossings.md) the load stays passive everywhere, by 0.47 mS at
       ff, -40 C, 1.98 V, and the large kick at code 0 leaves at most 0.21 mV (ss, -40 C,
       1.98 V).
   * - R6
     - The MIM corners and wiring move f0 by more than a 20 % array covers.
     - costs margin at ff_hot
     - The array covers 2.69 to 2.31 GHz at tt on the extracted core. The code table comes from
       the tune bench on the extracted core and is keyed by the MIM corner, which sets most of
       the tank's centre, with one code more for fast transistors, which raise it by 20 to
       35 MHz (doc/crossings.md, doc/notes/tank-code-crossings.md).
     - tune bench at each corner and crossing; gen at the band edges (isrr at 2.40 and 2.48 GHz
       at every corner).
   * - R7
     - Every f/4 coupling cap had to recharge at wake from one weak stage.
     - blocks wake at ss_cold
     - Gate-bias resistors of 5 kOhm and a 3 to 5 ns wake pulse on every bias line. The lines
       reach 1 % in 6 to 27 ns, slower than the 5 ns of the plan, but the tone is within 1 dB
       in 8.8 to 17.2 ns.
     - ``make bench-bias`` at each corner (settle times); row wake at every corner.
   * - R8
     - A load whose Q grows with amplitude settles slowly and can stay on a low branch.
     - can block wake
     - With the centre-tap feed (C1) the load's Q falls as the swing grows, so epsilon is
       negative: -0.40, -0.34 and -0.30 at 0.6 V in the load bench at tt, ss_cold and ff_hot,
       and -0.50, -0.36 and -0.31 from a plus and minus 1 dB drive step in gen at band centre. The tank
       settles with the loaded tank's time constant, in 40 to 75 ns, while the limiting outputs
       are within 1 dB in at most 20.3 ns.
     - load bench (single_branch, eps_op) at each corner; ``make gen-epsilon``; row wake at
       every corner; the model's amplitude law.
   * - R9
     - One shared tail left the Gm tail node at 0.05 V at ss_cold.
     - costs margin at ss_cold
     - Split tails with 50 ohm across them, Gm gate bias from a replica that holds the tails
       at 0.25 V. At ss_cold the tail node stays above 264 mV; the Gm HD3 is -33 dBc, 2 dB
       above the plan's budget, which the tank's 30 dB at f/4 covers.
     - ``make bench-gilbert CORNER=ss_cold`` (tail_min_mv, gm_hd3_dbc).
   * - R10
     - A CODE latch transparent only in sleep never opened when EN powered up high.
     - blocks kick rows and power-up
     - Control is combinational; kick starts with EN low.
     - kick at every code; startup; logic_reset (0 unknown outputs after power-up with EN low
       and with EN high at every code, on RTL and netlist).
   * - R11
     - An 800 mV kick lay inside the operating swing, and pd never started from a running tank.
     - hides oscillation in sleep
     - Large kick of 1.2 V peak differential; pd runs the generator for 28 ns first.
     - kick_large; pd.
   * - R12
     - Faults aimed at band rows would rerun nine gen runs each.
     - costs the 30 min aim
     - The circuit faults aim at pd (one run at ff_hot) and model_q (the model bench at tt), the
       layout fault at core_main, the core's short bench, and the logic fault at logic_bench.
     - CI wall time of a clean clone in the README: 46 minutes for commit 601445d, above the 30 minute aim.
   * - R13
     - A model without the buffer predicts 45 dB where the transistors give about 35 dB.
     - blocks model_agree
     - The model carries each buffer as a limiter of its tank pin, whose knee is fitted to the
       buffer bench's two-tone fold. At tt, band centre, it gives 46.1 dB against gen's 44.6 dB;
       without the buffer it would give the tank's 49.2 dB.
     - model_agree: 1.48 dB (at most 3) in the model bench. Away from band centre the model is
       optimistic (datasheet, the plot of rejection across the band).

Second review
-------------

A second reading of the plan gave three more cases. We ran the shortest bench for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With V_SD of 0.15 V at rest the pair adds 5 mS a side, the drive settles on a low branch
       near 0.16 V, and R8's onset test does not see it. The right test is that the drive
       needed to hold every swing below the operating one rises with the swing.
     - blocks the technique
     - The load bench now forces the swing and reads the load's admittance on every branch.
       With the centre-tap feed (C1) the drive rises with the swing at every corner, so the
       load has a single branch. Fixed.
     - own rows load_passive and load_single_branch, met at every corner.
   * - S2
     - The headroom budget takes the tank at its rest level, but the level falls as the PNR
       pair self-biases at swing, and the quads lose their headroom at the troughs.
     - costs margin at ss_cold
     - The case held for the first cut: with a stronger load the tank settled 0.63 V below VDD
       at 1.1 V of swing at ss_cold, and the quads saw a negative drain-source voltage at the
       troughs. With the weaker replica of S1 the ss_cold swing is 0.64 to 0.75 V, the tank
       sits 0.41 V below VDD and the quads keep at least 138 mV. Fixed.
     - own row quad_headroom (gen prints quad_vds_min_mv and tank_dc_mv), met at every corner.
   * - S3
     - IBIAS in sleep was undefined: on, it would add 50 uA to the sleep current; off, the
       diode line starts from 0 V and the wake is late.
     - blocks pd or wake
     - IBIAS is off in sleep and on with EN in every bench. The bias pulls every line up during
       a 3 ns wake pulse from EN, and the VBP line is held low in sleep.
     - pd (1.0 uA at ff_hot); wake at every corner.

Review of the first cut
-----------------------

The first cut's waveforms were read at band centre at each corner and gen was rerun for 250 ns.
One reviewer who had no part in the design worked the load's arithmetic from the netlists and
those figures. Tank swing is the 3f/4 amplitude, peak differential.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The pair carried the whole mixer DC, so nothing but the quads limited the swing at
       ss_cold: 1.15 V at 250 ns with the quads below zero V_DS.
     - blocks the technique
     - 300 ohm of poly from each centre tap to VDD takes the DC that the pair gives up as the
       swing grows, and a 1/8 copy of it sits in the VBP replica. The load's net conductance
       rises with the swing and stays positive up to 1.4 V at every corner, and the quads keep
       at least 313 mV.
     - load bench at each corner; own rows quad_headroom and tank_drift; ``make gen-long``.
   * - C2
     - At tt the tank was still growing at 82 ns (406 mV, 471 mV at 250 ns).
     - hides a figure
     - gen prints the drift of each tank's 3f/4 amplitude across its final window, and the
       record is now 120 ns, because with the feed the level and the bias lines still move
       for about 80 ns after EN.
     - own row tank_drift (at most 0.2 dB) at every corner and band point; ``make gen-long``.
   * - C3
     - At ff_hot the load's Q at swing was 5.4, below the inductor's 6.5.
     - thins isrr
     - A fixed overdrive above V_SD in place of a diode's keeps the pair's strength where the
       inductor is weakest; the replica's sleep switch takes strength away at ss_cold.
     - load bench at ff_hot (Q at 0.6 V against the inductor's); isrr at every corner.
   * - C4
     - The buffers folded the tank's 5f/4 onto f/4 and cost 12 dB of rejection at tt.
     - blocks isrr_40
     - A higher Q at swing lowered the tank's 5f/4 to -37 dBc at tt. The fold still sets the
       output's rejection (49.5 dB at the tank, 44.6 dB at the output, band centre), but isrr_40
       is met at tt: 41.1 dB at worst, at 2.48 GHz.
     - gen (spur5_tank_dbc, spur5_out_dbc, isrr_tank_db against isrr_db).
   * - C5
     - wake_isrr was 30.2 dB because the 20 ns after the wake saw a growing tank.
     - thins wake_isrr
     - Follows C1 and C2.
     - wake_isrr at every corner and band point.
   * - C6
     - With a rest loss near the inductor's own, epsilon 0.5 and a Q above the inductor's
       could not both be met.
     - blocks the load's targets
     - The load bench now prints G_0/G_L and n beside Q and epsilon. With the feed the
       negative part is largest at rest and shrinks as the swing grows, so epsilon at 0.6 V is
       -0.40, -0.34 and -0.30 and Q is 10.5, 15.4 and 6.9 at tt, ss_cold and ff_hot, above the
       inductor's own. The price is a load that is negative from rest (pending list).
     - load bench (g_rest_over_g_l, n_op, q_op, eps_op) at each corner.
   * - C7
     - The load bench left out the quads, which load the troughs at ss_cold.
     - misleads the load bench
     - The load bench forces the swing across the I load inside the core, with the quads
       switching, the f/4 held, the inductors and the four buffer inputs.
     - load bench; ``make gen-epsilon``, whose epsilon agrees with the load bench's within 0.1
       (README).
   * - C8
     - A layout slip moves the quadrature of the tanks, not one tank's rejection.
     - blocks the layout fault
     - The core's locked row is its quadrature; the layout fault runs the Q tank lines past
       their ports.
     - core_main; fault q_tank_line_overrun in signoff/catsy_core.toml.
   * - C9
     - C-only extraction hides tank route resistance and the VDD drop in front of the pairs.
     - costs margin, hidden
     - Tank lines of 12 um on m4 and m5. The script computes every tank route at 0.03 to 0.29
       ohm a side and the VDD strap to the pairs at 0.03 ohm, 0.12 mV at 4 mA. The VBP replica
       is not moved onto that strap: it sits in the bias block, which the specification does
       not ask to be drawn. By the case's own figures (8 mV costs 0.6 mS a side) the strap's
       0.12 mV costs about 0.01 mS, 0.3 % of the inductor's loss. The datasheet asks that the
       bias block take its VDD from the core's strap.
     - ``make layout`` prints the resistances; doc/layout.md.

Review of the landed design
---------------------------

The landed design's gen records at each corner and band edge were read (tank and output phasors,
pin levels, the Gm drains), with the core bench and the netlists. One reviewer who had no part in
the design read the cells, decks and figures and ran the buffer alone at ss_cold; gen also ran at
crossings of the ranges and with mismatch at ss_cold. This review added the fourth locked corner
ss_hot (ss, 1.62 V, 85 C). Figures after the fix come from the run named in the README unless a
row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The buffers did not limit at ss_cold: pins at 1.35 V of 1.62 V with 40 % duty, and the
       tank's f/4 left them 21 dB stronger against 3f/4 than it came in. Output rejection fell
       to 36.6 dB while the tanks gave 55.8 dB.
     - thins isrr, misleads the model
     - A pseudo-differential first stage from both tank sides with the common mode on its
       footers, a second stage whose footer is bypassed at 3f/4, an AC-coupled slicer
       self-biased at its switching point, and a taper of inverters that settles every node to a
       rail each half period. The model applies the buffer bench's f/4 gain to the tank's f/4.
     - buffer bench (``f4_gain_db``, ``fold_dbc``, ``duty_pct``, pin levels) at the four corners
       and both band edges, with f/4 at -55 dBc beside 3f/4 and 5f/4: f/4 gain -6.4 to -7.5 dB
       at tt and ff_hot, -3.5 to -4.0 dB at ss_hot and -2.3 to -2.9 dB at ss_cold (pending
       buf-f4-gain); duty 48.9 to 53.0 %. Rows isrr (40.6 dB at worst, ss_cold 42.7 dB against
       36.6 dB before; 40.4 dB at 1b30814, where ff_hot takes code 7) and tone (930 mV).
   * - D2
     - The Gm pairs ran at the edge of triode at ss_cold (drain 0.38 V mean, 0.30 V least,
       tails near 0.26 V), and the tanks came out 2.9 degrees apart: main 31.7 dB.
     - thins main
     - Each LO line is AC-coupled inside the core (0.8 pF) and the quad gates are biased at VDD
       through 5 kOhm, so the quad sources and the Gm drains sit about 0.3 V higher. The replica
       stays at 50 uA/um because at the Gm devices' density the tt tank fell below 500 mV.
     - own row gm_headroom (Gilbert bench, least V_DS - V_dsat at least 50 mV): 85 mV at ss_hot,
       140 mV at ss_cold; gen prints ``gm_vds_min_mv`` (243 mV at ss_hot); fault
       gm_replica_resistor_length (-58 mV at ss_hot); row main, 45.7 dB at worst (46.8 dB at
       ss_cold, 2.48 GHz).
   * - D3
     - The core bench read 20 to 40 ns of a run whose VBP settles with a 40 ns time constant,
       so core_main gave 38.9 dB where gen's settled tanks gave 31.7 dB.
     - hides a figure
     - The core bench starts with EN high, so its bias lines start at their operating point, and
       reads the last 20 ns of 80 ns. It prints its tank drift, and gen prints its tanks'
       quadrature (``quad_tank_db``).
     - own row core_drift (at most 0.2 dB, 0.086 dB at worst) in the core's configuration; the
       README sets core_main beside gen's quad_tank_db at every corner and band point: within
       0.17 dB but for ss_cold at 2.40 GHz (0.63 dB, pending core-gen-agreement).
   * - D4
     - No bench fed an LO with duty, offset or common-mode error.
     - can take main below 30 dB
     - ``benches/parts/lo2.sp`` takes the LO's duty, P/N offset and common-mode shift as
       parameters. The datasheet states the tolerance that holds every row.
     - ``make tolerances`` (doc/tolerances.md): every row holds with 49 and 51 % duty, 10 mV
       of offset and 50 mV of common mode; the least quadrature is 37.4 dB at 49 %.
   * - D5
     - Nothing bounded the coupling between the I and Q inductors.
     - can take main below 30 dB
     - The bench gen_coupled adds a coupling K between the inductors' halves to a copy of gen's
       deck. The datasheet states the largest K that holds every row.
     - ``make tolerances`` with K of plus and minus 0.1, 0.3 and 1 % (doc/tolerances.md): main
       at least 35.2 dB up to 0.3 %, 25.5 dB at 1 % (pending coupling-1pc).
   * - D6
     - The pair's overdrive grows with supply and its mobility at cold, so the large kick rings at
       the two cold crossings at 1.98 V.
     - blocks kick at two crossings
     - The replica's current is a copy of the tails through a Gm device of its own, so it follows
       the mixer's DC over supply, and it passes a PMOS mirror degenerated by generic poly on its
       reference half and by 1.2 kOhm of metal 1 on its copy. The metal's tempco is close to the
       inductor's, so the current falls with temperature against the tails and the pair grows
       stronger as the inductor's loss rises. The replica runs at half scale, so the PNR gates'
       current after the wake no longer drags VBP (doc/notes/load-strength-tracking.md).
     - Load bench with an offset on VBP and with the final bias at ss, tt and ff, both supplies,
       -40, 27 and 85 C: at ss, 1.62 V the pair's negative conductance at 0.3 V grows from 0.54 to
       1.30 mS from -40 to 85 C (0.68 to 0.55 mS before) and no longer grows with supply; at -40 C
       and 1.98 V and at ff it gives little or nothing (pending load-tracking). ``make crossings``
       at 63c51d9 (doc/crossings.md): every load passive by at least 52 % of the inductor's loss on
       a single branch, and the kick at code 0 at most 2.1 mV; kick at every code at the eight
       crossings (``signoff sim`` on the crossing configuration at 63c51d9): at most 2.1 mV.
       wake_isrr at least 42.2 dB at ss_cold and 39.2 dB at ss_hot at every band point (clean-clone CI
       of e6eca4a). ``make gen-crossings`` at 63c51d9 (doc/gen-crossings.md): every binding row
       met, wake_isrr at least 34.0 dB, tone at least 926 mV against 250 mV, quads at least 56 mV
       of V_DS. ``make gen-long`` at 63c51d9 against ``signoff run`` of the same commit: within
       0.11 dB on every figure in dB and 0.03 dB on the tank swing. Fault
       tracking_resistors_swapped, caught by load_passive at ss_cold.
   * - D7
     - The load is negative from rest; the reference's four-device load has not been tried.
     - blocks the technique
     - One attempt with a four-device load read from the reference's sections 3.1 and 3.2
       (cells/catsy_pnr4.spice, doc/notes/load-four-device.md): per side an upper PMOS with its
       gate on its own side and a cross-coupled PMOS below it. It is positive at rest at every
       corner, but its conductance grows with the swing and never turns negative up to 1.4 V,
       and with it gen misses more than with the present load, which the core keeps.
     - ``make load-compare`` at 63c51d9 (doc/load-compare.md): the loads bench and gen with both
       loads at every corner and band point, on the schematic core. Pending row pnr-small-swing.
   * - D8
     - The clean-clone CI used 304 CPU minutes, about 150 minutes on two cores.
     - can stop every landing
     - gen, kick, start and the core bench run trapezoidal with KLU at 6 to 10 ps, within 0.3 dB
       of runs at 2 ps where gear at 4 ps was 0.5 dB off, and gen records 100 ns at tt and ff.
     - CPU minutes of the clean-clone run in the README: 239 on the host of 00584cf, and 114 for
       the same runs on the host of 1b30814, whose speed made the difference
       (doc/notes/ci-cpu-time.md).
   * - D9
     - Comments and documents that the figures contradicted.
     - misleads
     - Corrected with the design: the quad sources, the replica's density, the outputs' shape and
       the tanks' share of the rejection.
     - reading.
   * - D10
     - At ss, 85 C, 1.62 V the generator stopped: tank 156 mV, tone 33 mV, rejection 24 dB.
     - blocks tone, isrr and wake at a crossing
     - The corner ss_hot is locked. The buffers limit from the smallest tank, and the LO
       coupling raises the Gm's drive there.
     - every row at ss_hot: tank 278 mV, tone 930 mV, isrr 41.0 dB, main 46.4 dB, wake 14.5 ns,
       wake_isrr 33.2 dB (clean-clone CI of 9f75838); ``make gen-crossings`` at 27d1652
       (doc/gen-crossings.md): every binding row met at the eight crossings, wake_isrr at least
       32.6 dB (29.3 and 29.7 dB at ff, 1.98 V, 2.40 GHz before the wake work).
   * - D11
     - Mismatch at ss_cold, 2.48 GHz gave quadrature of 17 to 29 dB through buffers that did
       not limit and the triode Gm.
     - can take main far below 30 dB
     - D1 and D2.
     - ``make tolerances``: 20 mismatch seeds at ss_cold, 2.48 GHz (doc/tolerances.md):
       quadrature 29.8 to 57.3 dB, rejection 41.5 to 43.7 dB (pending cold-mismatch-quad).

Review of the cold-margin landing
---------------------------------

This review read the gen records of the cold-margin landing, the bias, core and buffer cells, and
ran gen after a short sleep and with the LO started at EN, and the bias bench with short sleeps
and a late IBIAS. Every bench had woken the generator once, from a long-settled sleep, with the
LO starting 2 ns before EN. The wake figures below are from ``make wake-table`` at 27d1652
(doc/wake.md) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - EN low for 1.5 to 4 ns left the wake pulse's timer part-charged, so no pulse fired. After
       a 3 ns sleep gen read a wake of 39.6 ns at ss_cold and 36.9 ns at ss_hot, 2.48 GHz, against
       13.0 and 16.3 ns from a long sleep.
     - can block wake
     - A PMOS on ENA re-arms the timer within about 0.2 ns of EN falling; the RC sets only the
       width (doc/notes/wake-pulse-rearm.md).
     - rewake bench after sleeps of 1, 2, 3, 4, 6, 20 and 100 ns at every corner: wake 4.9 to
       13.5 ns and wake_isrr at least 34.8 dB. Own rows rewake_wake and rewake_wake_isrr at
       ss_cold and ss_hot after 20 ns, the sleep with the least rejection after it. Bias bench
       with sleeps of 1 to 6 ns at every corner. Fault wake_rearm_enable, caught by gm_headroom
       at every corner (-104 to -60 mV, clean-clone CI of 9f75838).
   * - E2
     - The quad gates' coupling caps held the idle LO's static levels, and the offset decayed
       with 5 to 7 ns into the wake window. At ff_hot, 2.40 GHz the gates' offset was 148, 52, 18
       and 6 mV over the 5 ns windows after EN, and wake_isrr 31.7 dB; at ff, 1.98 V it was
       29.3 and 29.7 dB.
     - thins wake_isrr, misleads
     - Four 3 um PMOS switches beside the 5 kOhm bias resistors, closed for 10 to 20 ns from EN
       by LOSETB, a second timer in the bias block. The gates settle with about 1 ns, longer than
       the LO's period (doc/notes/lo-settle-switches.md).
     - gen prints the gates' offset at the wake instant (quad_gate_offset_mv). With the LO
       running before EN, starting 2 ns before it or at it, the offset is at most 6.3 mV and
       wake_isrr 32.5 to 36.9 dB at tt, ff_hot and the ff crossings at 1.98 V (32.6 and 35.0 dB
       there, from 29.3 and 29.7 dB). With the LO starting 5 ns after EN, 32.9 to 35.8 dB.
   * - E3
     - VGM was clamped to VSS in sleep, and the divider's outputs, falling from VDD at the wake,
       pulled the Gm gates below ground. At ss_hot the tails sat at 24 to 75 mV until EN + 10 ns
       and the gates settled near EN + 60 ns.
     - thins wake_isrr, misleads
     - VGM is parked at VDD in sleep with the replica opened by a PMOS whose body is on VGM, so
       the divider's fall leaves the gates near their running level (doc/notes/gm-gate-park.md).
       The Gm tails then leak in sleep: pd reads 5.50 uA at ff_hot against 2.42 uA. The other
       AC-coupled nodes are listed with what they hold in sleep in the datasheet.
     - gen prints the Gm tails' lowest level over the f/4 period from EN + 10 ns (gm_tail_mv):
       330 to 487 mV after every sleep in the rewake sweep, and 325 mV at ss_hot, 2.40 GHz from a
       long sleep, where a probe run of cd96ac2 read 28 mV at that instant. Bias bench at every
       corner: the Gm gates reach 1 % in 10 to 30 ns.
   * - E4
     - IBIAS 10 ns after EN: the Gm gates took 42 ns and the PNR gates 50 ns to settle at ss_cold.
     - can block wake
     - The datasheet states how late IBIAS may come, from runs.
     - gen at ss_cold and ss_hot, 2.40 GHz with IBIAS 5 and 10 ns late (``--at ibias_at``):
       every row of the specification held, wake 10.0 and 14.1 ns at 5 ns late and 18.4 and
       20.3 ns at 10 ns late, wake_isrr 33.5 dB or more. Bias bench with IBIAS 5 and 10 ns late
       at every corner.
   * - E5
     - pn_added comes from ``.noise`` at rest, where the buffers' self-biased stages see their
       small-signal gain and not their slope at the crossings.
     - misleads a stretch row
     - Open: the buffers' jitter term is to be checked against a seeded noise transient of the
       drawn buffer, with the divider, buffer and bias layouts.
     - not yet covered.
   * - E6
     - ``make gen`` exits with an error on a fresh clone, because the own row tank_swing misses
       at tt (490 mV in the 100 ns record against 500 mV).
     - fails the main command
     - Open. The load's bias that follows the inductor leaves tt at 479.5 mV in CI's record
       (clean-clone CI of e6eca4a). A bias 4 % stronger reached 509.7 mV once settled but left the
       quads 2.8 mV of V_DS at ss_cold.
     - pending row catsy:spec:tank_swing.
   * - E7
     - The datasheet gave the outputs 50 +/- 3 % duty unconditionally; with device mismatch at
       ss_cold some samples fall outside it.
     - misleads
     - The statement says where it holds.
     - Reading only: no project run reads the duty cycle with mismatch.
