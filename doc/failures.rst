.. ------------------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ------------------------------------------------------------------------------

=======================
ZINSD Design Failures
=======================

Each entry gives a failure met while designing, its cause and its fix. The
runs named are ``signoff sim signoff/zinsd.toml BENCH --corner CORNER`` on the
schematic.

1. SD chatter at the assert point
=================================

The first whole-circuit burst run at tt gave six SD edges instead of two, and
a negative hysteresis (assert at 19.1 mVppd, deassert at 19.5 mVppd). SD rose,
fell 25 ns later and rose again.

Cause: the replica's coupling capacitors went to VSS, so THN carried about
1 pF behind its bias resistor and the hysteresis step took about 80 ns to
arrive. Meanwhile the SDB edge injected the steering switch's charge into THN,
which raised THP-THN by 0.3 mV for a few tens of ns and pushed YR the wrong
way, while YS-YR was only 60 uV past the trip point.

Fix: the replica's coupling capacitors now bridge its own bias resistors
(INP on THP, INN on THN), so THN sees only gate loads and the step arrives
within a few ns. The steering switch was made smaller and a half-size dummy on
the opposite phase takes back its charge. The burst run at tt then gave two
edges and 3.27 dB of hysteresis.

2. Coupling capacitor below 28 gate loads at ff_hot
===================================================

A 1.0 pF coupling capacitor measured 30 gate loads at tt but 27.1 at ff_hot,
where cap_cmim is at its low end. It was raised to 1.13 pF (27.5 um square).

3. Divider ratio moved by drain-induced barrier lowering
========================================================

With 2 um by 2 um pMOS units the divider's systematic copy error ran from
-3.2% (ss_cold) to +1.1% (ff_hot). The input diode sits at its own VSG while
the outputs see 0.32 to 0.71 V, and a short unit shifts with its drain
voltage. Units of 0.4 um by 10 um hold the error between +0.9% and +1.2% at
every corner, a constant that the centring of RT takes up.

4. nMOS mirror copies high at a raised drain
============================================

A 2 uA copy of the NB reference into the pMOS diode came out 18% (ss_cold) to
58% (ff_hot) high, because an L = 1 um nMOS unit with its drain at 0.6 V
carries far more than at its own VGS (a halo-implant effect). Every copy of NB
in the bias block is now cascoded so its drain sits at NB.

5. Operating point lost in the SD loop at ss_cold
=================================================

The ripple bench at ss_cold stopped before its first time step: dynamic and
true gmin stepping, source stepping and the built-in pseudo-transient all
failed, and a small change of the supply source or of its resistance decided
between success and failure. With the threshold steering driven from fixed
sources instead of SD, gmin stepping converged at once.

Cause: the hysteresis closes a positive feedback loop from SD through the
steering switches, THN, the replica and the comparator back to SD, so Newton
iterations that pass through a half-switched SD lose their way.

Fix: every whole-circuit bench takes its operating point from a 20 us
pseudo-transient from zero (``optran 0 0 0 10n 20u 0``), which settles like a
power-up. At tt, where plain Newton also converges, both give the same
operating point (noise bench, S of 0.947 mV either way).

6. Time step collapse at 590 ns in the ripple run
=================================================

The ripple run stopped at 590.06 ns with "timestep too small", first at
ss_cold and then, in the first whole sign-off run, at tt as well. Tighter
tolerances moved the failure or hid it behind a one-point glitch of 130 mV on
the supply pin.

Cause: the supply wave was a repeating PWL source (``r=``), and the stop came
at the same time in every corner, on one of its edges. A supply wave that
starts at vdd had been chosen to help the Newton operating point, which the
pseudo-transient of entry 5 made unnecessary.

Fix: the supply wave is a plain pulse source again. The ripple run at ss_cold
then completes with 60.5 mVpp on the pin and no SD edge.

7. Every mismatch sample stuck high
===================================

The first two mismatch samples of assert_mc at tt both had SD high at the
start of the ramp, so both printed the same floored assert level and the
sample spread showed nothing. This is the path offset of the second review
(a small squarer device of 1 um2 has about 3.8 mV of threshold sigma, which
moves Y by several S). It is not fixed, because the offset correction is not
built. The bench now also prints the idle difference of the two paths
(idle_margin_mv), which shows the mismatch of each sample.

8. SD chatter at the deassert point at ff_hot
=============================================

The first whole sign-off run gave four SD edges at ff_hot: SD fell at
13.3 mVppd, rose 8.5 ns later and fell again. THP-THN dropped from 4.45 mV to
0.81 mV for a few ns at the SD falling edge.

Cause: the steering switch was timed by SDB and its charge-cancelling dummy by
SD. SD drives the 50 fF pin and switches after SDB, so between the two edges
the switch charge sat alone on THN, which then had no capacitor. The spike
lowered the threshold at the moment SD fell, against the decision.

Fix: a local inverter inside sd_threshold makes the complement of SDB, and it
times both the dummy and the VCM switch. The switches are of minimum size, and
THP and THN each carry 0.2 pF, which holds a residual spike small and still
lets the hysteresis step settle within about 15 ns. The deassert at ff_hot
then gave one clean edge.

9. No operating point in the noise bench at ff_hot
==================================================

The noise bench stopped before its .noise run at ff_hot: the 20 us
pseudo-transient of entry 5 failed with "timestep too small" and left IREF
at NaN. The bench drove IREF from an ideal current source with nothing else
on the node, unlike the whole-circuit benches, so at the start of the
pseudo-transient, with every pMOS of the divider off, the node had no path
at all.

Fix: the noise bench now uses the same supply and reference as the other
whole-circuit benches: the supply through 0.5 Ohm with 10 pF at the pin, and
10 Mohm with 0.2 pF beside the 10 uA source. It then ran at every corner
(ff_hot: S of 0.456 mV, 124.7 uV of noise).

10. CI over its time on two cores
=================================

The first whole CI run on a clean clone took 36.9 minutes of wall time on
eight cores but 261 minutes of processor time, which on a machine of two cores
is about 130 minutes, over the 120 minute limit of CI. The assert_mc bench
alone took about 150 of them: with the path mismatch of Design Review entry
12, eleven of its twenty samples never assert and run the whole 2.8 us ramp
at a 50 ps step, about 12 minutes each. The burst benches took another 55.

Cause: every whole-circuit time step evaluates the divider's 264 pMOS units,
three quarters of all devices, and the 1 GHz input held the step at its
50 ps maximum. A pseudo-transient operating point costs 21 s and KLU in place
of the default solver was slower, so neither was the lever.

Fix: burst, burst_timing and assert_mc step at 100 ps, ten points of the
1 GHz period, which halves their time. Against 50 ps the burst bench at tt
moved from 19.97 to 20.11 mVppd (0.06 dB) and from 3.188 to 3.183 dB of
hysteresis, and a 500 ns cut of burst_timing at tt asserted 0.16 ns later.
The ripple bench keeps 50 ps for its 200 ps supply edges.

11. Miller capacitor multiplied by a free clamp amplifier
=========================================================

The first clamp left the gate G of its output device to its amplifier at all
times, with a 1.5 pF Miller capacitor from G to YS. Twelve millivolts below
its trip the amplifier still turns YR-YS into G with a gain of 2 to 6, so on
slow signals the capacitor loaded YS with several times its own value, and YR
carried no such load. On the burst ramp at tt the hysteresis fell from 2.95 to
2.48 dB against the same bench without the clamp (plain decks of the burst
bench with its supply-ramp start).

Fix: a detector, which trips about 2 mV below the clamp level, releases a
keeper that otherwise holds G at VDD. Below the detector's trip the Miller
capacitor is a plain capacitor on YS, matched by one on YR, and the output
device leaks exactly as its dummy on YR.

12. Clamp released during its own approach
==========================================

With the keeper, a 1 uA amplifier tail and 53 degrees of phase margin at
ss_cold, a 1.5 us burst of 1 Vppd at ss_cold drove the clamp nearly 30 mV past
its level. YS rose above YR, SD fell, the detector released the keeper, YS fell
again, and SD toggled every 430 ns for the rest of the burst (plain deck of
burst_timing with the large burst lengthened). A slower amplifier with a
0.4 uA tail approached without overshoot but had caught only a small part of
the excess current when the 300 ns burst ended, and deasserted after 244 ns
at ss_cold, later than without a clamp (plain deck of burst_timing).

Cause: the overshoot of the approach is set by the loop's phase margin and
grows with the excursion, which reaches almost 500 mV at ss_cold. The input
node of the pull-down mirror, loaded by two 8 um2 devices, added a pole near
the crossover.

Fix: the pull-down mirror devices are small, the pair is degenerated so that
it keeps twice the tail current, and so twice the slew of G, for the same gm,
the Miller capacitor is 0.49 pF, and the detector lets go of G only about 5 mV
below its trip. A 0.2 pF capacitor from the detector's inverted output drops G
most of the way to the clamp device's threshold when the keeper lets go, which
takes the place of slewing from VDD. The phase margin at ss_cold is then 73
degrees or more from 0.8 to 30 uA of clamp current, the 300 ns burst of
burst_timing deasserts after 76.7 ns at ss_cold, and the same long burst dips
to 9.0 mV and settles at 12.6 mV with one SD edge each way (loop gain of the
clamp on the filter node, burst_timing and a plain deck of it).

13. SD toggled by the hysteresis kick at ff_hot
===============================================

With the kick capacitor driven straight from an inverter, the burst ramp at
ff_hot gave six SD edges: SD rose, fell 1.4 ns later and rose again at both
thresholds, with a hysteresis of -0.01 dB. The kick lifted YR by 2.5 mV in
well under a nanosecond while YS sat tens of microvolts from YR.

Cause: the step on YR passed through the comparator pair's gate-drain
capacitance and moved OP-ON by 1.5 mV the wrong way before the pair's own
current followed, and the second stage turned that into an SD edge. A weak,
long-channel inverter was worse, because its own gate-drain capacitance drove
the kick node the wrong way at every SDB edge and SD oscillated.

Fix: the kick reaches YR through 200 kOhm and 50 fF, about 10 ns, and the
ramp at ff_hot gives two edges again (plain deck of the burst bench around the
two thresholds, then the burst bench).

14. Time step lost at the start of the window at ss_cold
========================================================

With the oscillator and the sequencer in the whole circuit, burst_timing at
ss_cold stopped at 6.55 us with "Timestep too small ... cause unrecorded",
as the first clock period of the power-on window began. The power_up deck
stopped at the same time, also without the clamp, and also with ten times
the Newton iteration limit, a smaller gmin or a 1e12 Ohm shunt on every
node. The whole-circuit decks then took up to 10 ns per step in the quiet
stretches (transient step of 10 ns, which is also ngspice's maximum step).

Cause: not found inside a block. The oscillator's capacitor ramps are linear,
so the step grows to its maximum, and the next switching event has to be met
from a 10 ns step.

Fix: the whole-circuit decks use a transient step of 3 ns, so the maximum
step is 3 ns. The power_up deck then ran through at all three corners (about
2 minutes each for 14 us). A charge tolerance of 1e-15 or 1e-16 also passed
but took longer than the shorter step.

15. Whole-circuit runs over the time limit
==========================================

The CI run of the first auto-zero cut took 558 processor-minutes, and the
ripple deck at tt had not finished after 30 minutes. A copy of the power_up
deck at tt took 11612 time points for the 4.6 us window against 2517 for the
6 us before it.

Cause: the first oscillator flipped a latch of stiff gates at every half
period, which cost about 100 time points a clock edge, and ngspice's forced
trtol of 1 with XSPICE devices present halved the 1 GHz step again. The
ripple's 200 ps edges ran from time zero, so the ripple deck spent 25600
points before the window began.

Fix: the oscillator is a triangle oscillator with slow detector stages and
a kick capacitor, about a third of the points a clock period. The
whole-circuit step control runs at reltol=2e-4 with xtrtol=3, which took the
burst ramp at tt from 915 to 543 processor-seconds and moved its assert level
from 20.13 to 20.08 mVppd (a 50 ps maximum step gave 19.51 mVppd). A 5 ns
maximum step saved another tenth on the power-up, but one mismatch sample of
assert_mc then stopped with "Timestep too small" inside the window, so the
decks keep 3 ns. The mismatch deck turns its ramp round at the first SD
edge, so a sample spends about 1 us at 1 GHz instead of 3.4 us. The ripple
starts at 6.3 us, before the power-on window at every corner (it opens at
6.48 to 6.53 us).

16. Noise analysis after an operating point with d_cosim
=========================================================

The noise bench stopped with "This VVP simulation has already run and can not
be reused" and mismatched co-simulator port counts once the sequencer was in
the top level.

Cause: the bench ran an operating point and then the noise analysis, which
finds its own operating point, and the Icarus process of d_cosim serves one
analysis only.

Fix: the noise analysis runs alone, and the threshold signal that the
margins need comes from the squarer bench.

17. Stop conditions on a node that was not saved
================================================

Every assert_mc sample of a CI run failed with "v(rise): no such node".

Cause: the deck's save list left out the nodes of its stop conditions, and
ngspice evaluates a stop condition only on saved vectors.

Fix: RISE and FALL are saved with the figures' nodes.

18. A 1 GHz carrier stepped over at 3 ns
========================================

A mismatch deck whose envelope rose smoothly from a behavioural source gave
every sample as deaf, with SD flat through a 40 mVppd input. The record held
7348 points where a ramp of that length needs about 9000 for the carrier
alone. The burst deck with reltol=1e-3 read 39.8 mVppd for the same reason.

Cause: with no breakpoint at the onset, the step control went on at the 3 ns
maximum, which lands on the same phase of the 1 GHz sine every step, so the
carrier never showed in the truncation error.

Fix: the onset of every stimulus is a breakpoint of a PWL source, after which
the step control follows the carrier, and reltol stays at 2e-4.

19. A short 1 Vppd burst deasserts late
=======================================

With the 1 Vppd burst of burst_timing cut from 300 to 150 ns to save
processor time, deassert_large read 84.5, 233.5 and 32.5 ns at tt, ss_cold
and ff_hot (CI run of commit 478bad8), against 77.1 ns at ss_cold with the
300 ns burst.

Cause: not analysed yet. The clamp seems to need more than 150 ns to take
over the filter node after a large step, so a short strong burst leaves YS
far below YR when it ends.

Fix: the bench keeps its 300 ns burst, and the short-burst case is listed as
open.

20. Three noise runs with one sequence
======================================

The three noise runs of `make noise-ramp` at each corner gave identical
figures.

Cause: a run without mismatch samples gets seed 1 in its header whatever
`signoff sim --seed` says, and trrandom draws from that seed.

Fix: the noise source takes a deck parameter, noise_sequence, which
`make noise-ramp` sets to 1, 2 and 3 with ``--at``. Each step starts the
draws 5 us earlier and the current stays off until the stimulus starts, so
the three ramps of 4.4 us share no sample.

21. Memories that learn before their mirror has turned on
=========================================================

In a plain ngspice deck of one power-on window at tt (outside the project),
the hold pairs' common mode rose from 0.73 to 0.96 V during the first coarse
phase, and REF, which the hold capacitors return to, rose from 0.74 to
0.88 V with it. Both relaxed during the fine phase that followed. With +2 uA
into YS the trim then moved YS-YR by 0.6 mV, and the window left the assert
threshold 0.8 S high.

Cause: the integrator's mirror gates are pulled to VDD outside a window and
need about 180 ns to come down, while the reset, in which the memories learn
the output currents, lasted one clock of 88 ns. The memories learned about
half their current, and the 1.2 uA left over charged the bus. At 90 mV of
hold difference the trim pair's output moves by about 1.1 uA per volt of
common mode, so the relaxing common mode moved the trim while the fine
phase was running.

Fix: the reset lasts three clocks. The common-mode rise in the first
coarse phase fell to 0.07 V, and the same deck left the assert threshold
within 0.2 S at +2 uA.

22. The clamp's release kicked the window
=========================================

With -2 uA into YS, YS-YR jumped from -1.5 to +35 mV within 20 ns in the
middle of the first coarse phase, and the window left SD stuck low.

Cause: the window starts with YS 22 mV below YR, so the clamp engaged. As
the loop pulled YS up, its detector let go, and the keeper's step on the
clamp gate reached YS through the Miller capacitor.

Fix: BLANK holds the clamp gate at VDD through a second keeper, so the clamp
stays off through a window.

23. Second halves that start away from the trip point
=====================================================

After the fixes above, a +2 uA window at ss_cold still left the assert
threshold 0.11 to 0.17 S high. The coarse phase of each second half stopped
0.4 to 0.7 mV of YS-YR from the trip point, and the weak pump travelled
0.2 mV of it in the five clocks of a fine phase.

Cause: the memories learn with the integrator outputs at their diode
voltage near 0.8 V, while in the next coarse phase the outputs follow the
bus, which the hold difference splits by 0.1 V. At ss_cold the upper output
reaches 0.94 V of a 1.08 V supply, where the pMOS copy leaves saturation,
and the two outputs' currents then differ by about 10 nA.

Fix: in part. The copies are 4u/2u in place of 2u/4u, which saturate 50 mV
closer to the supply, the degeneration of the integrator is 17 RL units in
place of 28, which raises the coarse loop's gain at 65 degrees of phase
margin, and the strong pump set runs in the first fine phase of both
thresholds. The residual row stays open with its figures. Widening the
weak pump's devices, which are of minimum width and copy 1.3 nA at ss_cold
against 18 nA at ff_hot, and lengthening every fine phase by a clock were
tried and each made one corner worse, because the fine phases end at a
random point of a limit cycle of several hundredths of S.

24. A glitch of SD on a very slow crossing
==========================================

At ff_hot the autozero bench's test current crosses the trip point at about
0.2 S per microsecond, and SD rose, fell 3 ns later and rose again, and did
the same on the way down. The bench read these edges as both trips and
failed.

Cause: the decision crosses the thresholds of the SD drivers slowly, and the
hysteresis kick on YR reaches the comparator's output the wrong way for a
few ns. The burst ramp crosses about ten times faster and gives two edges.

Fix: open in the circuit. The bench now treats SD edges closer than 50 ns
as one trip, reads YS-YR 5 ns ahead of each edge, before the steering acts,
and prints the glitches it skipped, which `signoff/pending` lists.

25. Hold switches that leak at ff_hot
=====================================

After a +2 uA window at ff_hot the assert trim moves by more than 0.37 S in
10 ms, so SD no longer rises on the hold bench's second test ramp (CI run of
commit b514bbd). A block deck of the first cut gave 0.48 S.

Cause: the hold switches are hv pMOS with the n-well on the bus side. Off,
they leak 2 to 4.5 pA per volt of hold-to-bus difference at 100 C, and the
bus is parked at REF while the hold pair sits up to 0.05 V either side.

Fix: open. A trial cut kept outside the project put the hold pairs on hv
nMOS switches whose gates a doubler clocked by CLK lifts to about twice the
supply. It held the trims within 0.001 S over 10 ms at ff_hot and ss_cold,
but it doubled the time points of every window and needed trtol=1 to avoid
"Timestep too small", so it was not taken.

Later fix: outside a window each bus is now parked at a follower of the
mean of its side's two hold nodes in place of REF, so the leak follows half
the difference between the assert and deassert trims and the followers'
offsets, not the held difference itself. The hold bench at ff_hot gave -0.0009 S
(assert) and +0.0018 S (deassert) in 10 ms in the CI run of commit 0ac32e3,
against more than 0.37 S before, within the row's 0.02 S; a run of the
same bench outside CI with 23 RL units of integrator degeneration gave
0.038 S, so the reading moves by a few hundredths of S from run to run.
Under mismatch the followers' offsets, about 2 mV sigma by their area,
drive the leak instead, which is not run. At ss_cold the bench still stops
with "Timestep too small" at the first trip.

26. A trim range short of the squarers' mismatch
================================================

In the 20 mismatch samples of assert_mc at tt (CI run of commit b514bbd and
the same run repeated on this machine), one sample was stuck high and two
were deaf. Read node by node, the stuck sample started its window with YS
54 mV below YR and ended it with the assert hold difference at -377 mV and
YS still 26 mV low.

Cause: the minimum-length pairs of the signal and replica squarers leave
YS-YR between -54 and +41 mV at idle in those samples, a sigma of about
28 mV or 2.4 uA into RL, while the trim's 3 uA tail reached about +-2.3 uA.
Every sample past about 1.3 sigma was lost.

Fix: 8 uA tails on trim devices of the same current density (104u), with
4 kOhm of degeneration, which reach +-7 uA, about 2.9 sigma, within 0.13 V of
hold difference. The trim then moves 2.4 times as much per volt of hold, so
the hold capacitors are 4 pF in place of 2 pF and the integrator has 26 RL
units of degeneration in place of 17 (62.8 degrees at ss_cold in the CI run
of commit 0ac32e3). The dump
resistor is three RL units, the drop of the filter nodes' 24 uA.

27. An average that ended short
===============================

With the wider trim, samples that asserted spread from -3.8 to +2.0 dB at
tt. Node tables of the worst showed the assert pair's average 36% of the
way from the second half to the first instead of 50%, and the spare pair
still 1.8 mV away from the selected pair when the average phase ended.

Cause: the average is charge shared between two hold pairs through two
4u switches in one clock. At 4 pF it ended 27% short, and at 2 pF, in the
cut before, about 11% short, so half the difference between the halves,
which mismatch makes up to several S, leaked into the threshold.

Fix: the spare phase lasts three clocks and the hold, spare and bus
switches are 8u. To keep the window at 54 clocks the first coarse phase is
six clocks in place of eight. The two pairs now end within 0.02 mV of each
other.

28. A clamp detector left engaged by a window
=============================================

After fix 26, two samples at tt set SD right at the end of their window
with no input (one counted stuck high, one asserting at -4.4 dB).

Cause: both windows started with YS more than 10 mV below YR, so the
clamp's detector engaged, and its hysteresis current held it engaged while
the trimmed path idled 3 mV below YR. When BLANK fell, the keeper let go of
the clamp gate, which dropped and pulled YS down by 2.5 mV through the
Miller capacitor.

Fix: the detector's hysteresis current is cut during a window, so each
window ends with the detector at its own trip level, about 10 mV.

29. A comparator offset against the clamp level
===============================================

The trip point of a part sits where YS-YR equals the comparator's offset,
which was 3.44 mV sigma at tt (20 seeds of the comparator and output stage,
DC sweep outside the project). The auto-zero takes it up, but the clamp is
set against YR, so at two or three sigma the clamp's 8 mV of quiet margin
and the detector's release level reach the trip point itself (entry 28 is
one case).

Cause: the comparator's pMOS loads were 0.3u long, and their mismatch gives
3.1 mV of the offset.

Fix: in part. The loads are 0.6u long and twice as wide, 2.29 mV sigma for
about 8 ns more delay at ss_cold; three times the size gave 1.96 mV, the
rest being the input pair and the output stage. A clamp set against the
trip point rather than against YR stays open.

30. "Timestep too small" with the wider trim
============================================

With the 8 uA trims the autozero deck stopped at tt where its test current
crossed the trip and where it removes its 2 uA offset in 1 ns, the hold deck
stopped at ff_hot at 17.8 us, and one mismatch sample of assert_mc stopped
inside its window, all with "cause unrecorded".

Cause: not found. The stops came at fast edges of YS or of the trim
steering; the old trim cells ran the same autozero deck through.

Fix: in part. The whole-circuit decks add 0.1 fF from every node to ground
(cshunt=1e-16), which cleared the autozero deck but not the mismatch sample
(nor 0.3 fF). 1 fF cleared the sample too, which then asserted at 0.71 dB,
against 0.68 dB with rshunt=1e12, 0.53 dB with xtrtol=2 and 0.75 dB with
reltol=1e-4. CI ran once with 1 fF (commit b4a903d): the window clock ran
6% slow, start_up read 5.03 us at ff_hot against its 5 us limit (4.61 us
with 0.1 fF), the hold deck still stopped at ff_hot, and the run took 261
processor-minutes, so 1 fF was taken out again.
