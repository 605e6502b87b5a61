Band plan for the pump window
=============================

A band holds a channel when some VT inside the charge pump's window (VT 0.2 V to VDD less
0.18 V, at most 1.1 V) gives that frequency at every temperature from 0 to 105 C. The ``hold``
bench reports the smallest overlap of adjacent hold ranges and the ends of their union, at each
corner's own supply. A band search needs 15 MHz of overlap at the specification's corners and
10 MHz at the crossings, and the union must reach 2.295 and 2.705 GHz everywhere.

The 1.08 V corners bind. There the window ends at VT 0.9 V, below the steep top of each band,
and its first 0.1 V tunes only 4 to 7 MHz. The 1.2 V and 1.32 V corners overlap by 48 MHz or
more. The union's ends bind at the passive crossings instead: the top at ff with the largest
cap_cmim (ff_wcs) and the bottom at ss with the smallest (ss_bcs).

Design
------

The varactor's A devices (gate on the coupled node, well on the common node) are 0.2 um long,
as the B devices are, instead of 0.16 um. The fixed PMOS of the bank is 700 um a side (8 rows
of 35 fingers) instead of 720 um, which puts back the top of the bands. The bank's steps are
unchanged.

The longer A devices gain span in two ways. The kit's post-layout card shortens every
transistor's charge length by 20 to 30 nm, which takes a third of the span of a 0.16 um device
and a fifth of a 0.2 um one (see the design note "Extracted core"). The longer device's
inversion edge also lies a little lower in VT, inside the window. At ss on 1.08 V each band
gains about 20 MHz inside the window, while its minimum capacitance, and so the top of code 0,
moves by only 10 MHz.

Results
-------

Each figure comes from ``signoff sim benches/crossings.toml hold --corner CORNER --samples 0``
on the extracted core (pair, varactor, bank and tail extracted, coil and buffer schematic).
ss_hot and ss_cold share process, supply, resistors and capacitors, and the bench sets its own
temperatures, so the ss_hot run stands for both. The top of the window is VDD less 0.18 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window top, V
     - Hold overlap, MHz
     - Lowest, GHz
     - Highest, GHz
   * - tt
     - 1.02
     - 70.77
     - 2.1922
     - 2.7509
   * - ss_hot, ss_cold
     - 0.90
     - 24.89
     - 2.1956
     - 2.7562
   * - ff_cold
     - 1.10
     - 96.18
     - 2.2140
     - 2.7539
   * - ss_bcs
     - 1.02
     - 67.56
     - 2.2575
     - 2.7785
   * - ff_wcs
     - 1.02
     - 68.90
     - 2.1410
     - 2.7257
   * - ff_hot_low
     - 0.90
     - 45.65
     - 2.2646
     - 2.7562
   * - ss_cold_high
     - 1.10
     - 79.84
     - 2.1396
     - 2.7441

The smallest overlap is always that of codes 3 and 2, and every budget is met: at least 15 MHz at
tt, ss_hot, ss_cold and ff_cold, at least 10 MHz at the crossings, and a union from at most
2.295 to at least 2.705 GHz. The union's tightest end is the top at ff_wcs, 20.7 MHz over 2.705
GHz, and its bottom at ss_bcs lies 37.5 MHz under 2.295 GHz.

Before the change the hold runs gave 4.4 MHz at ss on 1.08 V (codes 2/1), and the union
reached 2.2660 GHz at ss_bcs and 2.7215 GHz at ff_wcs (runs at 0 and 105 C as in the attempts
below).

Attempts
--------

Each attempt below was a set of powered runs of the hold bench's settings at 0 and 105 C only
(every code at VT 0.2 V and the window's top, as in the ``hold`` bench), on the extracted core
with the named devices edited in its netlist, at ss_hot on its own supply (1.08 V). On the landed
core these runs gave overlaps of 10.78, 4.44 and 4.90 MHz (codes 1/0, 2/1 and 3/2), the same
worst figure as the hold bench.

1. A devices 1.3 times as wide (390 um): 20.67, 13.25 and 12.55 MHz, with the top of code 0 down
   by 18 MHz. The A devices' depletion capacitance grows with their width and most of it lands
   at the window's bottom, so width buys little overlap for the top it costs.
2. A devices 1.6 times as wide (480 um): 29.86, 21.49 and 19.74 MHz, the top down by 36 MHz.
   With the fixed PMOS at 0.9 times (648 um) the top rose by 48 MHz and the overlaps held
   (30.61, 21.20 and 19.52 MHz). The wider rows do not fit between the axis and the coupled
   nodes' bias resistors.
3. A devices at 0.2 um and 300 um: 36.93, 27.38 and 24.78 MHz, the top down by 10 MHz. At
   0.18 um with the fixed PMOS at 700 um the overlaps were 23.79, 16.27 and 15.15 MHz, too close
   to the 15 MHz budget. 0.2 um and 300 um were taken, with the fixed PMOS at 700 um.

The change costs TC at the ff_wcs crossing, because the longer A devices raise the tuning gain
in the band's middle, where the coupled nodes' tracking error acts (see the design note "TC at
the passive crossings").

As signed off
-------------

The dump switches of the varactor's precharge were then cut from 40 to 10 um (design note "TC at
the passive crossings"). With that change ``make test`` on a clean clone (``signoff run
signoff/snavel.toml``, extracted core) gives a hold overlap of 28.2 MHz at ss_hot (ss_cold repeats
its runs), 97.8 MHz at most over tt and ff_cold, a lowest hold frequency of 2.2209 GHz at worst
(ff_cold) and a highest of 2.7577 GHz at worst (tt). ``make hold`` (record ``doc/hold.txt``)
gives at the crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Window top, V
     - Hold overlap, MHz
     - Lowest, GHz
     - Highest, GHz
   * - ss_bcs
     - 1.02
     - 72.0
     - 2.2641
     - 2.7852
   * - ff_wcs
     - 1.02
     - 72.1
     - 2.1462
     - 2.7333
   * - ff_hot_low
     - 0.90
     - 46.9
     - 2.2708
     - 2.7625
   * - ss_cold_high
     - 1.10
     - 83.1
     - 2.1451
     - 2.7510

A bias that follows the supply
------------------------------

The other route, tuning edges that move down with the supply, was also built and drawn on a
branch of its own. The coupled nodes were biased a PMOS and an NMOS gate drop below VDD (a PMOS
diode on an rsil load, then an NMOS follower on an rppd load), which follows 0.52 of a supply
change and rises 0.88 mV/K at tt. On the extracted core with the old varactor and bank
(``signoff sim signoff/snavel.toml hold``) it gave 25.1 MHz at ss on 1.08 V and 16.6 MHz at
ff_wcs, and the TC at 2.5 GHz was 6.5, 10.1 and 11.1 ppm/C at tt, ss_hot and ff_cold and
29.3 ppm/C at ff_wcs. It was not taken, because its level spreads 0.106 to 0.259 V over the
MOS and resistor corners against 0.158 to 0.193 V for the divider, which puts the coupled nodes
near 0.05 V at ss, 1.08 V, 0 C, because its DC pushing rises from +9 to +110 MHz/V, and because
the varactor cell grows by 17 %. The sizing route above meets the hold budgets with the divider
kept.
