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

Window TC at the crossings
--------------------------

The ``tc_window`` bench gives the box TC of code 2 at VT 0.35, 0.6 and 0.85 V, the band's middle
that a PLL uses. Before the changes below, ``make crossings`` (extracted, 1.2 V) gave 21.2 ppm/C
at ss_bcs, 45.0 at ff_wcs, 10.1 at ff_hot_low and 27.0 at ss_cold_high. At ff_wcs every point
fell with heat, and faster above 79 C (at VT 0.6 V +548, 0, -780, -1974 and -4159 ppm at 0, 27,
53, 79 and 105 C), so no linear slope could bring its box under about 25 ppm/C. At ss_bcs every
point rose with heat, more at the higher tuning gain of VT 0.85 V.

Cause
~~~~~

At ff and 105 C the off dump switches of the precharge (40 um NMOS, gate on DUMP, drain on the
coupled node) leak several tens of nA, and that current drops across the 220 kohm bias resistors.
A DC sweep of the ff_wcs netlist at VT 0.6 V gave the coupled nodes 0.1 mV under the divider at
0 C, 5 mV at 70 C and 20 mV at 105 C (14 mV at ff_cold with res bcs, 3 mV at ss_bcs), so the
varactor's bias stops tracking exactly where the tank heats most. With the dump switches cut to
0.4 um in the netlist (a what-if, not a circuit) the same window gave 21.3, 27.2 and 20.7 ppm/C.

The rest of the spread between the two crossings comes from the resistor and capacitor corners.
At res wcs the fixed PMOS's gate sits 56 mV lower than at bcs and the tracking divider's slope is
0.79 against 0.92 mV/K (DC sweep, 0 to 105 C), and the larger cap_cmim dilutes the oxide that
carries the coil's share. At ff_wcs, putting each back to its bcs value in the netlist gave 3.3
(gate level), 3.6 to 6.7 (divider level) and 6 to 7 ppm/C (cap_cmim area) each, and 29.8 ppm/C
all together.

Fix
~~~

The coupled nodes' bias resistors are halved to about 110 kohm, which halves the drop and
doubles the bias corner to about 110 kHz, still well under the 1 MHz offset. The dump
switches belong to the precharge, which is not changed here; a switch that leaks less (longer,
or narrower with a longer pulse) would remove the rest of the bow.

Attempts
~~~~~~~~

Each attempt ran the settings of ``tc_window`` as powered runs on the extracted core with the
named devices edited in its netlist, at the crossing's own supply. Attempts 1 to 3 include the
band plan's change (A devices at 0.2 um, fixed PMOS 700 um; design note "Band plan for the pump
window").

1. The band plan's change alone: 48.0 ppm/C at ff_wcs (34.5, 48.0 and 42.7 ppm/C at VT 0.35,
   0.6 and 0.85 V), because the longer A devices raise the tuning gain where the tracking error
   acts.
2. With the bias resistors halved: 35.8 ppm/C at ff_wcs, 25.8 at ss_bcs and 32.5 at ss_cold_high
   on its own 1.32 V (27.7 at 1.2 V). Kept.
3. With the fixed PMOS's gate about 30 mV higher as well (both rhigh of its divider 0.89 times as
   long): 31.6 ppm/C at ff_wcs, 26.8 at ss_cold_high, but 36.6 at ss_bcs, where the slow
   device sits nearer its inversion shoulder and gains about twice as much compensation. Not
   taken.
4. The dump switches cut from 40 to 10 um at minimum length, a quarter of the leakage, after a
   trial at 40 um and 0.4 um had made it worse (108 ppm/C at ff_wcs, since the halo implant keeps
   the threshold highest at minimum length). This is the design as drawn. ``signoff sim
   signoff/crossings.toml tc_window --corner CORNER --samples 0`` on the extracted core gives
   26.0 ppm/C at ss_bcs, 27.7 at ff_wcs and 12.9 at ff_hot_low (its own 1.08 V), and ``make
   test`` on a clean clone gives 27.66 ppm/C at ff_wcs for ``crossing_tc_window`` and 19.9 ppm/C
   for ``crossing_tc``. The aim of 30 ppm/C is met at the three crossings of CI. ss_cold_high was
   not run again after this change (27.7 ppm/C at 1.2 V before it).
