Varactor temperature coefficient
================================

The tank is compensated by PMOS capacitors whose capacitance changes with
temperature in a known way. The varactor places, on each side, an A device (gate on
the tank node, drain, source and well on the common node) beside a B device (gate on
the common node, drain, source and well on the tank node), as in "A New Temperature
Compensation Method for a 2.5 GHz Integrated VCO", section 3 (Temperature
compensation). The common node follows VT through about 400 ohm of rppd and draws
no DC current, so the A devices see a gate-to-well voltage x = VDD - VT and the B
devices see -x. The bank's fixed part is a PMOS in strong inversion whose gate is
biased from a resistor divider with a known temperature slope.

C-V map
-------

You regenerate the map and its plot (``doc/plots/pmos_cv.png``) with::

    python3 benches/pmos_cv.py

It needs ngspice, numpy and matplotlib, and writes its data to ``build/cv/``. One
sg13_lv_pmos (w=10u, l=0.2u, ng=10) with drain, source and well tied is swept from
-1.3 to 1.3 V gate-to-well at 2.5 GHz, at 0, 27 and 105 C and at mos_tt, mos_ss and
mos_ff. The slope is the box value (C(105) - C(0)) / (C(27) x 105 K).

.. list-table:: Box slope of the map device
   :header-rows: 1

   * - Region (gate to well)
     - tt
     - ss
     - ff
     - With heat
   * - Strong inversion, -1.2 V
     - -177 ppm/K
     - -170 ppm/K
     - -185 ppm/K
     - loses
   * - Inversion shoulder, -0.8 V
     - -210 ppm/K
     - -200 ppm/K
     - -215 ppm/K
     - loses
   * - Inversion edge, peak
     - +2613 at -0.34 V
     - +2686 at -0.38 V
     - +2563 at -0.28 V
     - gains
   * - Depletion, 0 V
     - -30 ppm/K
     - -16 ppm/K
     - -27 ppm/K
     - flat
   * - Accumulation onset, peak at 0.70 V
     - +934 ppm/K
     - +962 ppm/K
     - +917 ppm/K
     - gains
   * - Strong accumulation, 1.2 V
     - -79 ppm/K
     - -87 ppm/K
     - -71 ppm/K
     - loses

Both edges of the depletion valley move toward zero bias as the die heats, by
0.7 to 0.8 mV/K where they are steepest. Any device that tunes on an edge therefore
gains capacitance in proportion to its own C-V slope, whatever way it is wired. In
the whole VCO the varactor's share of the frequency TC is close to
-0.8 mV/K times the local tuning gain, and a fixed bias cannot cancel it. The only
way to keep it small is to keep the tuning gain small where the 2.5 GHz setting
lands.

Varactor
--------

The A devices are five times as wide as the B devices and carry most of the tuning.
Their accumulation edge lies between VT 0.1 and 0.6 V, so each band rises steeply
up to VT 0.6 V and flattens above it. The nominal setting (code 2, 2.5 GHz) then
sits near the top of its band with a tuning gain of about 210 MHz/V, and the bands
above it stay narrow, which keeps the top of the range and its swing low. The B
devices are kept small because their inversion edge drifts fastest. They still
hold the tuning monotonic at VT 1.1 V with a 1.08 V supply, where x falls below
zero and the A devices start toward inversion.

Fixed part
----------

The fixed PMOS has its well on the tank and its gate on node FG, which a divider of
rhigh (about 4 kohm) over rsil (about 2 kohm) holds at 0.4 V at 1.2 V. rhigh falls
and rsil rises with heat, so FG rises about 1.4 mV/K and moves the device from
-0.8 V toward its inversion shoulder. From the C-V map its capacitance then falls
about 450 ppm/K instead of the 200 ppm/K of a fixed bias, which covers the coil's
-33 ppm/C and most of the varactor's drift at the nominal setting. The gate sits 0.8 V below the tank instead
of at VSS, so the device sees VDD less 0.4 V plus the swing, well inside the stress
limit. FG carries common mode only. The divider's 1.3 kohm and the gates' 3.5 pF settle
it with a time constant near 5 ns.

The divider ratio moves with the resistor corners (rhigh 25 %, rsil 14 %), so FG
moves by about 25 mV at the res corners. The ``tc`` rows below include that move.

Damping of the upper bands
--------------------------

The coil's parallel resistance grows as f^2, so with a 2.5 mA tail the top band
swings past 300 mV at the cold corners. While bit 1 is off (codes 0 and 1) a PMOS
switch joins two rppd resistors across the tank, about 0.7 kohm in all. The switch
sits at the differential midpoint and sees only common mode. Codes 2 and 3,
including the nominal setting, are not damped, so the phase noise there is
unchanged. The damping costs start-up margin in codes 0 and 1 only, where the coil
alone has the highest Q.

Results
-------

Whole VCO in transient with the project's benches. ``tc`` searches VT for 2.5 GHz in
the code nearest 2.5 GHz at VT 0.6 V and sweeps 0, 27, 53, 79 and 105 C at 1.2 V.

.. list-table:: Frequency TC at the 2.5 GHz setting, 1.2 V
   :header-rows: 1

   * - Corner
     - Code
     - VT
     - Box TC
     - Slope
   * - tt
     - 2
     - 0.590 V
     - 17.7 ppm/C
     - -18.0 ppm/C
   * - ss, wcs
     - 2
     - 0.571 V
     - 30.3 ppm/C
     - -30.6 ppm/C
   * - ff, bcs
     - 2
     - 0.614 V
     - 8.9 ppm/C
     - +3.0 ppm/C

.. list-table:: Tuning range at the corner supplies (codes 0 to 3, VT 0.1 to 1.1 V)
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - Smallest overlap
     - Smallest step
   * - tt, 1.2 V, 27 C
     - 2.270 GHz
     - 2.883 GHz
     - 52.5 MHz
     - 2.4 MHz
   * - ss, 1.08 V, 105 C, wcs
     - 2.290 GHz
     - 2.974 GHz
     - 19.0 MHz
     - 0.8 MHz
   * - ff, 1.32 V, 0 C, bcs
     - 2.257 GHz
     - 2.823 GHz
     - 81.5 MHz
     - 6.3 MHz

.. list-table:: Largest single-ended swing (code 0) and device voltage
   :header-rows: 1

   * - Corner
     - Swing
     - Device voltage
   * - tt
     - 242 mV
     - 1.44 V
   * - ss, 1.08 V, 105 C
     - 228 mV
     - 1.31 V
   * - ss, 1.08 V, 0 C
     - 289 mV
     - 1.36 V
   * - ff, 1.32 V, 0 C
     - 235 mV
     - 1.55 V

The specification's rows are 40 ppm/C, 300 mV and 1.65 V. The frequency still falls
with heat at tt and ss, by the varactor's drift at their VT, and ss with wcs is the
corner nearest its limit. The overlap at ss is just under the 20 MHz budget, and
the low end at ss keeps 10 MHz of margin. The top of the range is set by the
overlap at ss and by the 1.08 V supply, which lowers x at VT 1.1 V and lifts every
band's upper end.

Note that the swing row is taken in code 0. Code 2 is left undamped to keep its phase
noise, and at VT 1.1 V it reaches 337 mV at ff, 1.32 V, 0 C and 316 mV at ss,
1.08 V, 0 C in single runs of the whole VCO.
