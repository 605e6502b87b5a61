Tail mirror
===========

The figures below come from the design runs of the tail (the ``tailtau`` bench and scratch
copies of the powered deck, schematic, at the named corner) and from the ``pn`` bench.

Failure: filter time constant at ss_hot
---------------------------------------

With a mirror unit of 10 um by 1.5 um the filter's time constant from IREF to the tail gate was
5.58 ns at ss_hot, over the 5 ns row. The buffer's two sinks hang 2.6 pF of gate on the diode
node, which adds a second pole that the plan's (R + 1/gm)(C_MIM + C_gates) leaves out.

Fix: the unit was shortened to 10 um by 1.2 um, which gives 3.2 to 4.1 ns over the corners, and
the ``tailtau`` bench loads VB with the buffer itself.

Failure: IREF and VB as one net
-------------------------------

The tail first joined its IREF and VB ports directly, which a subcircuit cannot do without an
element between them.

Fix: a short rppd (about 330 ohm) joins the diode node to VB, which also isolates the sinks'
kickback from the reference.

Failure: the tail current runs 3 to 15 % high
---------------------------------------------

With a plain 10:1 mirror the oscillating VCO drew 2.72 mA from its tail at tt and 2.86 mA at
ff_cold. The tail's drain (S) sits 0.3 to 0.5 V above the diode and moves at twice the carrier,
and the kit's output conductance stays high even at long L.

Fix: both branches are cascoded. IREF flows through an rppd of about 1.35 kohm into the reference
cascode, which sets the cascode source near 0.3 V, just above the diode's saturation voltage, and
the tail's cascode holds its drain there whatever S does. The tail now gives 2.52 to 2.54 mA at
every corner. A first cut with 10u/0.5u cascode units left the diode in triode (cascode source
at 0.15 V), and the current still moved 3 % with S.

Failure: flicker corner of 500 to 700 kHz
-----------------------------------------

The diode's flicker noise made up about 90 % of the tail's drain noise at 1 MHz, and no filter
with a time constant under 5 ns acts there.

Fix: the diode is a composite of 36 units, 12 in parallel by 3 in series. It has the W/L of
4 units and the gate area of 36, so the tail still mirrors it 10:1 while its flicker noise falls.
The corner is about 233 kHz at tt and ss_hot, and the filter's time constant stays under 4 ns.
