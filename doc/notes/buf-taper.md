# Buffer: steep taper after the gain stages

A version with a 4/12 um third stage driving a 20/40 um output stage failed at ss_cold. The third stage output only fell to 0.43 V, so the output stage never turned its PMOS fully on and OUT stayed below 0.31 V.

The pseudo-NMOS stage ahead of it swings from about 0.1 V to 1.4 V, which leaves the third-stage NMOS too little drive for a 60 um load. We returned to a 4/8 um third stage and sized the output stage to 12/38 um, a taper of about 4, which gives 1.59 V high and -0.04 V low at ss_cold with 0.15 V at the input.
