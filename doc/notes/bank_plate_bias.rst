Band bank plate bias
====================

Failure
-------

After the supply step, ``startup`` at tt failed its settling rule: the frequency's window halves
from 50 to 70 ns differed by 25.6 ppm.

Cause
-----

The plates of an on bit follow the tank up during the supply step and must then discharge to
VSS through their pull-down devices. These were 0.3 um by 1 um, so a plate discharged from
0.73 V with a time constant of about 12 ns. Until it reached 0 V the switch had less overdrive
and the bit's capacitance and loss kept moving.

Fix
---

The pull-downs are now 0.5 um by 0.13 um. They conduct only when the bit is on, and then they
carry only common mode, so they cost neither residue nor Q. An on plate reaches VSS within about
6 ns, and the window halves agree within 2 ppm.
