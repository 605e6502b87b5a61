Tank swing at the top of the bands
==================================

Failure
-------

The first whole-VCO runs swung 349 to 457 mV single-ended at the top of code 0 (``swing``
bench, all four corners), against the specification's 300 mV, and the bank's fixed PMOS, with
its gate at VSS, saw 1.78 V from gate to channel at ff_cold against 1.65 V.

Cause
-----

The kit's default MOS card carries no channel or well resistance at 2.5 GHz, so the tank's loss
is the coil's alone. A series-R coil's parallel resistance grows as f^2, and the first band plan
reached 3.07 GHz at ss_hot, so the current-limited swing, (2/pi) I Rp, grew with it. The tail
also ran 9 to 15 % high.

Fix
---

The band was narrowed to 2.25 to 2.97 GHz over the corners, the tail was cascoded to 2.52 to
2.54 mA, and the fixed PMOS's gate moved to a 0.4 V bias. Two rppd resistors of about 0.7 kohm
join across the tank through a PMOS switch while bit 1 is off, which damps codes 0 and 1. The
``swing`` bench was then widened from code 0 to every code, because the undamped nominal band
became the largest: code 2 at VT 1.1 V reached 300.1 mV at ss_cold. A fixed rppd of about
4 kohm across the tank brought every band under the row (275 mV worst, at ss_cold) for about
0.7 dB of phase noise at the nominal setting.
