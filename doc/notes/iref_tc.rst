Frequency TC and the reference current's drift
==============================================

The tail's cascoded mirror multiplies IREF by 10 into the pair's 2.5 mA, so the amplitude follows
IREF. The tank's PMOS capacitances (varactor and bank) are averaged over the swing, so the
frequency follows the amplitude. The compensated tank was balanced with a reference that is flat
in temperature, and that balance includes the amplitude's own fall as the die heats (the buffer
peak falls from 367.5 to 261.7 mV between 0 and 105 C at tt). A reference that drifts changes the
amplitude's slope and adds its own term to the TC.

Method
------

The powered runs of the command benches take IREF = 250 uA (1 + k (T - 27 C)), with k in ppm/K
set by ``signoff sim ... --at iref_tc=K``. Without it k is 0 and the decks are exactly those
of the sign-off. IREF is 250 uA at 27 C whatever k is, so the ``tc`` bench picks the same code
and VT at every k. The bench prints the coefficient it ran with as ``iref_tc_ppm``.

``make iref-tc`` runs ``signoff sim signoff/snavel.toml tc --at vdd=1.2`` at tt, ss_hot and
ff_cold for k = 0, +3300 (PTAT), -3100 (CTAT), -4000 and +6500 ppm/K on the extracted core, and
records the results in ``doc/iref_tc.txt``. The frequency at each temperature is not quite a
straight line in k, so the range of k that keeps the box TC within the specification's limit is
found by interpolating each temperature's frequency between the runs. Runs at -4000 and +6500
ppm/K bracket every end of the range except those marked as extrapolated.

Results
-------

Every figure is from ``make iref-tc`` (extracted core, 1.2 V, the setting nearest 2.5 GHz at
27 C, which is code 1 at every corner). The buffer peak is the mean differential peak of the
powered run at 105 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - k (ppm/K)
     - Slope (ppm/C)
     - Box TC (ppm/C)
     - Buffer peak at 105 C (mV)
   * - tt
     - -3100
     - -33.1
     - 34.0
     - 170
   * - tt
     - 0
     - -5.8
     - 7.1
     - 262
   * - tt
     - +3300
     - +18.3
     - 17.3
     - 353
   * - ss_hot
     - -3100
     - -51.5
     - 52.3
     - 180
   * - ss_hot
     - 0
     - -20.1
     - 20.9
     - 270
   * - ss_hot
     - +3300
     - +9.4
     - 9.3
     - 362
   * - ff_cold
     - -3100
     - -16.9
     - 20.7
     - 166
   * - ff_cold
     - 0
     - +6.3
     - 11.2
     - 256
   * - ff_cold
     - +3300
     - +24.6
     - 24.7
     - 346

The signed slope rises by 7.7 ppm/C at tt, 9.4 ppm/C at ss_hot and 5.8 ppm/C at ff_cold for each
1000 ppm/K of IREF (least-squares lines through the five runs). A PTAT reference of 3300 ppm/K
moves the slope at tt by 24.1 ppm/C, from -5.8 to +18.3 ppm/C. The frequency rises with the
amplitude. At tt and 105 C, k = +3300 ppm/K raises the buffer peak from 261.7 to 353.2 mV and
the frequency by 4.77 MHz (1900 ppm).

.. list-table::
   :header-rows: 1

   * - Corner
     - k that keeps the TC within 40 ppm/C
   * - tt
     - -3701 to +6975 ppm/K (upper end extrapolated)
   * - ss_hot
     - -1884 to +6793 ppm/K (upper end extrapolated)
   * - ff_cold
     - -5488 to +7959 ppm/K (both ends extrapolated)
   * - all three
     - -1884 to +6793 ppm/K

What you must provide
---------------------

The temperature coefficient of your reference must lie within -1884 to +6793 ppm/K, and -1800
to +6500 ppm/K keeps a little margin and stays within the runs. A flat reference and a PTAT
reference of about +3300 ppm/K both keep the TC row at every corner. The PTAT reference more than
halves the TC at ss_hot (9.3 against 20.9 ppm/C), the worst corner with a flat reference. A CTAT reference of -3100 ppm/K misses the
row at ss_hot (52.3 ppm/C).

Note that the coefficient also sets the amplitude at the temperature extremes. At -3100 ppm/K the
buffer peak at 105 C falls to 166 to 180 mV at 1.2 V, while the start-up row asks for
200 mV at 1.08 V. At +6500 ppm/K the tail carries about 3.8 mA at 105 C and the buffer peak
rises to 451 mV at ss_hot. The start-up, swing and stress rows were run with a flat reference
only.
