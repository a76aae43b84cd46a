# PNR load rang at wake while VBP came down

The kick bench first failed at tt for codes 0 to 3 (up to 82 mV left of a 50 mV kick) and at
ss_cold for every code, with 435 mV left after the large kick at code 0. The tank waveform showed
that the kicks were not the cause. The loads started ringing at about 0.5 V as soon as EN rose and
decayed only as VBP settled, 40 ns later at tt and after 90 ns at ss_cold.

VBP floated up to VDD - |VT| in sleep and was pulled down at wake. On the way down the pair's
V_SG was smaller than its running value, so it sat closer to saturation than at rest, where its
conductance is negative, and the tanks oscillated until VBP arrived.

The replica stack now has a switch in series with its diode, open in sleep, and VBP is held at
VSS in sleep. At wake VBP rises from below, so the pair passes only through deep triode, where
it adds loss. With this change the residuals at code 0 fell to 2 uV at tt and 4 uV at ss_cold.
