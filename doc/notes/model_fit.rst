Model fit
=========

The Verilog-A model (``model/snavel_vco.va``) gives each band code a polynomial in VT at 27 C
and a temperature slope that is itself a polynomial in VT. The ``model`` bench fits both from
powered runs of the extracted core at the corner and compares the compiled model with the
transistors at VT points halfway between the fitted ones, at the corner's temperature. The
specification allows 0.5 %.

Choice of order
---------------

The tuning curves are smooth, but their slope runs from nearly zero at VT 0.1 V to about
-18 MHz per 50 mV near VT 0.95 V, so a polynomial through few points bends away from the curve
between them. To choose the order, every code was run on a 21-point VT grid (0.1 to 1.1 V in
50 mV steps) at 27 and 105 C, at tt and at ss_hot, with the powered runs that ``tc`` uses
(extracted core, outside signoff, 336 runs), and each candidate fit was compared with every grid
point. The largest error over the four codes and both temperatures was:

.. list-table::
   :header-rows: 1

   * - Fit of each code at each temperature
     - tt
     - ss_hot
   * - cubic through VT 0.1, 0.433, 0.767 and 1.1 V
     - 0.179 %
     - 0.276 %
   * - cubic, least squares over five points 0.1 to 1.1 V
     - 0.189 %
     - 0.262 %
   * - quartic through VT 0.1, 0.35, 0.6, 0.85 and 1.1 V
     - 0.183 %
     - 0.093 %
   * - quartic, least squares over six points 0.1 to 1.1 V
     - 0.094 %
     - 0.049 %

The cubic through four points leaves less than half of the limit at ss_hot, where the curve's
knee near VT 0.9 V is sharpest. The model therefore uses the quartic through five points at each
temperature (ten coefficients a code), which costs 40 fitting runs and 16 checking runs a corner,
against 32 and 12 for the cubic. The six-point fit would halve the error again for 8 more runs a
corner, which CI does not spend. On the core as it now stands the largest error is 0.264 % at
ff_cold (below), a margin of 1.9 against the limit.

Result
------

From ``signoff sim signoff/snavel.toml model --corner CORNER`` (extracted core, model runs of the
compiled card), the largest frequency error at VT 0.225, 0.475, 0.725 and 0.975 V, every code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fitted at
     - Checked at
     - Largest error
   * - tt
     - 27 and 105 C
     - 27 C
     - 0.211 % (code 1, VT 0.225 V)
   * - ss_hot
     - 27 and 105 C
     - 105 C
     - 0.152 % (code 1, VT 0.475 V)
   * - ss_cold
     - 27 and 0 C
     - 0 C
     - 0.127 % (code 1, VT 0.225 V)
   * - ff_cold
     - 27 and 0 C
     - 0 C
     - 0.264 % (code 1, VT 0.225 V)

``make crossings`` (``doc/crossings.txt``) ran the same bench at the crossings of the ranges on an
earlier core, before the band plan for the pump window: 0.068 % at ss_bcs, 0.269 % at ff_wcs,
0.264 % at ff_hot_low and 0.058 % at ss_cold_high.

At most points the model reads high at VT 0.225 and 0.975 V and low at 0.475 V, the shape of a
quartic's interpolation error. At tt the check runs at 27 C, so the fitted temperature slope is judged only
at the other corners. The slope is linear in temperature between the two fitted temperatures, so
the model draws a straight line where the transistors' frequency bends over 0 to 105 C (see the
model's temperature plot in the datasheet).
