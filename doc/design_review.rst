Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and arithmetic, and each finding below was then fixed in the plan or
left open with its reason. Findings DR1 to DR16 come from that review. Findings R1 and R2 come from
a second reading of the plan. Findings DR17 to DR24 come from a review of the first cut, run at
conditions that its own configuration did not cover, and of the revised plan's tracking bias.
Findings F1 onwards were found while the circuits were designed, simulated and drawn. Each row names the bench, test or run that covers it. A row whose cover is a
pending item in ``signoff/pending`` is still open.

Severity is S (a row of the specification fails, or CI cannot judge it) or M (a margin or a
figure of merit). The figures of rows up to F21 are from schematic simulations at the named
corner: those of the DR and R rows from the project's benches (``signoff run
signoff/snavel.toml`` or ``make crossings``), and those of the F rows from the design runs of the
block concerned where no bench covers them. Rows F22 onwards were found on the extracted core,
and their figures are from extracted runs. Rows F26 to F28 concern the Verilog-A model and its
benches. Rows DR25 to DR32 come from a review of the extracted core at settings and conditions
that the configurations did not cover, and their figures are from extracted runs unless they
name the schematic. Rows DR33 to DR37 come from a review of the plan for the PLL's divider and
band search, checked against runs of the extracted core, and row DR38 from a start-up timeline of
the extracted core at its weakest setting. The failing cases of DR27 to DR29 and DR32 quote the review's runs on the
circuit as it then stood, and the fixes give the figures of the circuit as drawn now. Where a row's fix names a figure, the circuit has
since been drawn; the datasheet gives the extracted figures.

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
       part is a PMOS held in strong inversion. The varactor's drift is cancelled by its own
       tracking bias (DR17), and its B devices (1300 um as drawn) are over four times as wide as
       its A devices (300 um).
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
     - The bank holds the fixed part, a strong-inversion PMOS of 720 um a side as drawn (F22, DR25).
     - ``startup`` and ``tuning`` at tt
   * - DR4
     - Sub-band overlap closes at ss, 1.08 V and cap wcs.
     - S
     - Varactor span of at least 0.7 pF, bank unit of about 0.45 pF.
     - ``tuning`` at ss_hot and ss_cold
   * - DR5
     - The 2.5 GHz setting moves in VT across corners, into a region of steeper TC.
     - S
     - The fixed part is all oxide, so no split balances the shift. The tracking bias makes the
       TC independent of VT (DR17), and ``tc`` prints the code and VT it chose.
     - ``tc`` at tt, ss_hot and ff_cold, ``tc_window``
   * - DR6
     - Start-up was not measured under the supply step, so bias charging was never seen.
     - S
     - IREF steps with the supply, and VB is charged by IREF alone.
     - ``startup`` at every corner and in 30 mismatch samples
   * - DR7
     - The benches did not fit the CI time.
     - S
     - Powered starts with 30 ns runs, eight VT points a code in ``tuning`` (DR31), and no shared
       results. ``tc`` surveys each code outward from VT 0.6 V only as far as its choice needs
       (16 runs at tt, against 29 for the whole survey, same setting and TC). The ``model`` bench
       fits from 40 runs a corner and checks 16, and its planted fault's row runs at tt alone.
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
     - ``tuning`` samples every code at eight VT points (0.1 to 1.1 V, DR31), and the
       project's own row ``tuning_monotonic`` fails on any step that does not fall.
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
     - The varactor now sits at 14.3 % of VDD less VT as drawn, and the datasheet states the
       pushing at DC (+8.6 MHz/V at tt) and above the bias corner (DR27), and claims supply
       rejection for the amplitude only.
     - ``make supply`` (``doc/supply_tt.txt``), the datasheet
   * - DR16
     - The filter tau must count 1/gm of the diode and the mirror gates.
     - S
     - ``tailtau`` measures tau by .ac with the buffer and divider on VB.
     - ``tailtau``
   * - R1
     - Three VT points cannot see the tuning curve fold over between 0.6 and 1.1 V.
     - S
     - As DR11: five points a code at every corner, and the row ``tuning_monotonic``.
     - ``tuning``
   * - R2
     - At the passive crossings (ss with cap bcs, ff with cap wcs) the oxide and cap_cmim shifts
       add, and VT of the 2.5 GHz setting moves further than 0.1 V.
     - S
     - Fixed by DR17 and DR18. The setting still moves between codes, but the TC no longer
       depends on where it lands: 3.1 ppm/C at ss with bcs (code 2, VT 0.774 V) and
       28.2 ppm/C at ff with wcs (code 1, VT 0.754 V).
     - ``signoff/crossings.toml`` (rows ``crossing_tc`` and the three cover rows)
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
       20 to 30 ns. It is now about 130 ohm, so that the schematic's start-up at ss_hot also
       settles before its window (``doc/notes/common_node_settling.rst``).
     - ``tests/test_vco.py``, every powered bench
   * - F8
     - With lossless kit MOS models the tank Q is set by the coil alone, so the swing at the top
       of the band exceeds 300 mV single-ended.
     - S
     - Fixed by the damping resistors in the bank (``doc/notes/tank_swing.rst``). The largest
       swing is now under 300 mV at every corner.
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
     - Not built. The tracking bias is taken from a resistor divider on the varactor's coupled
       nodes instead, which needs no amplifier (DR17).
     - ``tc``
   * - F12
     - The strong-inversion fixed PMOS sees VDD plus the swing from gate to channel.
     - S
     - Fixed by the fixed part's gate bias of 0.38 V. The largest device voltage is under
       1.65 V at every corner.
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
   * - DR17
     - The first cut's TC held only where its fixed part was tuned, because the varactor drifts
       by about 0.75 mV/K times the local tuning gain (15.5 to 39.7 ppm/C across VT in code 2 at
       tt, 49.1 ppm/C at ss with bcs).
     - S
     - The varactor's tank-side terminals are coupled through cap_cmim and biased at 13.7 % of
       VDD in the schematic and 14.3 % as drawn, rising 0.81 and 0.84 mV/K at tt (``make
       divider``), from an rhigh over rsil divider (12 % and 0.74 mV/K in the schematic before
       DR25). The common node still follows VT. The tuning gain is therefore negative
       (``doc/notes/tracking_bias.rst``).
     - ``tc`` at every corner and both passive crossings, ``tc_window`` at tt
   * - DR18
     - ``tc`` could choose a code that never reaches 2.5 GHz.
     - S
     - ``tc`` surveys every code at up to five VT points and chooses, among the codes that reach
       2.5 GHz, the one whose setting lies nearest VT 0.6 V.
     - ``tests/test_vco.py`` (a code nearest at 0.6 V that cannot reach 2.5 GHz), ``tc``
   * - DR19
     - The lowest frequency missed 2.3 GHz at ss with cap bcs (2.334 GHz).
     - S
     - The band was replanned at 2.219 to 2.815 GHz at tt. The lowest frequency at ss with bcs is
       2.289 GHz.
     - ``crossing_cover_low`` in ``signoff/crossings.toml``
   * - DR20
     - A tracking bias from a divider at VDD moves the varactor's window, so each band loses its
       steep bottom and the curve folds over at 1.08 V.
     - S
     - The bias sits near VSS, where the window no longer moves with the supply (see F17). The
       varactor was re-sized (B 1000 um, A 200 um) behind 11 pF of coupling a side, and the fixed
       part cut from 730 to 560 um; the drawn core widened both again (F22).
     - ``tuning`` at every corner and crossing, ``tuning_monotonic``
   * - DR21
     - The tracking bias cannot settle through its resistors within the start-up window.
     - S
     - A precharge from two power-up pulses: the coupled nodes are emptied to VSS and then pulled
       to a 40x replica of the bias divider (``doc/notes/bias_precharge.rst``).
     - ``startup`` at every corner and its 30 seeds, ``make mc``, the coupled nodes' drift check
       in every powered bench
   * - DR22
     - The tracking slope spreads with the resistor corners.
     - M
     - Kept at rhigh over rsil, which gives 0.694, 0.742 and 0.815 mV/K at wcs, typ and bcs.
       Mixing rppd into the top leg would hold the slope but raise the bias toward the level at
       which the low end of each band folds over. By arithmetic the spread costs up to
       about 7 ppm/C at 250 MHz/V, and the TC at ff with res wcs is 28.2 ppm/C.
     - ``tc`` at ss_hot, ff_cold and both passive crossings
   * - DR23
     - The review table no longer matched the circuit.
     - M
     - DR1, DR3, DR5, F8, F11 and F12 were brought to the circuit as it stands.
     - reading
   * - DR24
     - Once the varactor tracks, the first cut's fixed part over-compensates, and its gate
       divider's level moves with the resistor corners.
     - S
     - The fixed part's gate divider had a top leg of rhigh and rppd that moves with the corners
       as its rsil bottom leg does (0.382 V and 0.90 to 0.93 mV/K at typ, bcs and wcs). Since the
       fix of DR25 took the B devices' inversion foot, and its share of the compensation, away,
       the top leg is all rhigh: 0.382 V and 1.41 mV/K at typ, 0.418 V and 1.47 mV/K at bcs,
       0.358 V and 1.38 mV/K at wcs. It covers the coil's share alone (see F18).
     - ``tc`` at every corner and both passive crossings
   * - F17
     - With the tracking bias near VDD the tuning curve folds over between VT 1.0 and 1.1 V at
       1.08 V, by up to 19.8 MHz at ss_hot.
     - S
     - The bias was mirrored to near VSS (``doc/notes/tracking_bias.rst``).
     - ``tuning_monotonic``
   * - F18
     - The coil pulls the oscillator down by 57 ppm/C, not the 33 ppm/C of its Q alone, so a fixed
       part with a temperature-free bias leaves about -19 ppm/C.
     - S
     - The fixed part's gate rises about 1.4 mV/K (DR24).
     - ``tc``, ``tc_window``
   * - F19
     - The precharge switches damp the tank, so the supply step's 1 mV seed is gone when they
       open and the start-up time grows (38.8 ns at tt with a 25 ns pulse).
     - S
     - Shorter pulses and a 22 fF kick from the precharge pulse onto one coupled node
       (``doc/notes/bias_precharge.rst``).
     - ``startup`` at every corner and its 30 seeds, ``make mc``
   * - F20
     - At ss with res and cap bcs the precharge pulses were short and weak (rhigh RC nodes,
       minimum inverters), so the coupled nodes stopped 63 mV from their bias and drifted
       0.653 mV in the start-up window against 0.5 mV.
     - S
     - rppd RC nodes and skewed inverters with a 16 um PMOS (``doc/notes/bias_precharge.rst``).
     - ``crossing_startup`` in ``signoff/crossings.toml``, ``make crossings``
   * - F21
     - At ff, 1.08 V, 105 C with res and cap bcs every band rises by 5.1 to 7.8 MHz from VT 0.1
       to 0.35 V before it falls (up to 9.58 MHz on the extracted core).
     - M
     - The B devices' inversion foot reached the bottom of VT there. Fixed as DR25.
     - ``crossing_monotonic`` at ff_hot_low in ``signoff/crossings.toml``
   * - F22
     - The kit's post-layout MOS card leaves the gate's fringe to the extraction, and Magic gives
       back only part of it, so the extracted tank ran 7 % high (2.643 GHz at the nominal
       setting), the varactor lost 22 % of its span and the bank's on-Q fell to 36.9 at tt.
     - S
     - B devices 1300 um, A devices 300 um and the fixed PMOS 680 um, each redrawn
       (``doc/notes/extracted_core.rst``). The fixed PMOS is now 720 um (DR25).
     - every cover row, ``tc`` and ``tc_window`` on the extracted core; ``varactor_q`` and
       ``bank_q`` in the blocks' configurations
   * - F23
     - Magic writes one transistor for each finger (1452 in the varactor), which slows every
       whole-VCO transient.
     - M
     - ``layout/merge.py`` merges the fingers, and each drawn cell's ``extracted`` key names the
       merged netlist, which ``signoff run`` matches against the schematic and Magic's
       capacitance. Transient decks use KLU.
     - ``signoff run`` (pex check of every drawn cell), CI time
   * - F24
     - The drawn varactor folds its bias resistors into pieces named by place, so the ``pn``
       bench's 4kTR checks lost their resistors.
     - S
     - The bench writes every noise generator and the measurement groups the varactor's
       resistors by place; matched devices keep their schematic names.
     - ``pn`` at every corner
   * - F25
     - A drain tower that stops one via short of its strap leaves half of a pair device's drain
       open, and nothing but LVS finds it before silicon.
     - S
     - Planted as ``tests/faults/pair_drain_via.patch``.
     - the fault entry in ``signoff/pair.toml`` (LVS)
   * - F26
     - A cubic in VT through four points a code bends away from the tuning curve between them,
       by up to 0.276 % at ss_hot on a 21-point grid, where the curve's knee near VT 0.9 V is
       sharpest, leaving less than half of the model row's 0.5 %.
     - M
     - A quartic through five points at each of two temperatures: 0.212 % at worst over the
       four corners (``doc/notes/model_fit.rst``).
     - ``model`` at every corner
   * - F27
     - Band bits crossed where the top level wires the bank leave every transistor row met (the
       bands still cover 2.3 to 2.7 GHz and the nominal code still oscillates), but code 1 then
       sits below code 2 and a band search walks the wrong way.
     - S
     - Planted as ``tests/faults/bank_bits.patch``. The own row ``band_order`` judges the fitted
       model's smallest fall from one code to the next at the same VT, so the slip reaches a row
       through the model, which shows that the model is fitted from the circuit.
     - ``band_order`` and its fault entry in ``signoff/snavel.toml``
   * - F28
     - A temperature step taken from ``$temperature`` without the kelvin offset moves the model's
       frequency by thousands of ppm while the model row, whose card is refitted at each
       corner, cannot see a slip in the equation itself.
     - S
     - ``make check-model`` runs the compiled model from the typical card at every code, three VT
       and three temperatures and compares it with the fit's own equation. Planted as
       ``tests/faults/model_kelvin_step.patch``.
     - ``make check-model`` and its fault entry in ``signoff/snavel.toml``
   * - F29
     - A CML latch with a tail under its clock pair does not fit in 1.08 V. At ss_cold a 4 um
       sg13_lv NMOS needs 0.69 V of gate drive at 100 uA, and tail, clock pair, data pair and half
       the swing need about 1.02 V, while the second stage's clock pair would need its gates about
       0.2 V below the first stage's outputs.
     - S
     - The clock drives each latch's two tails directly (two devices high), and both stages are
       AC-coupled through cap_cmim with bias resistors from a diode on VDDP. The first cut's
       latches did not regenerate, and the next self-oscillated at 3.5 GHz; the hold pair twice
       the track pair's width sets the free-running output at 1.20 to 1.50 GHz over the corners
       (design note "Prescaler").
     - ``prescaler_ratio``, ``prescaler_sense`` and the duty and edge rows of the ``prescaler``
       bench at every corner, ``make prescaler-sense``
   * - F30
     - A simulated latch can sit balanced for good, since nothing breaks its symmetry, and the
       prescaler's coupling networks settle with about 2.5 ns from the start, which read as 500
       to 670 ppm of division error in a window from 10 ns.
     - M
     - Each bench that carries the prescaler starts its master latches apart with an ``.ic``, as
       noise would in silicon, and the ``prescaler`` bench's windows open at 16 ns.
     - ``prescaler`` bench, ``div_ratio_err_ppm`` of ``startup``
   * - F31
     - The schematic's bias divider held its rsil leg as one device, which sits 7 mV under the
       drawn ten segments, while the precharge replica is set to the drawn level. The coupled
       nodes then relaxed through microseconds in the start-up window, and one of the 30
       schematic mismatch samples at ss_hot moved 20.2 ppm between the window's halves, past the
       routine's 20 ppm, so the row gave no value.
     - S
     - The schematic writes the leg as its ten drawn segments. The nominal setting at ss_hot
       moves 2.2 ppm on the schematic, against 10.0 ppm before (design note "Start-up away from
       the nominal setting").
     - ``startup_mismatch`` on the schematic in ``make test``; ``make mc`` not run since, pending:
       ``mc_setting``
   * - F32
     - A band change from code 1 to 0 with 100 ps edges puts 1.777 V across a plate pull-up at
       ss_cold_high (1.692 V at ff_cold).
     - S
     - The bits' edges are named: 10 ns or slower, 1.599 V at worst.
     - ``band_change_stress``; ``make crossings``
   * - F33
     - ``signoff/crossings.toml`` lacked the drawn buffer, so its rows ran on the buffer's
       schematic.
     - S
     - The buffer's cell entry was added. Every crossing row still holds.
     - ``signoff run signoff/crossings.toml``
   * - F34
     - Figures keyed to the sign-off run (TC table, tuning gain, model card) described earlier
       cores, and the kept card lay nearly 1 % off.
     - M
     - Refreshed from the present core's runs.
     - ``make tc-corners``, ``make model``, ``make tuning-gain``
   * - DR25
     - The bands fold at the bottom of VT. At ff, 1.08 V, 105 C, res and cap bcs every code rises
       from VT 0.1 to 0.2 V, by 10.6 to 15.8 MHz on a 0.1 V grid, before it falls, so a loop that
       starts below the peak with its frequency low drives VT to the rail. At tt and ss_hot the
       same foot is nearly flat (about 5 MHz/V against about 350 MHz/V at the top).
     - S
     - The B devices' strips moved from the well to VSS, so no channel can form in them at any
       VT, and their inversion foot is gone at every corner. To restore the compensation that the
       foot carried, the fixed part's gate divider is all rhigh (DR24), the fixed part is 720 um,
       and the tracking divider sits at 13.7 % of VDD in the schematic (0.81 mV/K) and 14.3 % as
       drawn (0.84 mV/K). Three attempts are recorded in
       the design note "Tuning fold at the bottom of VT". The ff_wcs TC that the fix was meant to
       bring to 20 ppm/C is 39.2 ppm/C, because the frequency there bows with temperature
       (an ideal linear bias reaches no better than about 25 ppm/C on the schematic).
     - ``tuning_monotonic`` at every corner and ``crossing_monotonic`` at ss_bcs, ff_wcs and
       ff_hot_low in ``signoff/crossings.toml``, eight VT points (DR31); ``make crossings``
   * - DR26
     - Start-up is judged at one setting, while a PLL powers up at whatever code and VT its state
       holds. At ss_hot the buffer reaches 297 mV at the nominal setting but about 220 mV at code
       1 with VT 1.1 V, and code 3 with VT 1.1 V first reaches 200 mV near 44 ns.
     - S
     - The own bench ``startup_settings`` starts the VCO from the supply step at every code with
       VT 0.1 and 1.1 V. The own rows ``startup_settings`` (smallest buffer peak, at least
       200 mV) and ``startup_settings_time`` (latest start, at most 50 ns) judge it at every
       corner, as ``crossing_startup_settings`` and ``crossing_startup_settings_time`` do at the
       crossings, and ``make mc`` runs at the bench's weakest setting at ss_hot (code 1, VT 1.1
       V). After the fix of DR25 the upper bands' damping and the tank's were eased, and after
       DR38 every setting holds at least 237.6 mV and starts by 23.6 ns at ss_hot (design notes
       "Start-up away from the nominal setting" and "Tuning fold at the bottom of VT").
     - ``startup_settings`` at every corner and crossing, ``make mc`` at its weakest setting
   * - DR27
     - Supply pushing above the coupled nodes' bias corner is far larger than the DC figure. The
       coupled nodes follow the tank (at VDD) through the coupling capacitors above about 55 kHz,
       while their bias follows a share of VDD below it, and the review read +122 MHz/V within
       20 ns of a 20 mV step against -9.5 MHz/V from DC runs.
     - M
     - Inherent in the topology, since VT is referenced to VSS and the tank to VDD. The
       datasheet gives both figures, the corner and the supply noise and ripple that the VCO can
       take. At the nominal setting the DC pushing is +9.2, -28.6 and +25.6 MHz/V and the fast
       pushing +197.1, +180.8 and +193.9 MHz/V at tt, ss_hot and ff_cold, with the corner at 36
       to 57 kHz. At 1 MHz the supply noise must stay below 7.2 nV/rtHz for -120 dBc/Hz and the
       ripple below 10.2 uV for a -60 dBc spur (tt, ``make supply``, extracted core, design note
       "Supply dependence of the frequency").
     - ``pushing`` bench of ``benches/integrator.toml`` in ``make supply``, its records
       ``doc/supply_fast_CORNER.txt``
   * - DR28
     - The TC rests on a reference current that is flat in temperature. The amplitude follows IREF
       and the frequency follows the amplitude, so a reference rising 3300 ppm/K moved the TC at
       tt by about 28 ppm/C in the review's runs.
     - M
     - No circuit change, since the specification gives a flat 250 uA. The datasheet gives the
       TC against IREF's coefficient k. At tt the signed slope goes from -5.8 ppm/C (flat) to
       +18.3 ppm/C (+3300 ppm/K) and -33.1 ppm/C (-3100 ppm/K). The box TC stays within 40 ppm/C at
       tt, ss_hot and ff_cold for k from -1884 to about +6800 ppm/K, where ss_hot sets the
       low end and the high end is extrapolated from the +6500 ppm/K run (``make iref-tc``,
       extracted core, 1.2 V, design note "Frequency TC and the reference current's drift").
     - ``make iref-tc`` (``tc`` bench with ``--at iref_tc``) and its record ``doc/iref_tc.txt``
   * - DR29
     - The precharge does not fire on a slow supply ramp. The review's 10 us ramp (schematic
       varactor alone, tt) left DUMP and PC below 0.13 V and the coupled nodes at 0.40 V against
       their 0.147 V bias, settling within 1 mV about 20 us later, while a band search may run.
     - M
     - The pulses are built for the 1 ns supply step of the start-up rows and stay so. The
       datasheet gives the settling after 1, 10 and 100 us ramps and the wait before a band
       search. On the extracted varactor alone the 10 us ramp leaves the coupled nodes at 0.416 V
       against 0.172 V at tt. After the 1, 10 and 100 us ramps they settle within 1 mV in 19.2,
       16.0 and 9.4 us at tt and 21.1, 17.8 and 10.5 us at ss_hot, so a band search must wait
       22 us. Dips of 100 ns to
       0.4 to 0.8 V fire the pulses partly or fully and need up to 15.2 us. PC rose further than
       DUMP in every dip run, so DUMP did not fire alone.
     - ``ramp`` bench of ``benches/integrator.toml`` in ``make supply``, its records
       ``doc/supply_fast_CORNER.txt``
   * - DR30
     - The README's two commands failed on a fresh clone. ``make sim`` stopped on the missing
       extraction and on numpy, and ``make test`` on pytest.
     - S
     - ``make sim`` and ``make test`` build the Python environment in ``build/venv`` from the
       pinned ``requirements.txt`` (numpy, pytest, matplotlib) and the layout and extraction
       they need, as file targets that are rebuilt only when their sources change. ``.ci/run``
       installs the system packages it lacks and then calls ``make test``.
     - Both commands on a fresh clone with an empty HOME, and ``.ci/run`` on a clean clone
   * - DR31
     - The tuning grid can miss a fold. Five VT points (0.1, 0.35, 0.6, 0.85 and 1.1 V) read the
       DR25 fold as -9.58 MHz where a 0.1 V grid reads -15.8 MHz, and a narrower foot would pass.
     - S
     - The ``tuning`` bench runs eight VT points, 0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9 and 1.1 V,
       and also gives the bands' smallest overlap within VT 0.2 to 0.9 V (``overlap_pump_mhz``).
     - ``tuning_monotonic``, ``crossing_monotonic``
   * - DR32
     - The top of VT is above what a charge pump on a 1.08 V supply reaches (about 0.9 V). At
       ss_hot the bands overlapped by about 70 MHz over VT 0.1 to 1.1 V but by only 1.9 to
       3.9 MHz within VT 0.2 to 0.9 V in the review's runs.
     - M
     - The specification's VT range stands. The fix of DR25 widened the overlap within VT 0.2 to
       0.9 V to 7.3 MHz at ss_hot and 9.6 MHz at ss_cold (both 1.08 V), 13.0 MHz at tt and
       14.9 MHz at ff_cold, always between codes 2 and 1. The datasheet gives that overlap and
       the tuning gain of every code against VT at the four corners and at 1.08 V (``make
       tuning-gain``, extracted core). The design's aim of 21 MHz there is met only at
       ff_hot_low and ff_cold at 1.08 V.
     - ``overlap_pump_mhz`` of the ``tuning`` bench at every corner and crossing, ``make
       tuning-gain`` and its record ``doc/tuning_gain.txt``
   * - DR33
     - A band search at one VT level cannot land in the hold overlap. At ss on 1.08 V code 1 at
       VT 0.9 V and code 2 at VT 0.2 V held 2.4342 and 2.4386 GHz at worst over 0 to 105 C, an
       overlap of 4.4 MHz, while the boundary between the two codes at one VT moves 5.8 to
       6.0 MHz with the die temperature at the search. A 2.440 GHz channel searched cold gets
       code 2, which cannot reach it at 105 C inside the pump window.
     - S
     - The search counts each code at two VT levels near the window's ends and keeps the code
       with the largest smaller margin to the target, over a window of at least 2.5 us. The
       overlap budget is the edges' drift plus two counts plus the level's error, 15 MHz, which
       the band plan now meets (DR34).
     - ``hold_overlap`` at tt, ss_hot and ff_cold; the search itself is not built yet, pending:
       ``band_search``
   * - DR34
     - The band plan left 4.4 MHz of hold overlap at ss on 1.08 V, where the pump window (VT
       0.2 V to VDD less 0.18 V) ends at 0.9 V below the steep top of each band.
     - S
     - The varactor's A devices are 0.2 um long instead of 0.16 um, so each band gains about
       20 MHz inside the window, and the bank's fixed PMOS is 700 um a side instead of 720 um to
       put back the top of the bands, and the dump switches are 10 um so that their leakage no
       longer bends the TC at ff_wcs. The hold overlap at ss on 1.08 V is 28.2 MHz in ``make
       test`` and at least 46.9 MHz at the crossings (design note "Band plan for the pump
       window"). A bias that follows VDD was also tried and gave
       27.9 MHz, but it spreads the coupled nodes' level over process and was not taken.
     - ``hold_overlap``, ``hold_low`` and ``hold_high`` of the ``hold`` bench at tt, ss_hot and
       ff_cold (ss_cold repeats ss_hot's runs), ``make hold`` at every crossing and its record
       ``doc/hold.txt``
   * - DR35
     - A VT step leaves a frequency tail of several microseconds. The coupled nodes take 0.12 to
       0.17 of the step through the varactor and relax through their bias resistors and 11 pF,
       so a search that counts within 2.4 us of a level change reads 8 to 19 MHz high.
     - M
     - The search waits three time constants after each level change and the power-up settling
       after reset. The model gains the lag, and the datasheet gives the fast and DC tuning
       gains. The coupled nodes' bias resistors are now about 110 kohm (DR34's change), which by
       the review's arithmetic halves the time constant to about 1.5 to 2.2 us (not yet run).
     - Not built yet, pending: ``band_search`` (the ``afc`` bench on the lagged model, the
       model's step test)
   * - DR36
     - FAIL cannot be reached on a dead or absent DIV4. The count's request and acknowledge
       needs DIV4 edges, so a missing DIV4 hangs the search, and a dead VCO leaves a CML divider
       self-oscillating so that every code counts the same.
     - S
     - A timeout on the acknowledge ends in FAIL, and FAIL is raised unless the counts fall from
       code to code by at least half the band step. A START waits for the acknowledge to clear.
     - Not built yet, pending: ``band_search``
   * - DR37
     - The chain never runs with its logic on transistors, and the new benches exceed CI's time.
       The hold figure at three supplies on seven corners would take about 315 CPU-minutes.
     - M
     - The ``hold`` bench runs 40 powered runs a corner (about 6.4 CPU-minutes) at tt, ss_hot and
       ff_cold in CI, and at the crossings by ``make hold``. The whole prescaler runs only in
       ``startup`` and in the ``prescaler`` bench (about 2.2 CPU-minutes a corner), and its
       first stage alone loads the buffer elsewhere. The ``chain`` bench comes with the search.
     - CI's time on a clean clone (README), ``prescaler`` bench at every corner and in ``make
       crossings``; the chain is not built yet, pending: ``band_search``
   * - DR38
     - Start-up at the weakest setting loses its seed to the precharge. At ss_hot, code 3 with VT
       1.1 V, PC fell slowly to 10 % of VDD at 18.1 ns, the tank sat under 0.1 mV until 24 ns and
       then grew with a 2.5 ns envelope time constant, holding 200 mV only from 48 ns.
     - S
     - PC passes through three inverters and falls in 0.23 ns at 12.4 ns at ss_hot, so its kick
       leaves at least 2.3 mV on the tank, and at code 3 both bits add 8 units to the tail.
       Every setting holds 200 mV by 23.6 ns with at least 237.6 mV at ss_hot. Open: the
       envelope time constant at VT 1.1 V is 2.0 to 2.2 ns at codes 1 to 3 against 1.6 ns, since
       the pair's gm for each mA is the lever left and a wider pair would take capacitance from
       the bank's fixed PMOS, which carries the TC (design note "Start-up away from the nominal
       setting").
     - ``tau_env_max_ns``, ``seed_min_mv``, ``pc_off_max_ns`` and ``precharge_error_max_mv`` of
       ``startup_settings`` at every corner and crossing, ``make mc`` at its weakest setting
