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

Every figure below is from the extracted core: the pair, varactor, bank and tail as drawn by
``layout/core.py`` and extracted by Magic (capacitance only, fingers merged by
``layout/merge.py``), with the coil's lumped model, the buffer's schematic and the estimated
wires between the blocks. Unless a figure names another run, it was taken by ``signoff run
signoff/snavel.toml`` at the corners of the table that follows. That command's value tables
mark these figures "schematic", because the buffer has no layout.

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
     - 2.467
     - 2.461
     - 2.469
     - 2.476
   * - Lowest frequency (code 3, VT 1.1 V), GHz
     - at most 2.3
     - 2.223
     - 2.202
     - 2.203
     - 2.252
   * - Highest frequency (code 0, VT 0.1 V), GHz
     - at least 2.7
     - 2.800
     - 2.842
     - 2.840
     - 2.769
   * - Smallest sub-band overlap, MHz
     - at least 1
     - 76.5
     - 70.5
     - 77.0
     - 73.8
   * - Frequency TC at 2.5 GHz, 0 to 105 C, 1.2 V, ppm/C
     - at most 40
     - 11.5
     - 4.7
     - not a row
     - 10.1
   * - Buffer output, smallest differential peak from 50 ns after the supply step, mV
     - at least 200
     - 396
     - 297
     - 432
     - 441
   * - Same, 30 mismatch samples, smallest, mV
     - at least 180
     -
     - 294 (schematic 257)
     -
     -
   * - Tank swing, single-ended peak, any band, mV
     - at most 300
     - 241
     - 195
     - 262
     - 263
   * - Largest MOS gate or drain voltage, V
     - at most 1.65
     - 1.41
     - 1.27
     - 1.32
     - 1.55
   * - Phase noise at 1 MHz, nominal setting, estimate, dBc/Hz
     - at most -110
     - -116.4
     - -113.2
     - -117.2
     - -117.7
   * - Supply power, reference included, mW
     - at most 9.6
     - 5.70
     -
     -
     -
   * - Tail filter time constant, ns
     - at most 5
     - 2.97
     - 3.63
     - 2.82
     - 2.78
   * - Start-up time to 200 mV at the buffer, ns
     - not a row
     - 21.8
     - 31.0
     - 24.9
     - 18.3

The mismatch row's 30 samples are judged twice: by ``signoff run`` on the extracted core (294 mV
smallest), and, because the specification names schematic transistors for that row, by ``signoff
sim signoff/snavel.toml startup --corner ss_hot --samples 30 --schematic`` in ``make test``
(257 mV smallest). The schematic is sized for the extracted core, so its bands run about 6 %
lower and its nominal frequency at ss_hot is 2.308 GHz.

The TC rows pick the setting nearest 2.5 GHz as a band-select would: among the codes that reach
2.5 GHz inside VT 0.1 to 1.1 V at 27 C, the one whose setting lies nearest VT 0.6 V. That is
code 2 at VT 0.361 V (tt), code 1 at VT 0.902 V (ss_hot) and code 2 at VT 0.439 V (ff_cold).
Across the nominal band's middle at tt (code 2, ``tc_window`` bench) the TC is 11.7, 16.5 and
11.3 ppm/C at VT 0.35, 0.6 and 0.85 V. The specification's stretch figure of 15 ppm/C is met at
all three corners, and the stretch phase noise of -118 dBc/Hz at none.

The single-PMOS comparison tank (one schematic PMOS a side, DC-coupled to the tank with no
tracking bias, in the extracted tank otherwise) gives 105.8 ppm/C at tt by the same method
(code 3, VT 0.474 V), against 11.5 ppm/C for the compensated tank. Its span, 0.69 pF a side,
is close to the drawn varactor's 0.65 pF (``varactor_q`` bench, tt).

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. It is the power sum of two terms. The ``pn`` bench takes the loaded Q
and the tank's parallel resistance from an .ac run of the tank with the pair's gates held at
their bias, the noise factor from a .noise run of the same open-loop core, the tail's flicker
corner (226 to 245 kHz over the corners) from a .noise run of the tail's drain current, and the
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
     - -117.5
     - -123.1
     - -204
   * - ss_hot
     - -114.1
     - -120.7
     - -237
   * - ss_cold
     - -118.5
     - -123.1
     - -217
   * - ff_cold
     - -118.8
     - -124.4
     - -177

Tuning
------

.. image:: plots/tuning.png

The tuning gain is negative: the frequency falls as VT rises, so the PLL's phase detector or
charge pump must be wired for that sign. The nominal code is code 2, whose frequency at VT 0.6 V
lies nearest 2.5 GHz at tt. Each band is flat near VT 0.1 V, where both varactor devices sit at
the bottom of the PMOS depletion valley, and grows steeper toward VT 1.1 V, where the B devices'
accumulation edge takes over. At the nominal setting the tuning gain is -204 MHz/V at tt and
-177 to -237 MHz/V over the corners (``pn`` bench, 25 mV either side of VT 0.6 V). Every curve
falls at every step of the ``tuning`` bench (0.1, 0.35, 0.6, 0.85 and 1.1 V) at the four
corners, by at least 3.07 MHz (ff_cold), including at 1.08 V.
At fast devices, 1.08 V and 105 C the bottom of each band rises instead (see the crossings
below).

The common node follows VT through 400 ohm, so the tuning port is wideband, and VT draws no DC
current. The varactor's coupled nodes are biased at 12 % of VDD, so the supply moves the
varactor's bias only a little. At the nominal setting the supply pushing is -9.5 MHz/V at tt
(2.4674 GHz at 1.14 V and 2.4663 GHz at 1.26 V, code 2 at VT 0.6 V from powered starts of the
``tc_window`` bench, ``make supply``, extracted core, recorded in ``doc/supply_tt.txt``), against
a tuning gain of -204 MHz/V. The tail's cascoded mirror sets the amplitude, so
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

The TC rows run at 1.2 V. At tt the same bench gives 12.4 ppm/C at 1.08 V (code 2, VT 0.413 V)
and 3.8 ppm/C at 1.32 V (code 1, VT 0.911 V), against 11.5 ppm/C at 1.2 V (``make supply``,
extracted core, recorded in ``doc/supply_tt.txt``). Across the nominal band's middle the TC is at
most 18.3 ppm/C at 1.14 V and 15.2 ppm/C at 1.26 V. These are figures, not rows.

Mismatch and crossings
----------------------

``make mc`` ran 200 fixed mismatch samples of the start-up bench at ss_hot on the schematic, as
the specification names for this row. All 200 reached the 180 mV row, with buffer output peaks
from 255.2 to 262.7 mV (``doc/mc_ss_hot.txt``). The schematic is sized for the extracted core, so
it oscillates about 6 % lower and with less amplitude than the drawn circuit.

``make crossings`` ran every bench that judges a row, the drawn blocks' own benches included, at
the crossings of the ranges (extracted core, recorded in ``doc/crossings.txt``). Start-up,
swing, device voltage, cover, phase noise, the TC, the filter time constant, the pair's gm, the
tail current and the varactor's Q hold at all four. At fast devices, 1.08 V and 105 C every band
rises by up to 9.6 MHz from VT 0.1 to 0.35 V before it falls, so the tuning curve is not
monotonic at the bottom of VT there. That case is open (``signoff/pending``,
``doc/notes/tracking_bias.rst``). The TC bench always runs at 1.2 V and sweeps its own
temperature, so at the last two crossings it repeats the ff_cold and ss_hot settings. The bank's
Q with both bits on, budgeted at tt only, reads 34.2 to 40.9 at the crossings.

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
     - 2.540
     - 421
     - 255
     - 1.42
     - 2.291, 2.847
     - 3.77
     - -116.3
     - 4.6 (2, 0.757 V)
   * - ff, 1.2 V, 27 C, wcs
     - 2.402
     - 377
     - 229
     - 1.40
     - 2.164, 2.756
     - 6.03
     - -116.7
     - 32.1 (1, 0.748 V)
   * - ff, 1.08 V, 105 C, bcs
     - 2.474
     - 299
     - 185
     - 1.24
     - 2.246, 2.770
     - -9.58
     - -113.6
     - 10.1 (2, 0.439 V)
   * - ss, 1.32 V, 0 C, wcs
     - 2.461
     - 444
     - 265
     - 1.56
     - 2.203, 2.824
     - 3.91
     - -117.5
     - 4.7 (1, 0.902 V)

Across the nominal band's middle (code 2, VT 0.35, 0.6 and 0.85 V, ``tc_window`` bench at 1.2 V)
the worst TC is 10.2 ppm/C at ss with bcs and 35.7 ppm/C at ff with wcs.

Layout
------

The pair, varactor, bank and tail are drawn by ``layout/core.py`` from the kit's PCells, one
cell each, with every port labelled on metal (``make layout`` writes ``build/layout``). The coil
and the buffer stay schematic. Each cell has its own configuration in ``signoff/``, which checks
the kit's DRC deck (no violation), Magic and netgen's LVS (match) and Magic's capacitance
extraction, and judges one row of the block alone on the extracted cell at tt, ss_hot and
ff_cold.

.. list-table:: Drawn cells (``signoff run signoff/CELL.toml``, extracted, capacitance only)
   :header-rows: 1

   * - Cell
     - Area, um2
     - Wiring, fF
     - Row of the block alone
     - Worst figure
   * - pair
     - 509
     - 103.5
     - gm of each device at 1.25 mA, at least 15.7 mS
     - 17.1 mS at ss_hot
   * - tail
     - 2134
     - 293.7
     - tail current from 250 uA, 2.425 to 2.575 mA
     - 2.508 to 2.532 mA
   * - bank
     - 6251
     - 357.5
     - Q a side at 2.5 GHz, both bits on, at least 40 (tt)
     - 40.5 at tt
   * - varactor
     - 31704
     - 1043.3
     - smallest Q a side at 2.5 GHz over VT, at least 40
     - 524 at ss_hot

The pair is a cross-quad of two rows of 20 fingers (10 um by 0.13 um) with a dummy at each row's
end. The tail interleaves the diode units among the output units in two rows of 40 fingers, each
row symmetric about the cell's axis, with the cascodes common-centroid beside it. The bank and the
varactor mirror their P and N halves about the vertical axis. The varactor's coupling capacitors
(two MIMs a side) lie along the top with the tank on their bottom plates, and its B and A
devices lie under them in five rows a side.

.. image:: plots/layout_pair.png
.. image:: plots/layout_tail.png
.. image:: plots/layout_bank.png
.. image:: plots/layout_varactor.png

Extraction adds about 0.2 pF a side to the tank (the varactor 86 fF, of which its coupling
plates give 61 fF to ground, the bank 73 fF, mostly its fixed part's 63 fF to its gate, and the
pair 39 fF), inside the band plan's budget of 0.25 pF. The larger change comes from the kit's post-layout MOS card, which the extracted
devices use: it shortens the charge length and overlap of every transistor and leaves the gate's
fringe to the extraction, which returns only part of it. The varactor lost 22 % of its span and
the fixed part 0.2 pF a side, so both were widened and redrawn (``doc/notes/extracted_core.rst``).
Magic's netlists hold one transistor a finger; ``layout/merge.py`` folds the fingers back into
multi-finger devices for the whole-VCO benches, and ``signoff run`` checks the merged netlists
against the schematics and Magic's capacitance.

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
     - B devices (1300 um) over four times as wide as A devices (300 um), coupled to the tank
       through 11 pF of cap_cmim a side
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

The Verilog-A model is not built. The buffer, the coil and the wires between the blocks are not
drawn. The open items are listed in ``signoff/pending``.
