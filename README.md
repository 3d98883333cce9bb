<!-- ------------------------------------------------------------------------------
  README.md   ZINSD signal-detect IP in IHP SG13G2
------------------------------------------------------------------------------- -->

# ZINSD Signal Detect

ZINSD is the signal-detect IP of a burst-mode PON receiver in IHP SG13G2. It
asserts SD when a burst above about 20 mVppd reaches the limiting-amplifier
input, and releases it when the burst ends. It runs from one supply of 1.08 to
1.32 V over -40 to 100 C and takes a 10 uA reference current from the host.

The input is AC coupled into a squarer of two unbalanced (K = 4)
source-coupled sg13_lv nMOS pairs with cross-connected drains, so the linear
terms cancel and Y carries a current that rises with the input power. An rhigh
load with a cap_cmim filter averages it. A replica squarer with the same
network is driven by the DC threshold voltage THP-THN, so process shifts in gm
cancel between the two paths. The threshold is 100 nA from a pMOS
series-parallel divider into rppd resistors, and a second divider output of 25
nA is steered by SD to lower the threshold by 2.5 dB while SD is high. A
continuous-time comparator with a cross-coupled load below latching, a second
gain stage and CMOS drivers give SD.

The offset of the two paths is of the order of the threshold signal itself, so
an auto-zero window nulls it at the threshold. The window runs after the
power-on reset and on every rising edge of CAL, and SD is held low throughout.
The power-on reset is a delay timed by IREF with no supply detector, so the
power-on window leaves the part calibrated only when the supply rises into its
range within 1 us, as in the power_up bench. After a slower ramp the window can
run below the supply range, or not at all, and SD can then toggle with no
input, so the host must raise CAL once the supply is within 1.08 to 1.32 V. The
trims are held as charge and leak fastest when hot, so the host must also raise
CAL at least every 10 ms, the hold bench's interval. Held much longer at
ff_hot, a part under mismatch loses its threshold and SD toggles with almost no
input.

The signal squarer's bias resistors are fed from THP and THN in one
orientation and then the other, each half is nulled on a hold pair by a coarse
integrating phase and a fine charge-pump phase steered by the decision at the
SD drivers, and the two halves are averaged. The deassert threshold is nulled
the same way with IHYS in THN. Each hold pair drives its own trim
transconductor into YS, and SD selects which one, so no switch touches a hold
node outside the window. The window is clocked by an oscillator that charges
cap_cmim from a copy of IREF, and its phases are counted by a synthesisable
sequencer (`rtl/sd_sequencer.sv`). An excursion clamp keeps YS within about 12
mV below YR, so a large burst ends quickly, and a small kick lifts YR at each
SD edge.

## 1. Block Diagram

```
 INP ──Cc──┬─────────────┐                      ┌──────────────┐
 INN ──Cc──┤ sd_squarer  ├─ YS (RL ∥ CF) ──────►│              │
           │  (signal)   │                      │ sd_comparator├─► sd_output ─► SD
  MID ─Rb──┘             │                      │              │        │
                                                │              │        │ SD, SDB
 THP ─┬Cc─┬─────────────┐                       │              │        ▼
      └Rb─┤ sd_squarer  ├─ YR (RL ∥ CF) ───────►└──────────────┘  sd_threshold
 THN ─┬Cc─┤ (replica)   │                                         (RT pair, MID pair,
      └Rb─┴─────────────┘                                          steering)
 IREF ─► sd_divider ── ITH 100 nA ─────────────────────────────────► THP
          (pMOS, 100p in) ── IHYS 25 nA ───────────────────────────► THN or VCM
                          ── IBIAS 2 uA ─► sd_bias ─► tails, comparator, VCM
```

The auto-zero and its support sit beside this chain.

```
 POR (sd_por) ─┐
 CAL ──────────┼─► sd_sequencer ─► bits ─► sd_autozero ─ hold pairs ─► sd_trim ─► YS
 CLK ──────────┘   (rtl, d_cosim)   │       (integrator on LOADP-LOADN,
 (sd_oscillator, runs in a window)  │        pump steered by DEC)
                                    └─► BIASP/BIASN of the signal squarer, HCAL, BLANK
 sd_clamp ─► YS (clamp at about 12 mV below YR), YR (kick at each SD edge)
```

Each block is one hand-written SPICE subcircuit under `cells/`, except
`sd_divider.spice`, which `tools/gen_divider.py` types out, and the sequencer,
which is SystemVerilog under `rtl/` and runs in every whole-circuit bench
through ngspice's d_cosim with Icarus. The top level `cells/zinsd.spice`
connects the blocks and carries estimated wire loads as plain capacitors.

The IP has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, rising within 1 us (otherwise see CAL) |
| VSS | ground | ground and substrate |
| INP, INN | analog input | 1 GHz data tap, AC coupled inside |
| IREF | bias input | 10 uA drawn out of the pin by the host |
| CAL | digital input | a rising edge starts an auto-zero window. It is required once the supply is in range after a ramp slower than 1 us, and at least every 10 ms, between bursts. |
| SD | digital output | high while a burst is present, drives 50 fF |

## 2. Results

Every figure below is of the schematic: no block is drawn or extracted yet.

### 2.1 Rows of the specification

The rows come from `signoff run signoff/zinsd.toml` inside `.ci/run` on a
clean clone of commit 0ac32e3, alone on the machine (ends SIGNOFF OPEN; wall
time 37.2 minutes and 265.2 minutes of processor time on eight cores, over
the 30 and 180 that CI is held to, which `signoff/pending` lists).
Every whole-circuit bench runs the power-on window first and starts its
stimulus at 13 us, after the window has released at every corner. The
previous figures, of commit b514bbd before the wider trim, stand in
brackets where they moved.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| assert_level (mVppd) | 15 to 27 | 20.75 (20.00) | 22.57 (22.40) | 18.86 (18.29) | met |
| hysteresis (dB) | 1.5 to 4.5 | 3.67 (2.97) | 3.33 (3.96) | 2.99 (1.99) | met |
| assert_time (ns) | at most 60 | 21.2 (17.9) | 28.3 (25.2) | 16.4 (13.9) | met |
| deassert_time (ns) | at most 120 | 74.3 (68.6) | 88.9 (93.4) | 54.5 (47.6) | met |
| ripple_quiet (SD rising edges) | 0 | 0 | 0 | 0 | met |
| copy_error (%, sigma of 40 seeds, tt) | at most 0.8 | 0.184 | | | met |
| supply_current (uA, tt) | at most 400 | 313.5 (302.9) | 286.2, not judged | 344.8, not judged | met |
| detect_typical, detect (SD edges) | 2 | 2 | 2 | 2 | met |
| comparator_stable (uV) | at most 20 | 1.69 | 3.19 | 0.75 | met |
| start_up (us) | at most 5 | 4.18 | 3.70 | 4.61 | met |
| deassert_large (ns, 1 Vppd burst of 300 ns, project row) | at most 120 | 25.6 (21.5) | 81.4 (77.8) | 17.6 (15.1) | met |
| autozero_residual (S, project row) | at most 0.055 | 0.202 (0.068) | 0.133 (0.159) | run stopped (0.097) | missed, pending |
| autozero_phase_margin (deg, project row) | at least 60 | 67.22 | 62.82 | 74.78 | met |
| hold_droop (S, ff_hot and ss_cold, project row) | at most 0.02 | | run stopped | 0.0018 (no trip after 10 ms) | met at ff_hot, pending at ss_cold |
| assert_3sigma (dB, stretch, 20 seeds, tt) | -1 to 1 | 2.25 (-23.6) | | | missed |
| model_agreement (dB) | at most 1 | | | | not built, pending |
| budget_agreement (goal) | 0.7 to 1.3 | | | | not built, pending |

The supply current is printed by burst_timing at every corner but judged at
tt only. power_up also prints the ready time, from the supply at
90% to the end of the power-on window: 10.51, 10.82 and 10.47 us at tt,
ss_cold and ff_hot. A second 40 mVppd burst 200 ns after the first asserts in
21.5, 28.9 and 16.5 ns, against 21.2, 28.3 and 16.4 ns for the first.

The autozero_loop bench breaks the coarse loop at the trim transconductor's
gates and takes the smallest margin of the four coarse phases of a window
(assert and deassert half, spare pair in and out), which lie within 1.0
degree of each other at every corner in the CI run above. The following table gives the figures
of the phase with the least margin, from the CI run above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin (deg) | 67.22 | 62.82 | 74.78 |
| unity-gain frequency (kHz) | 1214 | 1123 | 1023 |
| gain margin (dB) | 16.75 | 15.82 | 19.25 |

With 17 RL units and the 3 uA trims (CI run of commit b514bbd) the same
bench gave 70.35, 65.14 and 78.79 degrees.
On the cells of commit 3b6155a, with 28 RL units of integrator degeneration,
the same bench gave 67.69 degrees at 780 kHz at ss_cold. A two-step deck kept
outside the project, written before sd_clamp existed, gave 73.82 degrees at
tt for the assert half with the spare pair in on those cells, and the bench's
own deck with sd_clamp removed gave 73.73, so the clamp's load on YS and YR
costs about 1.7 degrees.

### 2.2 Auto-zero and mismatch

Commit b4a903d changed the auto-zero after reading mismatch samples of
assert_mc node by node (Design Failures, entries 26 to 29): trim tails of
8 uA in place of 3 uA on 4 pF hold pairs, because the squarers alone leave
YS-YR at idle with a sigma of about 28 mV (2.4 uA) at tt; three clocks of
averaging through 8u switches, because one clock left up to a quarter of the
difference between the halves in the threshold; followers of the hold nodes
that hold the buses outside a window; no detector hysteresis in a window;
comparator loads of twice the size (offset 2.29 mV sigma in place of 3.44);
and 26 RL units of integrator degeneration for the phase margin.

The autozero bench runs the power-on window against +2 uA into YS, a CAL
window against 0 and a second CAL window against -2 uA, and reads both trips
on a slow test ramp after each. The following table gives its residuals in
units of the corner's S, assert and deassert, from the CI run above.

| Window | tt | ss_cold | ff_hot |
|---|---|---|---|
| +2 uA (power-on) | -0.065 / -0.151 | -0.009 / -0.133 | run stopped |
| 0 (CAL) | +0.005 / -0.099 | +0.023 / -0.035 | run stopped |
| -2 uA (CAL) | +0.202 / -0.002 | -0.040 / -0.042 | run stopped |
| window length (us) | 4.88 | 5.25 | run stopped |

Five readings miss the 0.055 S of the residual row, against three in the
cut before (0.068, 0.159 and 0.097 S at worst, CI run of commit b514bbd):
the trim now moves 2.4 times as much per volt of hold, so every volt of
dither, charge and leak weighs more in S, while the hold capacitors only
doubled. At ff_hot the run stopped with "Timestep too small" at 41.3 us, on
the last window's test ramp; in the CI run of commit b4a903d, with 1 fF per
node, it ran through and gave at most 0.190 S there, with no SD glitch on
the slow ramp (six in the CI run of commit b514bbd).

The hold bench at ff_hot now reads -0.0009 S (assert) and +0.0018 S
(deassert) over 10 ms, within the row's 0.02 S, where the cut before lost
the trip altogether (more than 0.37 S): the buses follow the hold nodes
outside a window (Design Failures, entry 25). At ss_cold the run still stops
with "Timestep too small", now at 15.0 us, at the first trip.

`make mismatch` (ss_cold and ff_hot) on the cells of commit b4a903d, which
differ from the CI run's only by the 1 fF per node of that commit's decks
(Section 2.3), and assert_mc at tt in the CI run above gave the following.
The rows of commits b514bbd and a569206 are the cut before.

| Corner | Samples | Stuck high | Deaf | Not released | Assert, samples with both levels (dB) | Hysteresis (dB) | assert_3sigma (dB) |
|---|---|---|---|---|---|---|---|
| tt (CI run above) | 20 | 0 | 0 | 0 | -0.27 to +2.27 (20) | 2.53 to 4.94 | 2.25 |
| ss_cold (make mismatch, b4a903d) | 20 | 1 | 0 | 1 | -0.11 to +2.09 (19) | 3.07 to 4.70 | -22.9 |
| ff_hot (make mismatch, b4a903d) | 20 | 0 | 0 | 0 | -2.03 to +1.80 (20) | 1.85 to 6.11 | -3.2 to +2.3 |
| tt (CI, b514bbd) | 20 | 1 | 2 | 1 | -2.06 to +0.90 (17) | 2.99 to 6.23 | -23.6 |
| ss_cold (make mismatch, a569206) | 20 | 2 | 2 | 2 | -1.63 to +1.86 (16) | 2.99 to 6.79 | -33.3 |
| ff_hot (make mismatch, a569206) | 20 | 2 | 3 | 1 | -4.29 to +1.50 (15) | 0.99 to 3.54 | -33.8 |

A sample stuck high counts as not released when SD is still high 150 ns
after the ramp. assert_3sigma is the mean of the samples' assert levels
less and plus three sigma, of which the table gives the one further from
zero where signoff printed one, and both for ff_hot, computed from the
samples' printed levels. The stuck sample at ss_cold (sample 9) started its
window with YS 73 mV below YR, and the window left the assert hold
difference at -106 mV with the decision high in every phase: at ss_cold the
trim's reach ends near 0.1 V of hold difference, where the integrator's
upper output nears the supply. The mean assert level under mismatch sits
0.55 dB above 20 mVppd at tt, against 0.32 dB for the burst row's part
without mismatch, and the samples spread with a sigma of 0.57 dB; their
mean plus three sigma gives the 2.25 dB of assert_3sigma.

### 2.3 Step control

ngspice cuts trtol to 1 once the sequencer's XSPICE devices are present. The
whole-circuit decks run at reltol=2e-4 with xtrtol=3 and a 3 ns maximum step.
Plain ngspice runs of the burst deck at tt on the cells of commit 442cc34 gave
the following assert levels.

| Step control | Assert (mVppd) | Deassert (mVppd) | Hysteresis (dB) | Processor time (s) |
|---|---|---|---|---|
| reltol=1e-4, trtol=1, 3 ns | 20.13 | 14.14 | 3.07 | 916 |
| reltol=2e-4, xtrtol=3, 3 ns (the benches) | 20.08 | 14.13 | 3.05 | 543 |
| reltol=1e-4, xtrtol=7, 50 ps maximum step | 19.51 | 13.58 | 3.15 | 2969 |

The benches read the assert level 0.25 dB above the 50 ps step, which the
rows' margins cover. A slow crossing of the trip point stopped some runs at
ss_cold and ff_hot with "Timestep too small", so the decks also set
rshunt=1e15, 1e15 Ohm from every node to ground, after which the autozero
bench ran through at every corner. The hold bench, with its 0.5 us maximum
step, still stopped at ss_cold, also with rshunt=1e13.

With the 8 uA trims of commit b4a903d the same stop came back at fast edges
of YS and in one mismatch sample's window (Design Failures, entry 30). The
decks now also set cshunt=1e-16, 0.1 fF from every node to ground, which
cleared the autozero deck but not that sample. 1 fF cleared the sample as
well, but in the CI run of commit b4a903d it slowed the window clock by 6%
and moved start_up at ff_hot to 5.03 us, over its limit, so it was taken
out again. On that sample the assert level read 0.71 dB with 1 fF, 0.68 dB
with rshunt=1e12, 0.53 dB with xtrtol=2 and 0.75 dB with reltol=1e-4 (plain
ngspice runs of its deck), which gives the spread a step-control choice
alone puts on one reading; reltol=1e-4 took 24% more time points. The
stimulus now starts at 13 us, which leaves the window at ss_cold and the
slower mismatch samples room. The decks use the KLU
solver, which took 12% less processor time than the default one on the
power-up deck at tt (commit 2b956ac, 110.6 against 125.0 s) and gave the same
start-up and ready times to four digits.

### 2.4 Clamp and kick

The clamp holds YS within 11.7, 12.5 and 10.3 mV of YR at 1 uA and 13.1, 13.5
and 13.6 mV at 30 uA (tt, ss_cold, ff_hot), and draws at most 0.02 nA at 8 mV
(clamp bench on the cells of this commit at tt and ff_hot; ss_cold from the
same bench at commit 4be88e6, whose run here timed out under load). On the
burst ramp it moved the assert level by 0.03 to 0.04 dB and the hysteresis by
0.09 to 0.12 dB at the three corners, against the same top level without
sd_clamp (burst bench on the cells of commit 4be88e6, outside CI), below the
0.2 dB allowed.

### 2.5 Block benches and noise

The block benches below come from `signoff sim signoff/zinsd.toml BENCH
--corner CORNER` on the cells of commit 91492c4 (`make blocks` runs the
same), except the comparator figures, which the CI run above prints beside its
row, with the loads of twice the size of commit b4a903d (19.4, 18.5 and
21.4 ns of delay before). They are judged by no row. The plan's figures are those of its Sections 3
and 4, in the order tt, ss_cold, ff_hot where three are given.

| Block bench figure | Plan | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| squarer: S, threshold signal on Y (mV) | 2.4, 5.6, 0.96 | 1.14 | 1.86 | 0.64 |
| squarer: 1 GHz gain against DC (dB) | | -0.46 | -0.41 | -0.53 |
| threshold: gate common-mode difference, SD low / high (uV) | at most 100 | 0.7 / 0.7 | -0.2 / -0.2 | 17.5 / 17.4 |
| threshold: THP-THN step (dB) | 2.5 | 2.50 | 2.50 | 2.50 |
| bias: VCM (V) | | 0.672 | 0.713 | 0.640 |
| bias: squarer tail (uA) | 50 | 50.8 | 49.3 | 53.5 |
| noise: rms noise of YS-YR in the filter band (uV) | 85, 70, 100 | 121.9 | nan | 117.7 |
| comparator bench: systematic offset (uV) | 5% of S | -6.3 | -9.6 | 10.6 |
| comparator bench: delay at 5% of S overdrive (ns) | 15 | 27.1 | 26.9 | 28.3 |
| oscillator: period (ns) | | 90.1 | 96.8 | 89.8 |
| power-on reset: release (us) | | 6.39 | 6.33 | 6.36 |

The noise bench takes the sequencer in idle, with the hold pairs off. At
ss_cold its analysis gives nan with the auto-zero in place, which is open.
With S from the squarer bench, the 10 mVppd margin is 0.75 S over the noise,
7.0 sigma at tt and 4.1 sigma at ff_hot, and the hysteresis step 0.44 S, 4.1
and 2.4 sigma, against 7 and 4 sigma in the plan at ff_hot.

`make noise-ramp` (commit a569206, before the changes of commit b4a903d,
and not run again since) ran the burst ramp with the noise of YS-YR
injected into YS as held Gaussian samples, sized from the noise bench (146.0
uV at ss_cold from the first cut, as the bench gives nan there), in three
sequences of draws at each corner. The following table gives SD edges, assert
level (mVppd) and hysteresis (dB) of each sequence.

| Sequence | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 2, 21.34, 3.54 | 2, 22.94, 4.17 | 2, 17.07, 2.16 |
| 2 | 2, 20.54, 2.88 | 2, 21.89, 3.95 | 6, 12.95, -0.97 |
| 3 | 2, 21.17, 2.32 | 2, 23.20, 3.49 | 4, 17.00, -0.55 |

At ff_hot, where the hysteresis step is 2.4 sigma of the noise, two of the
three sequences toggled SD on the ramp, which `signoff/pending` lists. With 10 mVppd for 3 us under noise at ff_hot, SD gave
no false assertion.

### 2.6 Crossings

The block benches ran once at the crossings of the ranges that the corners of
CI leave out, with `make crossings` (benches/crossings.toml) on the cells of
commit 442cc34, before the wider trim, the larger comparator loads and the
1 fF per node of commit b4a903d, and were not run again since: ff devices at 1.08 V and 100 C with bcs passives (ff_hot_low),
ss devices at 1.08 V and -40 C with bcs passives (ss_cold_bcs), and ff devices
at 1.32 V and 100 C with wcs passives (ff_hot_wcs).

| Block bench figure | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|
| bias: VCM (V) | 0.635 | 0.697 | 0.658 |
| bias: squarer tail (uA) | 52.9 | 49.3 | 53.5 |
| threshold: gate common-mode difference, SD low (uV) | 4.2 | -0.2 | 18.6 |
| threshold: THP-THN step (dB) | 2.50 | 2.50 | 2.50 |
| squarer: S (mV) | 0.587 | 1.245 | 0.974 |
| squarer: 1 GHz gain against DC (dB) | -0.55 | -0.50 | -0.45 |
| comparator: trip-point difference (uV) | 0.87 | 2.08 | 1.09 |
| comparator: offset (uV) | -11.6 | -10.4 | 9.7 |
| comparator: delay at 5% of S overdrive (ns) | 24.1 | 18.5 | 20.5 |
| clamp: level at 1 / 30 uA (mV) | 10.2 / 14.8 | 10.3 / 11.7 | 13.2 / 15.1 |
| clamp: current at 8 mV (nA) | 0.020 | 0.005 | 0.016 |
| oscillator: period (ns) | 86.0 | 86.7 | 100.8 |
| oscillator: first period over period | 1.00 | 1.10 | 1.16 |
| power-on reset: release after the supply ramp (us) | 5.28 | 5.30 | 7.64 |

The power-up at the same crossings (power_up of `make crossings`, commit
a569206) gave a start-up of 4.53, 3.66 and 4.58 us and a ready time of 9.14,
9.20 and 12.33 us. The power-on reset releases 7.6 us after the supply ramp
starts at ff_hot_wcs against 6.4 us at the corners of CI, so there the window
ended 0.33 us after the 12 us at which the whole-circuit benches then started
their stimulus. They now start at 13 us; the crossings were not run again.
The clamp holds 14.8 and 15.1 mV at 30 uA at ff_hot_low and ff_hot_wcs, above
its 14 mV bound, which `signoff/pending` lists.

### 2.7 Recorded cases

The cases below were run on commit a569206, before the changes of commit
b4a903d, and not again since.

`make temperature` (commit a569206, tt devices) ran a power-on window at 27 C,
then the burst ramp at -40 C and 100 C, once with the trims of that
temperature's own window and once with the hold pairs set to their 27 C values
after the window. Bench switches set the hold nodes to REF plus the 27 C
values for 100 ns, which stands in for a part calibrated warm.

| Window at | Ramp at | Assert (mVppd) | Hysteresis (dB) |
|---|---|---|---|
| 27 C | 27 C (CI run above) | 20.00 | 2.97 |
| -40 C | -40 C | 20.94 | 3.90 |
| 27 C | -40 C | stopped | stopped |
| 100 C | 100 C | 21.33 | 3.39 |
| 27 C | 100 C | 20.30 | 2.96 |

The run with the 27 C trims at -40 C stopped with "Timestep too small" at
7.58 us, inside its own window, which `signoff/pending` lists. The cut of
commit 91492c4 gave 19.92 mVppd and 3.13 dB there.

With CAL raised 500 ns into a 40 mVppd burst of 6.4 us (`make cal-burst`,
commit a569206, tt), SD was high at the CAL edge, went low for the 4.92 us
window and stayed low for the rest of the burst. A second 40 mVppd burst of
300 ns, 1 us after the first, gave no SD edge: the window took the burst into
its null, and the part stays deaf to bursts of that size until the next
window, as the plan expects. The host must raise CAL only between bursts.

### 2.8 Open items

Every row, cell and finding not yet met or built is listed in
`signoff/pending` with its figure, and CI prints the list.


## 3. Tools and Commands

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run signoff/zinsd.toml` runs every bench at the corners of the
specification and holds each figure to its limit. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which CI prints.

The sequencer is compiled with Icarus Verilog (`make rtl`), and every
whole-circuit deck copies the compiled file into its run folder for d_cosim.
The following commands are used.

| Command | What it does |
|---|---|
| `make burst` | burst ramp at tt (`CORNER=ss_cold` or `ff_hot` for the others), the main figures |
| `make test` | the sequencer's testbench and the tests of the Python code |
| `make blocks` | block benches at every corner |
| `make mismatch` | assert_mc with 20 samples at ss_cold and ff_hot |
| `make noise-ramp` | burst ramp under three seeded noise sequences at every corner, and 3 us of 10 mVppd under noise at ff_hot |
| `make crossings` | block benches and the power-up at the crossings of the ranges |
| `make temperature` | a window at 27 C, then the burst ramp at -40 C and 100 C with the 27 C trims and with the trims of its own window |
| `make cal-burst` | CAL raised during a 40 mVppd burst |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make divider` | regenerates `cells/sd_divider.spice` |

CI (`.ci/run`) installs numpy and pytest, compiles the sequencer, runs `make
test`, prints `signoff/pending`, then runs `make signoff`, and prints its wall
time and the processor time of every process it waited for.

## 4. Documents

`doc/design_review.rst` holds the review findings on the plan with the run
that covers each, and `doc/failures.rst` the design failures met so far with
their causes and fixes.
