Band plan and fixed part
========================

These failures were met while the varactor and the bank were sized. The figures come from
the design runs of the tank (the whole VCO or the tank with the coil, schematic, at the named
corner).

Failure: a fixed PMOS with no capacitance
-----------------------------------------

The first fixed oxide part had its drain and source on VSS, so its channel was never formed
and it added almost nothing. Fix: gate on a bias node, drain, source and well on the tank.

Failure: too little span at minimum length
------------------------------------------

At l = 0.13 um the PMOS's capacitance changes only 1.66:1, so the varactor needed about 2 pF a
side for its span. Fix: l = 0.2 um for the A devices and 0.16 um for the B devices, which give
about 2:1.

Failure: no overlap at ss_hot
-----------------------------

The first plan that centred 2.5 GHz in code 2 at VT 0.6 V had an overlap of -7.7 MHz at ss_hot,
and code 0 fell by 1.4 MHz between VT 1.0 and 1.1 V. Fix: A devices from 500 to 540 um and B
devices from 60 to 100 um. The B devices' slope near zero bias keeps the curve rising where x
crosses zero at 1.08 V.

Failure: fixed cap_cmim diluted the compensation
------------------------------------------------

Adding 0.3 pF of fixed cap_cmim to centre the band pushed the TC at tt to -35 ppm/C, and the
larger varactor alone gave 33.5 ppm/C. Fix: the fixed cap_cmim was removed and its capacitance
moved into the strong-inversion PMOS (580 to 730 um), whose gate bias rises about 1.4 mV/K.
The ``tc`` bench then gave 17.7 ppm/C at tt before the tank's fixed damping was added, and
23.0 ppm/C after it.

Failure: bank switch against its two budgets
--------------------------------------------

A 60 um switch gave an on-Q of 26, and a 120 um switch an off residue of 12 %. The 96 um switch
puts both at the edge at tt (Q 41, residue 9.9 %), and the on-Q falls to 24 at ss_hot. The
row that this budget serves, the phase noise, is met.
