Design review
=============

The plan was reviewed twice before and during the first cut. Reviewers worked concrete cases
through it by hand and reported only faults that they could show. This table keeps each
finding, its fix or the reason for none, and the bench or run that now covers it. Figures are
from the schematic, at the run named in the last column; the README lists the runs.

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
     - The centre tap carries no DC. The pair carries its mixer's 2 mA a side from VDD, its
       gates cross-coupled through 0.6 pF of MIM and biased into triode by a 1/32 replica.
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
     - Replica-biased pair that cancels 43 % of the inductor's loss at tt (load bench), held in
       deep triode at rest and in sleep, so that it wakes from the lossy side.
     - kick_large at every corner and code; load_passive; crossing run at ff, -40 C, 1.98 V,
       code 0 (not run yet).
   * - R6
     - The MIM corners and wiring move f0 by more than a 20 % array covers.
     - costs margin at ff_hot
     - The array covers 2.59 to 2.24 GHz at tt; the code table comes from the tune bench.
     - tune bench: f0 against code at each corner; gen at the band edges.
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
     - The load bench prints where the pair turns negative (348 to 914 mV) and epsilon, which
       is 0.90 at tt at 0.6 V, above the plan's 0.5. The wake rows pass (17 ns at worst), so the
       slower growth costs time that the budget has. S1 replaces R8's onset test.
     - load bench (single_branch, onset_mv, eps_op); row wake at every corner.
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
     - kick at every code; startup; logic_reset (not built).
   * - R11
     - An 800 mV kick lay inside the operating swing, and pd never started from a running tank.
     - hides oscillation in sleep
     - Large kick of 1.2 V peak differential; pd runs the generator for 28 ns first.
     - kick_large; pd.
   * - R12
     - Faults aimed at band rows would rerun nine gen runs each.
     - costs the 30 min aim
     - Circuit faults aim at pd, kick or model.
     - CI wall time in the README.
   * - R13
     - A model without the buffer predicts 45 dB where the transistors give about 35 dB.
     - blocks model_agree
     - The model will carry the buffer as a limiter that folds 5f/4 onto f/4.
     - model_agree (not built).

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
       The case holds at ss_cold for the load alone: it stays passive (0.05 mS at its least)
       but has two branches. We weakened the replica ratio over three attempts. In the whole
       generator the quads load the troughs and every kick row passes. Still open.
     - own rows load_passive (met) and load_single_branch (listed as pending at ss_cold).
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
