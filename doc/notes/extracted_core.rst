Extracted core
==============

These failures were met when the whole VCO was first simulated with the drawn pair, varactor,
bank and tail extracted (``signoff extract`` on each block's configuration, capacitance only).
Design runs used the whole VCO at tt with the powered start, eight points at a time.

Failure: the bands moved up by 7 % and the varactor lost a fifth of its span
-----------------------------------------------------------------------------

With the three tank blocks extracted at their schematic sizes, code 2 at VT 0.6 V ran at
2.643 GHz at tt against 2.471 GHz on the schematic, and the whole plan spanned 2.380 to
3.048 GHz. The varactor alone (``varactor_q`` bench, extracted, tt) spanned 0.528 pF a side
against 0.680 pF on its schematic, and the bank's capacitance a side fell from 2.709 to 2.514 pF,
which took its Q at tt under the 40 of its budget (36.9).

Cause: an extracted transistor runs with the kit's post-layout card (``pre_layout=0``), which
shortens the charge length (``dlq``) by 20 to 30 nm and the gate overlap (``lov``) by about
9 nm. The card leaves the gate's fringe to the extraction. Magic gives back only part of it: in
the varactor 0.39 fF a finger between the gate bars and the strips, a fixed capacitance at the
coupled node. A lone PMOS of 100 um at 2.5 GHz, gate swept from -1 to 1 V against its well,
spans 131 fF with the schematic card and 101 fF with the post-layout card at l = 0.2 um (89 and
59 fF at l = 0.16 um, 434 and 402 fF at l = 0.5 um). The varactor's span and every MOS
capacitance of the tank shrink by those shares.

Attempts (extracted netlists with the device widths and their fringe scaled, tt):

1. As drawn: 2.643 GHz at the nominal setting, span 2.380 to 3.048 GHz.
2. B devices 1.3 and A devices 1.5 times as wide, to give back the span, fixed PMOS 1.3 times,
   and 0.49 pF of cap_cmim across the tank: 2.194 GHz, far too low.
3. The same without the cap_cmim: 2.441 GHz, 2.204 to 2.763 GHz. TC 10.2, 14.5 and 9.5 ppm/C
   at VT 0.35, 0.6 and 0.85 V (code 2).
4. Fixed PMOS 1.15 times: 2.487 GHz, 2.239 to 2.830 GHz.

Fix: B devices 1300 um (5 rows of 104 fingers a side), A devices 300 um (5 rows of 24) and the
fixed PMOS 680 um (8 rows of 34), each redrawn. Longer devices would have lost less, but they
move the valley's edges, on which the tracking bias was designed. The redrawn core gives
2.224 to 2.802 GHz at tt with 76.6 MHz of overlap (``signoff sim signoff/snavel.toml tuning
--corner tt``, extracted), and the bank's Q at tt is 40.5 (``signoff run signoff/bank.toml``).

Failure: the extracted core slowed every transient
--------------------------------------------------

Magic writes a transistor for each finger: 1452 in the varactor and 724 in the bank, whose
schematics hold 30 and 33 devices. Fix: ``layout/merge.py`` folds the fingers of each device back
into one multi-finger device with the summed widths, areas and perimeters, which is how the kit's
model reads a device of ng fingers, and keeps every wiring capacitor. Each drawn cell's
``extracted`` key in ``signoff/snavel.toml`` names the merged netlist, and ``signoff run`` checks
that it matches the schematic and holds Magic's capacitance. Even merged, the wiring capacitors
tie more nodes together: a 30 ns powered run of the whole VCO with the merged varactor took
20.6 s against 14.3 s on the schematic, and the matrix factor time grew from 0.6 to 3.9 s, which
KLU halves (16.7 s). The transient decks use KLU; ``pn`` does not, since KLU breaks .noise. The
finger-by-finger netlist was not timed.

Failure: the phase-noise bench lost its resistor names
-------------------------------------------------------

The ``pn`` bench checked the varactor's bias resistors against 4kTR by their schematic names.
The drawn varactor folds the long ones into pieces, which Magic names by place. Fix: the bench
writes every generator of the tuning-variable noise run, and the measurement groups the
varactor's resistors by their place in the open-loop copy. ``layout/merge.py`` gives each
device that matches one schematic device by model and nets its schematic name, so ``XRC`` keeps
its 4kTR check.
