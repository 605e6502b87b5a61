Varactor temperature coefficient
================================

The tank is compensated by PMOS capacitors whose oxide capacitance changes with
temperature in a known way. The varactor places, on each side, an A device (gate on
the tank node, drain, source and well on the common node) beside a B device (gate on
the common node, drain, source and well on the tank node), as in "A New Temperature
Compensation Method for a 2.5 GHz Integrated VCO", section 3 (Temperature
compensation). The common node follows VT through about 2 kohm of rppd and draws no
DC current, so the A devices see a gate-to-well voltage x = VDD - VT and the B
devices see -x.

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

Capacitance loses only in strong inversion (below about -0.55 V), in a narrow band
around zero bias and in strong accumulation (above 1.1 V). Both edges of the
depletion valley gain, because the whole C-V curve moves toward zero bias by
roughly 0.6 mV/K. Over the tuning range the A devices therefore gain capacitance,
and the B devices lose it only while x stays above about 0.55 V. The strong
inversion oxide capacitance is 3 % lower at ss and 3 % higher at ff.

Ratio and bias
--------------

The B devices are three times as wide as the A devices. At that ratio the loss
of the B devices in strong inversion cancels the gain of the A devices in
accumulation from VT 0.3 to 0.6 V at 1.2 V, and the B devices' slope at zero bias
keeps the tuning monotonic where x reaches zero at 1.08 V. Above VT 0.65 V the B
devices cross their inversion edge and the tank's TC falls past -100 ppm/C, so
the band plan places the 2.5 GHz setting in code 1 near VT 0.42 V.

A fixed bias serves, so the common node has no temperature-dependent re-bias.
The remaining compensation comes from the bank's fixed oxide part, a PMOS held in
strong inversion (gate at VSS) whose capacitance falls about 180 ppm/K at every
supply.

Results
-------

Zero-phase frequency of the differential tank impedance with the coil model, an
ideal 0.75 pF per side in place of the pair, buffer and wires, the varactor and
the bank, box TC over 0, 27, 53, 79 and 105 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - VT of 2.5 GHz (code 1)
     - TC
     - TC slope against VT
   * - tt, 1.2 V
     - 0.416 V
     - -19.3 ppm/C
     - -18 ppm/C per V
   * - ss, wcs, 1.2 V
     - 0.433 V
     - -23.9 ppm/C
     - -45 ppm/C per V
   * - ff, bcs, 1.2 V
     - 0.400 V
     - -15.9 ppm/C
     - -98 ppm/C per V

The frequency still falls with heat. The tank's capacitance TC is about -40 ppm/K
against the -75 ppm/K of full compensation, and the MOS junctions of the real pair
and buffer will add about -5 ppm/C that the ideal capacitors leave out.
