Design notes
============

Each failure met while the design was built, with its cause and fix.

Power switches with no model
   The first switch core would not simulate (ngspice: no valid model for M1). The kit bins pfet_g5v0d10v5 and nfet_g5v0d10v5 on the width of the whole instance, and no bin goes above 1010 um. M1 is now 5 parallel copies of 500 um and M4 2 copies of 800 um (``mult``).

M2 on in idle
   In the first block run of the switch core M2 was on in idle and M1 would not turn on. The inverted M2 request and a node of M4's floating latch had the same net name, so the latch drove M2's non-overlap gate. The latch nodes were renamed.
