Powered start of the oscillator benches
=======================================

The figures below come from scratch copies of the powered deck, whole VCO, schematic, at tt.

Every bench except ``startup`` starts the VCO powered, from an operating point in which the two
tank nodes are held apart by ``.ic``. Two first attempts failed.

Failure: tail gate collapse under ``uic``
-----------------------------------------

With ``uic`` every node that ``.ic`` does not name starts at 0 V. That includes the hidden node
behind the 55 mohm series resistance inside each cap_cmim, so the tail filter capacitor started
empty and the tail gate fell to 0.30 V. Start-up then slipped by about 10 ns.

Fix: the powered benches use ``.ic`` without ``uic``, so every other node comes from the
operating point. Only ``startup`` uses ``uic``, because it steps the supply from 0 V and there
every node at zero is the true state.

Failure: a held imbalance rings the tank to several volts
---------------------------------------------------------

While ``.ic`` holds the tank nodes apart by 2d, each coil half carries d / 1.571 ohm, because the
coil is a short at DC. A hold of 0.2 V drove 64 mA into each half, and when it was released the
tank rang to several volts before it settled. A hold of 0.5 V was worse.

Fix: the stored energy L (d / R)^2 rings a tank of 2 pF differential to about 20 d peak, so a
hold of 25 mV a side starts the tank near its settled swing of about 0.55 V differential.
