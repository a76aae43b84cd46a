# CI above 200 CPU minutes with four corners

The fourth locked corner, ss_hot, adds a quarter to every row that runs at each corner. With the
design of this step (differential buffers, LO coupling) a whole `signoff run` of both
configurations took about 267 CPU minutes on the design of 855a8c9, and the clean-clone `.ci/run`
of 00584cf took 239 CPU minutes, against the 200 that let a machine with two cores finish within
CI's 120 minutes.

## Cause

gen is the whole generator on the extracted core, and 36 of its runs (12 row points, 4 idd
points, 20 mismatch samples at tt) take about 130 of those minutes at 3.6 minutes each. The
differential buffers carry about twice the devices of the old ones and switch rail to rail, and
the records must stay long enough for the tanks to settle (100 ns at tt and ff, 120 ns at ss).
The core configuration adds 42 minutes, half of it for its layout fault's reruns.

## Attempts

1. Integration and records (design of ff5e03c and later): trapezoidal integration at 6 ps with
   KLU for gen in place of gear at 4 ps, 100 ns records at tt and ff, trapezoidal kick, start and
   core benches, the core bench starting with EN high. From 332 estimated minutes to about 267
   measured (`doc/notes/gen-time-step.md`).
2. Each remaining bench against a finer run, through `signoff sim` with `/usr/bin/time`: kick at
   20 ps (50 against 81 s, residuals read high), start at 12 ps (154 against 199 s, tone within
   0.13 %), load at 6 ps trapezoidal (238 against 310 s, same figures), core at 60 ns at tt and
   ff (drift 0.064 dB, quadrature within 0.05 dB of 80 ns). About 30 minutes saved.
3. Settings that were measured and rejected: gen at 8 ps (0.55 dB off a 3 ps run at ff_hot),
   ngspice's device bypass (190 against 213 s but 0.4 dB on the output rejection), the core bench
   at 12 ps (13 % faster, 0.3 dB off), gen's ss records cut to 100 ns (drift 0.19 to 0.25 dB and
   quadrature moved by up to 1.3 dB, from the 120 ns records cut short), and ff at 80 ns (0.4 dB
   on quadrature at 2.40 GHz). Newton's tolerances at vntol 10 uV and abstol 0.1 nA were kept
   (every figure within 0.01 dB, about 10 % faster in one pair of runs).

## What is left

The remaining time is gen's, set by its step and its records. The records are set by how fast
the load's bias line settles after EN, which is the load's next piece of work: a VBP that settles
in 40 ns would let every corner record 80 ns and take about a fifth off gen.

## On the host of the code-table step

The clean-clone `.ci/run` of d48e8d8, the design of 1527240 with documents changed, used 107 CPU
minutes (6,316 s user, 84 s system) in 18 minutes of wall time on the host of the next step, and
that of 1b30814, with ff_hot on its new code, 114 CPU minutes (6,731 s user, 79 s system) in 19
minutes. One gen at tt, band centre, takes 73 CPU seconds there alone and 72 to 101 s each with
eight running at once, against about 3.6 CPU minutes on the earlier host. The runs are the same,
so the host's speed made the difference. CI is within 200 CPU minutes on this host, but not with
margin on one as slow as the earlier: shorter gen records, from a load bias line that settles
sooner, are still what would take time off on every host.
