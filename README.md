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
series-parallel divider into rppd resistors, and a second divider output of
25 nA is steered by SD to lower the threshold by 2.5 dB while SD is high. A
continuous-time comparator with a cross-coupled load below latching, a second
gain stage and CMOS drivers give SD.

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

Each block is one hand-written SPICE subcircuit under `cells/`, except
`sd_divider.spice`, which `tools/gen_divider.py` types out. The top level
`cells/zinsd.spice` connects the blocks and carries estimated wire loads as
plain capacitors.

The IP has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground and substrate |
| INP, INN | analog input | 1 GHz data tap, AC coupled inside |
| IREF | bias input | 10 uA drawn out of the pin by the host |
| SD | digital output | high while a burst is present, drives 50 fF |

## 2. Results

RESULTS_TABLE

## 3. Tools and Commands

The project needs `signoff`, the sign-off command installed on the
design machines, together with ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run signoff/zinsd.toml` runs every bench at the corners
of the specification and holds each figure to its limit. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which CI prints.

The following commands are used.

| Command | What it does |
|---|---|
| `make burst` | burst ramp at tt (`CORNER=ss_cold` or `ff_hot` for the others), the main figures |
| `make test` | tests of the Python measurement code |
| `make blocks` | block benches (bias, threshold, squarer, noise) at every corner |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make divider` | regenerates `cells/sd_divider.spice` |

CI (`.ci/run`) installs numpy and pytest, runs `make test`, then
`make signoff`, and prints its wall time.

## 4. Documents

`doc/design_review.rst` holds the review findings on the plan with the run
that covers each, and `doc/failures.rst` the design failures met so far with
their causes and fixes.
