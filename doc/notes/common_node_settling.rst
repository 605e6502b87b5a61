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

Failure: the start-up window on the schematic at ss_hot
-------------------------------------------------------

Once the B devices' strips moved to VSS (``doc/notes/tuning_fold.rst``), their gate overlap
loads the common node to VSS, and the start-up at ss_hot comes a few ns later. In the mismatch
row's 30 schematic samples at ss_hot (``signoff sim signoff/snavel.toml startup --corner ss_hot
--samples 30 --schematic``) the frequency was still settling in the 50 to 70 ns window: 7
samples gave no value, their window halves differing by 20.0 to 21.9 ppm against 20 ppm.

Fix
~~~

The bias resistor went from about 400 to about 130 ohm (rppd 6u x 3u). The same 30 samples then
all give a value, 263.2 to 267.5 mV. At ss_hot on the extracted core, code 3 with VT 1.1 V still
moves VT by 0.538 mV in its start-up window (0.586 mV with 400 ohm), because the 1 kohm source of
the bench dominates there; it stays open (``doc/notes/startup_settings.rst``).
