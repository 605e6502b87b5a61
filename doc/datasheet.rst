Snavel datasheet
================

Snavel is a 2.5 GHz LC VCO in IHP SG13G2 for the core-clock PLL of an inference accelerator. A
cross-coupled NMOS pair at a 2.5 mA tail drives a tank of two 1 nH coil halves, a head-to-tail
PMOS varactor and a band bank with two switched bits. The varactor's tank-side terminals are
AC-coupled and biased from a divider whose output follows the PMOS's own drift with temperature,
so the varactor holds its capacitance at every VT. The bank's fixed part loses capacitance as the
die heats, by the amount the coil's loss pulls the frequency down. The frequency therefore holds
within the specification's 40 ppm/C from 0 to 105 C without trimming, and your PLL can stay in one
band as the die heats. Every MOS is sg13_lv. A differential source follower drives the PLL's first
divider.

You get the pair, varactor, bank and tail as drawn cells, and the coil and the buffer as
schematics. A Verilog-A model of the whole VCO, fitted from the extracted core, is there for your
loop simulations (see `Using the model`_).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground
   * - VT
     - input
     - tuning voltage, 0.1 to 1.1 V, with no DC current (the frequency falls as VT rises)
   * - B0, B1
     - input
     - band bits at logic levels (VDD or VSS), code = 2 B1 + B0
   * - IREF
     - input
     - 250 uA reference current, flowing into the pin
   * - OUTP, OUTN
     - output
     - buffered differential output, about 0.62 V DC at tt, for a CML divider's clock pair

Biasing
-------

You supply VDD at 1.2 V, within 1.08 to 1.32 V, and a reference current of 250 uA into IREF. The
pin sits at about 0.78 V at tt (3.13 kohm at 250 uA, from the model card of ``make model``). The
tail's cascoded mirror multiplies IREF by 10 to set the pair's 2.5 mA, and the buffer's two sinks
take 0.75 mA each from the same diode. IREF therefore sets the amplitude, and through the
amplitude it moves the frequency a little. Every figure here was taken with an ideal 250 uA in
parallel with 1 Mohm, and the TC that a reference drifting with temperature would add was not
run, so you should feed a reference that does not drift.

The buffer's outputs sit at about 0.62 V and must drive a load like the bench's, the clock pair
of a CML divide-by-2 stage, AC-coupled through cap_cmim. The supply draws 4.50 mA at tt (model
card of ``make model``).

Tuning
------

.. image:: plots/tuning.png

The curves are from the ``tuning`` bench at the four corners (``signoff run signoff/snavel.toml``,
extracted core, drawn by ``make plots``). VT runs from 0.1 to 1.1 V and draws no DC current. The
tuning gain is negative, so the frequency falls as VT rises, and your phase detector or charge pump
must be wired for that sign. The varactor's common node follows VT through 400 ohm, so the tuning
port is wideband.

Two bits select one of four overlapping bands. Code 2 is the nominal band, whose frequency at
VT 0.6 V lies nearest 2.5 GHz at tt. The table gives each band at tt from the transistor runs of
the model bench (``signoff sim signoff/snavel.toml model --corner tt``, extracted core, 27 C).

.. list-table::
   :header-rows: 1

   * - Code
     - B1
     - B0
     - At VT 0.1 V, GHz
     - At VT 0.6 V, GHz
     - At VT 1.1 V, GHz
   * - 0
     - 0
     - 0
     - 2.800
     - 2.745
     - 2.541
   * - 1
     - 0
     - 1
     - 2.641
     - 2.594
     - 2.419
   * - 2
     - 1
     - 0
     - 2.506
     - 2.467
     - 2.316
   * - 3
     - 1
     - 1
     - 2.392
     - 2.357
     - 2.223

Each band is flat near VT 0.1 V, where both varactor devices sit at the bottom of the PMOS
depletion valley, and grows steeper toward VT 1.1 V, where the B devices' accumulation edge takes
over. At the nominal setting (code 2, VT 0.6 V) the tuning gain is -204 MHz/V at tt and -177 to
-237 MHz/V over the corners (``pn`` bench, 25 mV either side of VT 0.6 V, ``signoff run
signoff/snavel.toml``, extracted core). Every band falls at every step of the ``tuning`` bench
(VT 0.1, 0.35, 0.6, 0.85 and 1.1 V) at the four corners, by at least 3.07 MHz (ff_cold). At fast
devices, 1.08 V and 105 C the bottom of each band rises instead (see `Crossings`_).

Corners and runs
----------------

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
passive crossings ss_bcs (slow devices, 1.2 V, 27 C, resistors and capacitors best case) and
ff_wcs (fast devices, 1.2 V, 27 C, worst case) belong to the project's own configuration
``signoff/crossings.toml``.

Every figure in this datasheet names its run by one of the keys below. The extracted view is the
pair, varactor, bank and tail as drawn by ``layout/core.py`` and extracted by Magic (capacitance
only, fingers merged by ``layout/merge.py``), with the coil's lumped model, the buffer's
schematic and the estimated wires between the blocks. ``signoff`` marks such figures "schematic"
in its value tables, because the buffer has no layout.

.. list-table::
   :header-rows: 1

   * - Key
     - Run
     - View
   * - S
     - ``signoff run signoff/snavel.toml``, the last sign-off run recorded in the repository
     - extracted
   * - SC
     - ``signoff run signoff/crossings.toml``
     - extracted
   * - SB
     - ``signoff run signoff/CELL.toml`` for each drawn cell
     - extracted cell alone
   * - MS
     - ``signoff sim signoff/snavel.toml startup --corner ss_hot --samples 30 --schematic`` (in
       ``make test``)
     - schematic
   * - M
     - ``signoff sim signoff/snavel.toml model --corner CORNER`` at each corner (``make model``
       at tt)
     - model against extracted
   * - TC
     - ``make tc-corners``, recorded in ``doc/tc_corners.txt``
     - extracted
   * - SU
     - ``make supply``, recorded in ``doc/supply_tt.txt``
     - extracted
   * - MC
     - ``make mc``, recorded in ``doc/mc_ss_hot.txt``
     - schematic
   * - X
     - ``make crossings``, recorded in ``doc/crossings.txt``
     - extracted
   * - ST
     - ``signoff sim signoff/snavel.toml startup_settings --corner CORNER --samples 0`` at tt,
       ss_hot, ss_cold and ff_cold, and ``signoff sim benches/crossings.toml startup_settings
       --corner CORNER --samples 0`` at the four crossings
     - extracted

Electrical characteristics
--------------------------

The rows of the specification, each with its figure at every corner where it is judged. An empty
cell is a corner at which the row is not judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Frequency at the nominal setting (code 2, VT 0.6 V), GHz (``function_tt``, ``function``)
     - 2.3 to 2.7
     - 2.467
     - 2.461
     - 2.469
     - 2.476
     - S
   * - Buffer output, smallest differential peak from 50 ns after a 1 ns supply step, mV
       (``startup``)
     - at least 200
     - 396
     - 297
     - 432
     - 441
     - S
   * - Same, every one of 30 mismatch seeds, smallest, mV (``startup_mismatch``)
     - at least 180
     -
     - 294 (S), 257 (MS)
     -
     -
     - S, MS
   * - Tank swing, single-ended peak, any band, mV (``swing``)
     - at most 300
     - 241
     - 195
     - 262
     - 263
     - S
   * - Largest MOS gate or drain voltage, V (``stress``)
     - at most 1.65
     - 1.41
     - 1.27
     - 1.32
     - 1.55
     - S
   * - Lowest frequency (code 3, VT 1.1 V), GHz (``cover_low``)
     - at most 2.3
     - 2.223
     - 2.202
     - 2.203
     - 2.252
     - S
   * - Highest frequency (code 0, VT 0.1 V), GHz (``cover_high``)
     - at least 2.7
     - 2.800
     - 2.842
     - 2.840
     - 2.769
     - S
   * - Smallest sub-band overlap, MHz (``cover_overlap``)
     - at least 1
     - 76.5
     - 70.5
     - 77.0
     - 73.8
     - S
   * - Frequency TC at the setting nearest 2.5 GHz, 0 to 105 C, 1.2 V, ppm/C (``tc``)
     - at most 40
     - 11.5
     - 4.7
     -
     - 10.1
     - S, TC
   * - Same, stretch (``tc_stretch``)
     - at most 15
     - 11.5
     - 4.7
     -
     - 10.1
     - S, TC
   * - Phase noise at 1 MHz, nominal setting, estimate, dBc/Hz (``phase_noise``)
     - at most -110
     - -116.4
     - -113.2
     - -117.2
     - -117.7
     - S
   * - Same, stretch (``phase_noise_stretch``)
     - at most -118
     - -116.4, missed
     - -113.2, missed
     - -117.2, missed
     - -117.7, missed
     - S
   * - Supply power, reference included, mW (``power``)
     - at most 9.6
     - 5.70
     -
     -
     -
     - S
   * - Model frequency error against the extracted core, % (``model``)
     - at most 0.5
     - 0.167
     - 0.070
     - 0.091
     - 0.212
     - M
   * - Tail filter time constant, ns (``tail_tau``)
     - at most 5
     - 2.97
     - 3.63
     - 2.82
     - 2.78
     - S
   * - Single-PMOS tank's TC, printed for comparison, ppm/C (``tc_single``)
     - none
     - 105.8
     - 96.5 (TC)
     -
     - 109.1 (TC)
     - S, TC

The rows of the project's own configuration ``signoff/snavel.toml``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Smallest fall of frequency between adjacent VT points, every code, MHz
       (``tuning_monotonic``)
     - at least 0
     - 4.46
     - 5.01
     - 4.78
     - 3.07
     - S
   * - Worst TC of code 2 at VT 0.35, 0.6 and 0.85 V, 1.2 V, ppm/C (``tc_window``)
     - at most 40
     - 16.5 (11.7, 16.5, 11.3)
     -
     -
     -
     - S
   * - The model's smallest fall from one code to the next at the same VT, MHz (``band_order``)
     - at least 0
     - 92.2
     - 102.4, not judged
     - 100.7, not judged
     - 83.8, not judged
     - M
   * - Buffer output, smallest differential peak from 50 ns after a 1 ns supply step, every code
       at VT 0.1 and 1.1 V, mV (``startup_settings``)
     - at least 200
     - 276.0
     - 220.3
     - 312.9
     - 289.7
     - ST
   * - Latest start over the same settings, the time from which every cycle holds 200 mV, ns
       (``startup_settings_time``)
     - at most 50
     - 25.7
     - 43.6
     - 28.2
     - 21.6
     - ST

Start-up time to 200 mV at the buffer at the nominal setting, not a row, is 21.8,
31.0, 24.9 and 18.3 ns at tt, ss_hot, ss_cold and ff_cold (S). Over every code at both ends of VT
the smallest peak is at code 1 with VT 1.1 V at every corner, and the latest start is at code 1 or
code 3 with VT 1.1 V (ST). The design note "Start-up away from the nominal setting" gives each
corner's settings.

The rows of ``signoff/crossings.toml`` at the passive crossings (SC, with the same figures from
X):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs
     - ff_wcs
   * - Buffer output from 50 ns after the supply step, mV (``crossing_startup``)
     - at least 200
     - 421
     - 377
   * - Smallest buffer peak from 50 ns, every code at VT 0.1 and 1.1 V, mV
       (``crossing_startup_settings``, ST)
     - at least 200
     - 283.2
     - 272.8
   * - Latest start over the same settings, ns (``crossing_startup_settings_time``, ST)
     - at most 50
     - 23.1
     - 28.5
   * - Frequency TC at the setting nearest 2.5 GHz, ppm/C (``crossing_tc``)
     - at most 40
     - 4.6 (code 2, VT 0.757 V)
     - 32.1 (code 1, VT 0.748 V)
   * - Lowest frequency, GHz (``crossing_cover_low``)
     - at most 2.3
     - 2.291
     - 2.164
   * - Highest frequency, GHz (``crossing_cover_high``)
     - at least 2.7
     - 2.847
     - 2.756
   * - Smallest sub-band overlap, MHz (``crossing_cover_overlap``)
     - at least 1
     - 81.7
     - 69.2

Each drawn cell has its own configuration, which checks the kit's DRC deck (no violation),
Magic and Netgen's LVS (match) and Magic's extraction, and judges one row of the block alone on
the extracted cell at tt, ss_hot and ff_cold (SB). Only the worst figure of each row is recorded.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Limit
     - Worst figure
   * - pair
     - gm of each device at 1.25 mA (``pair_gm``)
     - at least 15.7 mS
     - 17.1 mS at ss_hot
   * - tail
     - tail current from 250 uA (``tail_current``)
     - 2.425 to 2.575 mA
     - 2.508 to 2.532 mA over the three corners
   * - bank
     - Q a side at 2.5 GHz, both bits on, tt only (``bank_q``)
     - at least 40
     - 40.5 at tt
   * - varactor
     - smallest Q a side at 2.5 GHz over VT (``varactor_q``)
     - at least 40
     - 524 at ss_hot

Temperature
-----------

.. image:: plots/tc_corners.png

The TC rows pick the setting nearest 2.5 GHz as a band-select would: among the codes that reach
2.5 GHz inside VT 0.1 to 1.1 V at 27 C, the one whose setting lies nearest VT 0.6 V. The bench
then sweeps 0, 27, 53, 79 and 105 C at that setting and takes the box TC, the spread of the
frequency over the range divided by the frequency at 27 C and by the 105 C span. The single-PMOS
tank (``tc_single``) is the same tank with one schematic PMOS a side in place of the varactor,
DC-coupled to the tank with no tracking bias, and of about the same span as the drawn varactor
(0.65 pF a side, ``varactor_q`` bench at tt, SB). It is judged by the same method. The figures
below are from run TC. Run S gave the same TC at every corner, and the same single-PMOS TC at tt,
its only corner for that figure.

.. list-table:: Frequency shift from 27 C at 1.2 V, ppm (TC)
   :header-rows: 1

   * - Tank, corner
     - Setting
     - 0 C
     - 53 C
     - 79 C
     - 105 C
     - Box TC, ppm/C
   * - compensated, tt
     - code 2, VT 0.361 V
     - -261
     - -100
     - -504
     - -1210
     - 11.5
   * - single PMOS, tt
     - code 3, VT 0.474 V
     - 2277
     - -2634
     - -5604
     - -8833
     - 105.8
   * - compensated, ss_hot
     - code 1, VT 0.902 V
     - 117
     - -102
     - -212
     - -375
     - 4.7
   * - single PMOS, ss_hot
     - code 3, VT 0.533 V
     - 1995
     - -2355
     - -5083
     - -8136
     - 96.5
   * - compensated, ff_cold
     - code 2, VT 0.439 V
     - -558
     - 104
     - -194
     - -961
     - 10.1
   * - single PMOS, ff_cold
     - code 3, VT 0.425 V
     - 2376
     - -2759
     - -5824
     - -9085
     - 109.1

The compensation cuts the TC by a factor of 9 to 21. The compensated tank's frequency stays
within 1210 ppm (3.0 MHz) of its 27 C value over the whole range at every corner, which the loop
takes up with about 15 mV of VT at the nominal tuning gain.

Across the nominal band's middle at tt (code 2, ``tc_window`` bench at 1.2 V, S) the TC is 11.7,
16.5 and 11.3 ppm/C at VT 0.35, 0.6 and 0.85 V. At tt the ``tc`` bench gives 12.4 ppm/C at 1.08 V
(code 2, VT 0.413 V) and 3.8 ppm/C at 1.32 V (code 1, VT 0.911 V), and across the nominal band's
middle at most 18.3 ppm/C at 1.14 V and 15.2 ppm/C at 1.26 V (SU). These supply points are
figures, not rows.

The coil's series resistance rises 0.3 %/C, so its Q falls from about 10.9 at 0 C to 8.1 at
105 C. In the whole VCO this pulls the frequency down by about 57 ppm/C, more than the 33 ppm/C
of f0 sqrt(1 - 1/Q^2), because the amplitude falls with the Q and moves the varactor's
large-signal capacitance (``doc/notes/tracking_bias.rst``). The kit's PMOS gains capacitance
with heat at both edges of its depletion valley (``doc/notes/varactor_tc.rst`` and
``plots/pmos_cv.png``). In the head-to-tail wiring both drifts act like one bias error of about
0.75 mV/K, so the varactor's coupled nodes are biased from an rhigh over rsil divider that rises
0.74 mV/K against the common node. The coil's share is carried by the bank's fixed part, a PMOS
in strong inversion whose gate rises about 0.9 mV/K from a divider whose level and slope hold at
every resistor corner.

Supply pushing
--------------

The varactor's coupled nodes are biased at 12 % of VDD, so the supply moves the varactor's bias
only a little. At the nominal setting the DC supply pushing is -9.5 MHz/V at tt (2.4674 GHz at
1.14 V and 2.4663 GHz at 1.26 V, code 2 at VT 0.6 V, powered starts of the ``tc_window`` bench,
SU), against a tuning gain of -204 MHz/V. The tail's cascoded mirror sets the amplitude, so
supply rejection is claimed for the amplitude only. The pushing by supply ripple above the
coupled nodes' bias corner was not run.

Phase noise
-----------

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. It is the power sum of two terms, and both come from .noise and .ac runs
around the operating point, not from a noisy transient.

The ``pn`` bench takes the loaded Q and the tank's parallel resistance from an .ac run of the
tank with the pair's gates held at their bias, the noise factor from a .noise run of the same
open-loop core, the tail's flicker corner (226 to 245 kHz over the corners) from a .noise run of
the tail's drain current, and the signal power from the settled amplitude of a transient, and
puts them into Leeson's expression. The open-loop tank resonates higher than the oscillator,
because the held gates no longer load it, so the carrier frequency is taken from the transient.

The second term is the FM caused by the resistors that bias the varactor: the 1 kohm VT source,
the common node's 400 ohm feed and the coupled nodes' bias. Their noise is taken from a .noise
run of the tuning variable (the coupled nodes' common mode less the common node) in the open-loop
core and converted to phase noise as K^2 S / (2 df^2), with the tuning gain K taken from
transients 25 mV either side of the nominal VT.

The estimate has known limits. Leeson's expression takes the noise factor and the flicker corner
as fitted quantities rather than from the oscillator's own cyclostationary noise. The FM term uses
the varactor's small-signal capacitance at its DC bias rather than its average over the swing,
and it leaves out noise near the carrier's harmonics that the varactor mixes down. Your own VT
source adds its noise through the same tuning gain.

.. list-table:: Phase noise at 1 MHz, nominal setting, ``pn`` bench (S)
   :header-rows: 1

   * - Corner
     - Leeson, dBc/Hz
     - FM, dBc/Hz
     - Sum, dBc/Hz
     - Tuning gain, MHz/V
   * - tt
     - -117.5
     - -123.1
     - -116.4
     - -204
   * - ss_hot
     - -114.1
     - -120.7
     - -113.2
     - -237
   * - ss_cold
     - -118.5
     - -123.1
     - -117.2
     - -217
   * - ff_cold
     - -118.8
     - -124.4
     - -117.7
     - -177

The specification's -110 dBc/Hz holds at every corner, and its stretch figure of -118 dBc/Hz is
missed at every corner.

Power
-----

The IP draws 5.70 mW at tt from 1.2 V with the reference current included (``startup`` bench,
settled, S). Power at the other corners is not a row, and its figures from run S are not
recorded. At the four crossings it reads 5.14 to 6.29 mW (X).

Mismatch
--------

``make mc`` ran 200 fixed mismatch samples of the start-up bench at ss_hot on the schematic, as
the specification names for this row. All 200 reached the 180 mV row, with buffer output peaks
from 255.2 to 262.7 mV (MC). The schematic is sized for the extracted core, so it oscillates about
6 % lower and with less amplitude than the drawn circuit (2.308 GHz at the nominal setting at
ss_hot, MS). The row's 30 samples are also judged on the extracted core by run S (294 mV smallest).

That record is from the nominal setting. ``make mc`` runs at code 1 with VT 1.1 V, the
weakest setting of the ``startup_settings`` bench at ss_hot, unless you set ``MC_SETTING`` (for
example ``make mc MC_SETTING="bit0=0 bit1=1 vtune=0.6"`` for the nominal setting), and a sample
that gives no value counts as failing. The schematic starts late at VT 1.1 V at ss_hot, so that
run is an open item (see the design note "Start-up away from the nominal setting").

Crossings
---------

``make crossings`` ran every bench that judges a row, the drawn blocks' own benches included, at
the crossings of the ranges (X). Start-up, swing, device voltage, cover, phase noise, the TC, the
filter time constant, the pair's gm, the tail current and the varactor's Q hold at all four. The
TC bench always runs at 1.2 V and sweeps its own temperature, so at the last two crossings it
repeats the ff_cold and ss_hot settings. The bank's Q with both bits on, budgeted at tt only,
reads 34.2 to 40.9 at the crossings.

Start-up over every code at VT 0.1 and 1.1 V (ST) holds at ss_bcs, ff_wcs and ss_cold_high, with
smallest peaks of 283.2, 272.8 and 315.0 mV and latest starts of 23.1, 28.5 and 24.7 ns. At
ff_hot_low code 1 with VT 1.1 V settles at 197.3 mV and never holds 200 mV, which is an open item.

.. list-table:: Crossings (X)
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

At fast devices, 1.08 V and 105 C every band rises by up to 9.6 MHz from VT 0.1 to 0.35 V before
it falls, so the tuning curve is not monotonic at the bottom of VT there. If your PLL can meet
that case, keep VT above 0.35 V when you select a band. The case is open (``signoff/pending``,
``doc/notes/tracking_bias.rst``). Across the nominal band's middle (code 2, VT 0.35, 0.6 and
0.85 V, ``tc_window`` bench at 1.2 V) the worst TC is 10.2 ppm/C at ss with bcs and 35.7 ppm/C at
ff with wcs (X).

Layout
------

The pair, varactor, bank and tail are drawn by ``layout/core.py`` from the kit's PCells, one
cell each, with every port labelled on metal (``make layout`` writes ``build/layout``). The coil
and the buffer stay schematic.

.. list-table:: Drawn cells (SB, extracted, capacitance only)
   :header-rows: 1

   * - Cell
     - Area, um2
     - Wiring, fF
   * - pair
     - 509
     - 103.5
   * - tail
     - 2134
     - 293.7
   * - bank
     - 6251
     - 357.5
   * - varactor
     - 31704
     - 1043.3

The pair is a cross-quad of two rows of 20 fingers (10 um by 0.13 um) with a dummy at each row's
end.

.. image:: plots/layout_pair.png

The tail interleaves the diode units among the output units in two rows of 40 fingers, each row
symmetric about the cell's axis, with the cascodes common-centroid beside it.

.. image:: plots/layout_tail.png

The bank mirrors its P and N halves about the vertical axis.

.. image:: plots/layout_bank.png

The varactor also mirrors its halves. Its coupling capacitors (two MIMs a side) lie along the top
with the tank on their bottom plates, and its B and A devices lie under them in five rows a side.

.. image:: plots/layout_varactor.png

Extraction adds about 0.2 pF a side to the tank (the varactor 86 fF, of which its coupling
plates give 61 fF to ground, the bank 73 fF, mostly its fixed part's 63 fF to its gate, and the
pair 39 fF), inside the band plan's budget of 0.25 pF. The larger change comes from the kit's
post-layout MOS card, which the extracted devices use. It shortens the charge length and overlap
of every transistor and leaves the gate's fringe to the extraction, which returns only part of
it. The varactor lost 22 % of its span and the fixed part 0.2 pF a side, so both were widened and
redrawn (``doc/notes/extracted_core.rst``).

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
     - VT from 0.1 to 1.1 V at a 1.2 V supply, with the common node following VT through
       400 ohm and the frequency falling as VT rises
     - A PLL's charge pump works between the rails.
   * - No tail source
     - Cascoded NMOS tail, 10:1 from a 250 uA reference, with an rppd/cap_cmim filter
     - Supply rejection of the amplitude, and a tail current within 2 % of 2.5 mA.
   * - Two PMOS of equal size
     - B devices (1300 um) over four times as wide as A devices (300 um), coupled to the tank
       through 11 pF of cap_cmim a side
     - The B devices' accumulation edge gives the wide part of the tuning range, and the
       coupling lets the varactor take its own bias.
   * - Varactor biased by the tuning voltage alone
     - Coupled nodes biased at 12 % of VDD, rising 0.74 mV/K from an rhigh over rsil divider,
       with a power-up precharge from a replica of the divider
     - The kit's PMOS valley edges drift about 0.75 mV/K, which acts like a VT error scaled by
       the tuning gain. Tracking it makes the TC independent of where the setting lands. A bias
       near VSS keeps the curve monotonic at 1.08 V, and it makes the tuning gain negative.
   * - Varactor alone compensates
     - Fixed strong-inversion PMOS whose gate rises about 0.9 mV/K
     - The coil's loss pulls the frequency down by about 57 ppm/C in the whole VCO.
   * - 1 nH coil halves
     - 1 nH from each tank node to the centre tap, Q 10
     - The specification's 1 nH coil, read as the published L1 = L2 = 1 nH.
   * - Single band
     - Two switched cap_cmim bits, four overlapping bands
     - Cover of 2.3 to 2.7 GHz at every corner.
   * - No damping
     - 4 kohm across the tank, and 0.7 kohm more in codes 0 and 1
     - Keeps the swing and device voltages inside their rows at the top of each band.

Using the model
---------------

``model/snavel_vco.va`` is a Verilog-A model of the whole VCO with no events, for PLL simulations
in which the transistors would be too slow. A capacitor on the internal node PH integrates the
frequency with ``ddt``, so V(PH) is the phase in cycles, and the outputs are the amplitude times
the sine of that phase around their DC level.

You compile it with OpenVAF and load the result into ngspice with ``pre_osdi`` in a ``.control``
section (or ``osdi`` in your ``.spiceinit``)::

    openvaf model/snavel_vco.va -o snavel_vco.osdi

Its coefficients come in a ``.model`` card. ``make model`` runs the model bench at tt and writes
``build/model/tt.mod``, which is also kept as ``tests/cases/model_tt.mod``. ``signoff sim
signoff/snavel.toml model --corner CORNER`` writes ``build/model/CORNER.mod`` for any corner,
with the transistor runs it was fitted to in ``build/model/table_CORNER.csv``. ``make model`` also
draws the card against those runs (``model/plot.py``, the two plots below). An instance of an
OSDI model takes the prefix N::

    .include build/model/tt.mod
    Nvco vdd 0 vt b0 b1 iref outp outn snavel_vco_fit
    .control
    pre_osdi snavel_vco.osdi
    tran 1p 30n 0 3p
    .endc

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Behaviour
   * - VDD, VSS
     - VDD draws the constant supply current ``isup``
   * - VT
     - frequency control, V(VT, VSS), draws no current
   * - B0, B1
     - band bits, each read as a level against VDD/2, draw no current
   * - IREF
     - a resistor ``riref`` to VSS, the reference diode's V/I at 250 uA
   * - OUTP, OUTN
     - ideal voltages ``vcm`` +- ``amp``/2 sin(2 pi V(PH))

For band code k at tuning voltage x = V(VT, VSS) and temperature T in C the frequency is

    f_k(x, T) = a_k0 + a_k1 x + ... + a_k4 x^4 + (T - tref) (b_k0 + b_k1 x + ... + b_k4 x^4)

and the differential output peak is amp_k. Each bit is weighted by 0.5 (1 + tanh((V(B) - VDD/2) /
vlevel)) with vlevel = 10 mV, and the four codes' frequencies and amplitudes are blended by those
weights, so the frequency moves smoothly while a bit switches. The phase starts at zero in the
operating point and turns once time runs.

The model bench fits each code's ten coefficients by least squares from 40 powered transistor
runs of the extracted core: every code at VT 0.1, 0.35, 0.6, 0.85 and 1.1 V, at 27 C and at a
second temperature (the corner's own, or 105 C at a 27 C corner). The amplitude of each code is
the mean of its runs at 27 C, and ``vcm``, ``isup`` and ``riref`` are means over every run at
27 C. The card at tt (M) holds amp0 to amp3 of 337, 302, 387 and 348 mV, ``vcm`` 0.624 V,
``isup`` 4.50 mA and ``riref`` 3.13 kohm.

.. image:: plots/model_tuning.png

.. image:: plots/model_temperature.png

The bench then runs the compiled model at every code and checks it against 16 transistor runs
that were not fitted: every code at VT 0.225, 0.475, 0.725 and 0.975 V at the corner's
temperature. The row ``model`` takes the largest error. At tt the errors lie between -0.077 % and
+0.167 % (code 1, VT 0.975 V). The model's own output gives 2.4666 GHz at the nominal setting
against 2.467 GHz from the transistors (S), a tuning gain of -199 MHz/V from VT 0.55 to 0.65 V,
2.2233 to 2.8019 GHz over the codes, and at least 92.2 MHz between adjacent codes (M).

.. list-table:: Model frequency error against the extracted core (``model`` row, at most 0.5 %)
   :header-rows: 1

   * - Corner
     - Largest error, %
     - Run
   * - tt
     - 0.167
     - M
   * - ss_hot
     - 0.070 (code 1, VT 0.475 V, 105 C)
     - M
   * - ss_cold
     - 0.091 (code 1, VT 0.975 V, 0 C)
     - M
   * - ff_cold
     - 0.212 (code 1, VT 0.975 V, 0 C)
     - M
   * - ss_bcs, ff_wcs, ff_hot_low, ss_cold_high
     - 0.068, 0.269, 0.264, 0.058
     - X

The model leaves out the following, and you must not rely on it for them:

- Phase noise. The outputs are noiseless.
- Supply and IREF dependence. The frequency and amplitude do not move with VDD or IREF, and the
  supply current and IREF's resistance are constants.
- Amplitude over VT and temperature. The amplitude is one value for each code, taken at 27 C.
- Bit switching. The bits are read as levels, so the bank's switching transient and the plates'
  settling are not modelled.
- Start-up. The output has its full amplitude from the first time step.
- Temperature curvature. The temperature term is linear in T, fitted from two temperatures, so
  the model follows the bow of the TC curves above only at 27 C and the second temperature. At a
  27 C corner its temperature term is not checked against unfitted runs.

Not characterised
-----------------

The buffer, the coil and the wires between the blocks are not drawn. The following were not
run: the pushing by supply ripple above the coupled nodes' bias corner, the TC added by a
reference current that drifts with temperature, the settling of the coupled nodes after a slow
supply ramp, and start-up at VT inside the range other than the nominal setting's 0.6 V. The open items are
listed in ``signoff/pending``.
