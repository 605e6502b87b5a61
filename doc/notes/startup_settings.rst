Start-up away from the nominal setting
======================================

A PLL powers the VCO up at whatever code and VT its state holds, so the ``startup_settings``
bench starts the whole VCO from the same 1 ns supply step as ``startup`` at every code with VT
0.1 V and 1.1 V. Its post gives the smallest buffer peak from 50 ns over the eight runs
(``vbuf_min_mv``) and the latest time from which every cycle holds 200 mV (``t_start_max_ns``).
A run that never holds 200 mV gives no start-up time, and the bench then fails both rows.

First results
-------------

Each figure below is from ``signoff sim signoff/snavel.toml startup_settings --corner CORNER
--samples 0`` at tt, ss_hot, ss_cold and ff_cold, and from ``signoff sim benches/crossings.toml
startup_settings --corner CORNER --samples 0`` at the four crossings, all on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest peak, mV (setting)
     - Latest start, ns (setting)
   * - tt
     - 276.0 (code 1, VT 1.1 V)
     - 25.7 (code 1, VT 1.1 V)
   * - ss_hot
     - 220.3 (code 1, VT 1.1 V)
     - 43.6 (code 3, VT 1.1 V)
   * - ss_cold
     - 312.9 (code 1, VT 1.1 V)
     - 28.2 (code 3, VT 1.1 V)
   * - ff_cold
     - 289.7 (code 1, VT 1.1 V)
     - 21.6 (code 1, VT 1.1 V)
   * - ss_bcs
     - 283.2 (code 1, VT 1.1 V)
     - 23.1 (code 1, VT 1.1 V)
   * - ff_wcs
     - 272.8 (code 1, VT 1.1 V)
     - 28.5 (code 3, VT 1.1 V)
   * - ff_hot_low
     - 197.3 (code 1, VT 1.1 V), failed
     - none, code 1 at VT 1.1 V never holds 200 mV
   * - ss_cold_high
     - 315.0 (code 1, VT 1.1 V)
     - 24.7 (code 3, VT 1.1 V)

Failure at fast devices, 1.08 V and 105 C
-----------------------------------------

At ff_hot_low (res and cap bcs) code 1 with VT 1.1 V settles at 197.3 mV at the buffer, 2.7 mV
under the row, and the other seven settings hold 200 mV by 35.3 ns at the latest.

Failure on the schematic at ss_hot
----------------------------------

The specification's mismatch row names schematic transistors, and ``make mc`` runs there. At
ss_hot the schematic starts late at VT 1.1 V (``signoff sim signoff/snavel.toml
startup_settings --corner ss_hot --samples 0 --schematic``):

.. list-table::
   :header-rows: 1

   * - Setting
     - Buffer peak at 70 ns, mV
     - Holds 200 mV from, ns
   * - code 0, VT 1.1 V
     - 216.5
     - 42.3
   * - code 1, VT 1.1 V
     - 182.3
     - never
   * - code 2, VT 1.1 V
     - 217.8
     - 46.7
   * - code 3, VT 1.1 V
     - 185.7, still growing (38.4 at 50 ns)
     - never

The amplitude still moves after 40 ns at these settings, so VT moves by 0.55 to 0.76 mV in the
window and the bench gives no figure. At VT 0.1 V every code holds 200 mV, by 41.2 ns at the
latest (code 3). A four-sample run of ``make mc`` at its default setting, code 1 with VT 1.1 V
(``make mc MC_SAMPLES=4``, schematic), gave no value for any sample: VT moved by 0.68 mV in the
window, and the buffer's smallest peak there was 119 to 155 mV against the mismatch row's
180 mV.

Cause
-----

Three losses add up at code 1 with VT 1.1 V, the weakest setting at every corner. Over the
eight corners of the first table:

- VT 1.1 V gives 35 to 65 mV less than VT 0.1 V at the same code. It is the low end of each band,
  where the coil's parallel resistance, which grows as f^2, is smallest.
- Bit 0 on takes 24 to 55 mV off at the same VT and bit 1, through the loss of its on switch.
- Bit 1 off keeps the bank's 0.7 kohm damping across the tank. Bit 1 on removes it but adds two
  units through its own switch, and gains up to 97 mV (ff_cold), though nothing at ss_hot.

Code 1 is the only code that has bit 0 on and bit 1 off. At ff_hot_low the supply is at 1.08 V
and the coil's loss is about 23 % above its 27 C value, so this setting ends 2.7 mV short. The
schematic oscillates about 6 % lower than the extracted core, so its coil's parallel resistance
and its loop gain are lower at each setting, and the low end of VT starts slowest there. These
contributions were read from the bench's runs and were not separated by runs of their own.

Fix
---

The varactor was then redrawn to remove the fold of the bands at the bottom of VT, with the B
devices' strips on VSS (``doc/notes/tuning_fold.rst``), which took about 6.5 % of amplitude at
every setting. The bank's damping was eased with it: the resistors in series with the bit-1
PMOS went from about 0.7 to 1.3 kohm and the resistor across the tank from 4 to 6 kohm. The
largest single-ended swing is then 275.8 mV (ss_cold) against the row's 300 mV.

With the redrawn core and the common node fed through 130 ohm (``signoff run signoff/snavel.toml``
and ``signoff run signoff/crossings.toml`` in ``make test``, and ``make crossings`` for
ss_cold_high, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest peak, mV (setting)
     - Latest start, ns (setting)
   * - tt
     - 305.2 (code 3, VT 1.1 V)
     - 26.1 (code 3, VT 1.1 V)
   * - ss_hot
     - no figure, see below
     - no figure, see below
   * - ss_cold
     - 322.0 (code 3, VT 1.1 V)
     - 29.4 (code 3, VT 1.1 V)
   * - ff_cold
     - 336.6 (code 1, VT 1.1 V)
     - 20.9 (code 3, VT 1.1 V)
   * - ss_bcs
     - 316.2 (code 1, VT 1.1 V)
     - 23.1 (code 3, VT 1.1 V)
   * - ff_wcs
     - 292.1 (code 3, VT 1.1 V)
     - 29.2 (code 3, VT 1.1 V)
   * - ff_hot_low
     - 230.0 (code 3, VT 1.1 V)
     - 36.1 (code 3, VT 1.1 V)
   * - ss_cold_high
     - 334.9 (code 3, VT 1.1 V)
     - 25.4 (code 3, VT 1.1 V)

At ss_hot seven settings hold 200 mV by 39.1 ns with at least 237.0 mV. Code 3 with VT 1.1 V
holds 200 mV from 48.0 ns with a smallest peak of 208.0 mV, but VT still moves 0.538 mV in the
window, over the bench's 0.5 mV, so the bench gives no figure there. VT is pulled 271 mV down by
the supply step and the precharge, recovers with a time constant of about 4 ns, and is pulled
again by about 0.6 mV while the late oscillation builds, inside the window. Easing the tank's
damping further did not bring it under 0.5 mV (0.566 mV at 7.9 kohm, 0.517 mV with the resistor
taken away, and 0.538 mV with the common node fed through 130 instead of 400 ohm), so this
setting needs a faster start. It stays open in ``signoff/pending``
(``snavel:spec:startup_settings`` and ``snavel:spec:startup_settings_time``).

``make mc`` now runs at code 3 with VT 1.1 V. On the schematic none of its 200 samples gives a
value (``doc/mc_ss_hot.txt``): the buffer's smallest peak from 50 ns is 52 to 144 mV and VT moves
by 0.53 to 0.69 mV in the window. The schematic runs lower than the extracted core (2.353 against
2.394 GHz at the nominal setting at ss_hot) and starts later. This is open as ``mc_setting``.
