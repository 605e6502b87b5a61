Power-up precharge of the coupled nodes
=======================================

The varactor's coupled nodes are biased at about 0.15 V through 190 kohm, a time constant near
2.5 us with their 13 pF. The supply step lifts them to about 1 V through the coupling
capacitors, so they must be brought to the bias level during power-up. The figures below come
from the ``startup`` bench (schematic) at the named corner.

Failure: a capacitive pulse could not drive the switches
--------------------------------------------------------

The first precharge coupled the supply step onto a pulse node through a capacitor and used it
to gate NMOS switches from each coupled node to a replica of the bias divider. The pulse reached
only 0.8 to 1.0 V, and the 27 pC that the coupled nodes carried pulled the replica up to
0.28 V, which turned the switches off. The coupled nodes stayed at 0.67 V and later 0.26 V, and
the start-up window's halves differed by 279 ppm and then 42 ppm at tt.

Fix
~~~

Each pulse is now an RC node that rises from VSS after the supply step, followed by an inverter,
so the switches see the full supply. DUMP first empties both nodes to VSS while the tank rises,
and PC then connects them to a 40x replica of the divider. The replica's footer shares PC but
turns off later, because its source is at VSS.

Failure: the precharge damps the start-up seed
----------------------------------------------

While the switches are on they load the tank through the coupling capacitors, so the 1 mV
imbalance of the supply step decays long before the switches open. With a 25 ns pulse the
oscillation started only at 38.8 ns at tt (t_start_ns).

Fix
~~~

The pulses were shortened, and a 22 fF capacitor from PC to one coupled node gives the tank a
small differential kick as PC falls. Without it the start-up time at ss_hot was 37.0 ns, with it
28.5 ns.

Failure: the pulses shrank at the slow crossing
-----------------------------------------------

With rhigh in the RC nodes and minimum inverters, ``make crossings`` at ss with res and cap bcs
failed the start-up bench's drift check: the coupled nodes moved 0.653 mV in the 50 to 70 ns
window against 0.5 mV.

Cause
~~~~~

rhigh is 25 % low at bcs, so both RC nodes rose early, and the slow inverters could not lift
the 0.6 pF of gates on PC. DUMP ended at 2.5 ns and PC peaked at 0.88 V and ended at 7 ns, so
the coupled nodes stopped at 0.228 V against a bias of 0.165 V and relaxed through the bias
resistors in the window.

Fix
~~~

The RC nodes use rppd, which moves 10 % at the corners, and the inverters have a 16 um PMOS
over a 4 um NMOS, which switches near 60 % of VDD and drives PC to the full supply. DUMP now lasts
about 4 ns and PC about 12 ns at tt. In scratch copies of the start-up bench that also saved
the pulses, the coupled nodes landed 3.6 to 10.6 mV from their bias at tt, ss_hot, ss with bcs
and ff with wcs. In ``signoff run`` the start-up time is 18.2 to 31.5 ns over the four corners
and the two passive crossings, and ``crossing_startup`` keeps the slow crossing as a row.
