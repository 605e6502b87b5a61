Snavel datasheet
================

Snavel is a 2.5 GHz LC VCO in IHP SG13G2 for the core-clock PLL of an inference accelerator. A
cross-coupled NMOS pair at a 2.5 mA tail drives a tank of two 1 nH coil halves, a head-to-tail
PMOS varactor and a band bank with two switched bits. The tank's capacitance falls as the die
heats, by the amount the coil's loss pulls the frequency down, so the frequency holds within the
specification's 40 ppm/C from 0 to 105 C without trimming. Every MOS is sg13_lv. A differential
source follower drives the PLL's first divider.

Every figure below is from the schematic (kit transistors with their junction areas and
estimated wire loads, no extracted layout), taken by ``signoff run signoff/snavel.toml`` at the
corners of the table that follows. The coil is a lumped model.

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

The TC rows run at 1.2 V at tt, ss_hot and ff_cold, and each sweeps 0 to 105 C itself.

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
   * - Frequency at the nominal setting (code 2, VT 0.6 V)
     - 2.3 to 2.7 GHz
     - 2.501
     - 2.539
     - 2.538
     - 2.468
   * - Lowest frequency (code 3, VT 0.1 V), GHz
     - at most 2.3
     - 2.268
     - 2.287
     - 2.290
     - 2.255
   * - Highest frequency (code 0, VT 1.1 V), GHz
     - at least 2.7
     - 2.880
     - 2.969
     - 2.936
     - 2.822
   * - Smallest sub-band overlap, MHz
     - at least 1
     - 53.2
     - 19.3
     - 8.6
     - 83.2
   * - Frequency TC at 2.5 GHz, 0 to 105 C, 1.2 V, ppm/C
     - at most 40
     - 23.0
     - 33.0
     - not a row
     - 9.5
   * - Buffer output, smallest differential peak from 50 ns after the supply step, mV
     - at least 200
     - 409
     - 317
     - 456
     - 441
   * - Same, 30 mismatch samples, smallest, mV
     - at least 180
     -
     - 314
     -
     -
   * - Tank swing, single-ended peak, any band, mV
     - at most 300
     - 250
     - 211
     - 275
     - 268
   * - Largest MOS gate or drain voltage, V
     - at most 1.65
     - 1.44
     - 1.29
     - 1.34
     - 1.58
   * - Phase noise at 1 MHz, nominal setting, Leeson estimate, dBc/Hz
     - at most -110
     - -117.5
     - -114.2
     - -118.5
     - -118.7
   * - Supply power, reference included, mW
     - at most 9.6
     - 5.61
     -
     -
     -
   * - Tail filter time constant, ns
     - at most 5
     - 3.05
     - 3.73
     - 2.90
     - 2.85

The single-PMOS comparison tank (one PMOS a side of the same span in place of the head-to-tail
pair, everything else the same) gives 40.2 ppm/C at tt by the same method, against 23.0 ppm/C for
the compensated tank.

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. The ``pn`` bench takes the loaded Q and the tank's parallel resistance
from an .ac run of the tank with the pair's gates held at their bias, the noise factor from a
.noise run of the same open-loop core, the tail's flicker corner (227 to 247 kHz over the corners) from a
.noise run of the tail's drain current, and the signal power from the settled amplitude of a transient, and
puts them into Leeson's expression. The open-loop tank resonates higher than the oscillator,
because the held gates no longer load it, so the carrier frequency is taken from the transient.
The estimate leaves out the FM noise of the 1 kohm VT source and the varactor's 400 ohm bias
resistor. Computed as 4kTR K^2 / (2 df^2) with the nominal tuning gain K of 210 MHz/V, it is
about -123 dBc/Hz at 1 MHz, so it adds up to about 1 dB to the figures above at tt.

Tuning
------

.. image:: plots/tuning.png

The nominal code is code 2, whose frequency at VT 0.6 V lies nearest 2.5 GHz at tt. Each band
rises steeply up to VT 0.6 V, where the varactor's A devices leave accumulation, and flattens
above it. Between the ``tuning`` bench's points either side of the nominal setting (VT 0.35,
0.6 and 0.8 V, code 2, tt) the tuning gain is 260 and 165 MHz/V, about 210 MHz/V at 0.6 V, and
it falls to a few MHz/V above VT 0.9 V at 1.08 V. Every curve rises at every step of the ``tuning`` bench (0.1,
0.35, 0.6, 0.8, 0.9, 1.0 and 1.1 V), by at least 0.32 MHz.

The varactor's well side sits at VT and its gate side at the tank, which is at VDD, so the
frequency moves with the supply as it does with VT, by roughly the tuning gain. The fixed part's
gate bias is a divider from VDD, which adds to this pushing. The tail's cascoded mirror sets the
amplitude, so supply rejection is claimed for the amplitude only. No supply sweep has been run
yet, so the pushing is not given as a figure.

Temperature
-----------

.. image:: plots/tc.png

The coil's series resistance rises 0.3 %/C, so its Q falls from about 10.9 at 0 C to 8.1 at
105 C, and by f = f0 sqrt(1 - 1/Q^2) the coil alone pulls the frequency down about 33 ppm/C. The kit's PMOS gains
capacitance with heat at both edges of its depletion valley (see ``doc/notes/varactor_tc.rst``
and ``plots/pmos_cv.png``), so the varactor cannot cancel the coil on its own. The negative TC
comes from the bank's fixed part, a PMOS in strong inversion whose gate rises about 1.4 mV/K
from an rhigh over rsil divider, which moves it along its inversion shoulder. The frequency still
falls with heat at tt and ss.

Mismatch and crossings
----------------------

``make mc`` ran 200 fixed mismatch samples of the start-up bench at ss_hot (schematic). All 200
reached the 180 mV row, with buffer output peaks from 312 to 321 mV (``doc/mc_ss_hot.txt``).

``make crossings`` ran the shortest benches at the crossings of the ranges (schematic, recorded in
``doc/crossings.txt``). Start-up, swing, device voltage and the filter time constant hold at all
four. The TC does not hold at the passive crossing of slow devices with the smallest cap_cmim,
and the 2.5 GHz setting moves out of its code at both passive crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Frequency, nominal setting
     - Swing
     - Device voltage
     - TC at 2.5 GHz, 1.2 V (code, VT)
   * - ss, 1.2 V, 27 C, cap bcs
     - 2.575 GHz
     - 267 mV
     - 1.45 V
     - 49.1 ppm/C (code 3, 1.013 V), over the 40 ppm/C row
   * - ff, 1.2 V, 27 C, cap wcs
     - 2.438 GHz
     - 236 mV
     - 1.43 V
     - 22.6 ppm/C (code 2, 1.1 V, reaching only 2.487 GHz)
   * - ff, 1.08 V, 105 C, cap bcs
     - 2.529 GHz
     - 196 mV
     - 1.27 V
     - 9.5 ppm/C (code 2, 0.615 V)
   * - ss, 1.32 V, 0 C, cap wcs
     - 2.473 GHz
     - 276 mV
     - 1.59 V
     - 33.0 ppm/C (code 2, 0.579 V)

The TC bench always runs at 1.2 V and sweeps its own temperature, so in the last two rows it
repeats the ff_cold and ss_hot figures.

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
     - VT from 0.1 to 1.1 V at a 1.2 V supply, the common node following VT through 400 ohm
     - A PLL's charge pump works between the rails
   * - No tail source
     - Cascoded NMOS tail, 10:1 from a 250 uA reference, rppd/cap_cmim filter
     - Supply rejection of the amplitude, and a tail current within 2 % of 2.5 mA
   * - Two PMOS of equal size
     - A devices five times as wide as B devices
     - Keeps the tuning gain low at 2.5 GHz, where the varactor's drift is proportional to it
   * - Varactor alone compensates
     - Fixed strong-inversion PMOS with a temperature-dependent gate bias
     - The kit's PMOS gains capacitance at both valley edges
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
     - tuning voltage, 0.1 to 1.1 V, no DC current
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
