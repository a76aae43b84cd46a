# Wake settling of the bias lines

The bias is a mirror tree fed by the external IBIAS (50 uA, off in sleep). IBIAS sets a reference diode, an NMOS copy feeds the PMOS master PMIR, and PMOS copies feed the NB_DIV diode (50 uA), the NB_GC diode (150 uA) and the Gm replica (150 uA). The VBP sink (62.5 uA) is mirrored straight from IBIAS. In sleep every NMOS line is clamped to VSS and PMIR to VDD, and VBP floats up with its replica.

For the wake, a pulse of about 3 ns is made from the EN edge by a res_high_po and MIM delay on ENB and a NAND with ENA. During the pulse every node that is slow to charge is pulled towards its running value and held there by a switched clamp, a wide device of roughly the running density that is connected only while the pulse lasts:

- IBIAS is pulled up against the clamp XMKIB.
- PMIR is pulled down against the PMOS clamp XMKPM.
- NB_DIV and NB_GC are pulled up against eight and twenty clamp units.
- VGM is pulled up without a clamp, so it overshoots and the Gm gates behind their 5 kOhm catch up.
- VBP is pulled down from its sleep level.

## Results

The block bench (benches/blocks/bias.sp) gives the following after EN. Settling is the last time outside 1 % of the final value, in ns.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| NB_DIV | 5.3 | 12.1 | 9.1 |
| NB_GC | 7.9 | 11.9 | 12.2 |
| VGM | 15.7 | 22.5 | 26.5 |
| Gm gate (far end) | 17.3 | 24.0 | 28.2 |
| VBP | 57.2 | 65.5 | 31.2 |
| PNR gate (far end) | 60.2 | 68.4 | 34.5 |
| pulse width | 3.15 | 3.95 | 2.91 |
| IBIAS at pulse end | -5.7 % | -8.4 % | +0.8 % |
| peak of NB_GC over final | +18 % | +3 % | +35 % |
| idd_ua | 454 | 429 | 470 |
| idd_sleep_ua | 0.0005 | 0.00003 | 0.15 |

Only NB_DIV and NB_GC at tt reach the 8 ns target. The first cut, run on the new loads, took 25 to 85 ns at tt.

## What failed

- Plain pull-ups could be tuned for one corner only. A PMOS with its gate at VSS delivers far more current at tt and ff_hot than at ss_cold, so one set of sizes settled NB_GC in 4.8 ns at ss_cold but overshot it by 11 % at tt, where it took 11.9 ns. The clamps compress this error but do not remove it. The boost is still open loop, and a coordinate search over the pull-up and clamp sizes did not bring the worst corner below about 12 ns.
- After the pulse every line relaxes with its static time constant. NB_GC has 4.3 pF of tail gates on a 150 uA diode (about 2.5 ns by hand), PMIR carries about 1 pF of mirror gates on 50 uA, and IBIAS has the 0.5 pF pad on 50 uA. With a boost error of 5 to 10 % the relaxation alone takes several time constants.
- VGM is driven through the replica diode and its 1.6 kOhm tail resistor, and its only pull-up after the pulse is the 150 uA feed, which slews 2.3 pF of Gm gate nodes. VBP has the same problem with 3 pF behind 1 kOhm and a 62.5 uA sink. The far-end time constants are fixed by the loads (1.45 ns for the Gm gates, 3 ns for the PNR gates), so even an ideal step on VBP would need 14 ns to reach 1 % at the PNR gates.

## Next step

The 0.5 mA budget cannot buy the transconductance that these loads need, because a 1 ns time constant on NB_GC alone needs about 4.3 mS, which a diode at the unit density reaches only at some 0.4 mA. We see two ways forward:

- Switch in ratioed gear during the wake: extra diode fingers and extra mirror fingers in the same ratio on IBIAS, PMIR and every line, so that every node keeps its running voltage while its current and transconductance rise several times. This removes the corner dependence of the boost, at the cost of about 2 mA for a few ns and more gate load on IBIAS.
- For VGM and VBP, a precharge of the gate nodes inside the Gilbert and PNR cells (a switch across the bias resistor during the pulse), or lower bias resistors. This needs the load owners.
