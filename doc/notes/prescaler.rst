Prescaler
=========

The prescaler (``circuits/prescaler.sp``) divides the buffer's output by 4 for the PLL's ``/M``
counter. Two CML master-slave divide-by-2 stages with rppd loads are followed by a mirror-loaded
pair and two inverters that give DIV4 rail to rail. It runs from its own pin VDDP and biases
itself from it: a 12 kohm rppd feeds a diode of 2 um, 50 uA at 1.2 V, and every tail mirrors that
diode. The buffer reaches the first stage's tails through 220 fF of cap_cmim and 10 kohm bias
resistors, and the first stage reaches the second's tails the same way through 100 fF and
20 kohm.

Each latch has two tails, one under its track pair and one under its hold pair, and the clock
drives the tails' gates. The stack is then two devices high.

==============  ============  ==================  ======================
Stage           Tail at rest  Load                Free-running output
==============  ============  ==================  ======================
first           75 uA         about 3.6 kohm      1.20 to 1.50 GHz
second          37 uA         about 7 kohm        (follows the first)
converter       100 uA        PMOS mirror         
==============  ============  ==================  ======================

The free-running output of the first stage is 1.37 GHz at tt, 1.22 GHz at ss_hot, 1.20 GHz at
ss_cold and 1.50 GHz at ff_cold (design runs of the prescaler alone with no input), so its best
sensitivity falls between 2.4 and 3.0 GHz, inside the input range of 2.05 to 2.9 GHz.

First cut and its failures
--------------------------

The first plan was the usual three-high stack, a tail under a clock pair under the track and hold
pairs. At ss_cold a 4 um sg13_lv NMOS needs 0.69 V of gate drive at 100 uA (design run, VDS
0.6 V), and body effect adds to it in the stack. Tail, clock pair, data pair and half the swing
need about 1.02 V at the slowest corner against 1.08 V, and the second stage's clock, taken from
the first stage's outputs near VDDP less 0.15 V, would sit about 0.2 V above the gate level that
its clock pair needs. The clock was therefore moved onto split tails, which leaves two devices
in the stack, and the second stage is AC-coupled like the first.

The first cut with split tails had 0.15 mA tails and 1 kohm loads. Its latches did not
regenerate: started apart, they decayed back to balance, and DIV4 stayed low. With loads of
1.8 kohm the first stage oscillated on its own at 3.48 GHz and ignored a 100 mV input at
2.9 GHz, dividing by 1.66 on average. Halving the tails (75 uA) and doubling the loads
(3.6 kohm) brought the free-running output to 2.06 GHz at tt but the latch no longer regenerated
at ss_hot. The hold pair was then made twice as wide as the track pair (8 um against 4 um),
which both raises its gain and loads the outputs, and gives the free-running outputs in the
table above. The converter's first inverter was widened from 2:1 to 3:1 (PMOS to NMOS), which
moved DIV4's duty from 52.4 to 54.1 % down to 50.8 to 51.9 %.

In simulation a latch can sit balanced forever, since nothing breaks its symmetry. Every bench
that carries the prescaler therefore starts each master latch apart with an ``.ic``, as noise
would in silicon. The coupling networks settle with about 2.5 ns after the start, which reads
as 500 to 670 ppm of frequency error in a window that opens at 10 ns; the windows of the
``prescaler`` bench open at 16 ns.

Bench and figures
-----------------

The ``prescaler`` bench (``benches/prescaler.py``) runs the whole VCO with the prescaler at code
0 with VT 0.1 V and code 3 with VT 1.1 V (the top and bottom of the VCO's range), and the
prescaler alone from a source with the buffer's output impedance (100 ohm at 0.62 V, from an
``.ac`` of the buffer at tt) at 2.05 and 2.9 GHz with 100 mV, half the buffer's smallest output.
DIV4 drives the kit's ``sg13g2_dfrbp_1`` on its own supply, standing for the counter's first
flop. The smallest input that divides at 2.9 GHz is searched in two rounds of four amplitudes,
the first spaced evenly in log from 12.6 to 200 mV, the second inside the bracket that the first
leaves, which ends a ratio of about 1.26 wide. A run divides when every period of DIV4 holds exactly four input cycles and
four times its frequency is within 1000 ppm of the input's. The prescaler is simulated from its
schematic, the VCO from its extraction.

The figures are from the ``prescaler`` bench in ``make test`` on a clean clone (``signoff run
signoff/snavel.toml``, prescaler schematic, VCO extracted with the drawn buffer).

=======  ==========  ==========  ======  ===========  ===========
Corner   Error, ppm  Smallest    Power   Duty, %      Slowest
                     input, mV   mW                   edge, ps
=======  ==========  ==========  ======  ===========  ===========
tt       34.1        15.8        0.989   51.3 - 51.9  32.6
ss_hot   111.3       63.2        0.569   51.2 - 51.9  48.8
ss_cold  105.2       50.2        0.623   50.8 - 51.6  45.1
ff_cold  5.6         6.3         1.529   51.1 - 51.7  24.8
=======  ==========  ==========  ======  ===========  ===========

At the crossings (``signoff sim benches/crossings.toml prescaler --corner CORNER --samples 0``,
run once outside ``make crossings``) the prescaler divided with an error of at most 88.9 ppm
(ff_wcs), needs 7.9, 31.6, 6.3 and 25.1 mV at 2.9 GHz, draws 0.83 to 1.17 mW and gives a duty
of 51.0 to 52.2 % with edges of at most 35.4 ps, at ss_bcs, ff_wcs, ff_hot_low and ss_cold_high.

The sensitivity curve against frequency at tt, ss_hot and ff_cold is recorded by ``make
prescaler-sense`` in ``doc/prescaler_sense.txt`` and plotted in the datasheet.

The ``startup`` bench also carries the whole prescaler, without the flop, and prints the error of
the division from 50 to 70 ns (``div_ratio_err_ppm``, 0.06 ppm at tt and 1.20 ppm at ss_hot in ``make test``) and
VDDP's power.
