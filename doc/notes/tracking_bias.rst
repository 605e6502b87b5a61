Varactor tracking bias
======================

Both edges of the PMOS depletion valley move toward zero bias by about 0.75 mV/K as the die
heats (``doc/notes/varactor_tc.rst``). In the head-to-tail wiring that acts on the varactor like
a bias error, so the first cut's frequency TC depended on where in VT the 2.5 GHz setting landed.
The varactor now carries its own bias. Its tank-side terminals (A gates and B wells) are coupled
to the tank through cap_cmim and biased through rhigh resistors from a divider whose output moves
with temperature, while the common node still follows VT through a resistor (then 400 ohm, now 130 ohm). The figures below come
from design runs of the whole VCO (schematic, powered 30 ns runs as in the ``tc`` bench).

Failure: the curve folds over at 1.08 V
---------------------------------------

The first tracking bias held the coupled nodes at about 87 % of VDD (1.05 V at 1.2 V), falling
0.74 mV/K from an rsil over rhigh divider, with the tuning gain positive as in the first cut. The
TC of code 1 at tt was 3.6, 3.6 and 7.5 ppm/C at VT 0.35, 0.6 and 0.85 V, so the drift was gone.
At 1.08 V, though, every band turned over between VT 1.0 and 1.1 V: by 8.8 to 19.8 MHz at ss_hot
and by 0.4 to 1.1 MHz at ss_cold. At ff with cap and resistors wcs (1.2 V) it fell by 0.5 to 1.0
MHz.

Cause
~~~~~

A resistor divider can give a slope of 0.75 mV/K only if its output V satisfies
V (1 - V / VDD) >= 0.14 V with rsil and rhigh, the pair with the largest TC difference. Near
VDD that caps the bias at 1.04 V at 1.2 V and 0.94 V at 1.08 V. The varactor's gate-to-well
voltage then reaches -0.16 V at VT 1.1 V and 1.08 V, and with the 0.16 V of swing on the coupled
nodes the large A devices reach their inversion edge, whose foot also widens with heat.

Fix
~~~

The bias was mirrored. The coupled nodes sit at about 12 % of VDD (0.15 V), rising 0.75 mV/K
from an rhigh over rsil divider, and the devices' roles swap: the B devices (gate on the common
node) tune on their accumulation edge and the A devices on their inversion edge. The varactor's
window is then VT less 0.15 V at every supply, so it no longer moves with VDD, and the tuning gain
is negative. The common node still follows VT through the resistor, so the tuning port keeps its
bandwidth. The other mirror image, VT on the coupled nodes through the bias resistors, was not
taken because it puts a pole near 70 kHz into the PLL's loop. With the mirrored bias every band
falls at every step of the ``tuning`` bench at tt, ss_hot, ss_cold and ff_cold (smallest fall
2.4 MHz in the design runs), and the TC of code 2 at tt is 6.9, 9.1 and 3.3 ppm/C at VT 0.35,
0.6 and 0.85 V.

Failure: the fixed part left the coil's share uncovered
-------------------------------------------------------

With the drift tracked, the first fixed part was a strong-inversion PMOS with a bias that does
not move with temperature, as the coil's share of about -33 ppm/C suggested. Code 1 at VT 0.6 V
(tt) then gave a slope of -19.4 ppm/C.

Cause
~~~~~

A what-if run with the coil's tc1 set to 0 gave +37.3 ppm/C at the same setting, so the coil
pulls the oscillator down by 57 ppm/C, not the 33 ppm/C of f0 sqrt(1 - 1/Q^2). The rest comes
through the amplitude, which falls with the coil's Q and moves the large-signal capacitance of
the varactor. The strong-inversion part's own -200 ppm/K covered only 42 ppm/C of it.

Fix
~~~

The fixed part's gate rises about 1 mV/K from a divider whose top leg mixes rhigh and rppd, so
that it moves by 14 % at the resistor corners as the rsil bottom leg does. The gate's level and
slope then hold at every resistor corner, unlike the first cut's rhigh over rsil divider, whose
level moved by up to 37 mV. The fixed part shrank from 730 to 560 um a side to hold the band.

Failure: the bottom of VT at fast, hot and low supply
-----------------------------------------------------

``make crossings`` at ff, 1.08 V, 105 C, res and cap bcs showed every band rising from VT 0.1 to
0.35 V before it fell (-7.83 MHz on the schematic, -9.58 MHz on the extracted core). At VT 0.1 V
the large B devices reached the foot of their inversion edge with the swing on the coupled nodes,
and at ff that foot lies nearest zero bias and widens with heat. A bias below 0.15 V cannot rise
0.75 mV/K from a divider of kit resistors, so the fix was made in the devices instead: the B
devices' strips sit on VSS, so no channel forms in them (``doc/notes/tuning_fold.rst``). The
divider now sits at 13.7 % of VDD and rises 0.81 mV/K in the schematic, and at 14.3 % and
0.84 mV/K as drawn, where the ends of its ten rsil segments add to the bottom leg (``make
divider``, ``doc/divider.txt``).
