Tuning fold at the bottom of VT
===============================

Failure
-------

At ff, 1.08 V and 105 C with resistors and capacitors bcs (the ``ff_hot_low`` crossing) every
band rose as VT went from 0.1 to 0.2 V before it fell: by 15.8, 12.0, 13.5 and 10.6 MHz for
codes 0 to 3 on a 0.1 V grid of powered runs of the extracted core. The five-point ``tuning``
bench read it as -9.58 MHz between VT 0.1 and 0.35 V. A PLL whose VT enters that foot has the
wrong loop sign, and a loop that starts below it with its frequency low drives VT to the rail.

Cause
-----

The B devices (gate on the common node, well on the coupled node) had their strips on the well.
With the coupled node at 12 % of VDD plus the swing, the gate reached the foot of the B devices'
inversion edge near VT 0.1 V. The inversion charge there falls as VT rises, so the capacitance
fell and the frequency rose. The foot lies nearest zero bias at ff and widens with heat, while
the tracking bias rises 0.75 mV/K with heat and pushes the foot further up in VT.

Fix
---

The B devices' strips now sit on VSS, and their wells stay on the coupled nodes. A channel forms
only where the gate is below the strips by a threshold, and the gate (the common node, VT) never
goes below VSS, so the B devices keep their depletion valley and accumulation edge and lose the
inversion foot at every corner and bias. In the layout each B row has its n-tap apart from the
strips, the strips have their own Metal2 bar, and four straps a side carry them to the VSS track
(``layout/core.py``, ``mos_capacitor`` with a channel net). ``layout/merge.py`` now shares the
diffusion of a MOS capacitor's net over its fingers, because Magic may put the whole net's
diffusion on one finger, which put every junction on the P side.

The strips' junction to the well is now a capacitor from each coupled node to VSS. It moved the
bands down by about 1.7 % and cost about 6.5 % of amplitude at ss_hot (a what-if with the
strips put back on the well in the extracted netlist gave 2.4355 GHz and 291.7 mV at the nominal
setting against 2.3941 GHz and 273.3 mV). A what-if with B at 0.5 um (560 um wide, fewer strips)
recovered only 4 mV of it, so the devices kept their length.

Attempts
--------

Each attempt below ran on the extracted core. Attempt 1 used the earlier layout's extraction with
the strips moved to VSS by hand, attempts 2 and 3 the same with the bank and divider changed in
both views, and the fix as drawn was then run in full.

1. Strips on VSS, nothing else changed: every band falls at every step at tt, ss_hot, ss_cold,
   ff_cold and ff_hot_low (smallest fall 12.4, 12.2, 11.9, 13.3 and 15.4 MHz on the five-point
   grid). The TC at tt went from 11.5 to 30.6 ppm/C (``tc``), the window from 16.5 to 33.8 ppm/C
   (``tc_window``: 26.2, 33.8 and 25.6 ppm/C at VT 0.35, 0.6 and 0.85 V), and the ff_wcs crossing
   from 32.1 to 52.7 ppm/C. A what-if with the strips' junction removed (as, ad, ps and pd at 0)
   gave the same TC at tt (30.7 ppm/C), so the loss of compensation came from the inversion foot
   itself, whose charge fell with the amplitude as the die heated.
2. The fixed part's gate divider with an all-rhigh top leg (about 1.4 mV/K against 0.9 mV/K):
   window 12.4, 20.6 and 13.6 ppm/C at tt, ff_wcs 47.7 ppm/C. With the fixed part also widened
   from 680 to 720 um, which puts back the band's place: 10.1, 18.0 and 10.9 ppm/C at tt, and
   ff_wcs 42.3 ppm/C, over the crossing row's 40 ppm/C. A fixed part of 850 um alone gave 17.5,
   24.2 and 16.0 ppm/C at tt but moved the nominal setting down by 88 MHz.
3. The tracking divider's level raised from 12 % to 13.7 % of VDD, which raises its slope by about
   10 %: 6.8, 8.8 and 4.1 ppm/C at tt and 33.0 ppm/C at ff_wcs. This is the design as drawn.

The ff_wcs crossing was meant to reach 20 ppm/C. A what-if on the schematic at ff_wcs, with the
divider replaced by an ideal source at 12 % of VDD rising 0.75, 0.95 and 1.15 mV/K, gave 25.3,
30.3 and 57.4 ppm/C (27.2 ppm/C with the divider): the frequency there bows with temperature,
falling faster above 79 C, and no linear slope brings the box under about 25 ppm/C. The aim is not
met, and the row's 40 ppm/C is.

Start-up with the strips on VSS
-------------------------------

With the amplitude 6.5 % lower, code 1 at VT 1.1 V reached only 202 mV at ss_hot and never held
200 mV at ff_hot_low. The upper bands' damping (the resistors in series with the bit-1 PMOS) went
from about 0.7 to 1.3 kohm and the damping of every band from 4 to 6 kohm. The what-if gave
237.3 mV at code 1, VT 1.1 V at ss_hot, 230.4 mV and 36.0 ns at ff_hot_low, and a largest
single-ended swing of 261.1 mV at ff_cold (``swing``), under the 300 mV row.

As drawn
--------

With the redrawn varactor and bank and the common node fed through 130 ohm
(``doc/notes/common_node_settling.rst``), ``signoff run signoff/snavel.toml`` and ``signoff run
signoff/crossings.toml`` (extracted core, in ``make test``) give the following. The smallest fall between the eight
VT points of the ``tuning`` bench is 3.21, 3.20, 3.21 and 3.22 MHz at tt, ss_hot, ss_cold and
ff_cold, and 3.06, 3.39 and 3.47 MHz at ss_bcs, ff_wcs and ff_hot_low, always between VT 0.1 and
0.2 V, where each band is flattest. The TC is 7.06, 20.94 and 11.25 ppm/C at tt, ss_hot and
ff_cold at 1.2 V, and 9.10 and 39.17 ppm/C at ss_bcs and ff_wcs (1.2 V) and 9.73 ppm/C at
ff_hot_low (1.08 V). The ff_wcs figure is worse than attempt 3's 33.0 ppm/C, because the drawn strips and
their taps add junction and well capacitance that the hand-edited netlist did not hold, and the
setting moved from VT 0.77 to 0.61 V. It keeps 0.8 ppm/C of the row's 40 ppm/C. Every setting
there falls with heat (slope -37.5 ppm/C, fastest above 79 C), so more tracking slope would help
it and ss_hot, at the cost of tt.

The bands' smallest overlap within VT 0.2 to 0.9 V (``overlap_pump_mhz`` of the same runs) is
7.3 MHz at ss_hot, 9.6 MHz at ss_cold and 26.5 MHz at ff_hot_low, the three corners at 1.08 V,
against 1.9 to 3.9 MHz before. The aim of 21 MHz, twice the drift of a 40 ppm/C tank over 0 to
105 C, is not met at the slow corners, because each band is still flattest in its bottom 0.2 V.
