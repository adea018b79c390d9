.. ------------------------------------------------------------------
..  design_review.rst   findings of the plan review and their cover
.. ------------------------------------------------------------------

powtank design review
=====================

1. Scope
--------

The plan of powtank was reviewed before any design work by reviewers who
had no part in it. They worked concrete cases through the plan by hand and
with small numerical class-E solutions, and reported faults R1 to R9. A
second reading of the plan added S1 and S2, which were checked here by
simulation before they were taken in. The plan was corrected for each
finding that held, and no requirement was eased.

After the first transistor cut the plan was revised and read again
(R10 to R15), and the first cut itself was read at the same review
(C1 to C8). Section 3 gives both.

The packet start and the second re-centring were read against the
built design (R16 to R20), together with three findings on the drawn
core (C9 to C11). Section 4 gives them.

The supplies, the power control and the release were read against the
signed-off re-centred design (R21 to R25), together with findings
on the design itself (C12 to C16). Section 5 gives them. R21 to R25
concern pa_supply and powtank_pc, which are not built yet, so their
tests are the benches that the power control will bring, and both cells
stand on the pending list until then.

2. Findings
-----------

The table below gives each finding with its failing case, its severity,
the fix, and the test or run that covers it. Benches are named by their
deck in benches/, and rows by their name in signoff/powtank.toml or the
locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cds read at VDS = VDD sits on the cascode's turn-off step, so the
       drain capacitance is overstated and the drain peak reaches 5.5 V at
       1.32 V.
     - blocker
     - Cds is the drain charge between 0 V and the predicted peak over the
       swing. A linear cap_cmim drain shunt of at least 10 % of the drain
       capacitance is placed in pa_network.
     - tests/test_size.py (stepped C(V) returns the charge average);
       pa bench, rows vds_lv and vds_hv
   * - R2
     - The class-E drain carries H2 of -5.6 dBc, so the planned network
       left -16 to -24 dBc at the port.
     - blocker
     - A series L-C trap at 4.88 GHz, which also serves as the shunt arm
       of the L-match at 2.44 GHz.
     - tests/test_network.py (ideal drain spectrum through the 2f path);
       pa bench, row h2
   * - R3
     - The Q = 10 loss of L1 takes about 20 % of the output, so 10 dBm was
       out of reach at the planned size.
     - blocker
     - Every inductor loss is inside the sizing equations, and the design
       point is 12.6 mW at the 50 ohm port.
     - tests/test_classe.py (Q = 10 differs from the closed form);
       ``make size``; pa bench, rows pout_typ and drain_eff
   * - R4
     - 5 pF cannot hold the cascode gate, and the mid-node window was too
       narrow.
     - major
     - 40 pF of cap_cmim decoupling and a 150 uA divider; the mid node is
       set near the centre of its window.
     - pa bench (cas_pp_v, rows vds_lv and vds_hv); startup bench, row
       startup
   * - R5
     - A power-down footer in the divider leaves the cascode gate at the
       2.5 V rail and overstresses the switch after release.
     - major
     - The divider stays biased in power-down.
     - pa bench (stress maxima from t = 0); startup bench
   * - R6
     - The output-power spread on the model was about 4.1 dB.
     - major
     - ``make size`` picks width and L1 for at most 3.5 dB on the model.
     - not built: the model bench stands on the pending list
   * - R7
     - The pa bench read an unsettled bias, and waiting it out breaks the
       CI time.
     - major
     - Decoupling holds the step of the cascode gate under 40 mV, and the
       buffer's Rf Cc corner settles its input within 20 cycles.
     - pa bench, rows cas_drift and buffer_drift; timed runs in the README
   * - R8
     - The divider's current, decoupling and time constant disagreed.
     - minor
     - One divider (2.65 kohm Thevenin at typical) and one decoupling
       value (40 pF), so about 110 ns.
     - startup bench, row startup, with settle_cas_ns printed apart
   * - R9
     - The known answers cited the wrong equations.
     - minor
     - The closed forms are those of the Bluetooth reference, section 2,
       equations (1) to (3), with the inductor Q unset.
     - tests/test_classe.py
   * - S1
     - With en high and no carrier the buffer rests at its trip point, and
       the switch gate could sit high and let L1 build about 0.25 A.
     - major
     - The predriver's NAND trip point is skewed above the buffer's rest
       level, so the switch gate rests low at every corner. en must still
       fall before the carrier stops, because the switch gate stays high
       for about 1.4 ns after the carrier ends, which puts 4.7 V across
       the sg13_hv device at tt.
     - startup bench, rows gate_idle, vds_lv_packet and vds_hv_packet
   * - S2
     - The pa bench stopped before the cascode gate recovered from its
       step, so vds_lv read about 30 mV low.
     - major
     - The bench starts the cascode gate above the divider level by the
       step that a first short run measures, so its average while
       switching equals the divider's own level.
     - pa bench, row cas_offset

3. Review of the first cut
--------------------------

The table below gives the findings of the revised plan (R10 to R15) and of
the first cut (C1 to C8) in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Below the cascode's knee the drain sees about 7 fF per um of
       sg13_lv width, so w Rs C_total is about 0.10 at every width and no
       exact class-E point reaches the power. The first cut fell back,
       unprinted, to the point of least turn-on voltage.
     - blocker
     - The design point is the periodic solution with the highest drain
       efficiency at the power, printed with the turn-on voltage and
       slope that it leaves. The transistor search of the stage sets the
       schematic values.
     - ``make size`` (point kind, turn-on state, w Rs C_total);
       ``make search`` (doc/search.csv); pa bench, row drain_eff
   * - R11
     - A charge-average drain C under-reads the drain peak by 31 to 35 %.
     - blocker
     - The sizing uses the two-region law for the peak and the refusal.
     - tests/test_drain.py; pa bench, rows vds_lv and vds_hv
   * - R12
     - The first turn-off of a packet overshoots, because L1 starts from
       zero current.
     - blocker
     - ``make size`` prints the packet-start peak beside the steady one.
       The stress maxima of the benches count from the enabling edge.
     - release bench, rows vds_lv_packet and vds_hv_packet
   * - R13
     - The cascode gate needs 150 to 230 ns after the ramp to reach the
       level that protects the sg13_hv device, so switching may not start
       at the end of the ramp.
     - major
     - en must stay low, or pd high, until 1 us after vdd25 has reached
       2.4 V (README, pins).
     - startup bench (second case, vdd25 last); release bench
   * - R14
     - One start-up deck with the stage switching for 1 us would take an
       hour a corner.
     - major
     - A ramp deck with the stage idle and a 50-cycle release deck from
       settled biases.
     - startup and release benches, timed in the README
   * - R15
     - An inductor at the mid node overstresses the sg13_lv device at
       every packet start (4.44 V at ff_cold).
     - blocker
     - Not adopted.
     - none, nothing is built
   * - C1
     - ``classe.solve`` fell back by default, and silently, to the point
       of least turn-on voltage: R_L 10 to 11 ohm, 54 mA, 49 % of the
       stage power in the switch.
     - blocker
     - The solver refuses by default where (10a) and (10b) cannot hold.
       The best periodic point is asked for by name, and ``make size``
       prints its kind and turn-on state and sweeps the width ratio and
       the cascode level. The stage was re-centred (failures, note 9).
     - tests/test_classe.py (refusal and named point); ``make size``;
       pa bench, rows drain_eff and pdc_typ
   * - C2
     - pa_switch said that both devices share Rs equally, but the
       sg13_hv part was the larger.
     - major
     - The switch comments give the split at the new point.
     - ``make size`` (Rs split)
   * - C3
     - The switch gate's turn-off edge was slow, because the duty cycle
       was corrected in the last stages.
     - major
     - The duty cycle is corrected in the predriver, and the last two
       stages are plain inverters. Edges under 30 ps cost more power than
       the total DC power row allows (failures, note 10), so the stages
       are sized for that row and the edge rows stand on the pending
       list.
     - pa bench, rows gate_rise and gate_fall (missed)
   * - C4
     - The startup bench never toggled pd, and tried one supply order.
     - major
     - A ramp deck with pd released at the end of the ramp, also with
       vdd25 ramped last, and a release deck from settled biases. The
       release deck found a long first pulse on a pd release with en
       high (failures, note 12), now fixed.
     - startup bench, row startup; idle bench, row gate_idle; release
       bench, rows vds_lv_packet and vds_hv_packet
   * - C5
     - The cascode gate moved 67 to 137 mV peak to peak while switching.
     - minor
     - 100 pF of decoupling and a 300 uA divider (failures, note 13).
     - pa bench, row cas_swing
   * - C6
     - The stability bench loaded the predriver with a capacitor.
     - minor
     - The bench loads it with pa_driver_final and pa_switch, biased.
     - stability bench, row buffer_pm
   * - C7
     - The pending list and the README gave causes that the runs did not
       show.
     - major
     - Each reason is rewritten from the runs, with its figure and run.
     - signoff/pending; README
   * - C8
     - The specification's trend case was a listed miss, because no
       solution exists with a total C below 144 fF.
     - minor
     - The solver takes a made-up shunt.
     - tests/test_classe.py

4. Review of the packet start
-----------------------------

The table below gives the findings on the packet start and the drive
trim (R16 to R20) and on the drawn core (C9 to C11) in the same form as
section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A plain RC on en gives either no ramp or one that never ends
       inside the bench, because the NAND's series en device widens the
       pulses over only 0.05 to 0.2 V of en_slow.
     - blocker
     - A weak gating path (M13) makes the ramp, and the full-strength en
       device (M2) is switched in by en_slow regenerated above the
       ramp's window. C7 lifts en_slow to the foot of the ramp at once
       (failures, note 21).
     - pa bench, rows start_excess_hv, start_excess_lv, gate_duty,
       cas_offset and gate_runt
   * - R17
     - With en_slow lagging, a carrier that stops soon after en falls
       leaves a long last pulse.
     - major
     - M19 empties en_slow as en falls, so the pulses stop within
       0.34 ns of en falling. The datasheet requires the carrier to run
       for that delay plus 1.4 ns. The release bench restarts after an
       en gap and stops the carrier 1 ns after en falls.
     - release bench, rows vds_lv_packet and vds_hv_packet, figure
       en_last_ns
   * - R18
     - A carrier that appears under a settled en starts the stage
       unramped.
     - major
     - The datasheet requires the carrier to run before en rises or pd
       is released and not to stop or pause while en is high. en high
       without a carrier is a static state only. The release bench
       asserts pd in the middle of a packet.
     - idle bench, row gate_idle; release bench, rows vds_lv_packet and
       vds_hv_packet
   * - R19
     - The pd path does not ramp like the en path.
     - major
     - M18 holds en_slow low until pd_slow falls, so a pd release with
       en high runs the same ramp.
     - release bench, rows vds_lv_packet and vds_hv_packet
   * - R20
     - Trimming the last two driver stages would cost the slow corner
       what the freed stress gains.
     - major
     - Only the predriver is trimmed, to half its widths. The last two
       stages keep their size: the transistor search, with the chain's
       own edges and scales of 0.6 to 1.2 open to it, ran 0.9 to 1.2
       and chose 1.0.
     - `make search` (doc/search.csv); pa bench, rows gate_duty,
       gate_rise, gate_fall and overall_eff; doc/failures.rst, notes 28
       and 29
   * - C9
     - The schematic switch carried 2.58 ohm of sg13_hv gate resistance
       against 0.22 ohm drawn, and read 29.4 % drain efficiency at tt
       where the extracted core read 32.2 %.
     - major
     - pa_switch holds one instance per drawn finger, with the extracted
       diffusions and strap loads (failures, note 25).
     - pa bench at tt, ``signoff sim`` with and without ``--schematic``
   * - C10
     - The stress rows were set by the first pulses of a packet (3.53 V
       on the sg13_hv device at ff_cold against 2.26 V steady).
     - blocker
     - The soft start of R16. The pa bench prints the steady peaks over
       its measured window beside the maxima from t = 0.
     - pa bench, rows vds_lv, vds_hv, start_excess_hv and
       start_excess_lv; fault en_rc_swapped
   * - C11
     - The predriver drew 6.15 mW at tt, and halving it had not been
       checked for the switch-gate duty.
     - minor
     - The predriver is halved, and an own row holds the duty between
       45 and 55 % at every corner. The correcting pull-up (M10) is at
       40 um, so that the duty stays near 50 % and the cascode gate
       swing under its row at ff_cold (failures, note 26).
     - pa bench, rows gate_duty and cas_swing

5. Review of the supplies and the power control
-----------------------------------------------

The table below gives the fourth round's findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Closing the bypass of pa_supply with a fast edge rings vfeed to
       about 2.3 V at ff_cold from the bottom level, over the sg13_lv
       oxide limit; a pd release with full and en high does the same
       from 0 V.
     - blocker
     - The bypass gate is driven through an rppd into its own gate
       capacitance (50 to 100 ns), the pin node in front of pa_supply
       gets its own decoupling, and full changes only with en low.
     - not built yet: the supply bench's bypass-edge and pd-release
       cases at ff_cold over vdd25 (pending: pa_supply)
   * - R22
     - A packet start steps the follower's current from a 0.15 mA bleed
       to 5.3 mA at the bottom level, so vfeed falls to about 0.01 V
       and the output to about -24 dBm for 0.1 to 0.3 us.
     - major
     - The level must be within 1 dB of its settled value from the end
       of the soft start; an idle load that lets go along the soft start,
       or a faster loop.
     - not built yet: the pc bench's level at the end of the soft start
       (pending: powtank_pc)
   * - R23
     - With the stage idle the follower's pole falls to a few MHz, so a
       loop of 10 to 20 MHz keeps 25 to 35 deg.
     - major
     - The idle current is held by a sink of at least 0.4 mA or by the
       idle load; the phase margin is taken idle and loaded at three
       levels.
     - not built yet: the supply AC bench (pending: pa_supply)
   * - R24
     - A pc deck that starts with en high skips the soft start and puts
       about 3.9 V on the sg13_hv device at ff_cold; two levels in one
       deck break the CI time.
     - major
     - Every pc run starts from the idle DC state with en rising at
       1 ns, one level a run, and the mismatch row is an operating
       point.
     - not built yet: the pc bench's stress from t = 0 and the timed CI
       run (pending: powtank_pc)
   * - R25
     - At ss_hot the follower is in triode near the rail and needs 2.15
       to 2.28 V of gate, above what a simple amplifier on 2.4 V gives.
     - major
     - The amplifier swings to within 0.1 V of vdd25, the follower is
       sized for at most 70 mV of drop, and full covers the top 0.1 V.
     - not built yet: a DC sweep of vctrl and the supply AC bench at
       ss_hot and ss_cold (pending: pa_supply)
   * - C12
     - Every bench fed the rails from ideal sources at the pins. Through
       1 nH and 0.1 ohm a trial at tt gave 8.92 dBm and 18.7 % overall
       efficiency against 10.28 dBm and 22.2 %; with only vdd_pa
       decoupled, vdd_drv moved 0.69 V peak to peak and the duty fell to
       38 %. The decoupling then rang with the routing near 460 MHz
       through the measured window.
     - blocker
     - Every bench feeds the three rails through 1 nH and 0.1 ohm. The
       drawn core holds 93 pF of cap_cmim on vdd_drv beside the final
       driver; pa_network holds 169 pF on vdd_pa at the top of L1 and
       101 pF through a 2.5 ohm rppd that damps the ring (failures,
       notes 31 and 32).
     - pa bench, rows ripple_pa and ripple_drv and every row of the
       specification; release, startup, idle, stability and core
       benches; signoff run of pa_core
   * - C13
     - After the re-centring the stage missed two rows at the crossings
       of the ranges: 27.88 % drain efficiency at ff_hot_1v08 and
       7.91 dBm at ss_bcs_hot (failures, note 30).
     - major
     - C2's 10 % spread moves X by about half R_L, and the locked ss_hot
       corner and the crossings sit on opposite sides of it. Three
       recorded network attempts (X, R_L with X, L1) could not meet
       30 % at ff_hot_1v08 while ss_hot held 8 dBm; X was raised from
       -6 to +4 ohm, which meets the 8 dBm floor at ss_bcs_hot, and the
       two drain-efficiency cases stay listed (failures, note 33).
     - ``make crossings`` (doc/crossings.csv); pending rows of both
       crossings

   * - C14
     - A 5 ns pd pulse with en high restarted the stage at full width:
       4.25 V across sg13_hv at ff_cold.
     - blocker
     - M24 lifts pd_slow at once; it falls through its RC (failures,
       note 34).
     - release bench, packet rows
   * - C15
     - The packet rules read as shaping the ramp only, though breaking
       them at the fast corners fails the sg13_hv stress row.
     - minor
     - Datasheet section 2 says so where it introduces the rules.
     - none, a datasheet change only
   * - C16
     - At ss_hot the pa bench read 31.35 % drain efficiency, but 29.97 %
       with the rails settled.
     - major
     - C2 takes the match's series arm, saving Lm's loss (failures,
       note 35).
     - settled bench, row drain_eff_settled
