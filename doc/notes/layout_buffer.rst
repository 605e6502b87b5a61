Buffer layout
=============

The buffer is drawn as two halves mirrored about the vertical axis, with the P side (XMFP, XMSP,
INP, OUTP) on the left and the N side on the right. Each follower stands over the centre of its own
sink, so the two followers have the same orientation, the same distance from the axis and the same
surroundings, and so do the two sinks.

Each sink is one row of 12 fingers of 8 um by 0.96 um, the tail's unit, with a dummy finger on its
own diffusion at each end. The two rows stand side by side along the bottom edge. Their inner dummies
are tied to a tap column on the axis and their outer dummies to tap columns at the sides. The sources
run down in Metal1 to a tap row and a VSS strap along the bottom edge, and the drains rise to a
Metal2 bar over each row. The gate bar of each row is reached at the gap nearest the axis only, and a
Metal3 run joins the two gate bars across the axis to the VB port.

Each follower sits in its own isolbox, the kit's PCell at 12 um by 12 um as in the schematic, with
its contact ring. The follower is one row of 8 fingers of 5 um by 0.13 um in the middle of the
isolated p-well, with a dummy finger at each end. A p+ tap ring inside the well joins the p-well,
the source bar and the dummies, so the follower's bulk is on its own source (OUTP, OUTN). The source
bar and the tap ring drop in Metal2 onto the sink's drain bar below. The gates are joined in Metal3
and leave on the outer side of each half for the top edge. The drains rise in Metal2 to a VDD strap
along the top, which also takes both n-well rings through a Via1 row on each ring's top side.

=====  ======  ==============================================
Port   Layer   Place
=====  ======  ==============================================
INP    Metal3  top edge, left
INN    Metal3  top edge, right
OUTP   Metal2  drop from the P follower to the P sink
OUTN   Metal2  drop from the N follower to the N sink
VB     Metal3  run across the axis over the sink gates
VDD    Metal2  strap over both isolboxes
VSS    Metal2  strap along the bottom edge
=====  ======  ==============================================

Isolated wells
--------------

The tap ring stands 0.6 um inside the p-well. The PCell draws its nBuLay 0.65 um outside the
p-well, and the nBuLay must enclose every active in the isolated p-well by 1.24 um (nmosi.b). The
first build put the ring 0.5 um inside and failed that rule. It also failed CntB.a1, CntB.b2 and
Cnt.b, because the contacts of the tap columns overlapped those of the tap row, so the columns'
contacts now stop above the row. DRC passed after these two changes.

Magic has no isolbox device, so ``signoff extract`` refuses the buffer and asks for the project's
own netlist. ``layout/extract.py`` extracts the flattened layout with Magic, which keeps each
isolated p-well as a net of its own (the followers' bulk comes out on OUTP and OUTN), and adds the
schematic's two isolbox instances, so that their junctions to VDD and to the substrate are
simulated. ``make extract`` runs it and ``layout/merge.py`` folds the 50 devices back into 9.
Magic extracts the layout flattened, since the hierarchical extraction put the followers' bulk on
VSS.

LVS is open. signoff sends a cell with an isolbox to the kit's KLayout deck, and then stops on its
own schematic reader with "in the schematic, XIBP uses isolbox, which is neither a defined
subcircuit nor a device of the kit" (and the same for XIBN). The kit's deck, run alone on the
layout, extracts both followers, both sinks and both isolboxes (a=144p, p=48u, which is 12 um by
12 um) on the schematic's nets, except that each isolbox's nBuLay terminal is a net of its own,
because the deck connects nBuLay to no other layer. The row stands in ``signoff/pending``.

Extracted capacitance
---------------------

The schematic carried 10 fF on each output (XCWP, XCWN), an estimate for about 50 um of route to the
divider, and nothing on the inputs beyond the followers' own gate capacitance. Both estimates are
removed. The extraction gives the following wiring capacitance, the same on both sides.

==========  ========  ===============================================================
Net         Wiring    Split
==========  ========  ===============================================================
INP, INN    4.6 fF    2.0 fF to VDD, 2.0 fF to OUTP, 0.7 fF to VSS
OUTP, OUTN  19.7 fF   8.0 fF to VDD, 5.5 fF to VB, 4.2 fF to VSS, 2.0 fF to INP
==========  ========  ===============================================================

The tank sees 4.6 fF more a side, of which the 2.0 fF to the output is mostly bootstrapped by the
follower. Most of the output's load lies inside the devices: the follower's interleaved source and
drain strips give the 8.0 fF to VDD, and the sink's drain strips crossing its gate bar give the
5.5 fF to VB. Taking VB at one gap instead of all six took only 0.9 fF off. The route from the
buffer to the divider is not part of this cell, so it is in no netlist until the level above is
drawn.

Gain
----

The ``buffer_gain`` testbench drives INP and INN at the tank's common mode (VDD, the coil's centre
tap) with a differential AC source, loads OUTP and OUTN with the prescaler's first stage
(``prescaler_front`` of ``circuits/prescaler.sp``) and biases VB from the tail's diode, three 12-unit devices in series fed
by 250 uA. It prints the differential gain at 2.9 GHz and each follower's DC current, which is half
of the buffer's supply current since the two are matched.

=======  ===============  ================  ============
Corner   Gain, extracted  Gain, schematic   Follower
=======  ===============  ================  ============
tt       0.836            0.848             0.82 mA
ss_hot   0.809            0.824             0.77 mA
ff_cold  0.849            0.860             0.87 mA
=======  ===============  ================  ============

The schematic column has no wire loads. These figures were taken into the divider input pair that
loaded the buffer before the prescaler was built. Into the prescaler's first stage, whose two
inputs each drive two 3 um tails, the extracted buffer gives 0.847, 0.820 and 0.860 at tt, ss_hot
and ff_cold (``signoff run signoff/buffer.toml`` in ``make test``). The row asks for at least 0.75, so the buffer loses at most
2.5 dB of the tank's swing on its way to the divider.

``signoff run signoff/buffer.toml`` gives an area of 1102 um^2 (``buffer.area_um2``) and 80.5 fF of
wiring capacitance (``buffer.wiring_fF``), with DRC, the extraction and the gain row passed and LVS
open as above.

Whole VCO
---------

``signoff sim signoff/snavel.toml startup --corner tt -j 1`` was run once with the drawn buffer and
once on the parent commit, where the buffer is the schematic with its 10 fF wire loads. Both runs
include the bench's 30 mismatch samples.

===================  ===============  =============
Figure at tt         Drawn buffer     Schematic
===================  ===============  =============
Frequency            2.4137 GHz       2.4146 GHz
Buffer peak (vbuf)   376.89 mV        378.88 mV
Tank peak            442.45 mV        442 mV
Start time           14.854 ns        14.851 ns
Power                5.7023 mW        5.7015 mW
Lowest sample vbuf   370.91 mV        372.75 mV
===================  ===============  =============

The drawn buffer takes 2 mV off the buffer's peak and 0.9 MHz off the frequency, and every row of
the bench is met as before.

Crossings configuration
-----------------------

When the buffer was drawn, ``signoff/snavel.toml`` gained its cell entry but
``signoff/crossings.toml`` did not, so the crossing rows kept simulating the buffer's schematic,
and ``signoff sim signoff/crossings.toml tuning`` printed each row as "met on the schematic". The
entry is now in both. With the drawn buffer the crossing rows moved by about 1 % at most
(``crossing_startup_settings`` at ff_hot_low from 233.6 to 231.1 mV and ``crossing_tc`` at ff_wcs
from 19.8 to 20.0 ppm/C, against the last clean-clone sign-off before the change; ``signoff sim
signoff/crossings.toml BENCH --corner ss_bcs,ff_wcs,ff_hot_low``), and every one still holds.
