# Monitor ADC

A 12-bit incremental delta-sigma ADC hard macro on IHP SG13G2 for a microcontroller's supply and
temperature monitor. It powers down between readings and wakes on EN. VDDA and VDDD must be the
same 1.08 to 1.32 V supply, because the sequencer drives the analog blocks without level
shifting. The bias settles within 10 us, and a code follows 258 us later: 256 cycles of the
1 MHz clock plus two reset cycles.
The single-ended input spans 0.1 to 1.0 V against VREFP = 1.0 V, VREFN = 0.1 V and VCM = 0.55 V,
so one LSB is 0.9 V / 4096 (about 220 uV) and 0.55 V gives code 2048.

The loop is a second-order cascaded-integrators feed-forward modulator with a one-bit DAC. Each
conversion resets both integrators, and the sequencer forms the double sum D of the comparator
stream (Markus, Silva and Temes, "Theory and applications of incremental delta-sigma
converters", IEEE Transactions on Circuits and Systems I, April 2004, section III). The code is
2048 + floor(128 (D - 16320) / 765), clamped to 0 and 4095.

```
            VREFP VREFN VCM
               |    |    |
VIN --1k--> [integrator1] --x1--> [integrator2] --x2--+      +--------- sequencer (RTL) ---------+
              Cin Cdac Cint1       Cs2 Cint2          |      | EN sync, wake count, reset,       |
              OTA + SC CMFB        OTA + SC CMFB      v      | 256 cycles, D -> CODE[11:0], READY|
              ^                            [comparator: Cff1 Cff2,  ---d-->  pd clk_en int_reset |
              +----------- d ------------   StrongARM, SR latch]     +-----------------------------+
CLK --> [clkgen] phases          [bias: beta multiplier, start-up, power-down, clamps]
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the clean-clone CI
run of commit 7c29942 on 2026-12-24 (`.ci/run`, whose `signoff run signoff/monitor_adc.toml`
printed them). Whole-circuit figures come from the first conversion after EN, as the macro is
used.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, mid_code | mid_scale.error_lsb (first conversion at 0.55 V) | 12 LSB | 0 | 0 | 0 |
| range_ends, 0.1141724 V | convert.error_lsb (code 64) | 12 LSB | 0 | 0 | 1 |
| range_ends, 0.9858276 V | convert.error_lsb (code 4031) | 12 LSB | 0 | 0 | 1 |
| wakeup | mid_scale.wake_lsb | 4 LSB | 0 | 0 | 0 |
| converting_current | mid_scale.idd_ua | 120 uA, tt | 45.0 | (28.8) | (65.3) |
| powerdown_current | powerdown.idd_na at 85 C | 500 nA | 58.5 | 19.4 | 177.5 |
| powerdown_bias, powerdown_tails | powerdown.bias_park_mv, tail_off_na at 85 C | 10 mV, 20 nA | 0.083, 0.57 | 0.038, 0.16 | 0.153, 2.10 |
| offset | offset.offset_mv, 30 samples | +/-8 mV | -2.19 to 2.40 | | |
| offset_spread | offset.offset_mv, mean and 3 sigma | +/-6 mV | -4.02 to 3.75 | | |
| offset_gain | offset.gain_per_cycle, 30 samples | 0.356 to 0.394 | 0.3709 to 0.3729 | | |
| bias_settle | bias_start.settle_us | 10 us | 3.98 | 4.43 | 3.27 |
| ota_dm_gain | ota_loop.dm_gain_db | 60 dB | 75.5 | 76.4 | 69.6 |
| ota_dm_phase | ota_loop.dm_pm_deg | 60 deg | 68.2 | 70.3 | 66.3 |
| ota_cm_gain | ota_loop.cm_gain_db | 60 dB | 67.4 | 68.9 | 66.0 |
| ota_cm_phase | ota_loop.cm_pm_deg | 60 deg | 80.4 | 81.5 | 79.8 |
| ota_out_cm, ota_in_cm | ota_loop.out_cm_error_mv, in_cm_mv | 25 mV | 7.9, 5.1 | 11.6, 1.8 | 5.9, 10.4 |
| ota2_dm_phase | ota2_loop.dm_pm_deg | 60 deg | 69.0 | 70.0 | 67.9 |
| ota2_cm_phase | ota2_loop.cm_pm_deg | 60 deg | 69.1 | 68.5 | 68.6 |
| ota2_out_cm, ota2_in_cm | ota2_loop.out_cm_error_mv, in_cm_mv | 25 mV | 11.0, 5.5 | 13.2, 2.8 | 9.4, 10.9 |
| clock_gap_min, clock_gap_max | clock_comparator.gap_min_ns, gap_max_ns | 10 to 30 ns | 14.3, 20.5 | 19.9, 28.1 | 10.8, 15.8 |
| clock_overlap, strobe_window, clock_disabled, late_phase | clock_comparator.overlap_count, strobe_overlap, disabled_errors, phi2d_missing | 0 | 0 | 0 | 0 |
| comparator_decision | clock_comparator.t_decide_ns | 15 ns | 0.93 | 1.87 | 0.64 |
| comparator_errors, decision_levels | clock_comparator.wrong_decisions, mid_level_decisions | 0 | 0 | 0 | 0 |
| convert_decisions, mid_scale_decisions | wrong decisions in each whole-circuit run | 0 | 0 | 0 | 0 |
| convert_decision_levels, mid_scale_decision_levels | strobes leaving d or db off the rails | 0 | 0 | 0 | 0 |
| switch_resistance | switch.ron_max_kohm, 0.1 to 1.0 V | 20 kOhm | 4.43 | 13.57 | 2.85 |

The converting current is bound at tt alone, and the figures in parentheses are printed for
reference. The codes were 64, 2048 and 4031 at tt and ss_cold and 65, 2048 and 4030 at ff_hot,
and the first and second conversions of each mid_scale run returned the same code. The offset
has a mean of -0.13 mV and a sigma of 1.30 mV over the 30 samples. The comparator's designed
trip point, read at the latch input as the strobe starts, is 2.18 mV at tt, 1.57 mV at ss_cold
and 3.81 mV at ff_hot (clock_comparator.trip_mv).

The OTA rows of the first integrator are held to the schematic until integrator 1 is drawn and
extracted. The model, the logic bench, the flow, the layout and the planted faults are not built
yet, and each stands with its reason in `signoff/pending`, which CI prints.

## Offset and comparator over mismatch

The offset row holds 30 fixed-seed mismatch samples at tt. Each sample runs integrator 1 with its
bias and next-stage load, clocked by bench phases with the clock generator's tt edges, for 16
cycles at VCM and 16 at VCM + 10 mV. The drift at VCM over the gain from the second half gives
the input-referred offset, and the gain itself is held by the offset_gain row (2 b1 = 0.375 per
cycle per volt, within 5%), so a wrong scale of the offset can not pass. Mean, sigma and worst
sample come from the run named under Results.

The comparator is run over 30 mismatch samples at tt by `make comparator-mismatch`, outside CI.
Its trip point at the latch input, the Cff top plates, is the comparator's offset. The loop
keeps x1 and x2 within 0.43 V differential for an offset of up to about 60 mV there (ideal loop
in Python), and the present latch misses that (clock_comparator bench, schematic, commit
d8af249, 2026-12-24).

| latch, 30 samples at tt | trip_mv mean | sigma | least | greatest |
|---|---|---|---|---|
| cross-coupled devices 1/0.13 um (present) | +3.98 | 45.5 | -78.1 | +99.4 |
| cross NMOS 8/0.26 um, cross PMOS 2/0.26 um (commit c78be2a) | +4.68 | 6.77 | -10.75 | +19.44 |

The resized latch was taken back out because in the whole circuit it decided up to 1 mV away
from its bench trip point, and the convert_decisions row judged one decision wrong at tt and
0.1141724 V (clean-clone CI of commit 57c23a4). The spread stands open as comparator_offset in
`signoff/pending` (Design notes, Comparator).

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges that the three sign-off corners leave out (`make crossings`, `sweeps/crossings.toml`,
schematic, commit c3c48f4, 2026-12-24). Every row of those benches was met at every crossing.

| row | limit | ss, -40 C, 1.32 V | ss, 85 C, 1.08 V | ff, 85 C, 1.08 V | ss, -40 C, 1.08 V, fast passives | ff, 85 C, 1.32 V, slow passives |
|---|---|---|---|---|---|---|
| bias_settle (us) | 10 | 4.34 | 6.13 | 3.45 | 4.13 | 5.13 |
| ota_dm_gain (dB) | 60 | 78.9 | 72.2 | 67.7 | 74.5 | 69.5 |
| ota_dm_phase (deg) | 60 | 70.3 | 69.5 | 67.4 | 69.7 | 68.7 |
| ota_cm_gain (dB) | 60 | 74.4 | 65.9 | 64.2 | 66.3 | 67.4 |
| ota_cm_phase (deg) | 60 | 78.9 | 78.9 | 78.4 | 77.7 | 79.2 |
| ota2_dm_phase (deg) | 60 | 70.3 | 69.7 | 68.7 | 70.3 | 69.2 |
| ota2_cm_phase (deg) | 60 | 67.8 | 67.9 | 67.7 | 65.7 | 68.4 |
| ota_out_cm, ota2_out_cm (mV) | 25 | 14.4, 16.9 | 7.8, 9.5 | 3.6, 6.1 | 12.6, 14.2 | 6.4, 9.5 |
| ota_in_cm, ota2_in_cm (mV) | 25 | 4.8, 5.0 | 2.4, 3.2 | 4.9, 5.2 | 2.0, 3.1 | 8.9, 9.8 |
| clock_gap_min, clock_gap_max (ns) | 10 to 30 | 17.8, 23.2 | 18.6, 28.0 | 11.3, 18.0 | 13.5, 21.8 | 16.0, 21.0 |
| switch_resistance (kOhm) | 20 | 4.57 | 7.94 | 4.04 | 13.57 | 2.85 |
| comparator_decision (ns) | 15 | 0.89 | 1.55 | 0.94 | 1.88 | 0.64 |
| clock_overlap, strobe_window, clock_disabled, late_phase, comparator_errors, decision_levels | 0 | 0 | 0 | 0 | 0 | 0 |

The whole-circuit benches were not run at the crossings, and the crossings were not run again
after the fold sinks and vbn diodes changed in commit 162c028. The lowest first-integrator gain is at
fast and hot transistors on the low supply, 67.7 dB against 69.3 dB at ff_hot.

## Blocks

| cell | source | contents |
|---|---|---|
| bias | `xschem/bias.sch` | beta multiplier on rppd, start-up, power-down switch, clamps, OTA bias voltages |
| clkgen | `xschem/clkgen.sch` | non-overlapping clock: each phase starts in one NAND3 of its clock request, clk_en and the other phase's RC ramp, with the complement and main phase one and two stages behind the early phase; the held decision, the self-timed comparator strobe and phi2d = phi2 AND held |
| integrator1 | `xschem/integrator1.sch` | folded-cascode OTA, switched-capacitor CMFB, Cin, Cdac, Cint1, switches |
| integrator2 | `xschem/integrator2.sch` | the same OTA and CMFB, Cs2, Cint2, switches |
| comparator | `xschem/comparator.sch` | Cff1, Cff2, StrongARM latch with a designed offset, done signal, NAND SR latch cleared by pd |
| adc_core | `spice/adc_core.spice` | the blocks joined, with the sequencer through d_cosim |
| sequencer | `rtl/sequencer.sv` | synthesisable SystemVerilog |

The strobe rises as phi1e falls and ends three gates after the latch's done signal, and the SR
latch holds d until the next decision. The held decision is cleared while phi1e is high, so
phi2d, and with it the DAC charge, waits for the decision in every cycle.

`monitor_adc/` holds the Python decimator, the ideal loop, the measurements of a whole-circuit
run (codes against the decoded stream, every decision against the designed trip point, the
levels of d and db, the converting current) and the mid_scale bench, which writes and runs its
own deck around the netlist that signoff gives it. The testbenches are plain ngspice decks in
`benches/`.

## Tools

The project needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, xschem, Python 3.10 or
newer, and the sign-off command `signoff`, which judges the design against the specification's
limits. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items in `signoff/pending`.
`signoff/monitor_adc.limits.toml` is an exact copy of the locked limits and is never edited here
(`make lock` refreshes it by hand when the lock changes).

## Commands

Run one conversion at the typical corner, 0.55 V, and print its code. It takes about 25
CPU-minutes and prints the simulated time every 20 us:

    make convert

Run the tests (Python and the Icarus testbench of the sequencer):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does on every landing.

## Simulation settings and CI time

Every run that holds the comparator or the clock generator uses gear integration with reltol
1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-16, rshunt 1e12, trtol 1 (no `set xtrtol`) and a 20 ns
maximum step, and draws its 2 ns CLK edges as a PWL with a corner every 0.5 ns. Two cheaper
settings were run against these at 0.1141724, 0.55 and 0.9858276 V, at tt and ss_cold, in
scratch copies of the convert deck on 2026-12-24. chgtol 1e-14 repeated the double sum within 2
steps at tt with no wrong decision, with 464 time points a cycle against 1,335, but stopped with
"timestep too small" at ss_cold, and chgtol 1e-14 with xtrtol 7 stopped in five of six runs and
gave 30 wrong decisions in the sixth. Neither is used (Design notes, Whole-circuit runs).

The clean-clone CI run of commit 7c29942 on 2026-12-24 took 3,593 s of wall time and 21,523
CPU seconds (359 CPU-minutes, user and sys) on an 8-core machine. The whole-circuit runs set the
wall time: the mid_scale run at ss_cold took 59.6 minutes. The table gives each bench's minutes
per run in that pass, eight runs sharing eight cores, its minutes setting, and the wrong
decisions counted in each whole-circuit run.

| bench | runs | minutes a run: tt, ss_cold, ff_hot | minutes setting | wrong decisions |
|---|---|---|---|---|
| mid_scale | 3 | 58.8, 59.6, 56.6 | 90 | 0, 0, 0 of 526 strobes each |
| convert, 0.1141724 V | 3 | 33.0, 33.1, 31.2 | 45 | 0, 0, 0 of 270 strobes each |
| convert, 0.9858276 V | 3 | 32.4, 33.3, 25.5 | 45 | 0, 0, 0 of 270 strobes each |
| powerdown | 3 | 2.2, 2.1, 2.2 | 3 | |
| offset | 30 | 0.4 to 0.5 each, tt | 2 | |
| ota_loop | 3 | 1.2, 1.2, 1.3 | 3 | |
| ota2_loop | 3 | 0.6 each | 2 | |
| bias_start | 3 | 0.3 each | 1 | |
| clock_comparator | 3 | 0.4, 0.6, 0.5 | 1 | |
| switch | 3 | under 0.1 | 1 | |

.ci/run bounds each of its steps (apt-get 10 and 15 minutes, build 20, tests 20, each sign-off
configuration 110) and prints each step's time. A conversion costs 25 to 30 CPU-minutes under
these settings, against the plan's target of 12, which stands open in `signoff/pending`
(conversion_cost).
