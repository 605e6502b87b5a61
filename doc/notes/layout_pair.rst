Pair layout
===========

The pair is drawn as two rows of 20 fingers of 10 um by 0.13 um, each row one diffusion with the
source strip in its middle shared by the two halves. The top row holds half of XM1 on the left and
half of XM2 on the right, and the bottom row holds the other halves the other way round, so the two
devices form a cross-quad with a common centroid. Every row ends in a dummy finger on its own
diffusion, with gate, source and drain tied to the tap columns at the sides. A tap row and a VSS
strap in Metal1 and Metal2 run along the bottom edge.

The P side (XM1, DP, GN) is the mirror image of the N side about the vertical axis. DP and DN rise
to TopMetal1 straps 3 um wide that end on the top edge. The bottom row reaches them through two
Metal4 runs between the rows, one for each side, of equal length. GP rises beside DN and GN beside
DP in Metal5 straps, so that the level above joins each gate to the opposite drain across a short
gap. The source runs in Metal2 and Metal3 over each row's source bar, and Metal3 columns at both
sides bring the top row's current down to the S strap above the VSS strap.

=====  =========  =====================================
Port   Layer      Place
=====  =========  =====================================
DP     TopMetal1  top edge, left of the axis
DN     TopMetal1  top edge, right of the axis
GN     Metal5     top edge, between DP and the axis
GP     Metal5     top edge, between the axis and DN
S      Metal3     strap above the bottom edge
VSS    Metal2     strap on the bottom edge
=====  =========  =====================================

The first build failed DRC by the thousand because the drain towers and tap columns were given
their box as (x1, x2, y1, y2) instead of (x1, y1, x2, y2). With that mended, DRC and LVS passed
at once. Moving the bottom row's two drain runs 1.5 um apart cut the DP to DN wiring capacitance
from 3.6 fF to 3.1 fF.

``signoff run signoff/pair.toml`` gives an area of 509 um^2
(``pair.area_um2``) and 103.5 fF of wiring capacitance (``pair.wiring_fF``). From the netlist that
``signoff extract`` writes, DP carries 39.2 fF and DN 39.3 fF, of which 25 fF goes to S through the
interleaved Metal1 strips, and 3.1 fF couples DP to DN. GP and GN carry 16.7 fF and 16.9 fF, S
67.1 fF and VSS 27.8 fF.
