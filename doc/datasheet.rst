Snavel datasheet
================

Snavel is a 2.5 GHz LC VCO in IHP SG13G2 for the core-clock PLL of an inference accelerator. A
cross-coupled NMOS pair at a 2.5 mA tail (3.0 mA in the lowest band) drives a tank of two 1 nH coil
halves, a head-to-tail PMOS varactor and a band bank with two switched bits. The varactor's
tank-side terminals are AC-coupled and biased from a divider whose output follows the PMOS's own
drift with temperature, so the varactor holds its capacitance at every VT. The bank's fixed part
loses capacitance as the die heats, by the amount the coil's loss pulls the frequency down. The
frequency therefore holds within the specification's 40 ppm/C from 0 to 105 C without trimming, and
your PLL can stay in one band as the die heats. Every MOS is sg13_lv. A differential source follower
drives the PLL's prescaler, which divides by 4 on its own supply.

You get the pair, varactor, bank, tail and buffer as drawn cells, the coil as a model and the
prescaler as a schematic (see `Prescaler`_). A Verilog-A model of the whole VCO, fitted from the extracted core, is there for your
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
     - band bits at logic levels (VDD or VSS), code = 2 B1 + B0, each changed with an edge of
       10 ns or slower (see `Band changes`_)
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
parallel with 1 Mohm unless it says otherwise. A reference that drifts with temperature adds to
the TC, and `Reference current drift`_ gives the range of drift that keeps the TC row.

At code 3 both bits switch 8 more mirror units into the tail, because that band has the coil's
smallest parallel resistance and would otherwise start last and settle lowest.

.. list-table:: Tail current from 250 uA at IREF, its drain 0.6 V under the supply (``tail_iout``, SB)
   :header-rows: 1

   * - Code
     - Tail current, mA
     - Reason
   * - 0, 1, 2
     - 2.508 to 2.532
     - the nominal tail
   * - 3
     - 2.950 to 2.986
     - start-up and amplitude in the lowest band, bounded by the swing row

The buffer's outputs sit at about 0.62 V (0.49 V at ss_hot) with an output impedance of about
110 ohm at 2.5 GHz, and drive the prescaler's first stage, whose clocked tails take the outputs
through cap_cmim. The supply draws 4.50 mA at tt at codes 0 to 2 and 4.95 mA at code 3 (the
transistor runs of ``make model``).

What the VCO needs from the PLL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table collects what your PLL must provide. Each figure is worked out, with its run, in the
section named.

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
     - Section
   * - Supply noise at 1 MHz from the carrier
     - at most 7.2 nV/rtHz (FM alone at -120 dBc/Hz)
     - `Supply pushing`_
   * - Supply ripple at 1 MHz
     - at most 10 uV peak for spurs of -60 dBc
     - `Supply pushing`_
   * - IREF's temperature coefficient
     - -1800 to +6500 ppm/K to keep the TC within 40 ppm/C
     - `Reference current drift`_
   * - Wait before a band search after the supply settles
     - 22 us after any ramp of 1 us or longer, 16 us after a dip
     - `Power-up and supply ramps`_
   * - Loop stability over the tuning gain
     - -28.5 to -457.8 MHz/V over VT 0.1 to 1.1 V, -41.4 to -451.9 MHz/V over VT 0.2 to 0.9 V
     - `Tuning`_
   * - Band search tolerance, pump window VT 0.2 V to VDD less 0.18 V
     - every band holds its channel from 0 to 105 C, and adjacent hold ranges overlap by 28.2 MHz
       at worst (ss_hot, ``hold`` in ``make test``) and 46.9 MHz at the crossings (``make hold``)
     - `Tuning`_
   * - Edges of B0 and B1
     - 10 ns or slower from VSS to VDD or back, about 8 ns from 10 to 90 % at the pin, so that no
       MOS exceeds 1.65 V while the band changes (1.599 V at worst, ss_cold_high, BC)
     - `Band changes`_

Band changes
~~~~~~~~~~~~

While a bit is on, its pull-downs hold both of its bank plates at VSS. When it turns off, the
plates start from VSS, the tank's swing couples onto them through the bit's cap_cmim, and a weak
pull-up recharges them toward VDD. The pull-up's drain-to-source voltage is then VDD plus the
plates' excursion below VSS. A fast edge adds the switch's gate charge to that excursion, so you
must change B0 and B1 with edges of 10 ns or slower. A series resistor of 20 kohm at each pin
does as well, even from a 100 ps logic edge.

The ``band_change`` bench changes code 3 to 0 and code 1 to 0 at VT 0.1 V while the VCO runs,
each bit ramped from its logic level through 500 ohm, and the ``band_change_stress`` row judges
the largest gate or drain voltage of any MOS from the change on (BC, extracted core).

.. list-table:: Largest device voltage from a band change on, V (BC)
   :header-rows: 1

   * - Corner
     - 10 ns ramp
     - 100 ps ramp
   * - tt
     - 1.453
     - 1.624
   * - ss_hot
     - 1.313
     - 1.428
   * - ss_cold
     - 1.371
     - 1.525
   * - ff_cold
     - 1.559
     - 1.692, over 1.65
   * - ss_bcs
     - 1.463
     - 1.649
   * - ff_wcs
     - 1.444
     - 1.586
   * - ff_hot_low
     - 1.283
     - 1.370
   * - ss_cold_high
     - 1.599
     - 1.777, over 1.65

The 10 ns ramp gives 7.9 to 8.0 ns from 10 to 90 % at the pins. At ss_cold_high a 2, 5 and 20 ns
ramp gives 1.636, 1.613 and 1.575 V, and a 100 ps edge through 20 kohm 1.581 V (BC). The bank's
design note (``doc/notes/bank_plate_bias.rst``) gives the devices and the plates' excursion.

The released plates recharge slowly. 40 ns after the change, bit 1's are still at 0.26 V at
ss_cold_high, and the new code's frequency still rises with them, by 0.6 to 1.0 MHz every 5 ns
after a change from code 3 at tt, ff_cold and ss_cold_high (BC). Let the plates settle before
you count the frequency of a new code.

Tuning
------

.. image:: plots/tuning.png

The curves are from the ``tuning`` bench at the four corners (``signoff run signoff/snavel.toml``,
extracted core, drawn by ``make plots``), which runs every code at eight VT points: 0.1, 0.2, 0.3,
0.45, 0.6, 0.75, 0.9 and 1.1 V. VT runs from 0.1 to 1.1 V and draws no DC current. The tuning gain
is negative, so the frequency falls as VT rises, and your phase detector or charge pump must be
wired for that sign. The varactor's common node follows VT through about 130 ohm, so the tuning
port is wideband.

Two bits select one of four overlapping bands. Code 2 at VT 0.6 V is the nominal setting, at which
the specification's frequency, start-up and phase-noise rows are judged. At tt the band-select of
the TC rows finds 2.5 GHz in code 1 near VT 0.71 V at 1.2 V (see `Temperature`_). The table
gives each band at tt from the transistor runs of the model bench (M, extracted core, 27 C).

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
     - 2.762
     - 2.676
     - 2.469
   * - 1
     - 0
     - 1
     - 2.609
     - 2.536
     - 2.356
   * - 2
     - 1
     - 0
     - 2.475
     - 2.413
     - 2.256
   * - 3
     - 1
     - 1
     - 2.366
     - 2.312
     - 2.173

Each band is flat near VT 0.1 V, where both varactor devices sit at the bottom of the PMOS
depletion valley, and grows steeper toward VT 1.1 V, where the B devices' accumulation edge takes
over. At the nominal setting the tuning gain is -285 MHz/V at tt and -271 to -300 MHz/V over the
corners (``pn`` bench, 25 mV either side of VT 0.6 V, S, extracted core). Every band falls at
every step of the ``tuning`` bench at every corner and at the crossings of
``signoff/crossings.toml``, by at least 2.85 MHz over the four corners (ss_hot, S) and 2.75 MHz
over those crossings (ss_bcs, SC). The smallest fall is always the first step, from VT 0.1 to
0.2 V, where each band is flattest.

.. image:: plots/tuning_gain.png

The tuning gain changes about fifteenfold over VT, so your loop filter must keep the loop stable
over that whole range. The table gives its magnitude between adjacent VT points of the
``tuning`` bench over every code (run TG, drawn above). Every band is flattest at the bottom of
VT, and code 3 is the flattest band and code 0 the steepest.

.. list-table:: Magnitude of the tuning gain between adjacent VT points, every code, MHz/V
   :header-rows: 1

   * - Corner
     - Supply
     - VT 0.1 to 1.1 V
     - VT 0.2 to 0.9 V
     - Code 2, VT 0.45 to 0.75 V
     - Run
   * - tt
     - 1.2 V
     - 30 to 447
     - 45 to 401
     - 240 to 290
     - TG
   * - ss_hot
     - 1.08 V
     - 29 to 434
     - 41 to 434
     - 244 to 304
     - TG
   * - ss_cold
     - 1.08 V
     - 30 to 458
     - 43 to 452
     - 230 to 311
     - TG
   * - ff_cold
     - 1.32 V
     - 30 to 444
     - 51 to 353
     - 235 to 270
     - TG
   * - tt
     - 1.08 V
     - 31 to 445
     - 50 to 410
     - 253 to 290
     - TG
   * - ff_cold
     - 1.08 V
     - 34 to 447
     - 65 to 374
     - 255 to 266
     - TG

Adjacent bands overlap by at least 98.6 MHz over the whole VT range (``cover_overlap``, ss_hot,
S). A charge pump on a 1.08 V supply reaches only about VT 0.2 to 0.9 V, and inside that window
the overlap is smaller, because each band is flattest in its bottom 0.2 V. The ``tuning`` bench
prints it as ``overlap_pump_mhz``, a figure and not a row. The design aims at 21 MHz there,
twice the drift of a 40 ppm/C tank over 0 to 105 C, and meets that aim at every corner and at
the crossings of ``signoff/crossings.toml``, with 29.7 MHz at ss_hot the least, and there the
smallest overlap is always between codes 1 and 2. The ss_cold_high row of the table below
describes an earlier core, before the band plan for the pump window, on which that crossing left a
gap.

.. list-table:: Monotonicity and overlap of the bands, ``tuning`` bench, extracted core
   :header-rows: 1

   * - Corner
     - Smallest fall, MHz
     - Overlap over VT 0.1 to 1.1 V, MHz
     - Overlap over VT 0.2 to 0.9 V, MHz
     - Run
   * - tt
     - 2.95
     - 110.2
     - 37.8
     - S
   * - ss_hot
     - 2.85
     - 98.6
     - 29.7
     - S
   * - ss_cold
     - 3.00
     - 107.3
     - 34.1
     - S
   * - ff_cold
     - 2.97
     - 113.3
     - 40.9
     - S
   * - ss_bcs
     - 2.75
     - 110.9
     - 36.8
     - SC
   * - ff_wcs
     - 3.31
     - 108.2
     - 36.3
     - SC
   * - ff_hot_low
     - 3.05
     - 117.2
     - 47.8
     - SC
   * - ss_cold_high
     - 3.01
     - 76.6
     - -1.5 (codes 1 and 2)
     - X, earlier core
   * - tt at 1.08 V
     - 3.14
     - 116.2
     - 44.5
     - TG
   * - ff_cold at 1.08 V
     - 3.42
     - 125.1
     - 51.5
     - TG

Hold ranges over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A charge pump on the VCO's own supply reaches VT 0.2 V to VDD less 0.18 V (0.9 V at 1.08 V,
1.02 V at 1.2 V, 1.1 V at 1.32 V). A band holds a channel when some VT in that window reaches it
at every die temperature from 0 to 105 C, so a band chosen at any temperature keeps lock as the
die heats. Because the frequency falls as VT rises, band k holds from the highest of its
frequencies at the window's top to the lowest of those at its bottom, over 0, 27, 53, 79 and
105 C. The ``hold`` bench gives the smallest overlap of adjacent hold ranges and the ends of
their union at each corner's own supply (``make test`` for the corners, ``make hold`` and its
record ``doc/hold.txt`` for the crossings, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, V
     - Smallest hold overlap, MHz
     - Union of the hold ranges, GHz
   * - tt
     - 1.2
     - 73.8
     - 2.1981 to 2.7577
   * - ss_hot and ss_cold
     - 1.08
     - 28.2
     - 2.2015 to 2.7631
   * - ff_cold
     - 1.32
     - 97.8
     - 2.2209 to 2.7602
   * - ss_bcs
     - 1.2
     - 72.0
     - 2.2641 to 2.7852
   * - ff_wcs
     - 1.2
     - 72.1
     - 2.1462 to 2.7333
   * - ff_hot_low
     - 1.08
     - 46.9
     - 2.2708 to 2.7625
   * - ss_cold_high
     - 1.32
     - 83.1
     - 2.1451 to 2.7510

A band search can therefore count each
code at two VT levels near the window's ends and keep the code with the largest smaller margin
to the target.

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
project's own configuration ``signoff/crossings.toml`` adds three crossings: ss_bcs (slow devices,
1.2 V, 27 C, resistors and capacitors best case), ff_wcs (fast devices, 1.2 V, 27 C, worst case)
and ff_hot_low (fast devices, 1.08 V, 105 C, best case). ``make crossings`` runs these three and
ss_cold_high (slow devices, 1.32 V, 0 C, worst case).

Every figure in this datasheet names its run by one of the keys below. The extracted view is the
pair, varactor, bank, tail and buffer as drawn by ``layout/core.py`` and extracted by Magic
(capacitance only, fingers merged by ``layout/merge.py``), with the coil's lumped model, the
estimated wires between the blocks and the prescaler's schematic as the buffer's load. Runs
made before the buffer was drawn (every key but S, SC, SB, PR, PS, MS, BC, TC, TG and M) had the
buffer's schematic and a divider input pair as its load, and ``signoff`` marked their figures
"schematic".

.. list-table::
   :header-rows: 1

   * - Key
     - Run
     - View
   * - S
     - ``signoff run signoff/snavel.toml``, the last sign-off run recorded in the repository
     - extracted
   * - SC
     - ``signoff run signoff/crossings.toml`` at ss_bcs, ff_wcs and ff_hot_low
     - extracted
   * - SB
     - ``signoff run signoff/CELL.toml`` for each drawn cell
     - extracted cell alone
   * - PR
     - ``signoff sim signoff/snavel.toml prescaler --corner CORNER``, the ``prescaler`` bench of
       run S
     - prescaler schematic, VCO extracted
   * - PS
     - ``make prescaler-sense``, recorded in ``doc/prescaler_sense.txt``
     - prescaler schematic, source from the extracted buffer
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
     - ``make supply``, its TC and ``tc_window`` runs at tt, recorded in ``doc/supply_tt.txt``
     - extracted
   * - SF
     - ``make supply``, its ``pushing`` and ``ramp`` benches (``benches/integrator.toml``) at tt,
       ss_hot and ff_cold, recorded in ``doc/supply_fast_CORNER.txt``
     - extracted (the ``ramp`` bench: the varactor alone)
   * - MC
     - ``make mc MC_JOBS=5``, 200 samples at ss_hot with code 1 and VT 1.1 V (``MC_SETTING``),
       recorded in ``doc/mc_ss_hot.txt``
     - schematic
   * - X
     - ``make crossings`` at ss_bcs, ff_wcs, ff_hot_low and ss_cold_high, recorded in
       ``doc/crossings.txt``
     - extracted
   * - BC
     - ``signoff sim signoff/snavel.toml band_change --corner tt,ss_hot,ss_cold,ff_cold -j 4
       --samples 0`` and ``signoff sim benches/crossings.toml band_change --corner
       ss_bcs,ff_wcs,ff_hot_low,ss_cold_high -j 4 --samples 0``, with ``--at edge=100p`` for the
       fast ramp, and ``--at edge=2n``, ``5n``, ``20n`` and ``--at edge=100p --at rbit=20k`` at
       ss_cold_high and ff_cold
     - extracted
   * - DV
     - ``make divider``: operating points of the varactor alone at 0, 27 and 105 C, 1.2 V, at tt,
       ff_cold (resistors bcs) and ss_hot (wcs), recorded in ``doc/divider.txt``
     - extracted varactor alone, and schematic
   * - TG
     - ``make tuning-gain``: the ``tuning`` bench at tt, ss_hot, ss_cold and ff_cold, and at tt
       and ff_cold on 1.08 V, recorded in ``doc/tuning_gain.txt``
     - extracted
   * - IR
     - ``make iref-tc``: the ``tc`` bench at 1.2 V at tt, ss_hot and ff_cold with IREF's
       temperature coefficient at 0, +3300, -3100, -4000 and +6500 ppm/K, recorded in
       ``doc/iref_tc.txt``
     - extracted
   * - ST
     - ``signoff sim signoff/snavel.toml startup_settings --corner tt,ss_hot,ss_cold,ff_cold
       --samples 0 -j 3`` and ``signoff sim benches/crossings.toml startup_settings --corner
       ss_bcs,ff_wcs,ff_hot_low,ss_cold_high --samples 0 -j 3``, with the log of each setting
     - extracted
   * - STS
     - ``signoff sim signoff/snavel.toml startup_settings --corner ss_hot,tt,ss_cold,ff_cold
       --schematic --samples 0 -j 3``
     - schematic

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
     - 2.414
     - 2.388
     - 2.395
     - 2.441
     - S
   * - Buffer output, smallest differential peak from 50 ns after a 1 ns supply step, mV
       (``startup``)
     - at least 200
     - 380
     - 278
     - 404
     - 432
     - S
   * - Same, every one of 30 mismatch seeds, smallest, mV (``startup_mismatch``)
     - at least 180
     -
     - 275 (S), 265 (MS)
     -
     -
     - S, MS
   * - Tank swing, single-ended peak, any band, mV (``swing``)
     - at most 300
     - 249
     - 212
     - 279
     - 282
     - S
   * - Largest MOS gate or drain voltage, V (``stress``)
     - at most 1.65
     - 1.42
     - 1.27
     - 1.33
     - 1.54
     - S
   * - Lowest frequency (code 3, VT 1.1 V), GHz (``cover_low``)
     - at most 2.3
     - 2.173
     - 2.140
     - 2.140
     - 2.212
     - S
   * - Highest frequency (code 0, VT 0.1 V), GHz (``cover_high``)
     - at least 2.7
     - 2.762
     - 2.767
     - 2.767
     - 2.763
     - S
   * - Smallest sub-band overlap, MHz (``cover_overlap``)
     - at least 1
     - 110.2
     - 98.6
     - 107.3
     - 113.3
     - S
   * - Frequency TC at the setting nearest 2.5 GHz, 0 to 105 C, 1.2 V, ppm/C (``tc``)
     - at most 40
     - 2.5
     - 17.1
     -
     - 21.4
     - S
   * - Same, stretch (``tc_stretch``)
     - at most 15
     - 2.5
     - 17.1, missed
     -
     - 21.4, missed
     - S
   * - Phase noise at 1 MHz, nominal setting, estimate, dBc/Hz (``phase_noise``)
     - at most -110
     - -115.4
     - -112.6
     - -116.4
     - -116.2
     - S
   * - Same, stretch (``phase_noise_stretch``)
     - at most -118
     - -115.4, missed
     - -112.6, missed
     - -116.4, missed
     - -116.2, missed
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
     - 0.211
     - 0.152
     - 0.127
     - 0.264
     - S
   * - Tail filter time constant, ns (``tail_tau``)
     - at most 5
     - 3.03
     - 3.70
     - 2.89
     - 2.84
     - S
   * - Single-PMOS tank's TC, printed for comparison, ppm/C (``tc_single``)
     - none
     - 66.6
     - 61.6 (TC)
     -
     - 62.2 (TC)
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
   * - Smallest fall of frequency between adjacent VT points of the ``tuning`` bench (eight from
       0.1 to 1.1 V), every code, MHz (``tuning_monotonic``)
     - at least 0
     - 2.95
     - 2.85
     - 3.00
     - 2.97
     - S
   * - Worst TC of code 2 at VT 0.35, 0.6 and 0.85 V, 1.2 V, ppm/C (``tc_window``)
     - at most 40
     - 13.8
     -
     -
     -
     - S
   * - The model's smallest fall from one code to the next at the same VT, MHz (``band_order``)
     - at least 0
     - 83.4
     -
     -
     -
     - S
   * - Buffer output, smallest differential peak from 50 ns after a 1 ns supply step, every code
       at VT 0.1 and 1.1 V, mV (``startup_settings``)
     - at least 200
     - 306.9
     - 235.5
     - 335.9
     - 334.7
     - S
   * - Latest start over the same settings, the time from which every cycle holds 200 mV, ns
       (``startup_settings_time``)
     - at most 50
     - 16.2
     - 24.1
     - 17.3
     - 13.5
     - S
   * - Smallest hold overlap of adjacent bands, MHz (``hold_overlap``)
     - at least 15
     - 73.7
     - 28.2
     -
     - 97.7
     - S
   * - Lowest and highest frequency of the hold ranges' union, GHz (``hold_low``, ``hold_high``)
     - at most 2.295, at least 2.705
     - 2.198, 2.756
     - 2.201, 2.762
     -
     - 2.220, 2.759
     - S
   * - Largest MOS gate or drain voltage from a band change on, bits ramped over 10 ns, V
       (``band_change_stress``)
     - at most 1.65
     - 1.453
     - 1.313
     - 1.371
     - 1.559
     - BC
   * - The prescaler's rows
     - see `Prescaler`_
     -
     -
     -
     -
     - S

Start-up time to 200 mV at the buffer at the nominal setting, not a row, is 14.9, 20.5, 16.6 and
12.7 ns at tt, ss_hot, ss_cold and ff_cold (S). Over every code at both ends of VT, code 1 with
VT 1.1 V gives the smallest peak at every corner and crossing, and code 1 or code 2 with VT 1.1 V
starts last (ST). On the schematic the latest start is 26.4 ns at ss_hot (code 2, VT 1.1 V) and
the smallest peak 217.1 mV there (code 1, VT 1.1 V), with 14.3 to 18.0 ns at tt, ss_cold and
ff_cold (STS).

The precharge pulse PC falls below 10 % of VDD at 12.37 ns at ss_hot and by 8.4 to 12.2 ns at
the other corners and crossings. Its sharp edge leaves the tank at least 2.29 mV apart at every
setting at ss_hot, and the varactor's coupled nodes within 1.7 mV of their bias (ST). The design
note "Start-up away from the nominal setting" (``doc/notes/startup_settings.rst``) gives these
runs and the budget that is still open, the envelope time constant at VT 1.1 V.

.. list-table:: Start-up at every setting at ss_hot (ST)
   :header-rows: 1

   * - Code
     - VT, V
     - Smallest peak from 50 ns, mV
     - Holds 200 mV from, ns
   * - 0
     - 0.1
     - 336.21
     - 17.210
   * - 0
     - 1.1
     - 276.43
     - 19.731
   * - 1
     - 0.1
     - 285.40
     - 19.076
   * - 1
     - 1.1
     - 237.55
     - 23.101
   * - 2
     - 0.1
     - 289.47
     - 19.885
   * - 2
     - 1.1
     - 241.90
     - 23.640
   * - 3
     - 0.1
     - 305.68
     - 19.831
   * - 3
     - 1.1
     - 261.86
     - 22.731

The rows of ``signoff/crossings.toml`` at its three crossings (SC).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs
     - ff_wcs
     - ff_hot_low
   * - Buffer output from 50 ns after the supply step, mV (``crossing_startup``)
     - at least 200
     - 401
     - 365
     - 292
   * - Smallest buffer peak from 50 ns, every code at VT 0.1 and 1.1 V, mV
       (``crossing_startup_settings``)
     - at least 200
     - 314.5
     - 303.8
     - 231.1
   * - Latest start over the same settings, ns (``crossing_startup_settings_time``)
     - at most 50
     - 14.3
     - 18.1
     - 21.6
   * - Frequency TC at the setting nearest 2.5 GHz, ppm/C (``crossing_tc``)
     - at most 40
     - 15.3 (code 2, VT 0.484 V)
     - 20.0 (code 1, VT 0.562 V)
     - 18.9 (code 1, VT 0.755 V, 1.08 V)
   * - Lowest frequency, GHz (``crossing_cover_low``)
     - at most 2.3
     - 2.233
     - 2.122
     - 2.211
   * - Highest frequency, GHz (``crossing_cover_high``)
     - at least 2.7
     - 2.790
     - 2.741
     - 2.772
   * - Smallest sub-band overlap, MHz (``crossing_cover_overlap``)
     - at least 1
     - 110.9
     - 108.2
     - 117.2
   * - Smallest fall of frequency between adjacent VT points, every code, MHz
       (``crossing_monotonic``)
     - at least 0
     - 2.75
     - 3.31
     - 3.05

The TC bench of ``crossing_tc`` runs at the crossing's own supply, so at ff_hot_low it runs at
1.08 V, while ``make crossings`` runs it at 1.2 V, where it repeats the ff_cold setting. At ff_wcs
the frequency falls with heat at every setting and falls faster above 79 C, and the TC of
20.0 ppm/C sits at the 20 ppm/C that the design aimed at.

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
     - tail current from 250 uA at code 2 (``tail_current``)
     - 2.425 to 2.575 mA
     - 2.508 to 2.532 mA over the three corners
   * - bank
     - Q a side at 2.5 GHz, both bits on, tt only (``bank_q``)
     - at least 40
     - 48.0 at tt
   * - varactor
     - smallest Q a side at 2.5 GHz over VT (``varactor_q``)
     - at least 40
     - 946 at ss_hot

Temperature
-----------

.. image:: plots/tc_corners.png

The TC rows pick the setting nearest 2.5 GHz as a band-select would: among the codes that reach
2.5 GHz inside VT 0.1 to 1.1 V at 27 C, the one whose setting lies nearest VT 0.6 V. The bench
then sweeps 0, 27, 53, 79 and 105 C at that setting and takes the box TC, the spread of the
frequency over the range divided by the frequency at 27 C and by the 105 C span. The single-PMOS
tank (``tc_single``) is the same tank with one schematic PMOS a side in place of the varactor,
DC-coupled to the tank with no tracking bias, and of about the same span as the drawn varactor
(0.64 pF a side, ``varactor_q`` bench at tt, SB). It is judged by the same method. Run S judges
the compensated tank at every TC corner and the single-PMOS tank at tt. Run TC repeats both
benches at the three corners and keeps each curve, which the table and the plot give.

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
     - code 1, VT 0.705 V
     - -101
     - 96
     - 166
     - 18
     - 2.5
   * - single PMOS, tt
     - code 3, VT 0.519 V
     - 1065
     - -1614
     - -3629
     - -5928
     - 66.6
   * - compensated, ss_hot
     - code 1, VT 0.675 V
     - 384
     - -378
     - -777
     - -1414
     - 17.1
   * - single PMOS, ss_hot
     - code 3, VT 0.590 V
     - 1072
     - -1491
     - -3312
     - -5398
     - 61.6
   * - compensated, ff_cold
     - code 1, VT 0.763 V
     - -680
     - 628
     - 1208
     - 1563
     - 21.4
   * - single PMOS, ff_cold
     - code 3, VT 0.464 V
     - 856
     - -1478
     - -3422
     - -5676
     - 62.2

At tt the compensation cuts the TC by a factor of 26. The compensated tank's frequency stays
within 1563 ppm (3.9 MHz, at ff_cold and 105 C) of its 27 C value over the whole range at every
corner. At ss_hot the frequency falls as the die heats and at ff_cold it rises, and both miss the
stretch figure of 15 ppm/C (17.1 and 21.4 ppm/C).

Across the nominal band's middle at tt (code 2, ``tc_window`` bench at 1.2 V, S) the TC is 13.8,
11.6 and 2.3 ppm/C at VT 0.35, 0.6 and 0.85 V. On an earlier core, before the band plan for the
pump window, the ``tc`` bench gave 8.2 ppm/C at 1.08 V and 5.6 ppm/C at 1.32 V at tt, and the
nominal band's middle at most 18.0 ppm/C at 1.14 V and 17.8 ppm/C at 1.26 V (SU). These supply
points are figures, not rows, and were not run again.

The coil's series resistance rises 0.3 %/C, so its Q falls from about 10.9 at 0 C to 8.1 at
105 C. In the whole VCO this pulls the frequency down by about 57 ppm/C, more than the 33 ppm/C
of f0 sqrt(1 - 1/Q^2), because the amplitude falls with the Q and moves the varactor's
large-signal capacitance (``doc/notes/tracking_bias.rst``). The kit's PMOS gains capacitance
with heat at both edges of its depletion valley (``doc/notes/varactor_tc.rst`` and
``plots/pmos_cv.png``). In the head-to-tail wiring both drifts act like one bias error of about
0.75 mV/K, so the varactor's coupled nodes are biased from an rhigh over rsil divider against the
common node. As drawn it sits at 14.3 % of VDD (0.172 V at 1.2 V and 27 C) and rises 0.84 mV/K at
tt, with 0.193 V and 0.92 mV/K at resistors bcs and 0.158 V and 0.79 mV/K at wcs (run DV, the
slope from 0 to 105 C). The schematic's divider gave 13.7 % (0.165 V and 0.81 mV/K at tt, DV) while it held the rsil
leg as one device, because the drawn leg is ten segments in series and each segment adds the
resistance of its own ends. The schematic now holds the ten segments as drawn. Every figure in this datasheet that is marked extracted comes
from the drawn divider. The slope sits a little
above the edges' drift, because at fast devices the frequency falls faster above 79 C. The coil's
share is carried by the bank's fixed part, a PMOS of 700 um a side in strong inversion. Its gate
sits at 0.382 V at 1.2 V and 27 C and rises 1.41 mV/K at tt, with 0.418 V and 1.47 mV/K at bcs
and 0.358 V and 1.38 mV/K at wcs. The divider's top leg is all rhigh over an rsil bottom leg,
which gives the steepest slope that the kit's resistors allow at that level.

Reference current drift
~~~~~~~~~~~~~~~~~~~~~~~

The figures above take IREF flat in temperature. The tail multiplies IREF into the pair's
current, so the amplitude follows IREF, and the PMOS capacitances of the varactor and the bank,
averaged over the swing, follow the amplitude. The table gives the TC at the setting nearest
2.5 GHz (code 1 at every corner) with IREF = 250 uA (1 + k (T - 27 C)) for a flat reference, a
PTAT one (k = +3300 ppm/K) and a CTAT one (k = -3100 ppm/K), run IR at 1.2 V.

.. list-table:: TC against IREF's temperature coefficient k, 1.2 V
   :header-rows: 1

   * - Corner
     - k, ppm/K
     - Signed slope, ppm/C
     - Box TC, ppm/C
     - Buffer peak at 105 C, mV
   * - tt
     - 0
     - -5.8
     - 7.1
     - 262
   * - tt
     - +3300
     - +18.3
     - 17.3
     - 353
   * - tt
     - -3100
     - -33.1
     - 34.0
     - 170
   * - ss_hot
     - 0
     - -20.1
     - 20.9
     - 270
   * - ss_hot
     - +3300
     - +9.4
     - 9.3
     - 362
   * - ss_hot
     - -3100
     - -51.5
     - 52.3
     - 180
   * - ff_cold
     - 0
     - +6.3
     - 11.2
     - 256
   * - ff_cold
     - +3300
     - +24.6
     - 24.7
     - 346
   * - ff_cold
     - -3100
     - -16.9
     - 20.7
     - 166

The signed slope rises by 7.7, 9.4 and 5.8 ppm/C for every 1000 ppm/K of k at tt, ss_hot and
ff_cold. The TC row's 40 ppm/C holds at all three corners for k from -1884 to +6793 ppm/K,
interpolated between the runs at -3100, -4000, +3300 and +6500 ppm/K, with the upper end
extrapolated about 300 ppm/K past the last run. Your reference must therefore drift by no less
than -1800 ppm/K and no more than +6500 ppm/K. A mildly PTAT reference helps at ss_hot, where the
flat-IREF TC is highest. Note that a CTAT reference also lowers the amplitude when hot (170 mV
buffer peak at tt and 105 C with -3100 ppm/K, 1.2 V). The start-up, swing and stress rows were run
with a flat IREF only.

Supply pushing
--------------

The tank sits at VDD through the coil's centre tap, while VT and the varactor's common node are
referenced to VSS. Each coupled node is biased from a divider at 14.3 % of VDD through about
110 kohm and tied to its tank node through about 11 pF. Below the coupled nodes' bias corner they
follow that share of a supply change and the varactor hardly sees it, so the DC pushing is small.
Above the corner they follow the tank through the coupling capacitors, and a supply change acts
like a change of VT the other way, so the pushing there is close to the tuning gain with the
opposite sign. Above the corner the frequency rises with VDD at every corner, while the small
DC figure changes sign between them.

.. list-table:: Supply pushing at the nominal setting (code 2, VT 0.6 V)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - DC pushing, VDD 20 mV either side, MHz/V
     - +9.2
     - -28.6
     - +25.6
     - SF
   * - Fast pushing, 2 to 20 ns after a 20 mV step, MHz/V
     - +197.1
     - +180.8
     - +193.9
     - SF
   * - Same, 10 to 20 ns after the step, MHz/V
     - +202.3
     - +180.1
     - +200.6
     - SF
   * - Bias corner of the coupled nodes, kHz
     - 40.5
     - 36.1
     - 56.8
     - SF
   * - Tuning gain (VT 0.575 and 0.625 V), MHz/V
     - -213.9
     - -229.5
     - -200.8
     - SF

The DC figure at tt is +8.6 MHz/V over 1.14 to 1.26 V (2.4202 and 2.4212 GHz, powered starts of
the ``tc_window`` bench, SU). The step kicks VT by about 7 mV through the bench's 1 kohm VT source,
which returns in about 10 ns, so the later window is the better guide where your loop filter
holds VT more stiffly. The bias corner is where the part of the coupled node's transfer from VDD
that does not follow DC reaches half of its full value (AC run of the varactor alone). The pushing
at an offset f is blended from both figures with that transfer H, as ``K(f) = K_dc + (K_fast -
K_dc) |H(f) - H(0)| / |H(10 MHz) - H(0)|``.

.. list-table:: Supply noise and ripple that the VCO can take, by offset from the carrier
   :header-rows: 1

   * - Offset
     - Pushing, MHz/V, tt / ss_hot / ff_cold
     - Noise for -120 dBc/Hz, nV/rtHz, worst
     - Ripple for a -60 dBc spur, uV peak, worst
     - Run
   * - 100 kHz
     - 174 / 160 / 160
     - 0.81 (tt)
     - 1.15 (tt)
     - SF
   * - 1 MHz
     - 197 / 181 / 194
     - 7.2 (tt)
     - 10.2 (tt)
     - SF
   * - 10 MHz
     - 197 / 181 / 194
     - 72 (tt)
     - 101 (tt)
     - SF

The noise column is the supply density whose FM alone gives -120 dBc/Hz at that offset, 10 dB
below the specification's -110 dBc/Hz at 1 MHz. Added to the VCO's own worst figure
(-113.2 dBc/Hz at ss_hot, S) it gives -112.4 dBc/Hz. The ripple column is the sinusoidal amplitude at that offset that gives sidebands
of -60 dBc (narrow-band FM). You must therefore feed the VCO from a supply that is quiet from a
few tens of kHz upward: at 1 MHz, no more than 7.2 nV/rtHz of noise and 10 uV of ripple. Inside the PLL's
loop bandwidth the loop suppresses this FM, and these figures apply to the part of the supply's
noise that lies outside it. The tail's cascoded mirror sets the amplitude, so the amplitude
itself hardly moves with VDD.

Power-up and supply ramps
-------------------------

The precharge of the coupled nodes (DUMP, then PC) sets them to their bias within a few ns of a
supply step of about 1 ns, which is how every start-up row is run. Each pulse comes from an RC
node that lags the supply by a few ns, so on a slower ramp neither pulse fires. The coupled nodes
are then left where the coupling capacitors put them, above their bias, and relax through the
bias resistors with a time constant of about 2.9 us. Until they settle, the frequency sits above
its final value by the tuning gain times the residue.

.. list-table:: Coupled nodes after a linear supply ramp from 0 V, VT 0.6 V
   :header-rows: 1

   * - Ramp
     - Residue at the ramp's end, mV, tt
     - Frequency error then, MHz, tt
     - Settling to 10 mV, us, worst
     - Settling to 1 mV, us, worst
     - Run
   * - 1 us
     - 743
     - 159
     - 13.5 (ss_hot)
     - 21.1 (ss_hot)
     - SF
   * - 10 us
     - 245
     - 52
     - 10.3 (ss_hot)
     - 17.8 (ss_hot)
     - SF
   * - 100 us
     - 25
     - 5.4
     - 2.9 (ss_hot)
     - 10.5 (ss_hot)
     - SF

A band search must wait after the supply reaches its final value until the coupled nodes are
within 1 mV of their bias, where the frequency error is about 0.2 MHz (0.21 MHz at tt). Wait at
least 22 us after the end of any ramp of 1 us or longer, and treat a ramp between 1 ns and 1 us
like a 1 us ramp, since such ramps were not run and may fire the pulses in part. A supply dip of
100 ns to 0.8, 0.6, 0.5 or 0.4 V fires the pulses partly or fully, leaves the coupled nodes up to
218 mV from their bias (0.6 V at ff_cold, 44 MHz) and needs up to 15.2 us to settle within 1 mV
(0.5 V at tt), so you should repeat a band search that a dip interrupted after that wait. PC
always rose further than DUMP in these runs, so DUMP never fired alone. The figures come from
the ``ramp`` bench (run SF), which simulates the extracted varactor alone with its tank pins on
the supply, so nothing oscillates. The design note "Supply dependence of the frequency" gives
every corner.

Phase noise
-----------

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. It is the power sum of two terms, and both come from .noise and .ac runs
around the operating point, not from a noisy transient.

The ``pn`` bench takes the loaded Q and the tank's parallel resistance from an .ac run of the
tank with the pair's gates held at their bias, the noise factor from a .noise run of the same
open-loop core, the tail's flicker corner (228 to 247 kHz over the corners) from a .noise run of
the tail's drain current, and the signal power from the settled amplitude of a transient, and
puts them into Leeson's expression. The open-loop tank resonates higher than the oscillator,
because the held gates no longer load it, so the carrier frequency is taken from the transient.

The second term is the FM caused by the resistors that bias the varactor: the 1 kohm VT source,
the common node's feed of about 130 ohm and the coupled nodes' bias. Their noise is taken from a
.noise run of the tuning variable (the coupled nodes' common mode less the common node) in the
open-loop core and converted to phase noise as K^2 S / (2 df^2), with the tuning gain K taken from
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
     - -119.6
     - -115.4
     - -285
   * - ss_hot
     - -113.9
     - -118.4
     - -112.6
     - -300
   * - ss_cold
     - -118.4
     - -120.6
     - -116.4
     - -284
   * - ff_cold
     - -118.8
     - -119.7
     - -116.2
     - -271

The specification's -110 dBc/Hz holds at every corner, and its stretch figure of -118 dBc/Hz is
missed at every corner.

Power
-----

The IP draws 5.70 mW at tt from 1.2 V with the reference current included (``startup`` bench,
settled, S). Power at the other corners is not a row, and its figures from run S are not
recorded. At the four crossings it reads 5.18 to 6.27 mW (X).

Prescaler
---------

The prescaler (``circuits/prescaler.sp``) divides the buffer's output by 4 for the PLL's ``/M``
counter. It is two CML master-slave divide-by-2 stages with rppd loads, whose clocks drive the
latches' tails through cap_cmim coupling and bias resistors, and a mirror-loaded pair with two
inverters that gives DIV4 rail to rail. It has its own supply pin VDDP, so the VCO's power row
stays the VCO's, and it biases itself from VDDP through an rppd and a diode (50 uA at 1.2 V), so
you supply no reference. It is delivered as a schematic: its figures below are from its
schematic, driven by the extracted VCO. The design and its attempts are in
``doc/notes/prescaler.rst``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CKP, CKN
     - input
     - the buffer's OUTP and OUTN, AC-coupled inside through 220 fF
   * - VDDP, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground
   * - DIV4
     - output
     - the input divided by 4, CMOS rail to rail on VDDP, at most 725 MHz, for the counter's
       first flop

Each input drives two tails of 3 um by 0.13 um through the coupling capacitor, half the gate of
the divider input pair that the VCO was first loaded with, and the first stage alone is the
buffer's load in every bench but ``startup`` and ``prescaler``, which carry the whole prescaler.

.. list-table:: Prescaler figures (``prescaler`` bench, S)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Division error, ppm (``prescaler_ratio``)
     - at most 1000
     - 34.1
     - 111.3
     - 105.2
     - 5.6
   * - Smallest input that divides at 2.9 GHz, differential peak, mV (``prescaler_sense``)
     - at most 100
     - 15.8
     - 63.2
     - 50.2
     - 6.3
   * - Power from VDDP, mW (``prescaler_power``)
     - at most 2.5
     - 0.99
     - 0.57 (not judged)
     - 0.62 (not judged)
     - 1.53 (not judged)
   * - DIV4 duty cycle, %, shortest and longest (``prescaler_duty_low``, ``prescaler_duty_high``)
     - 45 to 55
     - 51.3 to 51.9
     - 51.2 to 51.9
     - 50.8 to 51.6
     - 51.1 to 51.7
   * - DIV4 slowest 10 to 90 % edge, ps (``prescaler_edge``)
     - at most 150
     - 32.6
     - 48.8
     - 45.1
     - 24.8
   * - Input frequency at code 3 with VT 1.1 V and code 0 with VT 0.1 V, GHz (not a row)
     - none
     - 2.174, 2.762
     - 2.140, 2.767
     - 2.141, 2.768
     - 2.213, 2.765

The division is judged on the whole VCO at code 0 with VT 0.1 V and code 3 with VT 1.1 V, and on
the prescaler alone at 2.05 and 2.9 GHz from 100 mV, half the buffer's smallest output, from a
source at the buffer's output level through a resistor of the magnitude of its output impedance
at 2.5 GHz, both read from the extracted buffer at the corner (0.62 V and 99 ohm at tt, 0.49 V
and 111 ohm at ss_hot, 0.44 V and 98 ohm at ss_cold, 0.77 V and 93 ohm at ff_cold). A run divides when every period of DIV4
holds exactly four input cycles, and the error is four times DIV4's frequency against the
input's. DIV4 drives the kit's ``sg13g2_dfrbp_1`` on its own supply, standing for the counter's
first flop, and the edges are 10 to 90 %. The smallest input that divides at 2.9 GHz is searched in
two rounds of four amplitudes between 5 and 200 mV, ending a ratio of about 1.26 wide.

.. image:: plots/prescaler_sense.png

The curve gives the smallest input that divides against the input frequency at tt, ss_hot and
ff_cold (PS). Over the input range of 2.05 to 2.9 GHz it needs at most 39.8, 50.2 and 50.2 mV
on the 0.2 GHz grid at tt, ss_hot and ff_cold, against the 100 mV that half the buffer's smallest
output gives. The best point moves from 2.4 GHz at ss_hot to 3.0 GHz at ff_cold with the first
stage's free-running rate, and its depth (6.3 mV) is the search's lowest step, not a measured
floor.

In the ``startup`` bench the whole prescaler divides the output from 50 to 70 ns after the supply
step with an error of 0.06, 1.20, 0.54 and 0.10 ppm, and draws 0.97, 0.54, 0.60 and 1.53 mW from
VDDP, at tt, ss_hot, ss_cold and ff_cold (S).

At the crossings (``signoff sim benches/crossings.toml prescaler --corner CORNER --samples 0``,
run once outside ``make crossings``) the prescaler divides with an error of at most 88.9 ppm
(ff_wcs), needs 7.9, 31.6, 6.3 and 25.1 mV at 2.9 GHz, draws 0.83 to 1.17 mW and gives a duty
of 51.0 to 52.2 % with edges of at most 35.4 ps, at ss_bcs, ff_wcs, ff_hot_low and ss_cold_high.

Mismatch
--------

The specification's mismatch row (``startup_mismatch``) starts 30 fixed mismatch seeds at the
nominal setting at ss_hot and names schematic transistors. Run S judges it on the extracted core,
where the seeds give 275.46 to 281.53 mV. ``make test`` also runs the 30 seeds on the schematic
(MS), and there every seed now gives a value, 263.19 to 267.5 mV. When the common node was fed
through 400 ohm, 7 of the 30 schematic seeds gave no value, because the frequency in the 50 to
70 ns window still differed by 20.0 to 21.9 ppm between the window's halves against the bench's
20 ppm. With about 130 ohm every seed settles in time (``doc/notes/common_node_settling.rst``).
Without mismatch the schematic gives 265.3 mV at 2.353 GHz at the nominal setting at ss_hot (MS),
against 278.2 mV at 2.394 GHz on the extracted core (S), for which its devices are sized.

``make mc`` runs 200 mismatch samples of the start-up bench at ss_hot on the schematic at one
setting, by default code 1 with VT 1.1 V (``MC_SETTING``), which gives the smallest peak of the
``startup_settings`` bench there on the schematic and on the extracted core.
Before the band plan for the pump window (A devices at 0.2 um, bias resistors halved, dump switches
at 10 um), every sample held the mismatch row's 180 mV there, with 213.21 to 220.64 mV from 50 ns.
On the core as it now stands (MC) no sample gives a value: the frequency of every run still moves
in the 50 to 70 ns window, by 27 to 28 ppm between the window's halves against the routine's
20 ppm, so the routine refuses it. This is open in ``signoff/pending`` (``mc_setting``). You can run another setting
with, for example, ``make mc MC_SETTING="bit0=0 bit1=1 vtune=0.6"`` for the nominal setting. A
sample that gives no value counts as failing.

Crossings
---------

The rows of ``signoff/crossings.toml`` at ss_bcs, ff_wcs and ff_hot_low are given under
`Electrical characteristics`_ (SC). There, start-up over every code at VT 0.1 and 1.1 V holds with
smallest peaks of 314.5, 303.8 and 231.1 mV, and every band falls at every step of the ``tuning``
bench, by at least 3.05 MHz at ff_hot_low, where the bands once folded. The B devices' strips sit
on VSS, so no inversion channel forms in them, and the bottom of VT no longer folds
(``doc/notes/tuning_fold.rst``). You can select a band at any VT from 0.1 to 1.1 V. Across the
nominal band's middle (code 2, VT 0.35, 0.6 and 0.85 V, ``tc_window`` bench at the crossing's
supply) the worst TC is 25.9 ppm/C at ss_bcs, 27.7 ppm/C at ff_wcs and 12.8 ppm/C at ff_hot_low
(SC). A band change with the bits' edges of 10 ns holds the device voltage at all four crossings,
with 1.599 V at ss_cold_high (BC, `Band changes`_).

``make crossings`` ran every bench that judges a row, the drawn blocks' own benches included, at
the crossings of the ranges (X), on an earlier core, before the band plan for the pump window, and
was not run again, so this paragraph and the table below describe that core. Start-up at the
nominal setting and at every setting, swing, device voltage, cover, monotonic tuning, phase
noise, the TC, the filter time constant, the model's error, the pair's gm, the tail current and
the varactor's Q held at all four. The TC bench always runs at 1.2 V and sweeps its own
temperature, so at the last two crossings it repeats the ff_cold and ss_hot settings. The bank's
Q with both bits on, budgeted at tt only, read 40.8 to 47.9 at the crossings.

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
   * - ss_bcs (ss, 1.2 V, 27 C, bcs)
     - 2.479
     - 400
     - 243
     - 1.41
     - 2.242, 2.781
     - 3.06
     - -116.4
     - 9.1 (2, 0.446 V)
   * - ff_wcs (ff, 1.2 V, 27 C, wcs)
     - 2.371
     - 366
     - 248
     - 1.43
     - 2.132, 2.732
     - 3.39
     - -116.5
     - 39.2 (1, 0.606 V)
   * - ff_hot_low (ff, 1.08 V, 105 C, bcs)
     - 2.448
     - 293
     - 196
     - 1.26
     - 2.218, 2.763
     - 3.47
     - -113.5
     - 11.2 (1, 0.827 V)
   * - ss_cold_high (ss, 1.32 V, 0 C, wcs)
     - 2.400
     - 419
     - 272
     - 1.57
     - 2.153, 2.751
     - 3.01
     - -117.6
     - 20.9 (1, 0.715 V)

Layout
------

The pair, varactor, bank, tail and buffer are drawn by ``layout/core.py`` from the kit's PCells,
one cell each, with every port labelled on metal (``make layout`` writes ``build/layout``). The
coil stays a model, and the prescaler is not drawn yet.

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
     - 364.5
   * - varactor
     - 32426
     - 1269.6
   * - buffer
     - 1102
     - 80.5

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
Each B row has its n-tap apart from its strips, and the strips have their own Metal2 bar, which
four straps a side carry to the VSS track.

.. image:: plots/layout_varactor.png

The buffer mirrors its halves about the vertical axis. Each follower (8 fingers of 5 um by
0.13 um with dummies) sits in its own 12 um by 12 um isolbox over its current sink (12 fingers
of 8 um by 0.96 um with dummies), and a tap ring inside the isolbox ties the p-well and the
follower's bulk to its output. The kit's KLayout deck finds both isolboxes on the schematic's
nets, but signoff cannot compare a cell with an isolbox, so its LVS stays open in
``signoff/pending`` and signoff's match of the simulated extraction (Magic's transistors and
wiring with the schematic's isolboxes, ``layout/extract.py``) stands in (``doc/notes/layout_buffer.rst``).
Each output carries 19.7 fF of extracted wiring, against the 10 fF that the schematic estimated
for the route to the divider. That route is not drawn, so no netlist carries it now.

.. image:: plots/layout_buffer.png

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
       about 130 ohm and the frequency falling as VT rises
     - A PLL's charge pump works between the rails.
   * - No tail source
     - Cascoded NMOS tail, 10:1 from a 250 uA reference, with an rppd/cap_cmim filter
     - Supply rejection of the amplitude, and a tail current within 2 % of 2.5 mA.
   * - Two PMOS of equal size
     - B devices (1300 um) over four times as wide as A devices (300 um), coupled to the tank
       through 11 pF of cap_cmim a side
     - The B devices' accumulation edge gives the wide part of the tuning range, and the
       coupling lets the varactor take its own bias.
   * - B devices with drain, source and well on the tank side
     - B devices with their wells on the coupled nodes and their strips (drain and source) on VSS
     - The gate never goes below VSS, so no inversion channel can form in them. With the strips
       on the well the bands rose from VT 0.1 to 0.2 V at fast devices, 1.08 V and 105 C. The
       strips' junction to the well is a capacitor from each coupled node to VSS, which lowers
       the bands by about 1.7 % and costs about 6.5 % of amplitude at ss_hot
       (``doc/notes/tuning_fold.rst``).
   * - Varactor biased by the tuning voltage alone
     - Coupled nodes biased at 14.3 % of VDD as drawn (0.172 V at 1.2 V and 27 C), rising 0.84 mV/K from
       an rhigh over rsil divider, with a power-up precharge from a replica of the divider
     - The kit's PMOS valley edges drift about 0.75 mV/K, which acts like a VT error scaled by
       the tuning gain. Tracking it makes the TC independent of where the setting lands. A bias
       near VSS keeps the top of each band monotonic at 1.08 V, and it makes the tuning gain
       negative.
   * - Varactor alone compensates
     - Fixed strong-inversion PMOS, 700 um a side, whose gate rises about 1.4 mV/K from a divider
       with an all-rhigh top leg
     - The coil's loss pulls the frequency down by about 57 ppm/C in the whole VCO.
   * - 1 nH coil halves
     - 1 nH from each tank node to the centre tap, Q 10
     - The specification's 1 nH coil, read as the published L1 = L2 = 1 nH.
   * - Single band
     - Two switched cap_cmim bits, four overlapping bands
     - Cover of 2.3 to 2.7 GHz at every corner.
   * - No damping
     - About 6 kohm across the tank, and about 1.3 kohm more in codes 0 and 1
     - Keeps the swing and device voltages inside their rows at the top of each band. Both were
       eased when the B devices' strips moved to VSS, to win back start-up amplitude.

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
27 C. The card at tt (M) holds amp0 to amp3 of 383, 341, 372 and 400 mV, ``vcm`` 0.624 V,
``isup`` 4.61 mA (the mean of 4.50 mA at codes 0 to 2 and 4.95 mA at code 3) and ``riref``
3.13 kohm.

.. image:: plots/model_tuning.png

.. image:: plots/model_temperature.png

The bench then runs the compiled model at every code and checks it against 16 transistor runs
that were not fitted: every code at VT 0.225, 0.475, 0.725 and 0.975 V at the corner's
temperature. The row ``model`` takes the largest error. At tt the errors lie between -0.143 % and
+0.211 % (code 1, VT 0.225 V). The model's own output gives 2.4131 GHz at the nominal setting, a
tuning gain of -253 MHz/V from VT 0.55 to 0.65 V, 2.1729 to 2.7621 GHz over the codes, and at
least 83.4 MHz between adjacent codes (M). Its tuning gain is a slope over 0.1 V of the fitted
quartic, so it differs from the ``pn`` bench's -285 MHz/V over 0.05 V of the transistors.

.. list-table:: Model frequency error against the extracted core (``model`` row, at most 0.5 %)
   :header-rows: 1

   * - Corner
     - Largest error, %
     - Run
   * - tt
     - 0.211 (code 1, VT 0.225 V, 27 C)
     - M
   * - ss_hot
     - 0.152 (code 1, VT 0.475 V, 105 C)
     - M
   * - ss_cold
     - 0.127 (code 1, VT 0.225 V, 0 C)
     - M
   * - ff_cold
     - 0.264 (code 1, VT 0.225 V, 0 C)
     - M
   * - ss_bcs, ff_wcs, ff_hot_low, ss_cold_high
     - 0.048, 0.198, 0.178, 0.036 (earlier core)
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
run: start-up at VT between 0.1 and 1.1 V other than the nominal setting's 0.6 V, supply ramps
between 1 ns and 1 us, the pushing at settings other than the nominal one (above the bias corner
it follows the tuning gain at the setting), and the start-up, swing and stress rows with a
reference current that drifts with temperature. The open items are listed in
``signoff/pending``.
