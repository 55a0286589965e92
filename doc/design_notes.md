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
minimum length and the summing-node switches are narrower, which gave 63.6 dB.

**Summing-node leakage at ff_hot.** The differential loop gain of integrator 1 was 62.3 dB at
ff_hot, and its curve had no flat part. The off top-plate and reset switches loaded each summing
node with about 34 nS, which set a corner near 3 kHz on top of the OTA's own pole. Removing the
reset short or integrator 2's sampling gates moved the figure by under 0.02 dB, while removing
the summing-node switches alone gave 69.2 dB (scratch copies of the ota_loop bench, ff_hot,
schematic, 2026-12-24). In this kit a longer NMOS channel leaks more at 85 C (4.7 nS at
0.3/0.13 um, 45 nS at 0.3/0.3 um, 92 nS at 0.3/1 um), and widths under 0.3 um leak more again,
so the switches are single 0.3/0.13 um devices. Stacks of such devices divide the leakage
further (72.0 dB at ff_hot with six in series on the top-plate switches to VSSA and the reset
pull-downs, 71.4 dB with three, 70.8 dB with two), but they were dropped, as told under
Whole-circuit runs (Stops at ff_hot with stacked switches). The input pair's gate current
(0.11 nA at ff_hot) sets a floor near 200 Hz that no switch change removes. Integrator 2 keeps its wider single switches (62.1 dB at ff_hot in
ota2_loop, which has no gain row).

**OTA gain at ff_hot.** With the switch leakage removed the OTA still gave only about 69.5 dB of
loop gain at ff_hot. The fold sinks sit at the edge of saturation at every corner, and the
booster gain was 27 to 31. Booster loads of L = 8 um and a booster pair 6 um wide on the fold
side against 4 um on the vfold side raise it to 45 to 53 and hold the fold nodes 10 to 16 mV
above vfold, which costs as much low-side output swing. NMOS cascodes of 2 or 3 um added about
1 dB but cost 6 to 11 deg of differential margin (55.9 deg at ff_hot with 3 um), and a 2 um
booster pair lowered the gain, so neither was kept. The OTA is shared, so integrator 2 has the
same booster, and neither the current nor the ota2 margins moved by more than 1 deg.

| ota_loop figure, schematic, 2026-12-24 | tt | ss_cold | ff_hot |
|---|---|---|---|
| dm_gain_db, before | 71.2 | 72.8 | 62.3 |
| top-plate and transfer switches at 0.3 um wide | 71.5 | 72.9 | 66.9 |
| booster loads 8 um long | 73.2 | 74.1 | 69.5 |
| booster pair 6 and 4 um, single 0.3 um switches | 75.1 | 76.1 | 69.3 |
| dm_pm_deg, before and after | 69.0, 69.0 | 71.1, 71.2 | 66.9, 67.1 |
| cm_gain_db, before and after | 64.9, 67.9 | 66.6, 69.8 | 63.6, 66.1 |
| cm_pm_deg, before and after | 78.5, 78.9 | 78.5, 79.3 | 78.9, 78.4 |

The ff_hot gain of 69.3 dB is 2.7 dB short of the plan's 72 dB budget and 3.3 dB over the
66 dB kept for extraction. The stacks that reached 72 dB were given up for whole-circuit runs
that reach their end.

**Slow CMFB convergence.** With 1 Cu refresh capacitors the common-mode error fell by a third
per cycle. Refresh capacitors equal to the 2 Cu sense capacitors halve it each cycle, so the
loop settles within the wake count.

**Narrow-width mirror error.** Diodes and sinks with unequal finger widths (2 um against 5 um)
moved the common-mode balance by over 20 mV. Every mirror now uses equal finger widths (2 um
NMOS, 4 um PMOS).

**Offset spread from the fold sinks.** Mean minus three sigma of the input-referred offset was
-6.16 mV over 30 samples at tt (sigma 1.95 mV, clean-clone CI of commit 57c23a4), against the
plan's 6 mV. A scratch operating-point bench of the OTA alone, with its differential input servoed
to cancel the output and an ideal common-mode loop, gave a sigma of 1.6 mV. With mismatch left on
one group of devices at a time (mm_ok = 0 on the rest), the fold sinks gave 1.09 mV, the input
pair 0.63 mV, the PMOS sources 0.30 mV, the boosters 0.12 mV, and the cascodes and the tail under
0.01 mV (30 samples each, signoff sim at tt, schematic, 2026-12-24). The vbn fold sinks M4 and M6
are now 20/4 um (80 um2), which gave 1.04 mV in the same bench. All four sinks at 20/4 um gave
0.78 mV, but the cmg half would then put about 1 pF of gate on cmg against the CMFB's 0.2 pF of
coupling, so it stays at 10/2 um. The offset bench then gave a mean of -0.13 mV, a sigma of
1.30 mV and samples from -2.19 to +2.40 mV, so mean minus three sigma is -4.02 mV (signoff sim of
the offset bench at tt, 30 samples, schematic, commit 162c028, 2026-12-24).

**Sink halves of unequal length.** With the vbn half at L = 4 um and the cmg half at 2 um, one
vbn diode can not copy both. A 4/4 um diode put the output common mode 30.2 mV off at ss_cold (row
ota_out_cm, 25 mV), and the old 2/2 um diode 20.4 mV, against 11.9 mV before the change (ota_loop
bench, schematic, 2026-12-24). The bias now has two diodes on vbn, one 2/2 um finger for the cmg
half and two 2/4 um fingers for the vbn half, fed by two PMOS units. Each half copies its own
geometry five times, so the total sink current at cmg = vbn is ten units whatever the length
does. The output common-mode errors are 7.9, 11.6 and 5.9 mV at tt, ss_cold and ff_hot, for 1 uA
more of bias current (ota_loop bench, schematic, commit 162c028, 2026-12-24).

## Bias

**Start-up device never released.** A 0.5/10 um pull-up outran the sensing NMOS, so the beta
multiplier ran at 2.5 times its current. A 0.15/20 um pull-up and a two-unit sensing mirror
release it once the core runs.

**vfold kicked by the boosters.** With the wider booster pair of the OTA (OTA and integrators)
each clock edge kicked vfold by 2.5% at ss_cold, and it had not recovered within 1% by the
middle of the next phase, so bias_start read 11.65 us against 10 us (bias_start, ss_cold,
schematic, 2026-12-24). A 0.6 pF cap_cmim on vfold holds it, and bias_start reads 4.12, 4.41
and 4.11 us at tt, ss_cold and ff_hot with the present integrator 1 (commit c3c48f4).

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

**Each phase loaded alike.** The loop benches first loaded x1 and x2 with Cff1 and Cff2 to
ground in both phases. The comparator cell is now placed in both benches with its latch held in
reset, and each .ac state's phase levels set its switches, so Cff2 meets Cff1 and the latch gate
on a floating plate in phi1 and is disconnected in phi2. The second integrator's worst margins at
tt went from 71.37 to 70.35 deg (differential, phi1) and from 69.17 to 65.70 deg (common mode,
phi2), and the first integrator's moved by under 1 deg at every corner (ota_loop and ota2_loop at
tt, ss_cold and ff_hot, schematic, 2026-12-24).

**Common mode that could not fail.** In .ac the bench inductors tie the summing nodes to VSSA,
so the input common mode printed there was zero by construction, and a common-mode error stopped
the bench instead of failing a row. The common modes are now read from the clocked transient at
the end of phi1 and phi2 and judged by rows (out_cm_error_mv against 0.55 V, in_cm_mv against
VSSA). After two reset cycles the CMFB was still settling from the rail and integrator 2's
summing nodes read 14 to 19 mV off at ss_cold, so the transient holds reset for ten cycles and
reads after ten integrating cycles, within 0.2 mV of the value after 40.

**Floating plates at the .ac operating point.** With the comparator in place the operating point
of a state fell back to ngspice's transient method and stopped with "timestep too small"
(ota_loop, ss_cold) or missed the held common mode by 60 mV (ota2_loop, ss_cold). The benches set
rshunt 1e12 like every whole-circuit run, and every state now converges. The margins moved by
under 0.001 deg at tt.

**Measurement guard that checked one flag.** The flags that withhold the loop figures when a
measurement fails were made with vector(n), which holds 0 to n-1 rather than zeros, so only the
first was ever checked. They are now cleared one by one.

**CMFB slips on integrator 2.** Two wiring slips were run once in a scratch copy of
integrator2.sch (ota2_loop, tt, schematic, 2026-12-24). With the refresh switches driven by phi2
both loops stay below 0 dB in phi2 (-15.3 dB differential, -30.5 dB common mode), so no margin is
printed and ota2_dm_phase and ota2_cm_phase fail, while the common modes stay within their rows
(20.7 and 10.9 mV) because phi2 ties the outputs to VCM. With the CMFB's vcm and reference inputs
swapped the output common mode sits at 0.050 V (out_cm_error_mv 499.9), which fails ota2_out_cm
and both margin rows. Both runs reached their end with no simulator error.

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
settings of the whole-circuit runs, 20 cycles of a conversion at 0.55 V and tt took 1,202
accepted and 473 rejected time points a cycle. By time after the clock edge, the accepted points
fell 268 in the first 5 ns after CLK rises, 174 at the gap end 15 to 25 ns later, 221 after CLK
falls, 202 at the next gap end and 141 at the phi2d ramp 30 to 40 ns after it, with about 200
elsewhere (scratch copy of the convert deck, schematic, 2026-12-24).

The third form starts each phase in one NAND3 of its clock request, clk_en and the other
phase's ramp, with the ramp on the input nearest the output. The early phase is the NAND3's
inverter, its complement and the main phase hang one and two stages behind it, and phi2d is
phi2 AND the held decision from one NAND2, so the third ramp and five gates in series are gone.
The same 20 cycles take 970 accepted and 371 rejected points a cycle: 200 after CLK rises, 131
at the gap end, 304 after CLK falls (the phase chain together with the strobe, the latch, the
SR latch and the held decision), 170 at the next gap end and about 165 elsewhere. The points of
each window are spread over 2 to 3 ns at 8 to 20 ps a step, one short burst for each gate that
switches after the one before it. Run side by side on the same machine, the two forms took 8.5
and 7.2 CPU-seconds a cycle. The same decks run alone at other times took 7.35 and 5.5 to 7.2
seconds, so this machine's CPU seconds vary by up to 30% from one hour to the next, and the point
counts are the steadier measure.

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
than Minp (4.2 um against 4 um), so a balanced input decides d = 0. With the latch devices of
today the trip point at the latch input, read as the strobe starts, is +4.71 mV at tt, +3.48 mV at
ss_cold and +6.51 mV at ff_hot (clock_comparator.trip_mv, schematic, 2026-12-24). The loop
suppresses this offset like its other second-stage errors.

**Decision time read from done alone.** The clock and comparator bench timed each decision from
the strobe to the latch's done signal, so d and db themselves were never timed. For each strobe
whose outputs change, the bench now takes the later of done and the d and db crossings of half
the supply, which times decisions to 1 and to 0 alike, and a case that leaves d or db between
10% and 90% of VDDA counts as a wrong decision as well as a mid-level one. Cases 4 and 5
(x1 = +300 mV against x2 = -140 and -151.5 mV) sit at +6.7 and -0.7 mV at the latch input, either
side of the 1 : 2 balance, and the exactly balanced cases decide 0 at every corner.

**Offset spread of the latch.** Over 30 mismatch samples at tt the trip point at the latch input
spread from -78.1 to +99.4 mV, with a mean of +4.0 mV and a sigma of 45.5 mV (make
comparator-mismatch, schematic, 2026-12-24). The ideal loop, run in Python with a comparator
offset, keeps x1 and x2 within 0.43 V differential up to an offset of 0.2 V in x1 + 2 x2, about
60 mV at the latch input, while 0.3 V there takes x1 to 0.60 V and 0.45 V takes x2 to 1.6 V, past
the OTA's swing. The cross-coupled NMOS caused most of the spread. The input pair decides with
its gates near VDDA, so it gives little gain before the latch fires, and the latch's own mismatch
reaches the input nearly in full. At 1/0.13 um each cross NMOS also carries the kit's length
spread, which does not average with area. With mismatch switched on one group of devices at a
time in a scratch copy of the comparator, the cross NMOS gave 28.0 mV of the 35.4 mV there, the
input pair 5.2 mV and the cross PMOS 2.8 mV, and longer cross devices (0.5 and 1 um) spread
wider than 0.26 um. Cross NMOS of 8/0.26 um in two fingers and cross PMOS of 2/0.26 um, with the input pair, tail,
resets and Cff as before, gave -10.7 to +19.4 mV with a sigma of 6.8 mV over the same 30 samples
(about 22 mV in x1 + 2 x2), decisions within 1.11 ns, and power-down current within 3 pA
(commit c78be2a). In the clean-clone CI of commit 57c23a4 that latch decided up to 1 mV away
from its bench trip point in the whole circuit: at tt the decisions near the trip point changed
sign at about 5.1 mV in the mid_scale run and between 5.65 and 5.77 mV in the convert run at
0.1141724 V, against 4.71 mV from the bench (4.79 mV from a binary search of the same bench), so
convert_decisions judged one decision wrong there, while every code was within 1 LSB. The
smaller latch, whose whole-circuit decisions had matched its bench trip points, was put back,
and the spread stands open (comparator_offset in signoff/pending). The resized latch's
decisions follow the input over a longer evaluation, which is the likely cause, but it was not
run further.

**Offset bench at ss_cold.** Sample 23 of the offset bench stopped with "timestep too small" at
29.8 us when the mismatch samples were run at ss_cold as well as tt (signoff sim of the offset
bench, commit c3c48f4, 2026-12-24). The offset row holds its samples at tt alone, so CI does
not run it, but the stop was not looked into.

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

**Runs stopped with "timestep too small".** Whole-circuit runs of the first circuit stopped 7
to 45 ns after a CLK edge, ngspice naming vcm, vrefp, a clock-generator node or no node. ngspice
45 restarts an OSDI device from the failed Newton iterate after a rejected step, and the kit's
PSP103 has no voltage limiting, so one solve that diverges on a long step sends every retry to
runaway values and then to the minimum step. The divergent solves fell on the first step of a
CLK edge and on steps that carried a cascade of clock-generator gates or the latch. gmin,
rshunt, cshunt, KLU, pivrel, itl4, trap, maxord, step limits of 2 to 5 ns, extra capacitance on
the stack and latch nodes, slower CLK edges and a dozen pairs of trtol and chgtol each moved the
stop to another cycle, never removed it in every run (2026-12-23). Three things remove it: the
accurate settings (gear, reltol 1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-16, rshunt 1e12, trtol
1, a 20 ns maximum step), CLK edges of 2 ns drawn as a PWL with a corner every 0.5 ns, so that no
step inside an edge is longer than 0.5 ns, and a clock generator with fewer gates in series.
With all three, the six conversions below ran to READY.

**Wrong code at the range end.** In the clean-clone CI run of commit c41bc64 the tt conversion
at 0.1141724 V returned 3962 instead of 64, and the ff_hot range ends returned 218 and 2915 with
decisions at mid-supply. Under chgtol 1e-12 and xtrtol 7 the latch decided correctly and then
flipped within one long step, 15 to 22 ns later, while the strobe was still high and the gap
ramp's inverter switched, so the loop overloaded. The accurate settings and the self-timed
strobe (Comparator) remove the flips, and the designed offset removes the mid-supply decisions.

**Operating point.** Gmin stepping and source stepping failed in every whole-circuit run, and
ngspice fell back on its transient operating point. The capacitor nodes between open switches
have no DC path in power-down. rshunt 1e12 (1 TOhm from every node to ground) gives them one.

**Cheaper settings stop.** Each of the six accuracy runs (0.1141724, 0.55 and 0.9858276 V, tt
and ss_cold, first conversion, 272 us) was repeated with chgtol 1e-14 and with chgtol 1e-14 and
xtrtol 7, to see whether either meets the plan's accuracy rule (scratch copies of the convert
deck with the third clock generator, seven runs sharing eight cores, 2026-12-24). The decisions
were judged with the convert measurement against the trip points of the clock_comparator bench.

| setting | tt, 20 cycles: points a cycle, CPU-s a cycle | 0.1141724 V | 0.55 V | 0.9858276 V |
|---|---|---|---|---|
| accurate, tt | 961 + 374, 5.5 | 65 (D 4469), 0 wrong | 2047 (D 16319), 0 wrong | 4030 (D 28170), 0 wrong |
| accurate, ss_cold | | 65 (D 4471), 0 wrong | 2048 (D 16320), 0 wrong | 4031 (D 28175), 0 wrong |
| chgtol 1e-14, tt | 348 + 116, 2.65 | 64 (D 4468), 0 wrong | 2047 (D 16318), 0 wrong | 4030 (D 28170), 0 wrong |
| chgtol 1e-14, ss_cold | | stopped at 170.25 us | ended by hand before READY | stopped at 6.753 us |
| chgtol 1e-14 and xtrtol 7, tt | 186 + 46, 1.76 | stopped at 247.768 us | stopped at 197.752 us | 4029 (D 28165), 30 wrong |
| chgtol 1e-14 and xtrtol 7, ss_cold | | stopped at 37.753 us | stopped at 8.752 us | stopped at 32.777 us |

Points are accepted + rejected time points. The 20-cycle runs of the three settings were made
within one hour of each other, the latter two side by side.
The accurate conversions took 1,479 to 1,607 CPU-seconds each, and the chgtol 1e-14 ones at tt
640 to 657. The stops fell on a CLK edge (170.25 us is the start of a rising edge), 2 to 3 ns
after a falling edge in the burst of the phase chain and the latch, or at the end of a gap (18
and 27 ns after a falling edge). chgtol 1e-14 alone repeated D within 2 steps at tt with no
wrong decision, but stopped at ss_cold, and adding xtrtol 7 gave 30 wrong decisions, so neither
setting meets the rule, and every bench that holds the comparator or the clock generator runs
under the accurate settings. The plan's target of 12 CPU-minutes a conversion is not met: the
three attempts are the third clock generator (1,675 to 1,341 time points a cycle) and the two
cheaper settings above.

**Stops at ff_hot with stacked switches.** With the summing-node switches of integrator 1 drawn
as stacks of 0.3/0.13 um devices, the convert bench stopped with "timestep too small" at ff_hot:
at 200.25 us at 0.9858276 V with stacks of six, and at 108.25 us at 0.1141724 V with stacks of
two, each at the start of a rising CLK edge. The other runs of the same circuits reached READY
with small errors: 64 at ss_cold and 0.1141724 V and 4031 at tt and 0.9858276 V with six, and
4030 at ff_hot and 0.9858276 V with two (signoff sim of the convert bench, schematic,
2026-12-24). The nine whole-circuit runs of the last clean-clone CI before the change had no
stop. Each stack leaves a node between two off devices whose only capacitance is two junctions
of a 0.3 um device, about 0.2 fF, which is the kind of floating stack node that the plan keeps
out of the clock generator. The switches are single devices again, which keeps 69.3 dB at
ff_hot. The stop was not pinned to a node, because the diagnostic build that names the diverging
nodes is not part of this project.

**Stop at ff_hot in a mid_scale run.** In the clean-clone CI run of commit c3c48f4 the mid_scale
run at ff_hot stopped with "timestep too small" at 520.25 us, on the first step of a rising CLK
edge in the second conversion, and the other eight whole-circuit runs reached READY. The circuit
of commit 57c23a4, which differed only in the latch's cross-coupled devices, ran all nine to
READY. No node was named, and no cause is pinned. The circuit of commit 162c028 changed the fold
sinks and the vbn diodes, and the clean-clone CI run of commit 7c29942, which holds that circuit,
ran all nine whole-circuit runs to READY with no wrong decision. A stop of this kind can come back
with any change to the circuit.

**Power-down check read from the bridge.** The powerdown bench judged pd_level, the output of
the d_cosim bridge, which is at VDDD by construction, so no analog fault could move it. The bench
now reads analog nodes over its last 20 us: the largest distance of vbp and vbpc from VDDA and of
vfold and vbn from VSSA (bias_park_mv, row powerdown_bias) and the larger channel current of the
two OTA tail devices (tail_off_na, row powerdown_tails). A scratch copy of the core with the bias
cell's pd tied to VSSA gave 658.7 mV, 12.9 uA of tail current and 52.0 uA of supply current at
tt and 85 C, so both rows fail when the bias is left running (powerdown bench, schematic,
2026-12-24). signoff takes a figure far below its limit for a unit slip, so the bench lists
bias_park_mv under as_printed. The tail probes name schematic devices, so they must follow the
device names once integrator 1 is extracted.

**Judging a decision.** The first count of wrong decisions read the latch input where the strobe
crossed half the supply, and the accurate tt run at 0.9858276 V showed one wrong decision at
166.75 us: 2.85 mV before the strobe, 1.9 mV at its half-way point and then 8 mV as the latch's
kickback and the end of phi1 moved the Cff top plates, against a trip point of 3.1 mV read the
same way in the bench. The input is now read where the strobe crosses 10% of the supply, before
the kickback, in the bench and in the measurement alike. The trip points are then 2.18 mV at tt,
1.57 at ss_cold and 3.81 at ff_hot, and the six accurate runs show no wrong decision.
Starting the strobe on phi1 instead of phi1e was tried as well. With the bottom plates floating,
the switches' charge injection at x1 = +/-150 mV moved the latch input by 2 mV and case 5 of the
bench (x1 = +300 mV against x2 = -151.5 mV) decided 1 at tt and ss_cold, so the strobe stays on
phi1e.

**Offset bench cost.** The comparator's latch, as part of integrator 1's load, added run time
and the same stops to each of the 30 samples without changing what x1 sees, so the bench loads
x1 with integrator 2 and the comparator's Cff1 capacitors. With the real clock generator one of
30 samples stopped with "timestep too small" and 9 found no operating point at full supply
(2026-12-23). The bench ramps VDDA from 0 over 1 us and is clocked by bench phases through
100 Ohm, so no clock-generator burst falls in it. Their edges are the clock generator's own at
tt, read from a scratch run of the clock_comparator deck as 50% points and edge times (gaps of
15 to 16 ns, phi2d 2.4 ns behind phi2), and the decisions change as the latch decides. The
offset row holds its samples at tt alone, so the tt edges are the ones that matter.

## Sequencer

**Clock edges counted twice.** An input bridge with separate low and high thresholds passes
through x on a slow edge, and Verilog counts 0 to x to 1 as two rising edges, so READY came 30
cycles early in the first d_cosim run. Each input bridge has one threshold.

**Icarus images of another version.** A .vvp compiled by Icarus 12 does not load under the
d_cosim library of Icarus 13. The Makefile uses the iverilog on PATH, which must be version 13.
