#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# autozero_loop.py   coarse auto-zero loop gain and phase margin
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "cells" / "zinsd.spice"

# ------------------------------------------------------------------------------
# Sequencer states
# ------------------------------------------------------------------------------

# Bits as the sequencer sets them. RUN stays low because the oscillator
# only clocks the sequencer, which these levels replace.
CONTROLS = ["RUN", "BLANK", "BIAS_POS", "BIAS_NEG", "HCAL", "SEL_D",
            "RESET", "COARSE", "FINE", "SPARE"]
RESET_BITS = {"BLANK", "BIAS_POS", "SPARE", "RESET"}
COARSE_BITS = {
    "spare_in":  {"BLANK", "BIAS_POS", "SPARE", "COARSE"},
    "spare_out": {"BLANK", "BIAS_NEG", "COARSE"},
}

# Each half nulls onto its own hold pair while the other pair floats.
HALVES = {
    "assert":   {"bits": set(),             "pair": ["HAP", "HAN"], "idle": ["HDP", "HDN"]},
    "deassert": {"bits": {"SEL_D", "HCAL"}, "pair": ["HDP", "HDN"], "idle": ["HAP", "HAN"]},
}

# The memory gates learn in the assert half's reset step and in fine
# phases, never while coarse, so every coarse phase holds them at the reset
# step's values, as it holds the idle pair and, while it is out, the spare
# pair.
MEMORIES = ["MGP", "MGN", "MGP2", "MGN2"]
SPARE_PAIR = ["xaz.spp", "xaz.spn"]

LOOP_MEASURES = ["gain_1k_db", "phase_1k", "crossover_hz", "phase_at_crossover",
                 "f180_hz", "gain_180_db"]

FAILURE = re.compile(r"error|abort|no convergence|timestep too small|singular"
                     r"|failed!|not found|cannot|can't", re.IGNORECASE)

# ngspice falls back to a pseudo-transient when an operating point fails
# and keeps its last state, which is not a DC solution.
PSEUDO_TRANSIENT = re.compile(r"transient op", re.IGNORECASE)


def fail(message):
    print(f"autozero_loop: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Top level without its sequencer
# ------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    fail(f"no subcircuit {name} in {netlist}")


def top_level():
    """Block instances and wire loads of zinsd, without the sequencer's bridges."""
    statements = []
    inside = False
    for raw in TOP_LEVEL.read_text().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == "zinsd":
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and text.startswith("+"):
            statements[-1] += " " + text[1:].strip()
        elif inside:
            statements.append(text)
    blocks = [line for line in statements if line[0] in "XxCc"]

    nets = {word for line in blocks for word in line.split()[1:]}
    expected = CONTROLS + MEMORIES + ["HAP", "HAN", "HDP", "HDN", "REF"]
    missing = [name for name in expected if name not in nets]
    if missing:
        fail(f"{TOP_LEVEL} has no net {', '.join(missing)}")
    return blocks


def break_loop(blocks, netlist, pair):
    """Move the trim transconductor's gates from the hold pair to PAIR+T."""
    trims = [index for index, line in enumerate(blocks) if line.split()[-1] == "sd_trim"]
    if len(trims) != 1:
        fail(f"expected one sd_trim in {TOP_LEVEL}, found {len(trims)}")
    ports = subckt_ports(netlist, "sd_trim")
    words = blocks[trims[0]].split()
    nodes = words[1:-1]
    if len(nodes) != len(ports):
        fail(f"sd_trim has {len(ports)} ports, its instance {len(nodes)} nodes")
    for pin in pair:
        nodes[ports.index(pin)] = pin + "T"
    broken = list(blocks)
    broken[trims[0]] = " ".join([words[0], *nodes, words[-1]])
    return broken


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, header, netlist, blocks, bits, extra, control):
    levels = "\n".join(f"V{name:<9s}{name:<9s}0  {{{'vdd' if name in bits else 0}}}"
                       for name in CONTROLS)
    return f"""{title}
.include {header}
.include {netlist}

* supply, reference, quiet input, CAL low
Vsup     VDD      0  {{vdd}}
Vss      VSS      0  0
Iref     IREF     0  10u
Rref     IREF     0  10meg
Cref     IREF     0  0.2p
Vin      SP       0  0.6
Rinp     SP       INP  50
Rinn     SP       INN  50
Vcal     CAL      0  0
Cload    SD       0  50f

* sequencer outputs
{levels}

* zinsd without its sequencer
{chr(10).join(blocks)}

* 1 TOhm from every node to ground
* Junction leakage alone leaves floating hold nodes undefined at -40 C, and
* the operating point then fails.
.option rshunt=1e12
{extra}
.control
{control}
.endc
.end
"""


def reset_deck(header, netlist, blocks):
    extra = """
* deassert pair at its charge after power-up
* The pair floats in this step, and below its junction leakage rshunt
* would pull it to ground. 1 GOhm to REF puts it where a part that has not
* yet run a deassert half holds it.
Rstart_hdp HDP    REF  1g
Rstart_hdn HDN    REF  1g"""
    control = """op
print all > reset.op"""
    return deck("ZINSD coarse auto-zero loop, reset step of the assert half",
                header, netlist, blocks, RESET_BITS, extra, control)


def loop_deck(header, netlist, blocks, half, state, nodes):
    positive, negative = HALVES[half]["pair"]
    test_p, test_n = positive + "T", negative + "T"
    extra = [f"""
* loop break at the trim transconductor's gates
* The inductors close the loop at DC and open it above a few Hz, and the
* capacitors inject the differential test signal.
Lbreakp  {positive:<8s} {test_p} 1e9
Lbreakn  {negative:<8s} {test_n} 1e9
Cinjp    {test_p:<8s} INJP 1
Cinjn    {test_n:<8s} INJN 1
Vinjp    INJP     0  dc 0 ac 0.5
Vinjn    INJN     0  dc 0 ac 0.5 180

* common-mode hold of the pair under test
* In a window the common mode of the hold bus drifts by millivolts over a
* few microseconds, which an operating point cannot see. This testbench
* source pulls only the common mode to REF, so the differential loop is
* untouched.
Bcmp     {positive:<8s} 0  i = 1m*((v({positive})+v({negative}))/2 - v(REF))
Bcmn     {negative:<8s} 0  i = 1m*((v({positive})+v({negative}))/2 - v(REF))

* reset step as the starting point, floating nodes held there"""]
    start = dict(nodes, **{test_p.lower(): nodes[positive.lower()],
                           test_n.lower(): nodes[negative.lower()]})
    extra += [f".nodeset v({node})={value}" for node, value in start.items()]
    held = MEMORIES + HALVES[half]["idle"] + (SPARE_PAIR if state == "spare_out" else [])
    for node in held:
        key = node.lower()
        if key not in nodes:
            fail(f"the reset step has no node {node}")
        label = key.replace(".", "_")
        extra.append(f"Lhold_{label} {node} hold_{label} 1e9")
        extra.append(f"Vhold_{label} hold_{label} 0 {nodes[key]}")

    name = f"{half}_{state}"
    control = f"""ac dec 40 1k 1g
let loop = -(v({positive})-v({negative}))/(v({test_p})-v({test_n}))
let gain = db(loop)
let phase = 180/pi*cph(loop)
let phase_180 = phase + 180
meas ac gain_1k_db find gain at=1k
meas ac phase_1k find phase at=1k
meas ac crossover_hz when gain=0
meas ac phase_at_crossover find phase when gain=0
meas ac f180_hz when phase_180=0
meas ac gain_180_db find gain when phase_180=0
print {' '.join(LOOP_MEASURES)} > {name}.loop"""
    bits = COARSE_BITS[state] | HALVES[half]["bits"]
    return deck(f"ZINSD coarse auto-zero loop gain, {half} half, spare pair {state[6:]}",
                header, netlist, break_loop(blocks, netlist, HALVES[half]["pair"]),
                bits, "\n".join(extra), control)


# ------------------------------------------------------------------------------
# ngspice runs and their checks
# ------------------------------------------------------------------------------

def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    lines = (folder / f"{name}.log").read_text().splitlines()
    problems = [line.strip() for line in lines
                if FAILURE.search(line) or PSEUDO_TRANSIENT.search(line)]
    if code != 0 or problems:
        fail(f"{name}: ngspice exit {code}; " + "; ".join(problems[:5]))


def read_values(path):
    if not path.exists():
        fail(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                fail(f"{path.name}: unreadable line '{line.strip()}'")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        fail(f"{path.name}: {', '.join(bad[:5])} not finite")
    return values


def node_voltages(path):
    nodes = {name: value for name, value in read_values(path).items()
             if "#" not in name and not name.startswith(("i(", "@"))}
    expected = MEMORIES + SPARE_PAIR + ["HAP", "HAN", "HDP", "HDN", "REF"]
    missing = [node for node in expected if node.lower() not in nodes]
    if missing:
        fail(f"{path.name} has no node {', '.join(missing)}")
    return nodes


def loop_figures(folder, name):
    values = read_values(folder / f"{name}.loop")
    missing = [measure for measure in LOOP_MEASURES if measure not in values]
    if missing:
        fail(f"{name}: no {', '.join(missing)} (measure failed)")

    # The integrator gives negative feedback a phase between 0 and -90
    # degrees at the low end of the sweep.
    if not (-180 < values["phase_1k"] < 0) or values["gain_1k_db"] <= 0:
        fail(f"{name}: {values['gain_1k_db']:.1f} dB at {values['phase_1k']:.1f} deg "
             f"at 1 kHz is not a negative-feedback loop above unity gain")
    return {
        "phase_margin_deg": values["phase_at_crossover"] + 180,
        "crossover_khz":    values["crossover_hz"] / 1e3,
        "gain_margin_db":   -values["gain_180_db"],
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; run the bench through signoff")
    for path in (header, netlist, TOP_LEVEL):
        if not path.is_file():
            fail(f"{path} is missing")

    # ngspice reads .spiceinit from the run folder: one thread, kit models
    models = re.search(r"^\.lib\s+(\S+)/models/", header.read_text(), re.MULTILINE)
    if not models:
        fail(f"no kit model library in {header}")
    osdi = Path(models.group(1)) / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {osdi / name}" for name in
             ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    blocks = top_level()
    run(folder, "reset", reset_deck(header, netlist, blocks))
    nodes = node_voltages(folder / "reset.op")

    figures = {}
    for half in HALVES:
        for state in COARSE_BITS:
            name = f"{half}_{state}"
            run(folder, name, loop_deck(header, netlist, blocks, half, state, nodes))
            figures[name] = loop_figures(folder, name)

    for name, values in figures.items():
        for figure, value in values.items():
            print(f"{name}_{figure} = {value:.4g}")

    # the phase with the least margin gives the row's figures
    worst = min(figures, key=lambda name: figures[name]["phase_margin_deg"])
    for figure, value in figures[worst].items():
        print(f"{figure} = {value:.4g}")


if __name__ == "__main__":
    main()
