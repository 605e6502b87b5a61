Varactor temperature coefficient
================================

The tank is compensated by PMOS capacitors whose capacitance changes with
temperature in a known way. The varactor places, on each side, an A device (gate on
the coupled node, drain, source and well on the common node) beside a B device (gate
on the common node, well on the coupled node), as in "A New Temperature Compensation
Method for a 2.5 GHz Integrated VCO", section 3 (Temperature compensation). The B
devices' drain and source sit on VSS, so that they never invert
(``doc/notes/tuning_fold.rst``). The coupled node is AC-coupled to the tank and biased
at VQ, about 0.165 V. The common node follows VT through about 130 ohm of rppd and draws no DC
current, so the A devices see a gate-to-well voltage x = VQ - VT and the B devices
see -x. The bank's fixed part is a PMOS in strong inversion whose gate is biased
from a resistor divider with a known temperature slope.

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
gains capacitance in proportion to its own C-V slope, whatever way it is wired. With
a fixed bias the varactor's share of the frequency TC is close to -0.75 mV/K times
the local tuning gain. In the head-to-tail wiring both drifts have the form of the
same bias error, so VQ rises against the common node by about 0.75 mV/K and cancels
them at every VT (``doc/notes/tracking_bias.rst``).

Varactor
--------

VQ comes from an rhigh over rsil divider at 13.7 % of VDD (0.165 V at 1.2 V and 27 C) and
rises 0.81 mV/K at tt (0.184 V and 0.89 mV/K at res bcs, 0.152 V and 0.77 mV/K at res wcs, from
an operating point of the divider at 0, 27 and 105 C). Those are the schematic's figures. As
drawn, the rsil leg is ten segments of 23 um, each with its own ends, and the divider sits at
14.3 % of VDD (0.172 V) and rises 0.84 mV/K at tt (0.193 V and 0.92 mV/K at res bcs, 0.158 V and
0.79 mV/K at res wcs, ``make divider``, which records both views in ``doc/divider.txt``). The whole-VCO benches
run the drawn divider. With VT at 0.1 to 1.1 V, x runs from about
0.06 V down to -0.94 V. The B devices (1300 um, strips on VSS) tune on their accumulation edge,
which covers most of each band from VT 0.5 to 1.1 V, and the A devices (300 um) add their
inversion edge near VT 0.5 V. The frequency therefore falls as VT rises. Each band is flattest
near VT 0.1 V, where both devices sit at the bottom of the valley, and steepest near VT 1.1 V.
The B devices' strips sit on VSS so that they never invert (``doc/notes/tuning_fold.rst``).

Fixed part
----------

The fixed PMOS (720 um a side) has its well on the tank and its gate on node FG, which a
divider of two rhigh over rsil holds at 0.382 V at 1.2 V and 27 C (0.418 V at res bcs and
0.358 V at res wcs). FG rises 1.41 mV/K at tt (1.47 and 1.38 mV/K at bcs and wcs) and moves the
device along its inversion shoulder, so the bank's capacitance falls with heat. That covers the
coil's share of the compensation, which in the whole VCO is about -57 ppm/C. The gate sits
0.8 V below the tank instead of at VSS, so the device sees VDD less 0.38 V plus the swing, well
inside the stress limit. FG carries common mode only.

Results
-------

The TC figures are in the datasheet, from ``signoff run signoff/snavel.toml`` and
``signoff run signoff/crossings.toml``. ``tc`` surveys every code at five VT points,
chooses among the codes that reach 2.5 GHz the one whose setting lies nearest VT
0.6 V, and sweeps 0, 27, 53, 79 and 105 C at 1.2 V. ``tc_single`` does the same with
one PMOS a side of the same span, DC-coupled to the tank with no tracking bias.
