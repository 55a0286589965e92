Design review
=============

The architecture was checked against the specification case by case. Each case below was
worked through the plan step by step (headroom, range, stability, start-up, the logic's
sequences and the run time of the longest bench), and the loop cases were also run on the ideal
loop equations. Cases 11 and 12 come from a second reading of the plan and the specification.
Case 13 comes from timing a transistor-level probe of the loop, and cases 14 to 17 come from a
further reading of the plan as changed for cases 11 to 13. The plan was changed where a case
failed. The last two columns name the test or run that covers each case and say whether it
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
     - phi2d = phi2 AND delayed phi2, so only its rising edge is late. In the clock generator
       phi2d rises late through a ramp whose node reaches only a restoring inverter, and it
       falls with phi2.
     - The clkgen bench at every corner (the clock_overlap, clock_gap_min and clock_gap_max
       rows, with the phi2d delay printed).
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
     - The convert bench exists and is in the configuration. The Icarus bench
       ``tests/rtl/sequencer_tb.sv`` checks the reset values and runs under pytest. The
       mid_scale bench is in the configuration and stops before READY like the convert runs.
       There is no model yet, so model_agreement is open in ``signoff/pending``, as is the reset
       test in the form of a sign-off logic bench.
   * - 6
     - Timing bias settling from pd instead of EN passes a bias that settles 9 us after pd,
       which is 11 us after the EN pin and still settling at the conversion.
     - minor
     - The bias_start bench puts the EN edge at 0, lets pd fall 2 us later and times settling
       from EN.
     - The bias_settle row at every corner and the wakeup row (mid_scale.wake_lsb).
     - The bias_start bench exists and is in the configuration. The mid_scale bench is in the
       configuration but its runs stop before READY, so the wakeup row is open in
       ``signoff/pending``.
   * - 7
     - At the first estimate of run time, a CI pass needed 190 to 215 CPU minutes, and the
       540 us runs at ss_cold could exceed the run time limit of a bench.
     - serious
     - The whole circuit is timed over 20 cycles at ss_cold on its first deck, the pass is
       budgeted from that rate, cost per cycle is cut first, and the long benches get their
       minutes setting.
     - The CPU rate and pass time in the README's CI section.
     - The README's CI section gives the rate and the pass times measured so far, with step
       settings older than those of case 13. The convert bench has its minutes setting.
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
       budget, though above the specification's limit (Design notes, OTA and integrators).
       The offset bench is in the configuration (30 samples at tt). The datasheet is not
       written.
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
     - Partly. The README's CI section gives the CPU total of a clean-clone CI pass and the
       time of each bench in it, but most whole-circuit runs stopped early in that pass, and a
       pass in which they run through is estimated near 180 CPU minutes. The CI time is an
       open item in ``signoff/pending`` (ci_time).
   * - 14
     - With agreement moved to the first conversion after EN to save time, a model reading
       2048 and a first conversion carrying a -0.43 mV wake error (2045) pass wakeup and fail
       agreement, so the two rows are coupled.
     - serious
     - One mid_scale run per corner makes two conversions at 0.55 V. The wakeup row compares
       the first with the second, and the agreement row compares the second, settled one with
       the model. The wakeup point moves from 0.9858 V to 0.55 V.
     - The mid_scale bench at every corner (wakeup and model_agreement rows).
     - Partly. The mid_scale bench is in the configuration, and its runs stop before READY.
       The model does not exist, so the bench prints no model_diff_lsb.
   * - 15
     - The CPU budget left out the powerdown runs (about 140 us converting at each of three
       corners) and the fault runs that repeat ota2_loop and the model at every corner.
     - minor
     - The powerdown bench drops EN ten cycles into the conversion (45 us in all), and the
       budget counts every run, faults and layout checks included.
     - The CPU table in the README's CI section.
     - The powerdown bench drops EN ten cycles into the conversion and runs for 45 us. The
       README's CI section counts the runs of the configuration, without faults and layout
       checks, which are not built.
   * - 16
     - 0.55 V sits at the lower edge of code 2048, so a same-code check passes a +0.9 LSB
       shift and rejects a -0.1 LSB one, and it ran only at tt while the step failures came at
       ss_cold.
     - minor
     - xtrtol 7 is kept only if runs with trtol 1 at 0.55 V and 0.9858 V, at tt and ss_cold,
       give the same double sum D within 2 steps (0.35 LSB).
     - Four recorded runs.
     - Not yet. The four runs are not recorded, yet the configuration already sets xtrtol 7
       for every bench.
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

Worked through the plan and found sound: the loop coefficients and noise
transfer function, the double-sum code mapping and its clamps, the phase schedule, the PMOS
input pairs with their inputs at VSSA, comparator metastability, the first decision after
reset, input common-mode restoration, the converting and power-down current budgets, kT/C
noise, capacitor area and input current.
