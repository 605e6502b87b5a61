Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and arithmetic, and each finding below was then fixed in the plan or
left open with its reason. Findings DR1 to DR16 come from that review. Findings R1 and R2 come from
a second reading of the plan. Findings F1 onwards were found while the first circuits were designed
and simulated. Each row names the bench, test or run that covers it. A row whose cover is a
pending item in ``signoff/pending`` is still open.

Severity is S (a row of the specification fails, or CI cannot judge it) or M (a margin or a
figure of merit). Every figure here is from a schematic simulation at the named corner: those of
the DR and R rows from the project's benches (``signoff run signoff/snavel.toml`` or
``make crossings``), and those of the F rows from the design runs of the block concerned where
no bench covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 32 24

   * - Id
     - Failing case
     - Sev
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The kit's PMOS gains capacitance with heat at both edges of the depletion valley, so the
       published head-to-tail pair cannot compensate the coil on its own.
     - S
     - The C-V map was run first. Strong inversion loses about 180 ppm/K, so the bank's fixed
       part is a PMOS held in strong inversion, and the varactor ratio A:B is 1:3.
     - ``make cv`` and its plot, the ``tc`` and ``tc_single`` benches
   * - DR2
     - VT relaxes through its source for tens of ns after a step, so frequencies read high.
     - S
     - VT is fed through 1 kohm, every bench but ``startup`` starts powered, and the
       measurement fails on a VT that drifts by more than 0.5 mV or on window halves 20 ppm apart.
     - ``tests/test_vco.py`` (drifting VT, sliding frequency), every bench
   * - DR3
     - About 1.7 pF a side of fixed capacitance belonged to no block.
     - S
     - The bank holds the fixed part, split between a strong-inversion PMOS and cap_cmim.
     - ``startup`` and ``tuning`` at tt
   * - DR4
     - Sub-band overlap closes at ss, 1.08 V and cap wcs.
     - S
     - Varactor span of at least 0.7 pF, bank unit of about 0.45 pF.
     - ``tuning`` at ss_hot and ss_cold
   * - DR5
     - The 2.5 GHz setting moves in VT across corners, into a region of steeper TC.
     - S
     - The cap_cmim share of the fixed part balances the oxide's process shift, and ``tc`` prints
       the code and VT it chose.
     - ``tc`` at tt, ss_hot and ff_cold
   * - DR6
     - Start-up was not measured under the supply step, so bias charging was never seen.
     - S
     - IREF steps with the supply, and VB is charged by IREF alone.
     - ``startup`` at every corner and in 30 mismatch samples
   * - DR7
     - The benches did not fit the CI time.
     - S
     - Powered starts with 30 ns runs, seven VT points a code, and no shared results.
     - the CI run time
   * - DR8
     - A closed-loop .noise reads the noise factor wrong.
     - M
     - The pair's gates are ports of ``vco_core``, and ``pn`` holds them at bias.
     - ``pn``
   * - DR9
     - The phase-noise budget left out the tail's flicker term.
     - M
     - ``pn`` measures the tail's flicker corner and adds (1 + fc/df).
     - ``pn``
   * - DR10
     - The mirror runs high at 1.32 V, which lifts the swing at ff_cold.
     - S
     - The tail is cascoded (see F3) and holds 2.52 to 2.54 mA at every corner.
     - ``swing`` at ff_cold
   * - DR11
     - Near VT = VDD the B devices turn the tuning curve over.
     - S
     - ``tuning`` samples every code at seven VT points, and the project's own row
       ``tuning_monotonic`` fails on any falling step.
     - ``tuning``
   * - DR12
     - Bank plates at VDD/2 leave an on switch with little overdrive at 1.08 V.
     - M
     - Plates go to VSS when a bit is on and to VDD when it is off.
     - ``swing``
   * - DR13
     - ``.ic`` without ``uic`` starts the tank near 10 mV.
     - M
     - ``startup`` uses ``uic`` from a stepped supply, where every node at zero is the true state.
     - ``startup``
   * - DR14
     - The start-up figure must be the smallest cycle peak from 50 ns on.
     - S
     - The measurement takes the smallest per-cycle peak of the window.
     - ``tests/test_vco.py`` (worst case in both orders)
   * - DR15
     - The varactor sits at VDD - VT, so the frequency is pushed by the supply.
     - M
     - The datasheet states the pushing and claims supply rejection for the amplitude only.
     - the datasheet
   * - DR16
     - The filter tau must count 1/gm of the diode and the mirror gates.
     - S
     - ``tailtau`` measures tau by .ac with the buffer and divider on VB.
     - ``tailtau``
   * - R1
     - Three VT points cannot see the tuning curve fold over between 0.6 and 1.1 V.
     - S
     - As DR11: seven points a code at every corner, and the row ``tuning_monotonic``.
     - ``tuning``
   * - R2
     - At the passive crossings (ss with cap bcs, ff with cap wcs) the oxide and cap_cmim shifts
       add, and VT of the 2.5 GHz setting moves further than 0.1 V.
     - S
     - Open. ``make crossings`` confirms it: at ss with bcs the 2.5 GHz setting moves from code 2
       at VT 0.58 V to code 3 at VT 1.01 V and the TC is 49.1 ppm/C, and at ff with wcs code 2
       reaches only 2.487 GHz at VT 1.1 V (22.6 ppm/C).
     - ``make crossings`` (``doc/crossings.txt``), pending: ``crossing_tc``
   * - F1
     - gm of 25 mS at 1.25 mA (gm/ID of 20) is out of reach of a minimum-length device.
     - M
     - The budget that matters is the loop gain gm Rp, which is 2.0 at ss_hot and 2.6 at tt
       with the pair at 200 um.
     - ``startup`` at ss_hot
   * - F2
     - A pair with enough loop gain adds 0.52 pF to each tank node, not 0.3 pF.
     - M
     - The bank's fixed part was trimmed to hold the band.
     - ``tuning``
   * - F3
     - The tail's drain sits 0.3 to 0.5 V above the diode, so a plain mirror gives 2.58 to
       2.86 mA against 2.5 mA within 3 %.
     - S
     - Both branches are cascoded, with the reference's cascode source set by IREF through an
       rppd. The oscillating VCO then draws 2.52 to 2.54 mA from its tail at every corner.
     - ``swing`` at ff_cold, ``startup`` power
   * - F4
     - The diode's noise reaches the tail 100 times in power and the filter cannot act at 1 MHz,
       so the tail's flicker corner is near 500 kHz, not 300 kHz.
     - M
     - The diode is a composite of 12 units in parallel by 3 in series, the W/L of 4 units with
       the gate area of 36. The corner is about 233 kHz.
     - ``pn``
   * - F5
     - ``uic`` starts the hidden node behind cap_cmim's series resistance at 0 V, which collapses
       the tail gate in a powered start.
     - M
     - Powered benches start from an operating point with ``.ic`` on the tank nodes only.
     - every powered bench
   * - F6
     - A tank imbalance held during the operating point drives d / 1.57 ohm through each coil
       half, so a 0.2 V hold rings the tank to several volts when released.
     - M
     - The hold is 25 mV a side, which rings the tank near its settled swing.
     - every powered bench
   * - F7
     - The varactor's common node shifts with the swing and relaxes through the bias resistor and
       the VT source, so VT and the frequency drift for about 20 ns.
     - S
     - The bias resistor was lowered to about 400 ohm, and the powered benches measure from
       20 to 30 ns.
     - ``tests/test_vco.py``, every powered bench
   * - F8
     - With lossless kit MOS models the tank Q is set by the coil alone, so the swing at the top
       of the band exceeds 300 mV single-ended.
     - S
     - Open.
     - ``swing``
   * - F9
     - The bank switch cannot meet on-Q of 40 and an off residue of 10 % at once at ss_hot.
     - M
     - Open. The switch is sized for the residue.
     - bank note
   * - F10
     - The kit's default MOS card has no channel or well resistance at 2.5 GHz, so the
       varactor's Q cannot be judged on the schematic.
     - M
     - Open. The extracted core will carry the well and wiring resistance.
     - pending: the drawn core
   * - F11
     - A re-bias of VT plus an offset needs a rail-to-rail buffer, a feedback amplifier that
       the architecture excludes.
     - M
     - Not built. The strong-inversion fixed part supplies the negative TC instead.
     - ``tc``
   * - F12
     - The strong-inversion fixed PMOS sees VDD plus the swing from gate to channel.
     - S
     - Open while the swing exceeds its budget (see F8).
     - ``swing``
   * - F13
     - At ss the buffer's sinks have under 0.1 V of margin at the bottom of the output swing.
     - M
     - The followers sit in their own isolated p-well, which removes the body effect.
     - buffer runs at ss_cold and ss_hot
   * - F14
     - The tau budget formula leaves out the pole of the sinks' gates on VB.
     - M
     - ``tailtau`` loads VB with the buffer itself.
     - ``tailtau``
   * - F15
     - A cascoded tail stacks two saturation voltages under S, so the architecture's 0.3 V of
       tail headroom at ss_cold cannot hold. About 0.14 V of the stack's margin is left.
     - M
     - Accepted. The tail current stays within 1.7 % of 2.5 mA at every corner with the tank
       swinging, which is what the headroom was for.
     - ``startup`` power, ``swing``
   * - F16
     - At ss_cold the buffer's output falls to 0.18 V at the bottom of its swing, so its sinks
       keep only 0.02 V over their saturation voltage, not 0.1 V.
     - M
     - Open. A mirror unit of twice the W/L gains nothing there and doubles the flicker corner.
       The buffer's output level must rise, which is a buffer change.
     - buffer runs at ss_cold
