TC at the passive crossings
===========================

Failure
-------

``make crossings`` (schematic, recorded in ``doc/crossings.txt``) ran the ``tc`` bench at the two
passive crossings. At slow devices with the smallest cap_cmim (1.2 V) the code whose VT 0.6 V
frequency lies nearest 2.5 GHz becomes code 3, the 2.5 GHz setting lands at VT 1.01 V, and the TC
is 49.1 ppm/C against the specification's 40 ppm/C. At fast devices with the largest cap_cmim
code 2 reaches only 2.487 GHz at VT 1.1 V (22.6 ppm/C). At tt the setting is code 2 at VT 0.58 V.

Cause
-----

The oxide of every PMOS in the tank is thicker at ss, and the bank's bits are cap_cmim, which is
10 % smaller at bcs. At that crossing both shifts raise the frequency, so the 2.5 GHz point moves
by about 0.4 V of VT, past the top of code 2, into a region whose TC the tank was not sized for.
The same holds the other way at ff with wcs. The fixed part is all oxide now, so its split
cannot pull the two shifts against each other.

Fix
---

None yet, and no fix has been tried. The case stays open as ``crossing_tc`` in
``signoff/pending`` and as R2 in the design review. A fix must either hold the TC over the whole
VT range of a band or give the bands enough overlap that the 2.5 GHz setting stays near VT 0.6 V
in some code at every crossing.
