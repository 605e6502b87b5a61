Varactor layout
===============

The cell is drawn by ``draw_varactor`` in ``layout/core.py``. The P half lies left of the vertical axis and the N half
mirrors it on the right. Each coupling capacitor is two MIMs of 57.8 x 62.5 um side by side at the top, whose Metal5
bottom plates form one tank plate with the P or N pin on the top edge. Eight TopMetal1 tabs drop the top plates to a
Metal4 track for QP or QN just below them.

The B devices sit under the outer MIMs as five rows of 104 fingers, and the A devices sit at the axis as five rows of
24 fingers in one well on COM. Both take five rows, so one straight QP or QN track clears them. In an A row every
strip runs down to the ntap under the row. In a B row the strips end on a Metal1 bar of their own, doubled in Metal2,
and the ntap stands 0.4 um below it, so the B rows step by 5.3 um. Metal3 straps cross the rows, alternately on the
tap bars (rising to QP or QN) and on the gate bars (falling to the COM track), and four straps a side take the B
strips down to the VSS track, so no channel can form in the B devices (``doc/notes/tuning_fold.rst``). The gap between them holds the bias resistor (five 14 um
pieces), the switch and the dump NMOS of each half, and the kick capacitor on P. The other nets run as Metal4 tracks
in a channel below the capacitor rows. Wide tracks carry VSS and VDD, and the divider, replica and pulse circuits hang
below the channel. Every device reaches its track through a Metal3 riser, and the script stops if two risers of
different nets come closer than the Metal3 space. The halves match exactly except for the kick capacitor, which the
circuit has on P only.

While the cell was drawn, these checks failed:

- M1.e, M2.b and M2.e between capacitor rows. The ntap1 Metal1 reaches to within 0.03 um of its Activ edge, so
  the rows now step by 4.7 um.
- M2.d and M4.d on single via landings. Metal2 pads are 0.5 um long and Metal4 landings 0.45 um square.
- NW.d and NBL.b at the inverter PMOS. The drawn well stopped 10 nm inside the PCell's well and left a notch.
  The drawn well now covers the PCell's.
- Pin.f_M4 on VT. The pin was longer than its track.

Figures from ``signoff run signoff/varactor.toml --only drc,lvs,pex`` (area, wiring) and from the Cw elements
that ``signoff extract signoff/varactor.toml`` writes to ``build/extracted/varactor.spice``, summed per net:

==============================  ==========================================
Area (varactor.area_um2)        32426 um^2
Wiring (varactor.wiring_fF)     1269.6 fF
P, N                            85.4 fF, 85.3 fF (61.1 fF of it to VSS)
VT, VDD, VSS                    1.6 fF, 48.6 fF, 779.7 fF
COM to QP, COM to QN            172.5 fF, 172.4 fF
QP to VSS, QN to VSS            114.1 fF, 112.6 fF
==============================  ==========================================

The COM to QP and QN wiring lies in parallel with the varactor and lowers the tuning ratio. Most of it lies inside
the rows, between the gate fingers and the contact strips. Since the B strips moved to VSS, their share is wiring
from COM to VSS, which the tank does not see, and from QP or QN to VSS, a fixed capacitance at the coupled node.
