Snavel datasheet
================

Snavel is a 2.5 GHz LC VCO in IHP SG13G2 for the core-clock PLL of an inference accelerator. A
cross-coupled NMOS pair at a 2.5 mA tail drives a tank of two 1 nH coil halves, a head-to-tail
PMOS varactor and a band bank with two switched bits. The varactor's tank-side terminals are
AC-coupled and biased from a divider whose output follows the PMOS's own drift with temperature,
so the varactor holds its capacitance at every VT. The bank's fixed part loses capacitance as the
die heats, by the amount the coil's loss pulls the frequency down, so the frequency holds within
the specification's 40 ppm/C from 0 to 105 C without trimming. Every MOS is sg13_lv. A
differential source follower drives the PLL's first divider.

Every figure below is from the schematic (kit transistors with their junction areas and
estimated wire loads, no extracted layout). Unless a figure names another run, it was taken by
``signoff run signoff/snavel.toml`` at the corners of the table that follows. The coil is a
lumped model.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 105 C
     - worst case
   * - ss_cold
     - slow
     - 1.08 V
     - 0 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - 0 C
     - best case

The TC rows run at 1.2 V at tt, ss_hot and ff_cold, and each sweeps 0 to 105 C itself. The
project's own configuration ``signoff/crossings.toml`` adds the passive crossings ss_bcs (slow
devices, 1.2 V, 27 C, resistors and capacitors best case) and ff_wcs (fast devices, 1.2 V, 27 C,
worst case), where it judges the start-up, the three cover rows and the TC.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Frequency at the nominal setting (code 2, VT 0.6 V), GHz
     - 2.3 to 2.7
     - 2.471
     - 2.469
     - 2.475
     - 2.474
   * - Lowest frequency (code 3, VT 1.1 V), GHz
     - at most 2.3
     - 2.219
     - 2.201
     - 2.201
     - 2.243
   * - Highest frequency (code 0, VT 0.1 V), GHz
     - at least 2.7
     - 2.815
     - 2.866
     - 2.859
     - 2.776
   * - Smallest sub-band overlap, MHz
     - at least 1
     - 69.0
     - 63.4
     - 69.0
     - 66.5
   * - Frequency TC at 2.5 GHz, 0 to 105 C, 1.2 V, ppm/C
     - at most 40
     - 7.3
     - 9.9
     - not a row
     - 10.3
   * - Buffer output, smallest differential peak from 50 ns after the supply step, mV
     - at least 200
     - 398
     - 299
     - 434
     - 441
   * - Same, 30 mismatch samples, smallest, mV
     - at least 180
     -
     - 296
     -
     -
   * - Tank swing, single-ended peak, any band, mV
     - at most 300
     - 241
     - 197
     - 264
     - 263
   * - Largest MOS gate or drain voltage, V
     - at most 1.65
     - 1.42
     - 1.28
     - 1.33
     - 1.56
   * - Phase noise at 1 MHz, nominal setting, estimate, dBc/Hz
     - at most -110
     - -116.4
     - -113.2
     - -117.1
     - -117.7
   * - Supply power, reference included, mW
     - at most 9.6
     - 5.71
     -
     -
     -
   * - Tail filter time constant, ns
     - at most 5
     - 3.05
     - 3.73
     - 2.90
     - 2.85
   * - Start-up time to 200 mV at the buffer, ns
     - not a row
     - 22.3
     - 31.5
     - 25.2
     - 18.2

The TC rows pick the setting nearest 2.5 GHz as a band-select would: among the codes that reach
2.5 GHz inside VT 0.1 to 1.1 V at 27 C, the one whose setting lies nearest VT 0.6 V. That is
code 2 at every corner, at VT 0.388 V (tt), 0.353 V (ss_hot) and 0.416 V (ff_cold). Across the
nominal band's middle at tt (code 2, ``tc_window`` bench) the TC is 7.4, 13.3 and 9.0 ppm/C at
VT 0.35, 0.6 and 0.85 V. The specification's stretch figure of 15 ppm/C is met at all three
corners, and the stretch phase noise of -118 dBc/Hz at none.

The single-PMOS comparison tank (one PMOS a side of the same span, DC-coupled to the tank with no
tracking bias, everything else the same) gives 54.4 ppm/C at tt by the same method (code 3,
VT 0.692 V), against 7.3 ppm/C for the compensated tank.

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. It is the power sum of two terms. The ``pn`` bench takes the loaded Q
and the tank's parallel resistance from an .ac run of the tank with the pair's gates held at
their bias, the noise factor from a .noise run of the same open-loop core, the tail's flicker
corner (227 to 247 kHz over the corners) from a .noise run of the tail's drain current, and the
signal power from the settled amplitude of a transient, and puts them into Leeson's expression.
The open-loop tank resonates higher than the oscillator, because the held gates no longer load
it, so the carrier frequency is taken from the transient. The second term is the FM caused by
the resistors that bias the varactor: the 1 kohm VT source, the common node's 400 ohm feed and
the coupled nodes' bias. Their noise is taken from a .noise run of the tuning variable (the
coupled nodes' common mode less the common node) in the open-loop core and converted to phase
noise as K^2 S / (2 df^2), with the tuning gain K taken from transients 25 mV either side of the
nominal VT. The conversion uses the varactor's small-signal capacitance at its DC bias rather
than its average over the swing, and it leaves out noise near the carrier's harmonics that the
varactor mixes down.

.. list-table:: Phase noise terms at 1 MHz, nominal setting, ``pn`` bench
   :header-rows: 1

   * - Corner
     - Leeson, dBc/Hz
     - FM, dBc/Hz
     - Tuning gain, MHz/V
   * - tt
     - -117.4
     - -123.0
     - -204
   * - ss_hot
     - -114.0
     - -120.6
     - -239
   * - ss_cold
     - -118.4
     - -123.0
     - -218
   * - ff_cold
     - -118.7
     - -124.4
     - -174

Tuning
------

.. image:: plots/tuning.png

The tuning gain is negative: the frequency falls as VT rises, so the PLL's phase detector or
charge pump must be wired for that sign. The nominal code is code 2, whose frequency at VT 0.6 V
lies nearest 2.5 GHz at tt. Each band is flat near VT 0.1 V, where both varactor devices sit at
the bottom of the PMOS depletion valley, and grows steeper toward VT 1.1 V, where the B devices'
accumulation edge takes over. At the nominal setting the tuning gain is -204 MHz/V at tt and
-174 to -239 MHz/V over the corners (``pn`` bench, 25 mV either side of VT 0.6 V). Every curve
falls at every step of the ``tuning`` bench (0.1, 0.35, 0.6, 0.8, 0.9, 1.0 and 1.1 V) at the
four corners and the two passive crossings, by at least 2.38 MHz (ff_cold), including at 1.08 V.
At fast devices, 1.08 V and 105 C the bottom of each band rises instead (see the crossings
below).

The common node follows VT through 400 ohm, so the tuning port is wideband, and VT draws no DC
current. The varactor's coupled nodes are biased at 12 % of VDD, so the supply moves the
varactor's bias only a little. At the nominal setting the supply pushing is -7.5 MHz/V at tt
(2.4696 GHz at 1.14 V and 2.4687 GHz at 1.26 V, code 2 at VT 0.6 V from powered starts of the
``tc_window`` bench, ``make supply``, schematic, recorded in ``doc/supply_tt.txt``), against a
tuning gain of -204 MHz/V. The tail's cascoded mirror sets the amplitude, so
supply rejection is claimed for the amplitude only.

Temperature
-----------

.. image:: plots/tc.png

The coil's series resistance rises 0.3 %/C, so its Q falls from about 10.9 at 0 C to 8.1 at
105 C. In the whole VCO this pulls the frequency down by about 57 ppm/C, more than the 33 ppm/C
of f0 sqrt(1 - 1/Q^2), because the amplitude falls with the Q and moves the varactor's
large-signal capacitance (``doc/notes/tracking_bias.rst``). The kit's PMOS gains capacitance
with heat at both edges of its depletion valley (``doc/notes/varactor_tc.rst`` and
``plots/pmos_cv.png``). In the head-to-tail wiring both drifts act like one bias error of about
0.75 mV/K, so the varactor's coupled nodes are biased from an rhigh over rsil divider that rises
0.74 mV/K against the common node, and the varactor holds its capacitance at every VT. The
coil's share is carried by the bank's fixed part, a PMOS in strong inversion whose gate rises
about 0.9 mV/K from a divider whose level and slope hold at every resistor corner.

The TC rows run at 1.2 V. At tt the same bench gives 8.8 ppm/C at 1.08 V (code 2, VT 0.428 V)
and 8.4 ppm/C at 1.32 V (code 2, VT 0.363 V), against 7.3 ppm/C at 1.2 V (``make supply``,
schematic, recorded in ``doc/supply_tt.txt``). These are figures, not rows.

Mismatch and crossings
----------------------

``make mc`` ran 200 fixed mismatch samples of the start-up bench at ss_hot (schematic). All 200
reached the 180 mV row, with buffer output peaks from 293.9 to 302.5 mV (``doc/mc_ss_hot.txt``).

``make crossings`` ran every bench that judges a row at the crossings of the ranges (schematic,
recorded in ``doc/crossings.txt``). Start-up, swing, device voltage, cover, phase noise, the TC
and the filter time constant hold at all four. At fast devices, 1.08 V and 105 C every band rises
by 5.1 to 7.8 MHz from VT 0.1 to 0.35 V before it falls, so the tuning curve is not monotonic at
the bottom of VT there. That case is open (``signoff/pending``, ``doc/notes/tracking_bias.rst``).
The TC bench always runs at 1.2 V and sweeps its own temperature, so at the last two crossings it
repeats the ff_cold and ss_hot settings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nominal frequency, GHz
     - Buffer peak, mV
     - Swing, mV
     - Device voltage, V
     - Lowest and highest, GHz
     - Smallest fall, MHz
     - Phase noise, dBc/Hz
     - TC, ppm/C (code, VT)
   * - ss, 1.2 V, 27 C, bcs
     - 2.547
     - 424
     - 256
     - 1.43
     - 2.289, 2.868
     - 2.78
     - -116.2
     - 3.1 (2, 0.774 V)
   * - ff, 1.2 V, 27 C, wcs
     - 2.401
     - 378
     - 229
     - 1.42
     - 2.158, 2.763
     - 5.16
     - -116.6
     - 28.2 (1, 0.754 V)
   * - ff, 1.08 V, 105 C, bcs
     - 2.474
     - 299
     - 185
     - 1.25
     - 2.239, 2.779
     - -7.83
     - -113.5
     - 10.3 (2, 0.416 V)
   * - ss, 1.32 V, 0 C, wcs
     - 2.468
     - 447
     - 266
     - 1.57
     - 2.201, 2.844
     - 2.85
     - -117.4
     - 9.9 (2, 0.353 V)

Across the nominal band's middle (code 2, VT 0.35, 0.6 and 0.85 V, ``tc_window`` bench at 1.2 V)
the worst TC is 6.2 ppm/C at ss with bcs and 32.4 ppm/C at ff with wcs.

Changes from the published circuit
----------------------------------

The compensated tank follows "A New Temperature Compensation Method for a 2.5 GHz Integrated
VCO", section 3 (Temperature compensation) and section 4 (VCO design, the NMOS-only VCO4).

.. list-table::
   :header-rows: 1

   * - Published form
     - Snavel
     - Reason
   * - Tuning from -0.6 to 0.6 V
     - VT from 0.1 to 1.1 V at a 1.2 V supply, the common node following VT through 400 ohm,
       frequency falling as VT rises
     - A PLL's charge pump works between the rails
   * - No tail source
     - Cascoded NMOS tail, 10:1 from a 250 uA reference, rppd/cap_cmim filter
     - Supply rejection of the amplitude, and a tail current within 2 % of 2.5 mA
   * - Two PMOS of equal size
     - B devices (1000 um) five times as wide as A devices (200 um), coupled to the tank through
       11 pF of cap_cmim a side
     - The B devices' accumulation edge gives the wide part of the tuning range, and the
       coupling lets the varactor take its own bias
   * - Varactor biased by the tuning voltage alone
     - Coupled nodes biased at 12 % of VDD, rising 0.74 mV/K from an rhigh over rsil divider,
       with a power-up precharge from a replica of the divider
     - The kit's PMOS valley edges drift about 0.75 mV/K, which acts like a VT error scaled by
       the tuning gain. Tracking it makes the TC independent of where the setting lands. A bias
       near VSS, not near VDD, keeps the curve monotonic at 1.08 V, and the tuning gain is
       therefore negative
   * - Varactor alone compensates
     - Fixed strong-inversion PMOS whose gate rises about 0.9 mV/K
     - The coil's loss pulls the frequency down by about 57 ppm/C in the whole VCO
   * - 1 nH coil halves
     - 1 nH from each tank node to the centre tap, Q 10
     - The specification's coil, read as the published L1 = L2 = 1 nH
   * - Single band
     - Two switched cap_cmim bits, four overlapping bands
     - Cover of 2.3 to 2.7 GHz at every corner
   * - No damping
     - 4 kohm across the tank, 0.7 kohm more in codes 0 and 1
     - Keeps the swing and device voltages inside their rows at the top of each band

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - 1.2 V supply (1.08 to 1.32 V) and ground
   * - VT
     - tuning voltage, 0.1 to 1.1 V, no DC current, frequency falls as VT rises
   * - B0, B1
     - band bits at logic levels, code = 2 B1 + B0
   * - IREF
     - 250 uA reference current into the IP
   * - OUTP, OUTN
     - buffered outputs, about 0.6 V DC at tt, for a CML divider's clock pair

Not yet characterised
---------------------

The core (pair, varactor, bank, tail) is not drawn yet, so no figure is from an extracted layout
and the area is not reported. The Verilog-A model is not built. The open items are listed in
``signoff/pending``.
