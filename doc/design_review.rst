Design review
=============

The plan was reviewed before any design work by reading it against the specification, and again
after the first transistor-level cut. Each row keeps the failing case, its severity, the fix (or
the reason for none) and what covers it now. "Not covered yet" means that no bench or run of the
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
     - Rows bw_narrow and bw_narrow_mismatch at five corners; ``make qbudget``
   * - DR2
     - Negative conductances (buffer input, excess phase of the pairs, residual x-y coupling)
       were counted as loss or left out. One degree of excess phase is about -88 uS.
     - Risks bw_narrow, bw_wide
     - Identical gyrator pairs, so that their Cgd couplings cancel. G_nr and the loss element
       were set from the simulated admittance of the whole core with gm_in and the buffers
       attached. The remainder in ``make qbudget`` holds the negative terms with their sign.
     - ``make qbudget``; rows bw_narrow, bw_wide
   * - DR3
     - A common-mode loop with the node pair as its dominant pole corrects too little, so a mode
       change or a trim step moves the common mode by hundreds of mV. A PMOS-input amplifier
       cannot work at a 1.1 V input from 1.62 V.
     - Blocks startup, cm_stability
     - Fixed load copies from the trimmed current, with the NR share switched by ``narrow``. The
       loop steers about 20% of the x load. NMOS-input amplifier with over 40 dB, its output the
       dominant pole. The output drives the load gates through an NMOS into a PMOS diode,
       because the load gates sit below the amplifier's output range at ss_cold.
     - Rows startup and cm_stability, codes 0 and 31, both modes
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
       fitted to the measured law of f0 against current on the extracted core. The span is
       2.41 to 2.52 at the five corners and the largest step 3.43% (DR16). The trimmed centre
       stays within 1.5% of 401.5 MHz at every corner.
     - Row centre at five corners; ``make trimsweep`` over all 32 codes, extracted core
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
     - Rows step_code31 and cm_stability; ``make crossings`` (ac figures only)
   * - DR11
     - A 3 us start-up run at a 5 ps step takes 600k points.
     - Minor (CI time)
     - 50 ps maximum step for start-up, 5 ps only in the tone and step windows.
     - CI time printed by ``.ci/run``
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
     - Rows bw_narrow and bw_narrow_mismatch; ``make qbudget``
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
     - Row startup from rest at codes 0 and 31, five corners, extracted core; ``make cmbudget``
       (steered share used 8.0 to 13.6%, reach 2.4 times the use or more, schematic core)
   * - DR13
     - Loop unity gain spread 70 to 1, a 0.6 MHz zero left a slow tail, and the amplifier slewed
       at 0.1 to 0.3 V/us.
     - Blocks startup, cm_stability
     - The amplifier is the dominant pole: a folded NMOS pair degenerated to about 28 uS, 3 pF at
       its output, no zero. A 2 kohm degenerated level shifter drives a two-unit ``ctl`` diode,
       so the loop gain does not follow the operating point.
     - Row cm_stability, the cmfb bench printing every loop's unity gain; ``make cmbudget``
       (unity gain 0.93 to 2.71 MHz, slew 6.0 V/us or more)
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
     - Row pushing (2.78 MHz or less, extracted core); load margins in ``make cmbudget``
   * - DR16
     - The trim steps were estimated, never simulated. A 3.6% step leaves 1.8% of residual.
     - Risks centre
     - All 32 codes are simulated at five corners on the extracted core (``make trimsweep``).
       Each fine bit adds a leg to the base and also switches as many fingers out of the p5
       diode, so the steps no longer shrink across a range. The largest step is 3.43% (ff_hot,
       6 to 7), the range boundaries are 2.7% to 3.4%, and the least span is 2.41 (ss_hot)
       (doc/early_risks.md, tries in doc/failures.md).
     - ``make trimsweep``, ``doc/trimsweep.md``; trim law in ``bench/bias_law.py``; row centre
   * - DR17
     - With the loops open the y node's common-mode pole sat at 0.5 to 4.5 MHz, inside the loop
       window.
     - Blocks cm_stability
     - A diode beside an equal cross-coupled device (XMGX, XMGY, W=2 L=4) on each tank node adds
       about 100 uS per side in common mode and none in differential mode. It moves the node
       pole to 12.6 MHz or more, above the loop's crossover.
     - ``make cmbudget`` (node poles with both loops held); row cm_stability
   * - DR18
     - A 0.15 V tail margin cannot bring the x-y ring gain under 0.5 (4.4 at tt, code 31).
     - Blocks startup
     - The same common-mode conductance raises G_x and G_y, so the tails stay at L=1 and the
       nbias feed keeps its size.
     - ``make cmbudget`` (ring gain 0.13 or less, measured by holding pair A's gates)
   * - DR19
     - Rules 2 and 5 did not both fit at ss_hot, code 31: lowering x for load margin drops the
       tails into triode.
     - Blocks pushing, startup
     - ``vcm_ref`` is unchanged. The loads hold 0.30 V of margin at ss_hot's trimmed
       code and stay saturated at code 31 (0.19 V). Pushing turned out to follow the loads'
       width more than their margin (DR15).
     - ``make cmbudget``; row pushing
   * - DR20
     - Holding the loads until ``nbias`` was valid would have deadlocked the first cut, in which
       ``vcm_ref`` came from ``pbias`` and the ``nbias`` cascode from ``vcm_ref``.
     - Blocks startup
     - ``vcm_ref`` and the ``nbias`` feed hang on their own PMOS diode (``pv``) on a copy of the
       trimmed unit current, then come the replica legs and the loads: no circular wait.
     - Row startup; ``doc/startup_ss_cold.png``
   * - DR21
     - A replica matched to the gyrator tails alone leaves out the loss element, whose tail sits
       lower and sinks less. Fixed loads equal to it would leave a remainder of the wrong sign.
     - Risks startup
     - The x replica holds the loss element at its own density (XMRXL, XMRXLT), and the fixed
       share sits about 10% under the sinks.
     - ``make cmbudget`` (used share with its sign, positive at every corner, code and mode)
