Tail layout
===========

The mirror is drawn as two identical rows of 40 fingers of 8 um by 0.96 um. Each row reads dummy,
T4, D6, T6, D6, T6, D6, T4, dummy, where T is a finger of XMT and D6 is one diode unit: two fingers
each of XMD3, XMD2, XMD1, XMD1, XMD2 and XMD3 on the strips VSS, M2, M1, X, M1, M2, VSS. The units
share their VSS strips with the tail fingers, so each row is one diffusion and its end dummies sit
on VSS strips. Every row is symmetric about the vertical axis, so XMT and each diode device have
their centroid at the centre of the array. Metal2 buses over the fingers collect T, X, M1 and M2,
the tail gates run in Metal2 and the diode gates in Metal3, and Metal4 straps join the two rows.

The cascode row above holds XMCR's two fingers between two halves of XMCT of ten fingers each, with
a dummy on its own diffusion at each end. The XMCT drains (S) rise to a Metal3 strap 1.5 um by 17 um
along the top edge. XRL, XRB and XR stand beside the cascode row with their D ends joined, and the
MIM beside them takes G on its TopMetal1 plate and VSS on its Metal5 plate.

=====  =======  ==========================================
Port   Layer    Place
=====  =======  ==========================================
S      Metal3   strap along the top edge over the cascodes
IREF   Metal3   run from the cascode gate to XRL
VB     Metal3   top edge, above XRB
VSS    Metal2   strap along the bottom edge
=====  =======  ==========================================

The estimated wire loads were removed from the tail's schematic, since the extraction replaces them.
DRC failed on four counts along the way. The resistors stood 0.4 um apart, under the 0.42 um SalBlock
space (Sal.b), so they were moved 0.1 um further apart. The contacts of the tap row under the
cascodes overlapped those of the tap columns and formed contact bars (CntB.a1, CntB.b2), so the row's
contacts now stop short of the columns. Metal2 added over the tap columns came 0.21 um from the wide
buses (M2.e) and left a notch at row A's VSS strap (M2.b), so it was narrowed and the strap widened.
A Via1 row along the cascode source bars overlapped the via stack there (V1.a), so the stack now
starts on Metal2. LVS matched at the first build.

``signoff run signoff/tail.toml`` gives an area of 2134 um^2
(``tail.area_um2``) and 293.7 fF of wiring capacitance (``tail.wiring_fF``). From the netlist of
``signoff extract``, S carries 25.4 fF, IREF 19.5 fF, VB 1.3 fF and VSS 161.7 fF, and the inner
nodes D, G and T carry 81.9 fF, 96.2 fF and 82.7 fF. With the extracted pair and tail, the
``tailtau`` bench gives 3.10 ns at tt and 3.76 ns at ss_hot (3.03 ns and 3.67 ns on the schematic),
and the tail gives 2.536 mA at tt and 2.521 mA at ss_hot with S held at 0.6 V, as on the schematic.
