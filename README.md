# Monitor ADC

A 12-bit incremental delta-sigma ADC hard macro on IHP SG13G2 for a microcontroller's supply and
temperature monitor. It powers down between readings and wakes on EN. The bias settles within
10 us, and a code follows 258 us later: 256 cycles of the 1 MHz clock plus two reset cycles.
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

Figures from the schematic (no layout is drawn yet). The block rows come from the clean-clone CI
run of commit 7aec9ab on 2026-12-23 (`.ci/run`, whose `signoff run signoff/monitor_adc.toml`
printed them), the powerdown rows from `signoff sim signoff/monitor_adc.toml powerdown --corner C
--at temp=85` and the offset row from `signoff sim signoff/monitor_adc.toml offset --corner tt
--samples 30`, both on the same day with the cells of that commit.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, mid_code, range_ends | convert.error_lsb | 12 LSB | no figure | no figure | no figure |
| converting_current | convert.idd_ua at 0.55 V | 120 uA, tt | no figure | | |
| wakeup | mid_scale.wake_lsb | 4 LSB | no figure | no figure | no figure |
| powerdown_current | powerdown.idd_na at 85 C | 500 nA | 58.8 | 19.1 | 179.2 |
| powerdown_pd | powerdown.pd_level at 85 C | at least 0.9 V | 1.2 | 1.08 | 1.32 |
| offset | offset.offset_mv, 30 samples | +/-8 mV | OFFSET_FIGURE | | |
| bias_settle | bias_start.settle_us | 10 us | 4.12 | 4.28 | 3.16 |
| ota_dm_gain | ota_loop.dm_gain_db | 60 dB | 71.2 | 72.8 | 62.3 |
| ota_dm_phase | ota_loop.dm_pm_deg | 60 deg | 69.0 | 71.1 | 66.9 |
| ota_cm_gain | ota_loop.cm_gain_db | 60 dB | 64.9 | 66.6 | 63.6 |
| ota_cm_phase | ota_loop.cm_pm_deg | 60 deg | 78.5 | 78.5 | 78.9 |
| ota2_dm_phase | ota2_loop.dm_pm_deg | 60 deg | 71.4 | 72.5 | 69.8 |
| ota2_cm_phase | ota2_loop.cm_pm_deg | 60 deg | 69.2 | 67.9 | 69.1 |
| clock_gap_min, clock_gap_max | clkgen.gap_min_ns, gap_max_ns | 10 to 30 ns | 14.9, 19.7 | 20.6, 27.3 | 11.0, 14.8 |
| clock_overlap, strobe_window, clock_disabled | clkgen.overlap_count, strobe_overlap, disabled_errors | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| switch_resistance | switch.ron_max_kohm, 0.1 to 1.0 V | 20 kOhm | 4.43 | 13.57 | 2.85 |
| comparator_decision | comparator.t_decide_ns at 1 mV | 15 ns | 1.11 | 2.08 | 0.79 |
| comparator_errors | comparator.wrong_decisions | 0 | 0 | 0 | 0 |

Most whole-circuit conversions stop with "timestep too small" before READY. The tt conversion at
0.1141724 V reached READY with CODE 3962 against 64 after its loop overloaded, and the ff_hot
conversions at the range ends reached READY with the comparator output at mid-supply in some
cycles, which the measurement refuses. The rows of the main function, the converting current
and the wake-up therefore have no figure yet (Design notes, Whole-circuit runs). Every row not met or not built stands with its reason in
`signoff/pending`, which CI prints. The OTA rows of the first integrator are held to the
schematic until integrator 1 is drawn and extracted.

## Blocks

| cell | source | contents |
|---|---|---|
| bias | `xschem/bias.sch` | beta multiplier on rppd, start-up, power-down switch, clamps, OTA bias voltages |
| clkgen | `xschem/clkgen.sch` | non-overlapping clock (NOR form of the two-NAND loop) with RC gap ramps, early phases, phi2d, the comparator strobe and enable |
| integrator1 | `xschem/integrator1.sch` | folded-cascode OTA, switched-capacitor CMFB, Cin, Cdac, Cint1, switches |
| integrator2 | `xschem/integrator2.sch` | the same OTA and CMFB, Cs2, Cint2, switches |
| comparator | `xschem/comparator.sch` | Cff1, Cff2, StrongARM latch, NAND SR latch cleared by pd |
| adc_core | `spice/adc_core.spice` | the blocks joined, with the sequencer through d_cosim |
| sequencer | `rtl/sequencer.sv` | synthesisable SystemVerilog |

`monitor_adc/` holds the Python decimator, the ideal loop, the measurement that decodes a
whole-circuit run and the mid_scale bench, which writes and runs its own deck around the
netlist that signoff gives it. The testbenches are plain ngspice decks in `benches/`.

## Tools

The project needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, xschem, Python 3.10 or
newer, and the sign-off command `signoff`, which judges the design against the specification's
limits. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items in `signoff/pending`.
`signoff/monitor_adc.limits.toml` is an exact copy of the locked limits and is never edited here
(`make lock` refreshes it).

## Commands

Run one conversion at the typical corner, 0.55 V, and print its code (with the present step
settings this run stops with "timestep too small" at 31.8 us, Design notes, Whole-circuit runs):

    make convert

Run the tests (Python and the Icarus testbench of the sequencer):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does on every landing.

## CI time

`.ci/run` bounds each step with a time-out and prints its time. The whole-circuit benches run
with gear integration, reltol 1e-3, abstol 1e-10, vntol 1e-5, chgtol 1e-12, rshunt 1e12, trtol 7
for the XSPICE devices (`set xtrtol=7`) and a 20 ns maximum step. On 12 us of the convert deck
at tt these took 12.7 CPU seconds against 35 with ngspice's default charge tolerance, and trtol
1 nearly doubled the time (Design notes, Whole-circuit runs).

The clean-clone CI run of commit c41bc64 on 2026-12-23 took 881 s of wall time and 5425 CPU
seconds (90 CPU minutes, user and sys) on an 8-core machine, about 45 minutes on 2 cores. The
table gives the wall seconds of each bench's runs in that pass, summed, with eight runs sharing
eight cores. Most whole-circuit runs stopped early, so a pass in which they run through will
cost more: a whole conversion took 474 to 549 s there, and a mid_scale run is twice as long,
which puts such a pass near 180 CPU minutes, over the 150 that CI allows.

| bench | runs | seconds | note |
|---|---|---|---|
| convert | 9 | 2080 | three reached READY (tt at 0.1141724 V, ff_hot at 0.1141724 and 0.9858276 V), six stopped at 11.8 to 262 us |
| mid_scale | 3 | 451 | all three stopped, ff_hot at 262 us |
| powerdown | 3 | 133 | 45 us each |
| offset | 30 | 2060 | one sample stopped |
| ota_loop | 3 | 222 | |
| ota2_loop | 3 | 80 | |
| bias_start | 3 | 108 | |
| clkgen | 3 | 265 | |
| comparator | 3 | 415 | |
| switch | 3 | 3 | |

The first clean-clone CI run, of commit 7aec9ab without the powerdown, offset and mid_scale
benches, took 570 s of wall time and 3140 CPU seconds.
