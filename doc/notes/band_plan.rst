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

Band plan for the tracking bias
-------------------------------

The tracking bias puts 11 pF of cap_cmim in series with each side of the varactor, which
compresses its span by about (11 / 13)^2, so the varactor grew to B 1000 um and A 200 um a side
and the fixed PMOS shrank from 730 to 560 um. The plan asked for at most 2.25 GHz and at least
2.78 GHz at tt, so that the cover rows hold at the passive crossings. ``signoff run`` gives
2.219 to 2.815 GHz at tt, 2.289 GHz lowest at ss with bcs and 2.763 GHz highest at ff with wcs,
and an overlap of at least 60.9 MHz anywhere.

Failure: the nominal band missed 2.5 GHz
----------------------------------------

The first sizing with the precharge devices in place (fixed PMOS 575 um) put the top of code 2
at 2.4965 GHz at tt (``tc`` bench survey, VT 0.1 V), so 2.5 GHz lay only in code 1 at VT 0.886 V.
The precharge switches and the coupled nodes' wire loads had added about 0.03 pF a side. Fix: the
fixed PMOS went to 560 um, which puts the 2.5 GHz setting in code 2 at VT 0.388 V at tt. The
lowest frequency at ss with bcs (2.289 GHz) leaves no room to move the band further up.

Room for the drawn core
-----------------------

The band plan keeps 0.25 pF a side for the drawn core's wiring and wells, to be taken out of
the fixed PMOS. A what-if run (whole VCO, schematic, powered 30 ns runs as in the ``tc`` bench)
added 0.25 pF of temperature-free capacitance to each tank node and cut the fixed PMOS from 560
to 453 um. The cover held: 2.220 to 2.813 GHz at tt, 2.293 GHz lowest at ss with bcs and
2.756 GHz highest at ff with wcs. The TC did not hold its margin, because the smaller fixed part
carries less of the coil's share: 13.5 ppm/C at tt (code 2, VT 0.39 V) and 37.9 ppm/C at ff with
wcs (code 1, VT 0.75 V), against 7.3 and 28.2 ppm/C now. Once the core is drawn, the fixed
part's gate slope must rise with the capacitance that extraction adds.

The drawn core turned out otherwise: the extraction's wiring stayed near 0.2 pF a side, but the
kit's post-layout device card took more capacitance out of every transistor than the wiring
added, so the bands moved up and the varactor lost span. The fixed PMOS therefore grew to 680 um
instead of shrinking, and the varactor to B 1300 um and A 300 um. The TC held without a change of
the gate slope: 11.5 ppm/C at tt and 32.1 ppm/C at ff with wcs on the extracted core
(``doc/notes/extracted_core.rst``).
