Band bank layout
================

``draw_bank`` in ``layout/core.py`` draws the bank as one cell of 76.6 um by 81.6 um. The P half
lies left of the vertical axis and the N half mirrors it. Each side column holds its fixed PMOS as
eight rows of 34 fingers (2.5 um by 0.2 um) in its own NWell, tied to the tank by an ntap along
the outer edge and by ntap pieces between the gate crossings on the inner edge. Row pairs share a
gate bar, and the four bars meet an FG spine on the inner side. A TopMetal1 plane over the array
continues over the top plates of bit 1 and bit 0 to the P or N strap on the top edge. The caps'
top plates (PLUS) are on the tank and their Metal5 bottom plates on the switches, in the node
order of ``circuits/bank.sp``. The centre column holds, from the bottom, the plate pull-ups and
pull-downs, the FG divider, the switches, XSL and XRD, all on the axis. B0 and B1 enter on Metal4
at the bottom edge, and the plates reach the switches on Metal4 lines. The halves match device
for device and in tank metal, except that XSL's LN side runs about 10 um further than its LP side.

Fixes found by the checks
-------------------------

- Gaps under 0.31 um in the implant (pSD.b) are filled, with one pSD over each array.
- Pads now measure 0.52 um by 0.29 um (Mn.d), arrays over 3 by 3 vias use 0.29 um spacing
  (V1.b1 to V4.b1), and TopVia1 sits 0.42 um inside TopMetal1 (TV1.d).
- LVS found extra switch devices because a drain bar stopped short of the last strip of a row of
  25 fingers. Each bar now reaches the last strip of its kind.
- Rows of 34 fingers put the inner fingers over 20 um from the outer ntap (LU.a). The arrays
  moved 0.6 um outward to make room for inner ntap pieces, which stop 0.84 um short of each gate
  crossing so that their nBuLay keeps its 1.5 um space (NBL.b).
- The FG crossing's via grid overlapped the spine's (V2.a, V2.b) and now stops at the spine.

Figures
-------

Area and wiring are printed by ``signoff run signoff/bank.toml --only drc,lvs,pex``, and
the capacitances are summed from ``bank.spice`` as ``signoff extract signoff/bank.toml`` writes it. Of each
tank net's total, 63.4 fF lies to FG and adds to the fixed part.

============ ========== ========= =========
Area (um2)   Wiring     P total   N total
============ ========== ========= =========
6250.6       357.5 fF   73.1 fF   73.6 fF
============ ========== ========= =========
