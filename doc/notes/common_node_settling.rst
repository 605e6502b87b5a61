Varactor common node settling
=============================

Failure
-------

The first powered ``tuning`` runs at tt (schematic) failed the measurement's settling rules. The two halves of
the 15 to 25 ns window differed by up to 91 ppm, and VT moved by up to 0.57 mV, worst where the
tuning gain is highest (VT 0.5 to 0.7 V).

Cause
-----

The varactor's capacitance is not linear in its voltage, so its average charge changes as the
swing grows. That charge reaches the common node through the bias resistor (then about 2 kohm)
and the 1 kohm VT source, and the common node relaxes back to VT with a time constant of about
8 ns. The frequency follows the common node.

Fix
---

The bias resistor was cut to about 400 ohm (rppd 2u x 3u), which also lowers its noise on the
common node, and the powered benches run for 30 ns and measure from 20 to 30 ns. The halves then
agree within a few ppm. In a PLL the loop filter's capacitor holds VT, so only the resistor's
share of the settling remains.
