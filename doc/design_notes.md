# Design notes

Each entry is a failure met while the blocks were designed, with its cause and the fix that
now stands in the design. Figures come from schematic runs at the corner named.

## OTA and integrators

**Plain folded cascode short of gain.** Even at L = 4 um the NMOS of this kit shows only 1 to
2 V of Early voltage, so a plain folded cascode reached 55 to 66 dB. The NMOS cascodes are
gain-boosted by small PMOS-pair amplifiers that hold the fold nodes at vfold.

**Double NMOS cascode out of headroom.** With about 0.14 V of Vdsat per device at ff_hot, the
gain at 0.55 V +/- 0.25 V on each output fell to 48 to 52 dB. A single boosted cascode replaced
the stack.

**Input pair near triode at ff_hot.** With Vsg of 0.3 V and the fold node at 0.19 V, the PMOS
pair had no drain headroom left. Its bulk is tied to VDDA, which raises abs(Vthp), and the gain
went from 68.5 to 73.8 dB.

**Common-mode loop gain of 46 to 50 dB.** The summing nodes float and follow the outputs
through the integrating capacitors, and the tail's finite output resistance feeds that back.
The tail is cascoded on vbpc, which gives about 65 dB.

**Switch leakage at ff_hot.** Long-channel NMOS switches have a lower threshold at 85 C and
leak enough to take the common-mode loop to 59.1 dB. The switches on the CMFB output side are
minimum length and the summing-node switches are narrower, which gives 63.6 dB. The remaining
leakage of the output-side tg_mid gates holds the differential loop gain of integrator 1 at
62.3 dB at ff_hot, short of the 72 dB budget but above the specification's 60 dB.

**Slow CMFB convergence.** With 1 Cu refresh capacitors the common-mode error fell by a third
per cycle. Refresh capacitors equal to the 2 Cu sense capacitors halve it each cycle, so the
loop settles within the wake count.

**Narrow-width mirror error.** Diodes and sinks with unequal finger widths (2 um against 5 um)
moved the common-mode balance by over 20 mV. Every mirror now uses equal finger widths (2 um
NMOS, 4 um PMOS).

## Bias

**Start-up device never released.** A 0.5/10 um pull-up outran the sensing NMOS, so the beta
multiplier ran at 2.5 times its current. A 0.15/20 um pull-up and a two-unit sensing mirror
release it once the core runs.

## Loop testbenches

**Transient stalled by the bench inductors.** A 1 TH inductor stops the transient's time step.
The inductors are cut off by 1e15 Ohm during the transient and switched in for the .ac only.

**Output common mode railed at the .ac operating point.** 40 uV on cmg moves the open-loop
output common mode by about 0.16 V, so a fixed cmg level from the transient was not enough. A
unity-gain servo through the 1 TH inductor holds the output common mode at its transient value
at DC and is open above 1 Hz.

**Integrator 2 floating at DC in the loop state.** It is held in reset in the ota_loop bench,
and its cmg has the same kind of DC path.

**Loop gain read at 10 Hz was 50 dB.** Switch leakage puts a corner near 100 Hz, so the bench
reads the flat part as the largest gain below 1 MHz.

**Bias settling tripped by clock kicks.** The 1 percent band is checked only in the middle of
each phase.

## Clock generator

**Leakage in power-down.** With minimum-length PMOS in the drivers the disabled clock generator
drew far more than its share of the 500 nA power-down budget at ff_hot. The PMOS of the logic
and drivers are 0.25 um long, which leaves 23.9 nA at ff_hot.

**Gap spread over corners.** A gap set by gate delays alone spread beyond the 10 to 30 ns
budget between ff_hot and ss_cold, so an rppd and cap_cmim delay sets it.

**Clock generator cost in whole-circuit runs.** The first clock generator had four RC delay
cells of one rppd and five cap_cmim each, and about 78 MOS. In a diagnostic copy of the convert
deck its switching events took 60% of the run time, and every RC ramp and restoring inverter
added a cluster of short steps to each cycle. The second form was a NOR loop with three ramp
cells of one rppd and one 216 fF cap_cmim each and about 52 MOS, but each phase still passed a
chain of seven to eight gates (request NAND, NOR, three inverters to the early phase, two more to
the main phase and its complement), and phi2d waited on a third ramp. Under the accurate
settings of the whole-circuit runs, 20 cycles of a conversion at 0.55 V and tt took 7.35
CPU-seconds a cycle with 1,202 accepted and 473 rejected time points a cycle. By time after the
clock edge, the accepted points fell 268 in the first 5 ns after CLK rises, 174 in the gap end
15 to 25 ns later, 221 after CLK falls, 202 at the next gap end and 141 at the phi2d ramp 30 to
40 ns after it, with about 200 elsewhere (scratch copy of the convert deck, schematic,
2026-12-24, one run on an idle machine).

The third form starts each phase in one NAND3 of its clock request, clk_en and the other
phase's ramp, with the ramp on the input nearest the output. The early phase is the NAND3's
inverter, its complement and the main phase hang one and two stages behind it, and phi2d is
phi2 AND the held decision from one NAND2, so the third ramp and five gates in series are gone.
The same 20 cycles took 5.5 CPU-seconds a cycle with 961 accepted and 374 rejected points: 199
after CLK rises, 138 at the gap end, 296 after CLK falls (the phase chain together with the
strobe, the latch, the SR latch and the held decision), 173 at the next gap end and about 150
elsewhere. The points of each window are spread over 2 to 3 ns at 8 to 20 ps a step, one short
burst for each gate that switches after the one before it.

**Gap spread with the NAND3 threshold.** The NAND3's switching threshold is a larger share of
the supply at ss_cold than at ff_hot, which widened the spread of the gap. With 150 um of rppd
in each ramp the gap reached 9.18 ns at ff_hot, below the 10 ns floor, and 170 um gave 10.46 ns
at ff_hot and 27.6 ns at ss_cold. 175 um sits between the limits: 14.3 to 20.5 ns at tt, 19.9 to
28.1 at ss_cold and 10.8 to 15.8 at ff_hot (`signoff sim signoff/monitor_adc.toml
clock_comparator --corner C`, schematic, 2026-12-24).

**Strobe at enable.** With the held decision cleared only by phi1e, the latch was strobed once
at the EN rise, while phi2e was already rising, and the strobe_window row read 1. The held
decision is now set in power-down (en_n on its NOR3), so the first strobe follows the first
phi1 after enable.

## Comparator

**Latch resting at its metastable point in power-down.** Every phase is low in power-down,
and a StrongARM latch left evaluating with equal inputs rested at its metastable point and drew
about 130 uA. The strobe is low in power-down, so the latch is reset while the clock is stopped.

**Strobe logic inside the comparator.** The comparator first made its own strobe window from
phi1eb and a 180 um RC delay of phi1b, which put a fourth RC ramp and two more gates into every
cycle. The clock generator now gives the strobe, NOR3(phi1e, phi2 request, clk high request).

**Latch reset during the top-plate reset.** With the strobe held high through phi2, the top
plates were pulled to VDDA by phi2e while the latch was still evaluating, and at ff_hot the
decisions sampled in phi2 stayed at 1 for a whole conversion. The strobe then ended one gate
after the phi2 request, before phi2e rises, and was high for 13 to 24 ns.

**Decided latch flipped while the strobe stayed high.** With the strobe held through the whole
gap, a latch that had decided sat at its rails while the gap ramp's inverter and the phase
chain switched, and with loose charge or truncation tolerances one long step carried it to the
other state 13 to 22 ns after the strobe rose. In a 22 us run at tt under the accurate settings
the gap-long strobe still gave 5 wrong decisions of 11 judged (scratch run of the redesign's
measurement, schematic, 2026-12-24). The strobe is now self-timed: the clock generator raises
it as phi1e falls and drops it three gates after the latch's done signal (its two outputs
apart), and a held copy of done keeps it low until the next phi1e. It is high for 1.3 ns at tt,
2.6 at ss_cold and 0.9 at ff_hot, and the SR latch holds d until the next decision.

**Balanced input left at mid-supply.** With both integrators shorted in the wake and reset
cycles the latch sees exactly equal inputs, and with no mismatch it rested at its metastable
point with d and db near 0.57 V, which turns both DAC select gates half on. Minn is 5% wider
than Minp (4.2 um against 4 um), which puts the trip point at +3.1 mV at the latch input at
tt, +1.9 mV at ss_cold and +5.0 mV at ff_hot, so a balanced input decides d = 0 within 0.6 to
1.7 ns. The loop suppresses this offset like its other second-stage errors.

**SR latch at mid-supply before the first decision.** The latch's operating point at power-up
can rest at d = db = 0.6 V, and nothing sets it until the first strobe. An NMOS driven by pd now
clears d in power-down.

**State-dependent load on the latch nodes.** The SR latch alone loads the two StrongARM outputs
differently with its state, which gave the decision a hysteresis. Two-inverter buffers give both
latch nodes the same load.

**SR latch resting at mid-supply.** With equal NAND gates the latch's power-up operating point
could rest at d = db = 0.6 V and draw 40 uA in power-down. The db-side NAND has 0.8 um NMOS
against 0.6 um, so the latch settles at d = 0.

## Whole-circuit runs

**Runs stopped with "timestep too small" once the comparator was in.** Whole-circuit runs
stopped with "timestep too small" 7 to 45 ns after a CLK edge, ngspice naming vcm, vrefp, a
clock-generator node or no node. These are the instants at which an RC delay of the clock
generator fires and the early phase, the comparator strobe and the latch switch behind it.
With the clock phases taken from ideal sources and the real comparator (a diagnostic deck, not a
bench), runs at tt and ss_cold went through. With an ideal comparator and the real clock
generator they still stopped. In the runs examined point by point, the step had grown to 2.5 to
4.6 ns on the smooth RC ramp just before, and no shorter step converged after it.

The default charge tolerance (chgtol 1e-14 C) is larger than the whole charge of a gate or latch
node, a few fC, so the step control does not see those edges, and one step has to carry a chain
of gates and a latch through their switching. When that Newton iteration fails, ngspice retries
from the last iterate of the failed one (its transient loop and Newton iteration, read for
this), and the kit's PSP models, loaded through OSDI, evaluate at that iterate rather than at a
predicted point, so the retry fails again down to the minimum step. A step limit alone did not
help: at 1e-14 C, with steps of at most 5 ns or with time points forced every 1 ns for 67 ns
after each edge, runs still stopped. ngspice also cuts trtol from 7 to 1 in any deck with an A
device, the sequencer's d_cosim here, unless the variable xtrtol is set. Before that was known,
gmin, rshunt, cshunt, KLU, pivrel, itl4, abstol, trap, newtrunc, a 2 ns step limit and forced
time points over the strobe window, all at trtol 1, moved the stop to another cycle or removed
it in some runs, never in all.

Settings tried on the convert deck, 2026-12-23 (reltol 1e-3 in every case):

| trtol | chgtol (C) | other | runs | stopped |
|---|---|---|---|---|
| 1 | 1e-16 | | the 15 whole-circuit runs of the CI run of 2026-12-23 | none |
| 7 | 1e-14 | | 30 us at tt and ss_cold | ss_cold |
| 7 | 1e-14 | step at most 5 ns | 9 conversions and 3 wake-up runs | all 12 |
| 7 | 1e-16 | | 30 us at ss_cold | yes |
| 7 | 3e-17 | | 30 us at tt and ss_cold | ss_cold |
| 7 | 1e-17 | | 30 and 40 us at tt and ss_cold, then the 9 conversions with supplies ramped | 3 ss_cold conversions and 1 ff_hot |
| 7 | 1e-17 | method trap | 70 us, 8 runs over corners and inputs | 4 of 8 |
| 15 | 5e-18 | | 40 us at ss_cold | yes |
| 30 | 2e-18 | | 70 us, 8 runs over corners and inputs | 2 of 8 |
| 2 | 1e-16 | | 30 us at tt and ss_cold | none |

With trtol 7 and chgtol 1e-17 a 30 us run took 177 s at tt and 185 s at ss_cold, against 260 s
with trtol 1 and chgtol 1e-16, eight runs sharing eight cores. In the second clean-clone CI run
of 2026-12-23 with these settings, three ss_cold conversions and one ff_hot conversion stopped.
The five conversions that ran through returned the codes of the runs with trtol 1 and chgtol
1e-16 (tt 64, 2047 and 4030, ff_hot 2046 and 4030).

**Cost per cycle with the new clock generator.** On 12 us of the convert deck at tt (gear,
reltol 1e-3, abstol 1e-10, vntol 1e-5, trtol 7), a run took 35 s at the default chgtol of
1e-14 C, 17 s at 1e-13 and 12.7 s at 1e-12, with 1981, 1193 and 1012 time points. Over 30 us,
trtol 1 took 194 s against 108 s with trtol 7 at the default chgtol. At chgtol 1e-11 the run
stopped at 11.8 us. A time point cluster follows each CLK edge, about 56 points a cycle each.

**Operating point.** Gmin stepping and source stepping failed in every whole-circuit run, and
ngspice fell back on its transient operating point, which failed at ss_cold with chgtol 1e-12.
The capacitor nodes between open switches have no DC path in power-down. rshunt 1e12 (1 TOhm
from every node to ground) gives them one, and the operating point then converged directly.

**Stops that remain.** With the settings above, most runs of 30 to 272 us stopped with
"timestep too small", ngspice naming no node or vrefp, vrefn or vcm (the runs were not counted
one by one). Most stops fall 1.5 ns into the CLK falling edge (with 5 ns edges), where the clock
generator's first gates switch and the strobe and latch follow, or 17.4 to 17.6 ns after it, at
the phi2 request; a few fell elsewhere, such as 3.5 ns into a rising edge. Each stop repeated exactly on the same
deck, and any small change moved it: 1 fF on every gate stack node, 20 fF on the latch nodes,
KLU, pivrel 1e-2, gmin 1e-10, trap, maxord 1, trtol 50, a 1 kOhm CLK source, slower CLK edges,
a 25 ns d_cosim delay or a separate node for the sequencer's CLK bridge each removed one stop
and met another in other runs. itl4 3, 10 and 100 gave identical runs to the iteration, so
the Newton limit does not decide them. At ff_hot three conversions ran to READY, and the record
showed d and db at 0.57 and 0.60 V in the reset cycles: with both integrators reset the latch
sees exactly equal inputs, and with steps of a nanosecond the gear integration holds the latch
at its metastable point, which a real latch leaves through noise. That point drives the DAC
select gates to mid-supply. The convert rows stay in the list of open items until the runs go
through at every corner.

**Wrong code at the range end.** In the clean-clone CI run of commit c41bc64 the tt conversion
at 0.1141724 V reached READY with CODE 3962 against 64. Its decision stream was mixed for about
55 cycles and then all ones to the end (density 0.92), the pattern of a loop that has lost its
integrators to overload, and the ff_hot conversions at 0.1141724 and 0.9858276 V returned 218
and 2915 with 108 and 43 decisions at mid-supply. In a diagnostic copy of the deck without the
sequencer (pd, clk_en and int_reset from sources, no XSPICE device) and with ideal clock
phases, the circuit gave 4 ones in the first 30 cycles at 0.1141724 V and 51 in 59 at 0.9858276
V, so the first cycles follow the input there. The same copy with the real clock generator
stopped at 4.8 us at 0.1141724 V, so it gave no comparison. The x1 record of an ff_hot run reached -0.71 V
differential, beyond the 0.40 V that the loop equations keep. The cause is not found yet. The
same deck without the sequencer also stopped with "timestep too small" (vrefp), so the stops
are analog and not from d_cosim.

**Offset bench cost.** The comparator's latch, as part of integrator 1's load, added run time
and the same stops to each of the 30 samples without changing what x1 sees, so the bench loads
x1 with integrator 2 and the comparator's Cff1 capacitors. At reltol 1e-4 and 10 ns steps, 42
cycles (16 at VCM and 16 at VCM + 10 mV) took more than 3.4 CPU minutes a sample with the new
clock generator. The bench now runs at reltol 1e-3 over 8 and 8 cycles, with the reset released
at 6.26 us. With 20 ns steps one of 30 samples (sample 11) stopped with "timestep too small" at
13.8 us, and the other 29 gave -4.28 to 4.29 mV, sigma 1.81 mV (`signoff sim
signoff/monitor_adc.toml offset --corner tt --samples 30`, 2026-12-23). Sample 11 ran through
with 10 ns steps (0.59 mV), but the same 30 samples with 10 ns steps stopped in samples 2, 5
and 22, ngspice naming vcm, and the other 27 gave -4.28 to 4.29 mV, sigma 1.78 mV. The bench
keeps 20 ns steps, which cost the same (31 CPU minutes for 30 samples), and the offset row stays
open until every sample runs.

**Offset samples with no operating point.** In the CI run of 2026-12-23, 9 of the 30 samples
(2, 5, 11, 15, 19, 20, 21, 28 and 30) found no operating point at full supply: gmin stepping,
source stepping and the transient operating point all failed. The bench now ramps VDDA from 0
over 1 us, so the operating point is the trivial one at 0 V, and releases the reset 6 us later
than before. All 30 samples then ran (`signoff sim ... offset --corner tt --samples 30`,
2026-12-23): -2.32 to 2.28 mV, sigma 1.14 mV, against +/-8 mV.

## Sequencer

**Clock edges counted twice.** An input bridge with separate low and high thresholds passes
through x on a slow edge, and Verilog counts 0 to x to 1 as two rising edges, so READY came 30
cycles early in the first d_cosim run. Each input bridge has one threshold.

**Icarus images of another version.** A .vvp compiled by Icarus 12 does not load under the
d_cosim library of Icarus 13. The Makefile uses the iverilog on PATH, which must be version 13.
