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

Damping
-------

The coil's parallel resistance grows as f^2, so with a 2.5 mA tail the upper bands
swing past 300 mV at the cold corners. While bit 1 is off (codes 0 and 1) a PMOS
switch joins two rppd resistors across the tank, about 0.7 kohm in all. The switch
sits at the differential midpoint and sees only common mode. A fixed rppd of about
4 kohm across the tank damps every band by about 10 %, because the top of the
nominal band (code 2 at VT 1.1 V) still reached 300.1 mV at ss, 1.08 V, 0 C without
it (``swing`` bench, every code). It costs about 0.7 dB of phase noise at the
nominal setting (-114.15 dBc/Hz at ss_hot, against -114.84 dBc/Hz without it).

Results
-------

Whole VCO in transient, schematic, from ``signoff run signoff/snavel.toml``. ``tc``
searches VT for 2.5 GHz in the code nearest 2.5 GHz at VT 0.6 V and sweeps 0, 27,
53, 79 and 105 C at 1.2 V. ``tc_single`` does the same with one PMOS a side of the
same span (0.61 pF at tt) in place of the head-to-tail pair.

.. list-table:: Frequency TC at the 2.5 GHz setting, 1.2 V
   :header-rows: 1

   * - Corner
     - Head to tail
     - Single PMOS
   * - tt
     - 23.0 ppm/C
     - 40.2 ppm/C
   * - ss, wcs
     - 33.0 ppm/C
     - not run
   * - ff, bcs
     - 9.5 ppm/C
     - not run

.. list-table:: Tuning range at the corners (codes 0 to 3, VT 0.1 to 1.1 V)
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - Smallest overlap
     - Smallest step
   * - tt, 1.2 V, 27 C
     - 2.268 GHz
     - 2.880 GHz
     - 53.2 MHz
     - 2.19 MHz
   * - ss, 1.08 V, 105 C, wcs
     - 2.287 GHz
     - 2.969 GHz
     - 19.3 MHz
     - 0.84 MHz
   * - ss, 1.08 V, 0 C, wcs
     - 2.290 GHz
     - 2.936 GHz
     - 8.6 MHz
     - 0.32 MHz
   * - ff, 1.32 V, 0 C, bcs
     - 2.255 GHz
     - 2.822 GHz
     - 83.2 MHz
     - 6.52 MHz

The smallest step is the smallest rise between adjacent VT points (0.1, 0.35, 0.6,
0.8, 0.9, 1.0 and 1.1 V) in any code. Every curve is monotonic, but the top of each
band is nearly flat at the low supply (a few MHz/V above VT 0.9 V at 1.08 V). The specification's rows are 40 ppm/C for the TC and 1 MHz
for the overlap. The frequency still falls with heat at tt and ss, by the
varactor's drift at their VT, and ss with wcs is the corner nearest its limit. The
overlap at ss, 0 C is under the 20 MHz budget of the plan.
