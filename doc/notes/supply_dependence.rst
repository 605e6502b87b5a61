Supply dependence of the frequency
==================================

The tank sits at VDD through the coil's centre tap, while VT and the varactor's common node are
referenced to VSS. Each coupled node (QP, QN) is tied to its tank node through about 11 pF and
biased from a divider at about 14 % of VDD through about 220 kohm. Below the bias corner the
coupled node follows that share of a supply change, so the varactor's voltage V(COM) - V(Q)
hardly moves and the DC pushing is small. Above the corner the coupled node follows the tank
through the coupling capacitors, about 0.86 of the change, and a supply change then acts like VT
moved the other way by about 0.72 of it. The frequency falls as VT rises, so above the corner the
frequency rises with VDD at close to the tuning gain.

The precharge (DUMP, then PC) sets the coupled nodes to their bias after a supply step of about
1 ns. Each pulse comes from an RC node that lags the supply by a few ns, so on a slow ramp the RC
nodes follow the supply and neither pulse fires. The coupled nodes are then left where the
coupling capacitors put them and relax through the 220 kohm bias resistors with a time constant
of about 2.9 us at tt.

Every figure below comes from ``make supply-fast SUPPLY_FAST_CORNER=CORNER``, which runs
``signoff sim benches/integrator.toml pushing --corner CORNER`` and ``signoff sim
benches/integrator.toml ramp --corner CORNER`` and records both in ``doc/supply_fast_CORNER.txt``
(tt, ss_hot and ff_cold). The pushing bench simulates the whole VCO with the extracted core (the
coil and buffer as schematic models). The ramp bench simulates the extracted varactor alone, with
both tank pins on the supply and VT from a 0.6 V source, so nothing oscillates.

Supply pushing
--------------

Every run is at the nominal setting (code 2, VT 0.6 V). The divider load's supply, IREF and VT
are held while VDD moves, and the band bits follow VDD. The DC figure comes from powered starts
20 mV either side of VDD, read from 20 to 30 ns. The fast figure comes from steps of +20 and
-20 mV with a 100 ps edge at 30 ns, read from 2 to 20 ns after the step against the 10 ns before
it, and is the mean of both signs. The bias corner is where the coupled node's moving part
``|H(f) - H(0)|`` reaches half of ``1 - H(0)``, from an AC run of a lone varactor fed from VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Frequency, GHz
     - 2.4204
     - 2.3932
     - 2.4484
   * - DC pushing, MHz/V
     - +9.17
     - -28.57
     - +25.61
   * - Fast pushing, MHz/V (+20 mV and -20 mV steps)
     - +197.1 (195.1, 199.1)
     - +180.8 (179.7, 181.9)
     - +193.9 (192.3, 195.5)
   * - Tuning gain (VT 0.575 and 0.625 V), MHz/V
     - -213.9
     - -229.5
     - -200.8
   * - Coupled node's DC share of VDD, H(0)
     - 0.143
     - 0.182
     - 0.142
   * - Bias corner, kHz
     - 40.5
     - 36.1
     - 56.8

The pushing at an offset is blended from the two figures with the AC run's transfer, ``K(f) = K_dc +
(K_fast - K_dc) |H(f) - H(0)| / |H(10 MHz) - H(0)|``. The weight is taken against 10 MHz, where
the coupled node has reached the coupling capacitors' division, because the step already reads
that division. The table gives the supply noise density whose FM alone gives -120 dBc/Hz, and
the sinusoidal ripple that gives a -60 dBc spur (narrow-band FM).

.. list-table::
   :header-rows: 1

   * - Offset
     - Pushing, MHz/V (tt, ss_hot, ff_cold)
     - Noise for -120 dBc/Hz, nV/rtHz
     - Ripple for -60 dBc, uV peak
   * - 100 kHz
     - 174.2, 159.8, 160.4
     - 0.81, 0.89, 0.88
     - 1.15, 1.25, 1.25
   * - 1 MHz
     - 196.8, 180.5, 193.5
     - 7.19, 7.83, 7.31
     - 10.2, 11.1, 10.3
   * - 10 MHz
     - 197.1, 180.8, 193.9
     - 71.8, 78.2, 72.9
     - 101, 111, 103

Note that the frequency is still moving early in the window. The step kicks VT through the
varactor by 6.5 to 7.0 mV in its first 2 ns, behind the bench's 1 kohm VT source, and VT returns
within about 10 ns. Read from 10 to 20 ns after the step, the pushing is +200.3 and +204.3 MHz/V
at tt (+179.2 and +180.9 MHz/V at ss_hot, +198.9 and +202.3 MHz/V at ff_cold). These late
figures are the better guide where the loop filter holds VT more stiffly than 1 kohm.

Slow supply ramps
-----------------

The supply ramps linearly from 0 V to VDD over 1, 10 and 100 us and then holds for 80 us. The final
bias is taken from an operating point at VDD (0.1716 V at tt, 0.1958 V at ss_hot and 0.1874 V at
ff_cold). The residue is the coupled node's distance from that bias when the ramp ends, and the
settling times run from the ramp's end until the node stays within 10 mV and 1 mV. The frequency
error is the tuning gain times the residue, since a residue d acts like VT moved by -d. It is a
first-order figure, and residues of several hundred mV take the varactor past the tuning range.

.. list-table::
   :header-rows: 1

   * - Ramp, corner
     - DUMP, PC peak, mV
     - Coupled node at the end, V
     - To 10 mV, us
     - To 1 mV, us
     - Frequency error at the end, MHz
   * - 1 us, tt
     - 90, 166
     - 0.915
     - 12.4
     - 19.2
     - 159
   * - 1 us, ss_hot
     - 82, 158
     - 0.845
     - 13.5
     - 21.1
     - 149
   * - 1 us, ff_cold
     - 80, 150
     - 0.950
     - 9.1
     - 14.0
     - 153
   * - 10 us, tt
     - 54, 110
     - 0.416
     - 9.3
     - 16.0
     - 52.3
   * - 10 us, ss_hot
     - 50, 98
     - 0.428
     - 10.3
     - 17.8
     - 53.4
   * - 10 us, ff_cold
     - 48, 98
     - 0.386
     - 6.3
     - 11.2
     - 39.8
   * - 100 us, tt
     - 28, 63
     - 0.197
     - 2.7
     - 9.4
     - 5.39
   * - 100 us, ss_hot
     - 36, 56
     - 0.220
     - 2.9
     - 10.5
     - 5.58
   * - 100 us, ff_cold
     - 31, 57
     - 0.207
     - 1.5
     - 6.4
     - 4.00

Neither pulse comes near the switching level on any of these ramps. Within 1 mV of the bias the
frequency error is about 0.2 MHz (0.214 MHz at tt).

Supply dips
-----------

After a 10 us ramp and 60 us at VDD, the supply dips to 0.8, 0.6, 0.5 or 0.4 V for 100 ns with
1 ns edges. During the dip the coupled nodes are pulled 0.25 to 0.73 V below their bias. The residue
is read 100 ns after the supply is back, and the settling time runs from the supply's return.
A pulse counts as fired where it exceeds half of VDD.

.. list-table::
   :header-rows: 1

   * - Bottom, corner
     - DUMP, PC peak, mV
     - Residue, mV
     - To 1 mV, us
     - Frequency error, MHz
   * - 0.8 V, tt
     - 5, 34
     - +13.3
     - 7.6
     - 2.8
   * - 0.8 V, ss_hot
     - 4, 28
     - +5.8
     - 5.9
     - 1.3
   * - 0.8 V, ff_cold
     - 22, 64
     - +64.7
     - 8.9
     - 13.0
   * - 0.6 V, tt
     - 79, 283
     - +111.4
     - 13.8
     - 23.8
   * - 0.6 V, ss_hot
     - 27, 155
     - +27.7
     - 11.0
     - 6.4
   * - 0.6 V, ff_cold
     - 272, 516
     - +218.0
     - 11.5
     - 43.8
   * - 0.5 V, tt
     - 481, 627
     - +182.5
     - 15.2
     - 39.0
   * - 0.5 V, ss_hot
     - 167, 374
     - +82.0
     - 14.5
     - 18.8
   * - 0.5 V, ff_cold
     - 903, 1160
     - -2.5
     - 2.0
     - 0.5
   * - 0.4 V, tt
     - 1067, 1143
     - -3.4
     - 3.7
     - 0.7
   * - 0.4 V, ss_hot
     - 679, 704
     - +74.4
     - 14.2
     - 17.1
   * - 0.4 V, ff_cold
     - 1254, 1294
     - -3.7
     - 2.9
     - 0.7

A deep dip fires both pulses and the precharge restores the bias within a few mV. A shallower dip
fires them only in part, and PC always rises further than DUMP, so DUMP never fires without PC in
these runs. The largest residue comes from such a partial firing (+218 mV at 0.6 V, ff_cold).

Using the VCO in a PLL
----------------------

Above the bias corner (36 to 57 kHz) the fast pushing applies, about +200 MHz/V, which is close to
the tuning gain. You must therefore keep the VCO's supply quiet above about 50 kHz. For FM by the
supply alone at -120 dBc/Hz, the supply noise at 1 MHz must stay below 7.2 nV/rtHz, and the
allowed density scales with the offset. A ripple tone at 1 MHz must stay below 10 uV peak for a
spur of -60 dBc.

After the supply reaches its final value, you must wait before a band search until the coupled
nodes are within 1 mV of their bias. The wait is 21.1 us after a 1 us ramp, 17.8 us after a 10 us
ramp and 10.5 us after a 100 us ramp (ss_hot, the worst of the three corners). After a dip of
100 ns to 0.8 V or below, you must allow up to 15.2 us (0.5 V at tt) before a new band search.
Ramps between 1 ns and 1 us were not run. The pulses may fire in part on them, as on the dips, so
treat them like a 1 us ramp.
