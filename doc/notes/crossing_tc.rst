TC at the passive crossings
===========================

Failure
-------

``make crossings`` (schematic) ran the first cut's ``tc`` bench at the two passive crossings. At
slow devices with the smallest cap_cmim (1.2 V) the code whose VT 0.6 V frequency lay nearest
2.5 GHz became code 3, the 2.5 GHz setting landed at VT 1.01 V, and the TC was 49.1 ppm/C against
the specification's 40 ppm/C. At fast devices with the largest cap_cmim code 2 reached only
2.487 GHz at VT 1.1 V, and the bench judged the TC there (22.6 ppm/C).

Cause
-----

The oxide of every PMOS in the tank is thicker at ss, and the bank's bits are cap_cmim, which is
10 % smaller at bcs. At that crossing both shifts raise the frequency, so the 2.5 GHz point moved
by about 0.4 V of VT into a region whose TC the first cut's fixed part was not tuned for, because
the varactor's drift was proportional to the local tuning gain. The bench also chose its code by
the frequency at VT 0.6 V, whether or not that code reached 2.5 GHz.

Fix
---

The varactor now tracks its own drift (``doc/notes/tracking_bias.rst``), so the TC no longer
depends on where the setting lands, and ``tc`` chooses among the codes that reach 2.5 GHz the
one whose setting lies nearest VT 0.6 V. Both crossings are corners of ``signoff/crossings.toml``,
which CI runs with the ``tc`` row and the three cover rows. From ``signoff run
signoff/crossings.toml`` (schematic):

.. list-table::
   :header-rows: 1

   * - Crossing (1.2 V, 27 C)
     - Setting
     - TC
     - Lowest
     - Highest
     - Smallest overlap
   * - ss, res and cap bcs
     - code 2, VT 0.774 V
     - 3.1 ppm/C
     - 2.289 GHz
     - 2.868 GHz
     - 75.3 MHz
   * - ff, res and cap wcs
     - code 1, VT 0.754 V
     - 28.2 ppm/C
     - 2.158 GHz
     - 2.763 GHz
     - 60.9 MHz

The ff crossing is the worst. There the bias divider's slope is at its lowest (0.694 mV/K at res
wcs), and the frequency falls faster above 79 C.
