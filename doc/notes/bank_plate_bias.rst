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

Band change with a fast edge
============================

Failure
-------

The ``band_change`` bench changes the code while the VCO runs (code 3 to 0 and code 1 to 0 at VT
0.1 V, extracted core), with each bit ramped from its logic level through 500 ohm. With a 100 ps
ramp (0.18 to 0.22 ns from 10 to 90 % at the pins) a plate pull-up, the 0.3 um by 1 um PMOS with
its source on VDD, saw more than the specification's 1.65 V from drain to source:

.. list-table:: Largest device voltage from the change on, 100 ps ramp
   :header-rows: 1

   * - Corner
     - Code 3 to 0
     - Code 1 to 0
   * - ss_cold_high (ss, 1.32 V, 0 C, wcs)
     - 1.741 V (XH1N)
     - 1.777 V (XH0N)
   * - ff_cold (ff, 1.32 V, 0 C, bcs)
     - 1.692 V (XH0P)
     - 1.664 V (XH0N)
   * - ss_bcs
     - 1.649 V (XH0P)
     - 1.608 V (XH0N)
   * - tt
     - 1.623 V (XH0P)
     - 1.535 V (XH0P)

The other corners stayed at or under 1.586 V (ff_wcs), 1.525 V (ss_cold), 1.428 V (ss_hot) and
1.370 V (ff_hot_low). Settled runs at fixed codes (``swing``) and start-up from the supply step
never change a bit while the tank swings, so no bench had seen this.

Cause
-----

While a bit is on, its pull-downs hold both of its plates at VSS. When it turns off the plates
start from VSS, the tank's swing couples onto them through the bit's cap_cmim, and the weak
pull-up recharges them toward VDD so slowly that bit 1's are still at 0.26 V 40 ns after the
change began (ss_cold_high). The pull-up therefore sees VDD plus the plates' excursion below VSS.
With a 10 ns ramp both plates of a bit dip evenly, to -0.24 to -0.28 V at ss_cold_high and -0.18
to -0.24 V at ff_cold, which is the coupled swing. A 100 ps edge adds the switch's gate charge,
which it dumps onto the plates unevenly with the tank's phase at that
instant: one plate of bit 0 fell to -0.46 V and the other to -0.18 V at ss_cold_high.

Fix
---

The circuit is unchanged. The datasheet names the drive of B0 and B1 under which the
``band_change_stress`` row holds: edges of 10 ns or slower, from VSS to VDD or back, which is a
10 to 90 % edge of about 8 ns at the pin. The bench drives the bits that way (a 10 ns ramp
through 500 ohm) at every corner of ``signoff/snavel.toml`` and in ``make crossings``.

.. list-table:: Largest device voltage from the change on against the ramp's length
   :header-rows: 1

   * - Ramp
     - 10 to 90 % at the pins
     - ss_cold_high
     - ff_cold
   * - 100 ps
     - 0.19 to 0.22 ns
     - 1.777 V
     - 1.692 V
   * - 2 ns
     - 1.56 to 1.60 ns
     - 1.636 V
     - 1.625 V
   * - 5 ns
     - 3.93 to 3.99 ns
     - 1.613 V
     - 1.587 V
   * - 10 ns
     - 7.93 to 7.99 ns
     - 1.599 V
     - 1.559 V
   * - 20 ns
     - 15.8 to 15.9 ns
     - 1.575 V
     - 1.536 V

With the 10 ns ramp the row reads 1.453, 1.313, 1.371 and 1.559 V at tt, ss_hot, ss_cold and
ff_cold, and 1.463, 1.444, 1.283 and 1.599 V at ss_bcs, ff_wcs, ff_hot_low and ss_cold_high. The
code 1 to 0 change at ss_cold_high then peaks at 1.561 V on bit 1's switch (XS1, gate to drain),
which stays off throughout. A 100 ps edge through 20 kohm in place of 500 ohm, as a series
resistor at the pin would give, also holds the row: 1.581 V at ss_cold_high and 1.542 V at
ff_cold, with 7.3 to 9.1 ns from 10 to 90 % at the pins.

The runs are ``signoff sim signoff/snavel.toml band_change --corner tt,ss_hot,ss_cold,ff_cold
-j 4 --samples 0`` and ``signoff sim benches/crossings.toml band_change --corner
ss_bcs,ff_wcs,ff_hot_low,ss_cold_high -j 4 --samples 0``, with ``--at edge=100p`` (and ``2n``,
``5n`` and ``20n`` at ss_cold_high and ff_cold, and ``--at edge=100p --at rbit=20k`` there) for
the other drives, extracted core.
