# Buffer: model bin errors with narrow fingers

Some multi-finger devices stopped the simulation with fatal BSIM4 parameter errors (negative Pclm, negative u0), for example nfet W=4 nf=4 at ss and nfet W=6 nf=4 at every corner.

ngspice selects the sky130 bin from the total width while the model evaluates the finger width, so a 1 um to 1.5 um finger is computed with parameters of a 3 um to 7 um bin. We now use nf=1 for devices below 7 um and keep fingers at 6 um or more on the multi-finger output devices. Every bench log is checked for "Fatal" before its figures are used.
