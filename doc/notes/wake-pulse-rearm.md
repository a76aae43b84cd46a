# Wake pulse lost after a short sleep

The wake pulse ends when ENB_DLY, charged to VDD in sleep, falls through the NAND's threshold
after EN rises. ENB_DLY was charged back only through the 20 kOhm timing resistor from ENB,
with about 2 ns of time constant, so a sleep of 1.5 to 4 ns left it part-charged. The next EN
edge then fired no pulse: the NB lines came up on the mirror's own current and the divider stayed
silent for 30 ns.

In gen after 50 ns of running and a 3 ns sleep, on cd96ac2 (extracted core, probe runs at 2.48 GHz
with the bias cell changed and nothing else):

| corner | wake, long sleep | wake, 3 ns sleep | with the re-arm switch |
|---|---|---|---|
| ss_cold | 13.0 ns | 39.6 ns | 7.3 ns |
| ss_hot | 16.3 ns | 36.9 ns | 7.6 ns |

We added a 4 um PMOS from ENB_DLY to VDD, driven by ENA, so the timer is re-armed within about
0.2 ns of EN falling and the RC sets only the pulse width. The LO settle window's timer got the
same switch. The fault `wake_rearm_enable` drives this switch from ENB instead.
