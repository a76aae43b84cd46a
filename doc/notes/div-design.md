# CML divide-by-two

The divider makes the f/4 quadrature (I4, Q4) from the f/2 input LO2_I. Two CML latches form a master-slave loop clocked by CKP/CKN, so the master output is I4 and the slave output, half an LO2 period later, is Q4. Q4 lags I4 by 90 degrees.

Neither latch drives the Gm inputs directly. Each latch output goes through its own output buffer, which is a latch copy clocked by LO2_Q (DMP/DMN) with both data pairs on the latch output. The Q clock pins therefore see the same clock pairs, tails and drain nodes as the I clock pins, and the current that a plain dummy pair would waste does the output work. Every tail is 20 NB units (0.5 mA), so the block takes 2 mA.

## Output shaping

A latch output is close to a square wave (HD3 about -10 dBc), and RC rounding alone cannot reach -20 dBc without losing most of the amplitude (see the note on the output harmonics). The buffer weights its output current with LO2_Q instead. While CKA is high (the middle half of every output half period) the whole tail reaches the loads, and while CKB is high only 0.4 of it does, because three of the five fingers of that data pair dump into VDD. The load current is then a three-level staircase, which has no 3rd or 5th harmonic for a weight of sqrt(2)-1. The latch delay (63 ps at tt, 18 degrees of f/4) skews the staircase, so we keep two RC poles after it: 2.0 kOhm with 100 fF at the load, then 1.2 kOhm into 25 fF and the Gm inputs.

## Sleep

ENB opens the PMOS headers of three latch outputs (MIN, MQP, MQN) and pulls them low. MIP keeps its load and stays at VDD. The low slave outputs cut off the master track pair, so no current flows from the MIP load, and the block draws only leakage. Every wake starts from this state, and a fully symmetric simulation still starts.

Note that the state is fixed but the wake instant is not tied to LO2. Which LO2 edge the first toggle lands on depends on where the tails come up within the LO2 period, so the f/4 phase against LO2 can differ by 180 degrees from one wake to the next. I4 and Q4 always flip together and Q4 always lags.

## Ports

| port | direction | function |
| --- | --- | --- |
| VDD, VSS | supply | |
| CKP, CKN | input | LO2_IP, LO2_IN, clock the master and slave |
| DMP, DMN | input | LO2_QP, LO2_QN, clock the output buffers |
| NB | input | tail gate line, 80 units in all, about 1.5 pF at tt |
| ENB | input | high in sleep |
| I4P, I4N | output | master through the I buffer |
| Q4P, Q4N | output | slave through the Q buffer |

catsy_latch has the ports VDD VSS NB CKT CKH DP DN QP QN SP SN. CKT is the track clock, CKH the hold clock, and SP/SN switch the header and pulldown of QP/QN (low when running).

## Results

Bench benches/blocks/div.sp, with the Gm input model and 20 fF of route on every output. Amplitude and harmonics are taken at the Gm gate, differential, over the last 8 output periods of a 40 ns run.

| corner | f/2 (GHz) | amplitude (mV pk) | HD3 (dBc) | HD5 (dBc) | I/Q error (deg) | IDD (mA) | wake (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.60 | 238 | -25.4 | -35.3 | 0.009 | 1.98 | 1.25 |
| tt | 1.63 | 235 | -25.4 | -35.3 | 0.023 | 1.98 | 1.23 |
| tt | 1.66 | 232 | -25.4 | -35.6 | 0.003 | 1.98 | 1.20 |
| ss_cold | 1.60 | 234 | -24.1 | -34.7 | 0.011 | 1.94 | 1.25 |
| ss_cold | 1.66 | 229 | -24.1 | -35.1 | 0.002 | 1.94 | 1.20 |
| ff_hot | 1.60 | 241 | -26.2 | -35.7 | 0.008 | 2.01 | 1.25 |
| ff_hot | 1.66 | 236 | -26.2 | -36.0 | 0.003 | 2.01 | 1.20 |

Sleep current is 1.8 nA at ff_hot, and the LO2_Q pins lag the LO2_I pins by less than 0.1 ps more than the quarter period at every corner. The wake figure is the end of the last one-period window outside 1 dB of the final amplitude, counted from NB reaching its value.

A 2 ps duty error on LO2_I moves the I/Q spacing by 0.32 degrees, and the same error on LO2_Q by 0.08 degrees (tt, 1.63 GHz).

The load model in the bench follows the block budget. catsy_gilbert uses a larger Gm device (W=20 nf=4), and the core and top level put 40 fF of route on every f/4 net. With that load the amplitude is 197 mV at tt (1.63 GHz) and 195 mV at ss_cold (1.66 GHz), with HD3 at -27.4 and -26.0 dBc. Adding the NB unit currents that the bias block gives (22.6 uA at ss_cold, 25.8 uA at ff_hot), the amplitude is 177 mV at ss_cold and 1.66 GHz and 207 mV at ff_hot and 1.60 GHz, with HD3 at -25.7 and -28.2 dBc. The amplitude follows the tail current (207 mV at ss_cold with a 22.5 uA unit in the bench load model).
