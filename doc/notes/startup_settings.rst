Start-up away from the nominal setting
======================================

A PLL powers the VCO up at whatever code and VT its state holds, so the ``startup_settings``
bench starts the whole VCO from the same 1 ns supply step as ``startup`` at every code with VT
0.1 V and 1.1 V. Its post gives the smallest buffer peak from 50 ns over the eight runs
(``vbuf_min_mv``) and the latest time from which every cycle holds 200 mV (``t_start_max_ns``).
A run that never holds 200 mV gives no start-up time, and the bench then fails both rows.

The post also reads how the oscillation grows. It fits the logarithm of the tank's per-cycle
envelope (half the peak-to-peak of each cycle of TP - TN) between 2 and 40 mV against time and
gives the largest time constant over the eight runs (``tau_env_max_ns``). It finds the moment
at which PC falls below 10 % of VDD and gives the latest one (``pc_off_max_ns``), the smallest
seed, which is half the tank's peak-to-peak over the 0.5 ns from then (``seed_min_mv``), and
the largest distance of the coupled nodes' mean from the divider's settled level at that moment
(``precharge_error_max_mv``). No row judges these four figures. A run whose envelope never
grows through the fit's range gives none of them, and the log says why.

First results
-------------

Each figure below is from ``signoff sim signoff/snavel.toml startup_settings --corner CORNER
--samples 0`` at tt, ss_hot, ss_cold and ff_cold, and from ``signoff sim benches/crossings.toml
startup_settings --corner CORNER --samples 0`` at the four crossings, all on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest peak, mV (setting)
     - Latest start, ns (setting)
   * - tt
     - 276.0 (code 1, VT 1.1 V)
     - 25.7 (code 1, VT 1.1 V)
   * - ss_hot
     - 220.3 (code 1, VT 1.1 V)
     - 43.6 (code 3, VT 1.1 V)
   * - ss_cold
     - 312.9 (code 1, VT 1.1 V)
     - 28.2 (code 3, VT 1.1 V)
   * - ff_cold
     - 289.7 (code 1, VT 1.1 V)
     - 21.6 (code 1, VT 1.1 V)
   * - ss_bcs
     - 283.2 (code 1, VT 1.1 V)
     - 23.1 (code 1, VT 1.1 V)
   * - ff_wcs
     - 272.8 (code 1, VT 1.1 V)
     - 28.5 (code 3, VT 1.1 V)
   * - ff_hot_low
     - 197.3 (code 1, VT 1.1 V), failed
     - none, code 1 at VT 1.1 V never holds 200 mV
   * - ss_cold_high
     - 315.0 (code 1, VT 1.1 V)
     - 24.7 (code 3, VT 1.1 V)

Failure at fast devices, 1.08 V and 105 C
-----------------------------------------

At ff_hot_low (res and cap bcs) code 1 with VT 1.1 V settles at 197.3 mV at the buffer, 2.7 mV
under the row, and the other seven settings hold 200 mV by 35.3 ns at the latest.

Failure on the schematic at ss_hot
----------------------------------

The specification's mismatch row names schematic transistors, and ``make mc`` runs there. At
ss_hot the schematic starts late at VT 1.1 V (``signoff sim signoff/snavel.toml
startup_settings --corner ss_hot --samples 0 --schematic``):

.. list-table::
   :header-rows: 1

   * - Setting
     - Buffer peak at 70 ns, mV
     - Holds 200 mV from, ns
   * - code 0, VT 1.1 V
     - 216.5
     - 42.3
   * - code 1, VT 1.1 V
     - 182.3
     - never
   * - code 2, VT 1.1 V
     - 217.8
     - 46.7
   * - code 3, VT 1.1 V
     - 185.7, still growing (38.4 at 50 ns)
     - never

The amplitude still moves after 40 ns at these settings, so VT moves by 0.55 to 0.76 mV in the
window and the bench gives no figure. At VT 0.1 V every code holds 200 mV, by 41.2 ns at the
latest (code 3). A four-sample run of ``make mc`` at its default setting, code 1 with VT 1.1 V
(``make mc MC_SAMPLES=4``, schematic), gave no value for any sample: VT moved by 0.68 mV in the
window, and the buffer's smallest peak there was 119 to 155 mV against the mismatch row's
180 mV.

Cause
-----

Three losses add up at code 1 with VT 1.1 V, the weakest setting at every corner. Over the
eight corners of the first table:

- VT 1.1 V gives 35 to 65 mV less than VT 0.1 V at the same code. It is the low end of each band,
  where the coil's parallel resistance, which grows as f^2, is smallest.
- Bit 0 on takes 24 to 55 mV off at the same VT and bit 1, through the loss of its on switch.
- Bit 1 off keeps the bank's 0.7 kohm damping across the tank. Bit 1 on removes it but adds two
  units through its own switch, and gains up to 97 mV (ff_cold), though nothing at ss_hot.

Code 1 is the only code that has bit 0 on and bit 1 off. At ff_hot_low the supply is at 1.08 V
and the coil's loss is about 23 % above its 27 C value, so this setting ends 2.7 mV short. The
schematic oscillates about 6 % lower than the extracted core, so its coil's parallel resistance
and its loop gain are lower at each setting, and the low end of VT starts slowest there. These
contributions were read from the bench's runs and were not separated by runs of their own.

Fix
---

The varactor was then redrawn to remove the fold of the bands at the bottom of VT, with the B
devices' strips on VSS (``doc/notes/tuning_fold.rst``), which took about 6.5 % of amplitude at
every setting. The bank's damping was eased with it: the resistors in series with the bit-1
PMOS went from about 0.7 to 1.3 kohm and the resistor across the tank from 4 to 6 kohm. The
largest single-ended swing is then 275.8 mV (ss_cold) against the row's 300 mV.

With the redrawn core and the common node fed through 130 ohm (``signoff run signoff/snavel.toml``
and ``signoff run signoff/crossings.toml`` in ``make test``, and ``make crossings`` for
ss_cold_high, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest peak, mV (setting)
     - Latest start, ns (setting)
   * - tt
     - 305.2 (code 3, VT 1.1 V)
     - 26.1 (code 3, VT 1.1 V)
   * - ss_hot
     - no figure, see below
     - no figure, see below
   * - ss_cold
     - 322.0 (code 3, VT 1.1 V)
     - 29.4 (code 3, VT 1.1 V)
   * - ff_cold
     - 336.6 (code 1, VT 1.1 V)
     - 20.9 (code 3, VT 1.1 V)
   * - ss_bcs
     - 316.2 (code 1, VT 1.1 V)
     - 23.1 (code 3, VT 1.1 V)
   * - ff_wcs
     - 292.1 (code 3, VT 1.1 V)
     - 29.2 (code 3, VT 1.1 V)
   * - ff_hot_low
     - 230.0 (code 3, VT 1.1 V)
     - 36.1 (code 3, VT 1.1 V)
   * - ss_cold_high
     - 334.9 (code 3, VT 1.1 V)
     - 25.4 (code 3, VT 1.1 V)

At ss_hot seven settings hold 200 mV by 39.1 ns with at least 237.0 mV. Code 3 with VT 1.1 V
holds 200 mV from 48.0 ns with a smallest peak of 208.0 mV, but VT still moves 0.538 mV in the
window, over the bench's 0.5 mV, so the bench gives no figure there. VT is pulled 271 mV down by
the supply step and the precharge, recovers with a time constant of about 4 ns, and is pulled
again by about 0.6 mV while the late oscillation builds, inside the window. Easing the tank's
damping further did not bring it under 0.5 mV (0.566 mV at 7.9 kohm, 0.517 mV with the resistor
taken away, and 0.538 mV with the common node fed through 130 instead of 400 ohm), so this
setting needs a faster start, which the next section gives.

``make mc`` then ran at code 3 with VT 1.1 V, and on the schematic none of its 200 samples gave a
value: the buffer's smallest peak from 50 ns was 52 to 144 mV and VT moved by 0.53 to 0.69 mV in
the window. The schematic runs lower than the extracted core (2.353 against 2.394 GHz at the
nominal setting at ss_hot) and starts later.

Start-up within the PLL's budgets
---------------------------------

The architecture document ("Snavel architecture", section "Revision for the PLL", subsection
"Start-up at every setting") sets budgets for the envelope time constant, the seed, the
precharge pulse, the amplitude and the start-up time at every setting. The design below meets
all of them except the envelope time constant at VT 1.1 V, which stays open.

Cause
~~~~~

Rerun with PC and the tank saved (scratch copies of ``signoff sim signoff/snavel.toml startup
--corner ss_hot --samples 0 --at bit0=0,1 --at bit1=0,1 --at vtune=0.1,1.1``, extracted), the core
before these changes gave the following at ss_hot. PC was driven by one inverter from its slow RC
node, so it took 5.8 ns to fall from 90 to 10 % of VDD, which it reached at 18.15 ns. While it fell,
the switches damped the tank and the kick from PC to QP was spread over several periods, so the tank
held only 0.007 to 0.033 mV when PC had fallen. The envelope then grew with time constants of 1.31,
1.75, 1.88 and 2.50 ns at codes 0 to 3 with VT 1.1 V (0.88, 1.16, 1.28 and 1.65 ns at VT 0.1 V), and
code 3 with VT 1.1 V held 200 mV only from 48.0 ns.

A small-signal analysis of the closed loop (an AC run of the whole core at its operating point
with a current injected across the tank, in which the real part of the admittance at resonance
is the net conductance) gives the same time constants within 3 %. At code 2 with VT 1.1 V the
pair's negative conductance exceeds all the losses by only 2.66 mS, while 1.6 ns needs 3.06 mS.
The coil alone takes about 4.9 mS at 105 C, and each loss that can be removed is small: the
bank's 6 kohm across the tank gives 0.15 mS, the bit-1 switch 0.23 mS and the precharge
switches, off, 0.04 mS.

Fix
~~~

The tail keeps its 2.5 mA at the nominal setting and at code 1, where the TC rows are taken.

- PC now passes through three inverters. The first keeps the 60 % threshold on the RC node,
  and the last, with a 24 um NMOS, discharges the 0.6 pF of switch and footer gates in 0.23 ns
  (90 to 10 % at ss_hot), so the 22 fF kick reaches the tank as one step. The RC node's
  capacitor went from 17 to 15 um a side, so PC falls earlier.
- The replica's bottom leg is 5 % longer (21 um). The switches' channel charge, which a sharp
  edge shares out between both sides, pulls the coupled nodes down by about 2 mV as PC falls,
  so they now sit 0.2 to 2.6 mV over the bias before it at ss_hot.
- At code 3 both bits switch a branch of 8 mirror units into the tail through two 80 um NMOS
  switches in the branch's source. The units share the tail's cascode (see below). The tail
  then carries 2.950 to 2.986 mA at code 3 and 2.508 to 2.532 mA at code 2 (the ``tail_iout``
  deck at tt, ss_hot and ff_cold, extracted, rerun with both bits high for code 3). The swing
  row bounds the branch, since code 3 with VT 0.1 V then swings 280.4 mV a side at ff_cold
  (``signoff sim signoff/snavel.toml swing --corner ff_cold --samples 0``, extracted).

The branch first had a cascode of its own, 4 units on S. That put about 20 fF more on the tail
node (the cascode's drain and the wiring to it), and the TC at ff_wcs, taken at code 1 where the
branch is off, went from 39.2 to 40.7 ppm/C over the row's 40 (``signoff sim
benches/crossings.toml tc --corner ff_wcs --at vdd=1.2 --samples 0``, extracted). Scratch copies
of the project separated the causes: the new varactor alone gave 39.5 ppm/C, the new tail alone
40.4 ppm/C, and the old core with 25 fF more on S 40.5 ppm/C. With the units on the cascode's
source T, S has the wiring it had before, and the TC at ff_wcs is 39.7 ppm/C.

Results
~~~~~~~

Each figure below is from ``signoff sim signoff/snavel.toml startup_settings --corner CORNERS
--samples 0 -j 3`` (``--corner ss_hot`` alone, and ``tt,ss_cold,ff_cold``) and ``signoff sim
benches/crossings.toml startup_settings --corner ss_bcs,ff_wcs,ff_hot_low,ss_cold_high --samples
0 -j 3``, extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest peak, mV (setting)
     - Latest start, ns (setting)
     - Largest envelope time constant, ns (setting)
     - Smallest seed, mV
     - PC below 10 %, ns
     - Coupled nodes from bias, mV
   * - tt
     - 309.1 (code 1, VT 1.1 V)
     - 16.2 (code 1, VT 1.1 V)
     - 1.30 (code 2, VT 1.1 V)
     - 3.60
     - 10.15
     - 4.43
   * - ss_hot
     - 237.6 (code 1, VT 1.1 V)
     - 23.6 (code 2, VT 1.1 V)
     - 2.17 (code 2, VT 1.1 V)
     - 2.29
     - 12.37
     - 1.69
   * - ss_cold
     - 338.8 (code 1, VT 1.1 V)
     - 17.3 (code 2, VT 1.1 V)
     - 1.04 (code 2, VT 1.1 V)
     - 2.96
     - 12.24
     - 1.17
   * - ff_cold
     - 337.3 (code 1, VT 1.1 V)
     - 13.5 (code 1, VT 1.1 V)
     - 1.18 (code 1, VT 1.1 V)
     - 4.11
     - 8.42
     - 3.05
   * - ss_bcs
     - 317.0 (code 1, VT 1.1 V)
     - 14.3 (code 1, VT 1.1 V)
     - 1.29 (code 1, VT 1.1 V)
     - 3.25
     - 8.42
     - 4.54
   * - ff_wcs
     - 305.9 (code 1, VT 1.1 V)
     - 18.1 (code 2, VT 1.1 V)
     - 1.30 (code 2, VT 1.1 V)
     - 3.85
     - 12.13
     - 3.97
   * - ff_hot_low
     - 233.7 (code 1, VT 1.1 V)
     - 21.1 (code 1, VT 1.1 V)
     - 2.49 (code 1, VT 1.1 V)
     - 2.37
     - 8.94
     - 5.74
   * - ss_cold_high
     - 346.6 (code 1, VT 1.1 V)
     - 16.2 (code 2, VT 1.1 V)
     - 1.05 (code 2, VT 1.1 V)
     - 4.71
     - 11.63
     - 2.39

At ss_hot every setting grows from at least 2.29 mV at 12.37 ns and holds 200 mV by 23.6 ns,
against 48.0 ns before. ``make mc MC_JOBS=3`` at the weakest setting, code 1 with VT 1.1 V, gave
213.21 to 220.64 mV for all 200 schematic samples at ss_hot on this core. After the band plan for
the pump window (A devices at 0.2 um, the coupled nodes' bias resistors halved, dump switches at
10 um) ``make mc MC_JOBS=5`` gives no value for any sample (``doc/mc_ss_hot.txt``): the frequency
still moves by 27 to 28 ppm between the halves of the 50 to 70 ns window, against the routine's
20 ppm. The cause was not run down; the schematic's coupled nodes start about 6 mV from their
bias after PC at ss_hot, and the halved bias resistors change how that error settles. On the schematic (``signoff sim signoff/snavel.toml startup_settings
--corner ss_hot,tt,ss_cold,ff_cold --schematic --samples 0 -j 3``) the latest start is 26.4 ns
at ss_hot (code 2, VT 1.1 V), 17.0, 18.0 and 14.3 ns at tt, ss_cold and ff_cold, and the
smallest peak 217.1 mV at ss_hot (code 1, VT 1.1 V).

The coupled nodes' error is largest at VT 1.1 V and at the fast corners, where it reaches 5.7
mV at ff_hot_low. The replica's trim centres it at ss_hot, where the budget applies. On the
schematic the divider had no contact resistance in its ten rsil segments and sat 7 mV lower,
so the error there was 5.9 mV at ss_hot and up to 18.6 mV at ff_cold. Neither moves VT or the
coupled nodes in the measurement window by more than the bench allows.

That error relaxes through the bias resistors over microseconds, so on the schematic the
frequency still moved in the start-up window: 10.0 ppm between the window's halves at the
nominal setting at ss_hot, and up to 20.2 ppm over the 30 mismatch samples, where one sample
(sample 6) passed the routine's 20 ppm and the mismatch row on the schematic gave no value in
``make test``. The schematic now writes the divider's bottom leg as its ten drawn segments, and
the nominal setting at ss_hot moves 2.2 ppm (``signoff sim signoff/snavel.toml startup
--corner ss_hot --schematic --samples 0``). ``make mc`` was not run again after this change.

Open: the envelope time constant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget of 1.6 ns at every code with VT 1.1 V at ss_hot is missed at codes 1, 2 and 3. As
drawn, the figure is 2.17 ns at code 2, with 2.01 ns at code 1 and 2.09 ns at code 3. Part of
the rise over the older figures comes from the fit's timing. It now starts when PC falls at
12.4 ns, before the mirror has its full current. IREF alone charges the tail's and the buffer
sinks' gates, about 5 pF to 0.6 V, which takes about 12 ns. In a scratch run with the PC chain
but without the code-3 branch, the supply current at code 2 with VT 1.1 V was 4.00 mA at 13 ns
and 4.33 mA from 24 ns, and code 3 grew with 3.2 ns over the first cycle after PC and 2.6 ns
from 20 ns. Even with the tail settled, the AC runs above leave code 2 at 1.85 ns.
The attempts, each at ss_hot with VT 1.1 V on the extracted core:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 1, ns
     - Code 2, ns
     - Code 3, ns
     - Run
   * - Before (late PC)
     - 1.75
     - 1.88
     - 2.50
     - scratch copies of the ``startup`` sweep above
   * - Code-3 branch and the PC chain, as drawn
     - 2.01
     - 2.17
     - 2.09
     - ``signoff sim signoff/snavel.toml startup_settings --corner ss_hot --samples 0``
   * - Bank's 6 kohm removed (late PC)
     - 1.65
     - 1.78
     - 2.34
     - scratch copies of the ``startup`` sweep, netlist edited
   * - Bit-1 switch twice as wide (late PC)
     - not run
     - 1.80
     - 2.39
     - same
   * - Pair of 250 and 300 um a device (late PC)
     - 1.35 (300 um)
     - 1.61 and 1.45
     - 2.07 and 1.81
     - same

Code 2 cannot take more tail current, and its losses leave too little to remove, so the pair's
gm for each mA is the lever that remains. A wider pair was not drawn. At 300 um it adds about
0.15 pF a side, which moves every band down by 1.5 to 2.4 %, and AC runs of the closed loop
show that the bank's fixed PMOS would have to shrink from 720 um to below 640 um a side to
restore the bands. That PMOS carries the coil's share of the temperature compensation, and the
TC at the ff_wcs crossing (39.2 ppm/C, falling with heat) has no room for a smaller share. A
doubled bit-1 switch moves codes 0 and 1 down by 0.6 % through its off capacitance, and the
bank's 6 kohm sets the amplitude of code 1, at which the TC rows are taken. A wider pair with
a fixed PMOS that gives more capacitance drift for each um is the next step.
