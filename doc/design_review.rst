Design review
=============

The architecture was checked against the specification case by case. Each case below was
worked through the plan step by step (headroom, range, stability, start-up, the logic's
sequences and the run time of the longest bench), and the loop cases were also run on the ideal
loop equations. Cases 11 and 12 come from a second reading of the plan and the specification.
Case 13 comes from timing a transistor-level probe of the loop, and cases 14 to 17 come from a
further reading of the plan as changed for cases 11 to 13. Cases 18 to 28 come from whole
conversions of the first landed circuit at three corners under eleven simulator settings and a
reading of every bench, and cases 29 to 33 from a reading of the plan as changed for them. The
plan was changed where a case failed. The last two columns name the test or run that covers each case and say whether it
exists in this repository yet. A bench that is not in the sign-off configuration is not run by
CI.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - In this repository
   * - 1
     - With c2 = 1/2, a conversion at the centre of code 4031 (or 64) whose first decision goes
       the wrong way drives x2 to 0.71 V differential, so OTA2 clips for about ten cycles while
       the model does not.
     - serious for the model
     - c2 = 1/4 (Cint2 = 4 Cu) and a1 : a2 = 8 : 16 (Cff2 = 2 Cu). The ideal loop then stays
       under 0.40 V on x1 and x2 over the range and for either first decision.
     - ``tests/test_loop.py`` (both first decisions at both range ends, swings over the range)
       and the range_ends row at every corner.
     - Both exist. The range_ends row is read from the convert bench, which is in the
       configuration.
   * - 2
     - Rebuilding VIN from D and x2[N] with a minus sign on the residue doubles the residue
       instead of cancelling it.
     - minor
     - VIN - 0.55 V = 0.6 V (2D - P)/P + x2[N]/3060.
     - ``tests/test_loop.py`` (exact rebuild with the plus sign, miss with the minus sign) and
       ``tests/test_decimator.py`` (known stream).
     - Both exist.
   * - 3
     - At ff_hot with a 10 ns gap, a phi2d made by delaying phi2 by 20 ns falls 10 ns into
       phi1 and shorts VREFP or VREFN to VCM every cycle.
     - minor
     - phi2d = phi2 AND the held decision, so only its rising edge is late. The held decision
       is set by the latch's done signal and cleared while phi1e is high, so phi2d falls with
       phi2.
     - The clock_comparator bench at every corner (the clock_overlap, clock_gap_min,
       clock_gap_max and late_phase rows, with the phi2d delay printed).
     - Exists and is in the configuration.
   * - 4
     - At ss_cold, minimum-length transmission gates passing 0.55 V conduct only in weak
       inversion because Vthn + abs(Vthp) reaches the 1.08 V supply.
     - serious at ss_cold
     - Longer channels on every gate that passes a mid-supply level, sized for 20 kOhm from
       0.1 to 1.0 V at ss_cold.
     - The switch bench at every corner (switch_resistance row), and mid_code and range_ends
       at ss_cold.
     - The switch and convert benches exist and are in the configuration.
   * - 5
     - Every whole-circuit run starts from reset with pd = 1, so no run could compare a
       settled conversion with the model.
     - minor
     - The convert bench measures the first conversion after EN, as the macro is used. The
       mid_scale bench compares the model with the second, settled conversion of a 540 us run
       at 0.55 V (cases 13 and 14). Reset values pd = 1, clk_en = 0, int_reset = 1 are part of
       the sequencer.
     - The convert bench, the model_agreement row of the mid_scale bench, and the reset test
       of the Icarus bench.
     - The convert and mid_scale benches and the Icarus bench ``tests/rtl/sequencer_tb.sv``,
       which checks the reset values, exist and run. There is no model yet, so model_agreement
       is open in ``signoff/pending``, as is the reset test in the form of a sign-off logic
       bench.
   * - 6
     - Timing bias settling from pd instead of EN passes a bias that settles 9 us after pd,
       which is 11 us after the EN pin and still settling at the conversion.
     - minor
     - The bias_start bench puts the EN edge at 0, lets pd fall 2 us later and times settling
       from EN.
     - The bias_settle row at every corner and the wakeup row (mid_scale.wake_lsb).
     - Both exist and are in the configuration. bias_settle is met at every corner (3.2 to 4.3
       us), and wakeup reads 0 LSB at every corner in the clean-clone CI run of commit 0de2713.
   * - 7
     - At the first estimate of run time, a CI pass needed 190 to 215 CPU minutes, and the
       540 us runs at ss_cold could exceed the run time limit of a bench.
     - serious
     - The whole circuit is timed over 20 cycles at ss_cold on its first deck, the pass is
       budgeted from that rate, cost per cycle is cut first, and the long benches get their
       minutes setting.
     - The CPU rate and pass time in the README's CI section.
     - The README's CI section gives the time of every run in a clean-clone CI pass and the
       minutes setting of each bench. Cases 21 and 33 carry the later budget.
   * - 8
     - In .op the OTA inputs and the switched-capacitor CMFB gate connect only to capacitors
       and gates, so every loop figure would be read at a bias that the converter never has.
     - serious
     - A clocked transient finds the CMFB level, then bench inductors of at least 1 GH hold
       the OTA inputs at VSSA and the CMFB gate at that level at DC. The bench prints both
       common modes and fails off their design values.
     - The ota_loop and ota2_loop benches at every corner.
     - Both exist and are in the configuration.
   * - 9
     - A schematic patch to a cell that is drawn leaves its extracted netlist unchanged, and a
       layout patch breaks LVS, so neither can be caught by a figure.
     - serious
     - Circuit faults are planted in cells that stay schematic (integrator 2's CMFB wiring and
       its cascode bias). The layout fault goes into the layout script and is caught by LVS.
     - The faults check of the sign-off run.
     - Not yet. No fault is planted and integrator 1 has no layout (the fault items in
       ``signoff/pending``). A schematic run showed that the planned CMFB wiring slip leaves
       the loop working, so that fault needs another target.
   * - 10
     - The PMOS input pair adds 5 to 7 Cu at each summing node, so the phi2 feedback factor is
       about 0.55 and a 66 dB OTA leaves under 60 dB of loop gain at ff_hot. The fold sinks,
       not the pair, dominate offset.
     - minor
     - OTA1 open-loop gain of 72 dB at ss_cold and ff_hot. At least 20 um2 in each input
       device and each fold sink.
     - The ota_dm_gain row at every corner, the offset row over 30 samples, and the .noise
       estimate in the datasheet.
     - The ota_loop bench is in the configuration. At ff_hot its gain stays under the 72 dB
       budget, though above the specification's limit (Design notes, OTA and integrators). The
       offset bench is in the configuration (30 samples at tt, -3.30 to 3.51 mV). The datasheet
       is not written.
   * - 11
     - A microcontroller drops EN and stops CLK before two more rising edges. The enable
       synchroniser still holds 1, so pd stays low and the OTAs and bias keep drawing about
       51 uA. If EN then rises before CLK restarts, the old conversion resumes on drifted
       charge and READY pulses with a wrong code.
     - serious
     - The EN synchroniser is cleared asynchronously while EN is low, and pd, clk_en and
       int_reset come from its output (as changed for case 17). The state machine treats a low
       synchronised enable as an abort. The powerdown bench drops EN during a conversion and
       stops CLK with it.
     - The powerdown_current row at every corner, and the Icarus bench cases in which EN is
       dropped with CLK stopped and raised again before CLK returns.
     - The Icarus cases exist in ``tests/rtl/sequencer_tb.sv``. The powerdown bench is in the
       configuration, with the powerdown_current row and the project's powerdown_pd row at
       85 C at every corner. The sign-off logic bench around the model does not exist yet.
   * - 12
     - Code errors printed as signed differences pass any negative error against a lone
       maximum. A conversion that never finishes leaves CODE at 0 and prints -2048.
     - serious
     - error_lsb and the agreement difference are absolute values, and each whole-circuit
       bench fails unless READY pulsed exactly 256 cycles after each reset that it reads and
       CODE equals the decode of the comparator stream.
     - ``tests/test_conversion.py`` (a negative error printed as its magnitude, and the
       failure when READY never pulsed), the convert bench and the mid_scale bench.
     - ``tests/test_conversion.py``, the convert bench with its measurement and the mid_scale
       bench exist. The mid_scale bench prints wake_lsb as a magnitude and fails unless READY
       pulsed for both conversions.
   * - 13
     - A CI machine can have 2 cores. At the rate of a transistor-level probe of the loop
       (5 CPU minutes per 100 us), the 5.7 ms of whole-circuit time then planned cost about
       140 minutes on 2 cores, past CI's 120. The probe also stopped with "timestep too small"
       in most runs at default tolerances.
     - serious
     - The whole pass is budgeted at 150 CPU minutes with every run counted, and the whole
       circuit may cost at most 2 CPU minutes per 100 us over the corners (2.5 at ss_cold).
       The whole-circuit benches use gear integration with reltol 1e-3, abstol 1e-10, vntol
       1e-5, chgtol 1e-12, rshunt 1e12, xtrtol 7 and a 20 ns maximum step, and save only the
       nodes that they measure. The clock generator makes the comparator strobe, which is high
       only in the gap after CLK falls, between the end of phi1e and the phi2 request. phi2d
       rises late through a ramp whose node reaches only a restoring inverter, and the
       comparator clears d in power-down through an NMOS driven by pd. Each step of the CI
       script runs under a time-out.
     - The CPU total of a clean-clone CI pass and a per-bench CPU table in the README's CI
       section.
     - Superseded by cases 18, 21 and 33. xtrtol 7 and chgtol 1e-12 gave wrong decisions, the
       150 CPU-minute budget gave way to the plan's later table, and the whole-circuit runs now
       use the accurate settings. The comparator strobe is self-timed (case 30).
   * - 14
     - With agreement moved to the first conversion after EN to save time, a model reading
       2048 and a first conversion carrying a -0.43 mV wake error (2045) pass wakeup and fail
       agreement, so the two rows are coupled.
     - serious
     - One mid_scale run per corner makes two conversions at 0.55 V. The wakeup row compares
       the first with the second, and the agreement row compares the second, settled one with
       the model. The wakeup point moves from 0.9858 V to 0.55 V.
     - The mid_scale bench at every corner (wakeup and model_agreement rows).
     - Partly. The mid_scale bench runs two conversions at every corner and prints wake_lsb (0
       at every corner). The model does not exist, so the bench prints no model_diff_lsb.
   * - 15
     - The CPU budget left out the powerdown runs (about 140 us converting at each of three
       corners) and the fault runs that repeat ota2_loop and the model at every corner.
     - minor
     - The powerdown bench drops EN ten cycles into the conversion (45 us in all), and the
       budget counts every run, faults and layout checks included.
     - The CPU table in the README's CI section.
     - The powerdown bench drops EN ten cycles into the conversion and runs for 45 us. The
       README's CI section times every run of the configuration. Faults and layout checks are
       not built yet.
   * - 16
     - 0.55 V sits at the lower edge of code 2048, so a same-code check passes a +0.9 LSB
       shift and rejects a -0.1 LSB one, and it ran only at tt while the step failures came at
       ss_cold.
     - minor
     - xtrtol 7 is kept only if runs with trtol 1 at 0.55 V and 0.9858 V, at tt and ss_cold,
       give the same double sum D within 2 steps (0.35 LSB).
     - Four recorded runs.
     - Superseded by case 18. xtrtol 7 is gone, and the comparison of the accurate settings
       with chgtol 1e-14, with and without xtrtol 7, at 0.1141724, 0.55 and 0.9858276 V at tt
       and ss_cold is recorded in the design notes (Whole-circuit runs). Neither cheaper
       setting met the rule.
   * - 17
     - EN falling about 1 ns before the load edge cleared the accumulators while CODE sampled
       them, and a runt low pulse cleared the synchroniser but not the counter, so READY marked
       a corrupt CODE. A READY set just before EN fell stayed high through power-down and
       passed an old CODE as new after the next EN rise.
     - serious
     - EN clears only the synchroniser and READY asynchronously. pd, clk_en and int_reset come
       from the synchroniser, every other register resets synchronously while the synchronised
       enable is low, and CODE loads only at the terminal count.
     - Icarus bench cases with READY seen and then EN dropped with CLK stopped, EN falling at
       offsets around the load edge, and EN raised again with CLK stopped.
     - All three exist in ``tests/rtl/sequencer_tb.sv``. The offsets run from 2001 ns before
       to 2001 ns after the load edge and stay 1 ns clear of the clock edges, where zero-delay
       simulation has a race.
   * - 18
     - With chgtol 1e-12 (or xtrtol 2 to 7, or chgtol 1e-15) the latch decides correctly and
       then flips within one step of about 1 ns, 15 to 22 ns later, while the strobe is still
       high, so the tt conversion at 0.1141724 V returned 3962 instead of 64.
     - serious
     - The plan's accurate settings in every run that holds the comparator or the clock
       generator, a cheaper setting only where it repeats D within 2 steps with no wrong
       decision, and a strobe that ends a few gate delays after the decision.
     - The convert and mid_scale benches at every corner with their decision rows, and the
       recorded comparison of settings.
     - Both benches are in the configuration, each with a row on its wrong decisions. The
       comparison of the accurate settings with chgtol 1e-14, with and without xtrtol 7, is in
       the design notes (Whole-circuit runs): neither cheaper setting met the rule.
   * - 19
     - ngspice 45 restarts an OSDI device from the failed Newton iterate after a rejected step,
       so one divergent solve on the first step of a CLK edge or on a cascade of gates ends the
       run with "timestep too small", even under the accurate settings with 5 ns edges.
     - serious
     - The accurate settings, CLK edges of 2 ns drawn with a corner every 0.5 ns, and the
       circuit mended where the divergence starts. A run that stops fails its row.
     - Every whole-circuit run at every corner reaching READY.
     - Done for the circuit of commit 0de2713. The six range-end conversions and the three
       mid_scale runs of its clean-clone CI reached READY at every corner, as did the six
       accuracy runs at tt and ss_cold.
   * - 20
     - In the wake and reset cycles and at exactly 0.55 V the latch sees a balanced input, and
       a latch with no mismatch rests at its metastable point with d and db near 0.57 V.
     - serious
     - Minn is 5% wider than Minp, a designed trip point of 1.6 to 3.8 mV at the latch input,
       so a balanced input decides d = 0. Every strobe must end with d and db at complementary
       rail levels.
     - The clock_comparator bench at every corner (a balanced case, decision_levels row) and
       the mid-level counts of the convert and mid_scale measurements.
     - All exist and are in the configuration.
   * - 21
     - Under the accurate settings a conversion cost 30 CPU-minutes, 89% of it in short windows
       after the clock edges where 17 clock-generator nodes switch one after another.
     - serious
     - convert runs only the range ends and mid_scale carries the 0.55 V rows. The clock
       generator starts each phase in one NAND3, hangs the complement and main phase off the
       early phase and makes phi2d from the held decision, with the strobe self-timed.
     - The README's CPU table and the clean-clone CI time.
     - The README's CI section gives both. The time points a cycle came down from 1,675 to
       1,341, and a conversion costs 25 to 30 CPU-minutes, short of the 12-minute target,
       which stands as conversion_cost in ``signoff/pending``.
   * - 22
     - The comparator bench's large case decides the same way for any a2/a1 below 2.02, so a
       Cff2 of 1 Cu or none passed with no wrong decision.
     - serious
     - Cases on both sides of the balance (x1 = +300 mV against x2 = -140 mV and -151.5 mV), a
       balanced input, mid-level d or db counted wrong, db timed.
     - The clock_comparator bench at every corner.
     - Done. The cases at +300 mV against -140 and -151.5 mV, the exactly balanced inputs and
       the mid-level count are in the bench, a mid-level case also counts as wrong, and each
       decision is timed to the later of done and the d and db crossings. The run over 30
       mismatch samples is ``make comparator-mismatch`` (README, Comparator offset).
   * - 23
     - ota2_loop loads x2 with Cff2 to ground in both phases, while Cff2 is in series with the
       comparator's floating input in phi1 and off in phi2.
     - minor
     - Each phase's .ac with the load that the circuit has then.
     - The ota2_loop bench at every corner.
     - Done. Both benches place the comparator cell, whose switches follow each state's
       phases.
   * - 24
     - In .ac the summing nodes are tied to VSSA through the bench inductor, so the printed
       input common mode is 0 by construction.
     - minor
     - The common modes are read from the clocked transient and judged there.
     - The ota_loop and ota2_loop benches at every corner (rows ota_out_cm, ota_in_cm,
       ota2_out_cm and ota2_in_cm).
     - Done. The bench prints the figures and no longer stops on a common-mode error.
   * - 25
     - powerdown.pd_level is the d_cosim bridge's output, so no analog fault moves it.
     - minor
     - The power-down check reads analog nodes (bias outputs parked at their rails).
     - The powerdown bench at every corner.
     - Done. The powerdown_bias and powerdown_tails rows read the parked bias outputs and
       the OTA tail currents.
   * - 26
     - Both integrators' netlists define ota, cmfb, tg and tg_mid, and ngspice keeps the first
       definition, so a patch to integrator 2's copy changes nothing.
     - serious for the faults
     - Faults are planted in the wiring of the using cell, and each fault's run is checked
       once to move its figure.
     - The faults check of the sign-off run.
     - Not yet. No fault is planted. Two slips of integrator 2's CMFB wiring were run once in
       a scratch copy (Design notes, Loop testbenches), and the one with the CMFB inputs
       swapped fails ota2_out_cm.
   * - 27
     - .ci/run ran ``make lock``, which copied the locked limits over the committed copy, so a
       stale copy could never be reported.
     - minor
     - .ci/run never reads the lock. ``make lock`` is run by hand when the lock changes.
     - signoff's lock check in CI.
     - Done. .ci/run no longer names the lock, and signoff's lock check passes.
   * - 28
     - convert had minutes = 120, longer than the 110-minute step that runs it, and apt-get had
       no bound.
     - minor
     - minutes about 1.5 times the measured time and below the step's bound, and every step
       of .ci/run bounded.
     - The per-step times that .ci/run prints.
     - Done. Each bench's minutes and each step's bound are in the README's CI section.
   * - 29
     - A sequencer whose 256 samples start one strobe early or late gives 58, 2026 and 3994
       (or 101, 2069, 4037) for 64, 2048 and 4031.
     - serious
     - D over the 256 decisions strobed in the 256 cycles after int_reset releases the
       integrators, with 16320 as a constant.
     - The logic bench, releasing the model's integrators on the sequencer's int_reset.
     - Partly. The sequencer and the Python decimator use that window, and the whole-circuit
       runs return 64 to 65, 2047 to 2048 and 4030 to 4031 at tt and ss_cold. The logic bench
       around the model is not built.
   * - 30
     - With a short strobe a bare done pulse ends before phi2 rises, so phi2 AND done leaves a
       cycle with no DAC charge while the sequencer counts the held d.
     - serious
     - phi2d = phi2 AND done_held, done_held set by the latch's done and cleared while phi1e is
       high, and set in power-down so that no strobe fires at enable.
     - The clock_comparator bench at every corner: balanced input, levels after every strobe,
       phi2d once in every cycle (late_phase row), no overlap.
     - All exist and are in the configuration.
   * - 31
     - A wrong cascode bias in OTA2 leaves tens of dB of gain, which the loop suppresses, and a
       CMFB slip that opens the common-mode loop stops ota2_loop on its check, which is no
       catch.
     - serious
     - int2_cap_count replaces int2_cascode, ota2_loop prints its common-mode error with a row,
       and each fault is checked once to fail its row.
     - The faults check of the sign-off run.
     - Not yet. ``signoff/pending`` lists int2_cap_count in place of int2_cascode.
   * - 32
     - Judging a decision against the bare sign of the latch input fails every balanced strobe,
       or is blind where the offset acts if ties are excluded, and 0.55 V was not checked.
     - moderate
     - A decision is judged against the latch input less the designed trip point from the
       clock_comparator bench at the corner, read as the strobe starts, with 1 mV either side
       of the trip left unjudged, and the check runs at 0.55 V as well.
     - The recorded comparison of settings and the decision rows of convert and mid_scale.
     - Both exist.
   * - 33
     - At the first rate a mid_scale run at ss_cold took about 63 minutes, the wall estimate
       left out the serial parts, and the table's sums were off.
     - moderate
     - minutes at about 1.5 times the measured time, and the wall time counted with the
       serial parts.
     - The README's CI table and the clean-clone CI time.
     - The README's CI section gives both.

Worked through the plan and found sound: the loop coefficients and noise
transfer function, the double-sum code mapping and its clamps, the phase schedule, the PMOS
input pairs with their inputs at VSSA, comparator metastability, the first decision after
reset, input common-mode restoration, the converting and power-down current budgets, kT/C
noise, capacitor area and input current.
