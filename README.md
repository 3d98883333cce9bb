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
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| INP, INN | analog input | 1 GHz data tap, AC coupled inside |
| IREF | bias input | 10 uA drawn out of the pin by the host |
| CAL | digital input | a rising edge starts an auto-zero window |
| SD | digital output | high while a burst is present, drives 50 fF |

## 2. Results

Every figure below is of the schematic: no block is drawn or extracted yet.

### 2.1 Rows of the specification

The rows come from `signoff run signoff/zinsd.toml` inside `.ci/run` on a
clean clone of commit 91492c4 (ends SIGNOFF OPEN; wall time 36.6 minutes and
192.5 minutes of processor time on eight cores, which other simulations shared
for the first half of the run). The CI run of commit 478bad8, alone on the
machine and with the same benches but for a shorter 1 Vppd burst and the
ripple starting 0.3 us earlier, took 25.8 minutes and 176.4 minutes of
processor time. Every whole-circuit bench runs the power-on window first and
starts its stimulus at 12 us, after the window has released at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| assert_level (mVppd) | 15 to 27 | 20.08 | 21.86 | 17.64 | met |
| hysteresis (dB) | 1.5 to 4.5 | 3.05 | 3.31 | 2.10 | met |
| assert_time (ns) | at most 60 | 18.0 | 24.5 | 13.5 | met |
| deassert_time (ns) | at most 120 | 68.8 | 89.1 | 49.9 | met |
| ripple_quiet (SD rising edges) | 0 | 0 | 0 | 0 | met |
| copy_error (%, sigma of 40 seeds, tt) | at most 0.8 | 0.184 | | | met |
| supply_current (uA, tt) | at most 400 | 303.0 | (276.7) | (333.7) | met |
| detect_typical, detect (SD edges) | 2 | 2 | 2 | 2 | met |
| comparator_stable (uV) | at most 20 | 1.56 | 3.02 | 0.68 | met |
| start_up (us) | at most 5 | 4.14 | 3.67 | 4.57 | met |
| deassert_large (ns, 1 Vppd burst of 300 ns, project row) | at most 120 | 21.4 | 77.1 | 15.1 | met |
| autozero_residual (S, project row) | at most 0.055 | no trip at +-2 uA | 0.697 | run stopped | missed, pending |
| autozero_phase_margin (deg, project row) | at least 60 | 72.04 | 67.69 | 79.32 | met |
| hold_droop (S, ff_hot and ss_cold, project row) | at most 0.02 | | run stopped | no trip | missed, pending |
| assert_3sigma (dB, stretch, 20 seeds, tt) | -1 to 1 | -33.7 (3 sigma) | | | missed |
| model_agreement (dB) | at most 1 | | | | not built, pending |
| budget_agreement (goal) | 0.7 to 1.3 | | | | not built, pending |

The supply current in brackets is printed by burst_timing at the other corners
but judged at tt only. power_up also prints the ready time, from the supply at
90% to the end of the power-on window: 10.14, 10.41 and 10.10 us at tt,
ss_cold and ff_hot. A second 40 mVppd burst 200 ns after the first asserts in
18.2, 25.1 and 13.5 ns, against 18.0, 24.5 and 13.5 ns for the first.

The phase margin is not from the CI run above. It comes from `signoff sim
signoff/zinsd.toml autozero_loop` at each corner, on the cells of commit
3b6155a. The bench breaks the coarse loop at the trim transconductor's gates
and takes the smallest margin of the four coarse phases of a window (assert
and deassert half, spare pair in and out), which lie within 1.8 degrees of
each other at every corner. The following table gives the figures of the
phase with the least margin.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin (deg) | 72.04 | 67.69 | 79.32 |
| unity-gain frequency (kHz) | 798.5 | 780.1 | 611.1 |
| gain margin (dB) | 18.77 | 17.16 | 22.39 |

A two-step deck kept outside the project, written before sd_clamp existed,
gave 73.82 degrees at tt for the assert half with the spare pair in on the
same cells. The bench's own deck with sd_clamp removed gave 73.73, so the
clamp's load on YS and YR costs about 1.7 degrees.

### 2.2 Auto-zero and mismatch

The auto-zero works in part. In the 20 mismatch samples of assert_mc at tt (CI
run above), 2 were stuck high, 2 deaf and 3 not released (the two stuck high
among them). The other 15 asserted at -2.6 to +2.7 dB from 20 mVppd, with
hysteresis from 0.5 to 10.7 dB, so assert_3sigma reads -33.7 dB. The first cut
had 8 samples stuck high and 12 deaf. The autozero bench nulls 0 uA within the
residual row at tt and ss_cold (+0.009 and -0.018 S, -0.001 and -0.053 S,
assert and deassert), but at +2 uA into YS it leaves +0.216 and +0.697 S at
ss_cold and a trip past the end of the test ramp at tt, and after -2 uA SD
never rises on the ramp. At ff_hot the autozero bench, and at ss_cold the hold
bench, stopped with "Timestep too small" after the window. These rows are
open in `signoff/pending`, with the figures of the attempts made so far. `make mismatch` gave the following at the
outer corners.

| Corner | Samples | Stuck high | Deaf | Not released | Assert, samples with both levels (dB) | Hysteresis (dB) | assert_3sigma (dB) |
|---|---|---|---|---|---|---|---|
| tt (CI run above) | 20 | 2 | 2 | 3 | -2.6 to +2.7 (15) | 0.5 to 10.7 | -33.7 |
| ss_cold | 20 | 2 | 2 | 5 | -0.8 to +2.9 (13) | 1.1 to 14.2 | -33.5 |
| ff_hot | 20 | 3 | 2 | 4 | -1.3 to +3.7 (14) | 0.2 to 5.3 | -40.9 |

A sample stuck high counts as not released as well. The outer corners come
from `make mismatch` on commit 91492c4, outside CI.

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
step, still stops at ss_cold, also with rshunt=1e13.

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
row. They are judged by no row. The plan's figures are those of its Sections 3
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
| comparator bench: systematic offset (uV) | 5% of S | -6.3 | -9.5 | 12.0 |
| comparator bench: delay at 5% of S overdrive (ns) | 15 | 19.4 | 18.5 | 21.4 |
| oscillator: period (ns) | | 90.1 | 96.8 | 89.8 |
| power-on reset: release (us) | | 6.39 | 6.33 | 6.36 |

The noise bench takes the sequencer in idle, with the hold pairs off. At
ss_cold its analysis gives nan with the auto-zero in place, which is open.
With S from the squarer bench, the 10 mVppd margin is 0.75 S over the noise,
7.0 sigma at tt and 4.1 sigma at ff_hot, and the hysteresis step 0.44 S, 4.1
and 2.4 sigma, against 7 and 4 sigma in the plan at ff_hot.

`make noise-ramp` (commit 91492c4) ran the burst ramp with the noise of YS-YR
injected into YS as held Gaussian samples, sized from the noise bench (146.0
uV at ss_cold from the first cut, as the bench gives nan there). The three
runs at each corner came out identical: `signoff sim --seed` does not reach
trrandom in a run without mismatch, so they repeat one noise sequence, which
is open. That sequence gave 2 SD edges at every corner, asserting at 21.38,
22.35 and 16.95 mVppd with hysteresis of 3.57, 3.60 and 1.62 dB (tt, ss_cold,
ff_hot), against 20.08, 21.86 and 17.64 mVppd without noise. With 10 mVppd for
3 us under noise at ff_hot, SD gave no false assertion.

### 2.6 Crossings

The block benches ran once at the crossings of the ranges that the corners of
CI leave out, with `make crossings` (benches/crossings.toml) on the cells of
commit 442cc34: ff devices at 1.08 V and 100 C with bcs passives (ff_hot_low),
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

The power-up at the same crossings (`make crossings`, commit 91492c4) gave a
start-up of 4.53, 3.66 and 4.58 us and a ready time of 8.80, 8.86 and 11.94
us. The power-on reset releases 7.6 us after the supply ramp starts at
ff_hot_wcs against 6.4 us at the corners of CI, so there the window ends 0.8
us after the 12 us at which the whole-circuit benches start their stimulus.
The clamp holds 14.8 and 15.1 mV at 30 uA at ff_hot_low and ff_hot_wcs, above
its 14 mV bound, which `signoff/pending` lists.

### 2.7 Recorded cases

`make temperature` (commit 91492c4, tt devices) ran a power-on window at 27 C,
then the burst ramp at -40 C and 100 C, once with the trims of that
temperature's own window and once with the hold pairs set to their 27 C values
after the window. Bench switches set the hold nodes to REF plus the 27 C
values for 100 ns, which stands in for a part calibrated warm.

| Window at | Ramp at | Assert (mVppd) | Hysteresis (dB) |
|---|---|---|---|
| 27 C | 27 C (CI run above) | 20.08 | 3.05 |
| -40 C | -40 C | 20.94 | 3.42 |
| 27 C | -40 C | 19.92 | 3.13 |
| 100 C | 100 C | 21.47 | 3.19 |
| 27 C | 100 C | 20.45 | 3.05 |

The case of CAL raised during a 40 mVppd burst (`make cal-burst`) ran past
signoff's 30-minute limit on a machine shared with other runs, so it is not
recorded yet.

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
