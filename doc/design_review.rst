Design review
=============

The plan was reviewed before any design work by reading it against the specification, again
after the first transistor-level cut, a third time on the drawn and signed-off filter (rows
R3-1 to R3-13), and a fourth time on the core redrawn for gate resistance (rows R4-1 to R4-10). Each row keeps the failing case, its severity, the fix (or the reason for none)
and what covers it now. "Not covered yet" means that no bench or run of the
project shows the case today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The narrow bandwidth was budgeted as if all loss were the designed element. Output
       conductances and sense resistors grow with the trimmed current (about twice as much as
       w0 C from ff_cold to ss_hot), and with the negative resistor cancelling three quarters of
       the loss, a 10 to 15% untracked share moves the narrow bandwidth out of 20 to 40 MHz.
     - Blocks bw_narrow
     - Every conductance at x and y is budgeted per side with its sign. Sense resistors are
       260 kohm. The loss element runs at 3.5 times the gyrator's density, so its gm falls
       against w0 C where the trimmed current is high and cancels the rise of the output
       conductances (doc/failures.md).
     - Rows bw_narrow and bw_narrow_mismatch at five corners; ``make qbudget``, which was not run
       again since the common-mode rebuild
   * - DR2
     - Negative conductances (buffer input, excess phase of the pairs, residual x-y coupling)
       were counted as loss or left out. One degree of excess phase is about -88 uS.
     - Risks bw_narrow, bw_wide
     - Identical gyrator pairs, so that their Cgd couplings cancel. G_nr and the loss element
       were set from the simulated admittance of the whole core with gm_in and the buffers
       attached. The remainder in ``make qbudget`` holds the negative terms with their sign.
     - Rows bw_narrow, bw_wide; ``make qbudget``, which was not run again since the common-mode
       rebuild
   * - DR3
     - A common-mode loop with the node pair as its dominant pole corrects too little, so a mode
       change or a trim step moves the common mode by hundreds of mV. A PMOS-input amplifier
       cannot work at a 1.1 V input from 1.62 V.
     - Blocks startup, cm_stability
     - Fixed load copies from the trimmed current, with the NR share switched by ``narrow``. The
       loop steers about 20% of the x load. NMOS-input amplifier with over 40 dB, its output the
       dominant pole. The output drives the load gates through an NMOS into a PMOS diode,
       because the load gates sit below the amplifier's output range at ss_cold.
     - Rows startup and cm_stability, codes 0 and 31, both modes. ``make modechange``
       (``doc/modechange.md``) toggles ``narrow`` both ways at five corners and codes 0 and 31 on
       the extracted core and records the common-mode excursion, the settling time to 3 mV and the
       decay of a kick after each change
   * - DR4
     - Wide-mode gain under 3 dB at ss_hot with gm_in on an untrimmed current and a follower
       gain of 0.72.
     - Blocks gain_wide
     - gm_in on the trimmed current at the gyrator's density with gm_in = 0.9 gm, so the gain is
       a device ratio.
     - Row gain_wide at five corners
   * - DR5
     - The trim span and the tt code window did not fit the corner spread, and extraction
       lowers every corner by about 3%.
     - Blocks centre
     - Multiplying trim with four geometric ranges and near-geometric fine steps, finger counts
       fitted to the measured law of f0 against current on the extracted core. On the extracted core
       the span is 2.347 (ss_hot) to 2.503 (ff_cold) and the largest step 3.40%
       (``doc/trimsweep.md``, DR16). The trimmed centre
       stays within 1.5% of 401.5 MHz at every corner (row centre).
     - Row centre at five corners; both trim sweeps over all 32 codes, ``make trimsweep`` on the
       extracted core (``doc/trimsweep.md``) and
       ``python3 -m records.trimsweep --doc doc/trimsweep_schematic.md`` on the schematic core
   * - DR6
     - Mirror outputs in the trim path whose drains follow vdd push f0 by 2.4 to 4.8 MHz per
       100 mV.
     - Risks pushing
     - Cascoded mirror outputs in the trim path.
     - Row pushing at five corners
   * - DR7
     - Large tank swings compress the gyrator and detune the filter, so a strong in-band tone
       costs selectivity.
     - Risks function, p1db
     - gm_in on the trimmed current keeps the swing flat over corners. The function bench uses
       a -60 dBm wanted tone and a -40 dBm interferer at 300 MHz. Compression is a stretch row.
     - Rows function_tt and function; stretch row p1db
   * - DR8
     - A phase margin taken at an L-C break drops the load-gate pole and reads near 90 degrees
       for a loop with under 20.
     - Risks cm_stability (false pass)
     - Double injection (Middlebrook) at the amplifier output, the other loop closed, both
       modes, codes 0 and 31. The loop is opened in a copy of the netlist, so the product holds
       no test source.
     - Row cm_stability (bench/cmfb.py)
   * - DR9
     - A symmetric start-up cannot show a differential fault, one sample at 3 us misses an
       oscillation, and AC magnitude is the same for a tank with net negative loss.
     - Risks startup, bw rows (false pass)
     - A 1 mV, 1 ns differential kick during the ramp, the largest value over 2.9 to 3.0 us,
       both node pairs. The bandwidth is reported as 0 where the phase rises through the centre.
     - Row startup; tests of danaif.measure with an unstable tank (tests/test_measure.py)
   * - DR10
     - A common-mode reference made as iref times a poly resistor moves 15% with the resistor
       corners and puts the tails in triode at ff_cold, code 31.
     - Risks step_code31, cm_stability
     - ``vcm_ref`` from a replica of the gyrator pair on a replica tail, on the trimmed current.
     - Rows step_code31 and cm_stability; ``make crossings`` (``doc/crossings.md``), which runs the
       ac, step, cmfb and start-up benches on the whole filter with the extracted core, and the
       bias block's own bench (``bench/bias_law.py``, with its least tail margin and ``vcm_ref``
       range), once at each of the four crossings. The whole filter meets its rows there; the
       bias bench misses three of its own limits at ss_hot and at the crossings, listed in
       ``signoff/pending`` (``bias_bench_limits``)
   * - DR11
     - A 3 us start-up run at a 5 ps step takes 600k points.
     - Minor (CI time)
     - The start-up transients run at a 200 ps maximum step, the tone and step transients at
       10 ps (R4-1).
     - CI time printed by ``.ci/run``; ``doc/ci_time.md``
   * - R2-1
     - At tt each side carries about 0.6 mA at x and 0.25 mA at y. Even with perfect loads the
       untracked loss needs an NMOS gm/gds near 280 to stay under 40 uS, and it grows by half
       again at ss_hot, so the planned fallback (a replica of the output conductance on the NR
       tail) would always be needed, and it had no circuit or budget.
     - Blocks bw_narrow
     - The case held: the listed output conductances are about 150 uS per side at tt. We did
       not build the replica. The dense loss element compensates the part of the untracked loss
       that follows the current, and the simulated spread of the narrow bandwidth over the five
       corners is 6 MHz (doc/failures.md). Cascoding the pairs was tried and made it worse.
     - Rows bw_narrow and bw_narrow_mismatch; ``make qbudget``, which was not run again since the
       common-mode rebuild
   * - DR12
     - ss_cold, code 31 latched from rest (x 0.985 V, y 1.436 V against ``vcm_ref`` 1.146 V). The
       fixed ``ctl`` share from ``nbias`` overwhelmed the ``ctl`` diode, both loops sat at the end
       of their range, and pair A's tail was in triode.
     - Blocks startup
     - The fixed loads copy replica legs (``pbias_x``, ``pbias_y``) in which load units feed the
       node's own mix of sinks at the tank's gate, tail and drain voltages: on x 8 pair-density,
       2 loss-density and 1 switched negative-resistor unit and a quarter of the common-mode
       conductance, on y 4 pair units and the same quarter. An LVT cascode holds each replica
       unit's drain at ``vcm_ref``. The tank's fixed loads are about 0.9 of the sinks, so the
       steered loads always add current. The ``ctl`` fixed share is gone.
     - Row startup from rest at codes 0 and 31, five corners, extracted core. ``make cmbudget``
       gives the steered share used and its reach over the use at every corner, code and mode:
       5.6 to 9.5% on x and 8.3 to 15.1% on y, with a reach of 2.43 times the use or more
       (``doc/cmbudget.md``, schematic core)
   * - DR13
     - Loop unity gain spread 70 to 1, a 0.6 MHz zero left a slow tail, and the amplifier slewed
       at 0.1 to 0.3 V/us.
     - Blocks startup, cm_stability
     - The amplifier is the dominant pole: a folded NMOS pair degenerated to about 28 uS, 3 pF at
       its output, no zero. A 2 kohm degenerated level shifter drives a two-unit ``ctl`` diode,
       so the loop gain does not follow the operating point.
     - Row cm_stability, the cmfb bench printing every loop's unity gain. ``make cmbudget`` gives
       the unity gain, 0.70 to 2.17 MHz, and the least slew of the amplifier, 5.9 V/us
       (``doc/cmbudget.md``, schematic core)
   * - DR14
     - The loads arrived before the sinks, so the tank sat at vdd until 1.45 us at tt, code 0.
     - Blocks startup
     - The fixed loads carry no current until the replica's sinks, which are ``nbias`` units,
       do. Three ``nbias`` units (XMLG) cap each level shifter, so the steered loads also wait for
       ``nbias`` and their range follows the trimmed current.
     - Row startup; start-up plot at ss_cold, code 31 (``doc/startup_ss_cold.png``, ``make
       startplot``)
   * - DR15
     - Pushing was 4.65 MHz at ss_hot, with the fixed x loads 0.11 V above Vdsat at 1.62 V.
     - Blocks pushing
     - Rule 5 first doubled the load unit (W=20 L=1) for 0.25 V of margin, which made pushing
       6.3 MHz: the bias-dependent gate-drain overlap of the loads scales with their width. The
       load unit is now W=10 L=0.5, with the same W/L and margin at half the width
       (doc/failures.md).
     - Row pushing (3.53 MHz or less, extracted core redrawn with short fingers); load margins in
       ``make cmbudget``
   * - DR16
     - The trim steps were estimated, never simulated. A 3.6% step leaves 1.8% of residual.
     - Risks centre
     - All 32 codes are simulated at five corners on the extracted core (``make trimsweep``).
       Each fine bit adds a leg to the base and also switches as many fingers out of the p5
       diode, so the steps no longer shrink across a range. On the extracted core the largest step
       is 3.40% (ff_cold and ff_hot, codes 6 to 7), the smallest 2.01% (ss_hot, codes 30 to 31)
       and the least span 2.347 (ss_hot) (``doc/trimsweep.md``).
       The tries are in doc/failures.md and the first estimates in doc/early_risks.md.
     - ``make trimsweep`` (``doc/trimsweep.md``, extracted core) and
       ``python3 -m records.trimsweep --doc doc/trimsweep_schematic.md`` (schematic core); trim
       law in ``bench/bias_law.py``; row centre
   * - DR17
     - With the loops open the y node's common-mode pole sat at 0.5 to 4.5 MHz, inside the loop
       window.
     - Blocks cm_stability
     - A diode beside an equal cross-coupled device (XMGX, XMGY, W=2 L=4) on each tank node adds
       about 100 uS per side in common mode and none in differential mode. It moves the node
       pole above the loop's crossover.
     - Row cm_stability. ``make cmbudget`` gives the least node pole with both loops held,
       17.8 MHz on y (``doc/cmbudget.md``, schematic core)
   * - DR18
     - A 0.15 V tail margin cannot bring the x-y ring gain under 0.5 (4.4 at tt, code 31).
     - Blocks startup
     - The same common-mode conductance raises G_x and G_y, so the tails stay at L=1 and the
       nbias feed keeps its size.
     - Row startup. ``make cmbudget`` gives the largest ring gain, +0.044, measured by holding
       pair A's gates (``doc/cmbudget.md``, schematic core)
   * - DR19
     - Rules 2 and 5 did not both fit at ss_hot, code 31: lowering x for load margin drops the
       tails into triode.
     - Blocks pushing, startup
     - ``vcm_ref`` is unchanged, and the margin comes from the load unit (DR15). Pushing turned
       out to follow the loads' width more than their margin.
     - Row pushing. ``make cmbudget`` gives the loads' margin at ss_hot's trimmed code, 0.289 V
       on x and 0.292 V on y, and the least at code 31, 0.085 V (``doc/cmbudget.md``, schematic
       core)
   * - DR20
     - Holding the loads until ``nbias`` was valid would have deadlocked the first cut, in which
       ``vcm_ref`` came from ``pbias`` and the ``nbias`` cascode from ``vcm_ref``.
     - Blocks startup
     - ``vcm_ref`` and the ``nbias`` feed hang on their own PMOS diode (``pv``) on a copy of the
       trimmed unit current, then come the replica legs and the loads: no circular wait. The
       sink under the replica cascodes' LVT diode (XMRF) first copied ``nbias``, which closed
       such a wait through ``vcm_ref``: an operating point with ``nbias`` at 1.77 V and
       ``vcm_ref`` at 0.65 V at ff_hot, code 1, 1.88 V. It now copies ``pv`` through its own
       diode (XMPR, XMRFD).
     - Row startup; ``doc/startup_ss_cold.png``; the bias bench's pushing at five corners and
       four crossings (``python3 -m bench.bias_law``, schematic) and a transient from the
       latched state (``doc/failures.md``)
   * - DR21
     - A replica matched to the gyrator tails alone leaves out the loss element, whose tail sits
       lower and sinks less. Fixed loads equal to it would leave a remainder of the wrong sign.
     - Risks startup
     - The x replica holds the loss element at its own density (XMRXL, XMRXLT), and the fixed
       share sits about 10% under the sinks.
     - Row startup. ``make cmbudget`` gives the used share with its sign at every corner, code
       and mode, positive everywhere and 5.6% or more (``doc/cmbudget.md``, schematic core)
   * - R3-1
     - No view of the first drawn core had gate resistance, because the kit's models have
       ``rgatemod = 0`` and the extraction is C only. Its gyrator devices (7.5 um fingers,
       contacted at one end) carry about 40 ohm of poly and the negative resistor's about 90.
       Placed at their gates on the schematic core, they narrow tt to 15.9 MHz and make ff_cold at
       code 31 grow (decay 2.3) in the ac and step benches.
     - Blocks bw_narrow, step_code31 in silicon
     - Every signal-path device of the core is drawn on short fingers with its gates contacted at
       both ends, and the input pair and the followers have short fingers in their schematics
       (22 and 26 fingers). ``make layout`` computes the gate resistance of each device from the drawn
       geometry (``doc/gate_resistance.md``): 1.4 ohm at each gyrator device, 2.9 at the negative
       resistor's, 7 at the loss element's. With twice that resistance every row holds and the
       worst decay at code 31 is 0.041 (ff_cold, limit 0.25); once it moves the narrow bandwidth
       by 4.3% at most (ff_cold, code 31) and by 1.1% at most at the trimmed codes
       (``python3 -m records.gateres --jobs 4``, extracted core).
     - ``make gateres``, the extracted core with none, once and twice the computed gate
       resistance, ac and step benches at five corners and codes 0, trimmed and 31
       (``doc/gate_resistance.md``, ``doc/gate_resistance_runs.md``)
   * - R3-2
     - The mode switch sat at the source of the negative resistor's tail, but the ``nbias`` diode
       that the tail copies has no switch. The tail ratio ran 2.0% (ff_cold, code 0) to 9.1%
       (ss_hot, code 31) low and grew with the code (operating points of the schematic at five
       corners and codes 0, 16 and 31).
     - Risks bw_narrow at corners and under mismatch
     - The ratio must stay within 1% of its designed value at every corner and code. The switch
       now sits between the pair and its tail, so the tail's source is on ``vss`` as the diode's
       is (``spice/danaif_core.spice``), and the replica's negative-resistor unit follows it
       (``spice/danaif_bias.spice``).
     - Ratio printed by ``make cmbudget`` at five corners and codes 0, trimmed and 31
       (``doc/cmbudget.md``)
   * - R3-4
     - At code 31 the loss tail kept only 21 to 30 mV over Vdsat (ss_cold 0.182 V against
       0.161 V). At ss_cold, code 31 ``pbias_x`` sat at 0.354 V with the sinks of the x replica legs
       in triode (-9 to -86 mV), so the conductance replica carried 8.8 uA in place of 11.4
       (operating points of the schematic).
     - Risks startup, cm_stability, bw_narrow at ss_cold
     - Every current source keeps at least 50 mV over Vdsat at every corner and end code. The
       replica legs' sinks sit one level shift above the load gate, and a resistor under the
       ``vcm_ref`` diode lifts the loss tail at high codes (``spice/danaif_bias.spice``). The
       replica cascodes XMRXC and XMRYC still miss the rule at ff_cold (+27 mV) and ff_hot
       (-224 mV), which a fixed level shift cannot mend (doc/failures.md, ``signoff/pending``).
     - Margins printed by ``make cmbudget`` (``doc/cmbudget.md``)
   * - R3-10
     - The first layout script carried a general netlist reader and trunk router. It
       interdigitated the gyrator pairs and the loss element AABB (centroids 1.58 um apart), did
       not mirror the halves' wiring (``yp`` trunk 8.1 um longer than ``yn``), let a quad drawn AB
       over AB pass LVS and a finger of W/nf = 0.418 pass its size check.
     - Risks offset and Q under mismatch
     - An explicit floorplan in ``layout/danaif_core.py`` with common-centroid pairs and quad and
       mirrored halves. The script refuses a finger under the kit's minimum and an unknown layer.
     - ``tests/test_layout.py`` on the written GDS (centroids, mirror symmetry, refusals, and the
       AB-over-AB patch ``tests/faults/layout_ab_over_ab.patch`` caught, the tank nodes' via2
       heights row by row and the one-strap-order patch ``tests/faults/layout_one_strap_order.patch``
       caught); signoff DRC and LVS of ``signoff/danaif_core.toml``
   * - R3-11
     - One minimum via2 carried each x load's current, 0.31 mA at tt and 0.53 mA at code 31,
       against the kit's 0.48 mA at 90 C.
     - Risks reliability
     - Every via array and strap in a current path is sized by ``layout/danaif_core.py`` for at
       most half the kit's limit at code 31, from the worst drain current over the five corners.
     - The table of the worst via and wire of each path in ``doc/layout_currents.md`` (written by ``make layout``)
   * - R3-12
     - No bench switched ``narrow``, although DR3 was given as covered, and several records
       quoted runs that had been replaced (ring gain, slew, margins, capacitance bounds).
     - Risks mode change; records untrue
     - A mode-change run on the extracted core, and every record either run again or marked at
       its top as not run again.
     - ``make modechange`` at five corners, codes 0 and 31, both directions
       (``doc/modechange.md``); the records in ``doc/``
   * - R3-13
     - The first gate-resistance estimate counted only poly squares, but each poly contact adds
       152 ohm. With the contacts the first drawn core has about 67 ohm at each gyrator device and
       170 ohm at the negative resistor's, and tt then narrows to 9.9 MHz (schematic core, ac
       bench).
     - Blocks the decay of 0.25 at code 31 with the planned geometry
     - The finger ends are joined by poly bars with as many contacts as fit, and the table counts
       the contacts, vias and met2 strap on the gate path as well as the poly.
     - ``doc/gate_resistance.md``; ``make gateres`` (``doc/gate_resistance_runs.md``)
   * - R4-1
     - CI cost 163 core-minutes, so a two-core machine needed about 82 of CI's 120 minutes, and
       the fourth-order configuration would bring the sum near 420. Mismatch took 29% of the
       bench time, start-up 22%, tone 20% and step 17%, and the fault aimed at ``startup`` ran
       that bench again at five corners.
     - Blocks the fourth-order filter's landing on a small machine
     - A bench that searches the trim keeps one ngspice process in pipe mode for all of its
       analyses, so the netlist and the kit's models are parsed once a run, and the trimmed
       code's narrow AC run gives the bench's narrow figures. KLU in those sessions and in the
       start-up deck. Tone and step transients at 10 ps in place of 5 ps, start-up at 200 ps in
       place of 50 ps, the compression bench stopping at the first power compressed by 1 dB, and
       the common-mode fault aimed at ``cm_stability`` as a compensation capacitor at a tenth of
       its area, because swapped inputs latch the loops and leave that row no figure to fail
       (doc/failures.md). No row, corner, sample, code or figure is
       cut, and the figures at tt and ss_hot stay within 0.003 dB, 0.1% of a decay and 0.001 mV
       of the start-up error of their values before (``doc/ci_time.md``).
     - CPU time printed by ``.ci/run`` (bash's ``times``); ``doc/ci_time.md``, with each bench's
       CPU seconds before and after at tt and ss_hot and a run pinned to two cores
   * - R4-2
     - A second operating point (ff_hot, code 1, 1.88 V: ``nbias`` 1.77 V, ``vcm_ref`` 0.65 V, held
       in a 20 us transient) was found only through a pushing figure of 3620% in the bias
       bench. The start-up row ramps the supply once, in 1 us, at each corner's own supply, and
       nothing searched for other states.
     - Risks startup (a filter that powers up dead)
     - The sink under the replica cascodes' LVT diode copies ``pv`` through its own diode, which
       ended that state (DR20). ``make oppoints`` searches the whole filter for others: the supply
       swept up and down at every code and corner, gmin against source stepping at 1.62, 1.8 and
       1.98 V, ramps of 10 ns, 1 us and 100 us, 17 loop nodes forced to either rail one at a time
       and all together, a droop to 1.2 V, and code changes on the running filter. Inside 1.62 to
       1.98 V every run ends within 0.03 mV of the normal point. Below 1.31 V the y loop holds two
       states at tt, ss_cold and ff_cold, and source stepping alone stops at 200 of 480 points
       (doc/failures.md, ``signoff/pending``: ``oppoints_low_supply``).
     - ``make oppoints`` at five corners (``doc/oppoints.md``, extracted core); the test-bug patch
       ``tests/faults/bias_sink_on_nbias.patch``, whose state the record reports at ff_hot
       (``tests/test_oppoints.py``)
   * - R4-3
     - The replica cascodes XMRXC and XMRYC sit 173 to 224 mV under Vdsat at ff_hot and 27 mV
       over it at ff_cold, codes 0 and 1, and the bias block's own bench misses three of its
       limits. The steered loads absorb the error (share used 5.6% or more, reach 2.43 times it),
       so no locked row is missed.
     - Minor now; the bias serves two tanks in the fourth-order filter
     - None yet, after three tries (doc/failures.md, "Headroom at code 31"). Once the
       specification is built, a replica drain held by an amplifier, or a replica that needs no
       cascode.
     - Margins in ``make cmbudget`` (``doc/cmbudget.md``); ``signoff/pending``
       (``replica_cascode_headroom``, ``bias_bench_limits``)
   * - R4-7
     - The first form of rule 6 sampled only ramps and forced starts, and would not have found a
       state that came from a DC operating point at a code and supply that are neither ends.
       Code changes on the running filter were not covered.
     - Risks startup
     - The search starts at DC: the supply swept from 0 to 1.98 V and back at every one of the 32
       codes, continued point to point (a 2000 s transient with backward Euler and the truncation
       control off, because ngspice's ``dc`` solves each point afresh under the kit's hsa
       behaviour), and gmin against source stepping, each alone. The code changes 0 to 31, 31 to
       0 and 15 to 16 run through the pins' 1 kohm with the bits 50 ns apart, in both orders.
       Starts of the temperature mode with ``iref`` open are left for that mode.
     - ``make oppoints`` (``doc/oppoints.md``)
   * - R4-8
     - A forced start could pass without forcing anything, because ngspice only warns about an
       ``.ic`` on a node that it cannot find, ``uic`` starts every other node at 0 V under full
       supply, and a normal point taken from ``.op`` can be the second state itself.
     - Risks startup (false pass)
     - Forced nodes are held by ``.ic`` without ``uic``, and a run whose forced node sits more than
       1 mV from its value at t = 0 fails. The normal point is where a 1 us ramp from rest ends
       once settled. The deliberate test-bug patch that puts the sink back on ``nbias`` must be
       reported, and it is, by gmin against source stepping at 1.8 V (1470 mV apart).
     - ``tests/test_oppoints.py`` (the patch reported at ff_hot, code 1, and the unpatched bias at
       the same point under 10 mV, each one ngspice run of the DC part on the schematic core; the
       forced-node check on synthetic traces)
   * - R4-9
     - The first budget did not close: 70 core-minutes for the second-order configurations plus
       1.6 times that for the fourth-order filter is 182, over 180, before the tests, the layout,
       the model compile and the new block's DRC, LVS and extraction.
     - Risks the fourth-order filter's landing on two cores
     - 65 core-minutes for today's whole ``.ci/run`` and 105 for what the fourth-order filter
       adds. Today's ``.ci/run`` takes 42.4 core-minutes and 23.2 minutes pinned to two
       cores (``doc/ci_time.md``).
     - CPU time printed by ``.ci/run``; the run pinned to two cores in ``doc/ci_time.md``
   * - R4-10
     - The datasheet had the code found again every 10 K and never after a supply change.
     - Risks centre in use
     - Found again after any change of temperature or supply.
     - Datasheet, "Trim"
