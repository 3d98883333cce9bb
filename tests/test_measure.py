# ------------------------------------------------------------------------------
# test_measure.py   tests of the waveform reader and measurements
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zinsd import measure, waveform


ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 2e-9


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def pulses(time, edges, high=VDD, width=EDGE):
    """Alternating rising and falling ramps, each crossing high/2 at its edge time."""
    signal = np.zeros_like(time)
    for number, edge in enumerate(edges):
        ramp = np.clip((time - edge) / width + 0.5, 0.0, 1.0)
        signal += ramp if number % 2 == 0 else -ramp
    return high * signal


def piecewise(time, points):
    corners, values = zip(*points)
    return np.interp(time, corners, values)


def write_table(path, names, columns, digits=8):
    """Table in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<{digits + 7}}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def figures_of(text):
    found = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


# ramp of the burst bench, 8 to 40 mVppd over 2 us and back
BURST_TIME = np.arange(0.0, 4.4e-6, 1e-9)
BURST_ENV = piecewise(BURST_TIME, [(0, 8e-3), (0.2e-6, 8e-3), (2.2e-6, 40e-3),
                                   (4.2e-6, 8e-3), (4.4e-6, 8e-3)])
ASSERT_TIME = 0.95e-6                       # env at 20 mVppd
DEASSERT_TIME = 2.2e-6 + 25 / 16 * 1e-6     # env at 15 mVppd on the way down


# ------------------------------------------------------------------------------
# Waveform reader
# ------------------------------------------------------------------------------

def test_reads_ngspice_layout(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "table.txt"
    write_table(path, ["time", "V(SD)", "vdd#branch"], [time, 2 * time, -time])
    table = waveform.read(path)
    assert table.names == ["time", "v(sd)", "vdd#branch"]
    assert np.allclose(table["v(sd)"], 2 * time)
    assert np.allclose(table["VDD#branch"], -time)
    assert len(table) == 11


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("1e-9 0.5\n2e-9 0.6\n", "wr_vecnames"),
    ("sd time\n0 0\n1 1\n", "not 'time'"),
    ("time sd sd\n0 0 0\n1 1 1\n", "repeated"),
    ("time\n0\n1\n", "no vectors"),
    ("time sd\n0 0\n1e-9 0.5 0.7\n", "3 fields"),
    ("time sd\n0 0\n1e-9\n", "1 fields"),
    ("time sd\n0 0\n1e-9 0.5x\n", "not a number"),
    ("time sd\n0 0\n1e-9 nan\n", "not a number"),
    ("time sd\n0 0\n1e-9 1_0\n", "not a number"),
    ("time sd\n0 0\n\n2e-9 1\n", "0 fields"),
    ("time sd\n0 0\n1e-9 1e999\n", "floating-point range"),
    ("time sd\n0 0\n", "at least 2"),
    ("time sd\n0 0\n2e-9 1\n1e-9 1\n", "backwards"),
    ("time sd\n0 0\n0 1\n", "does not advance"),
])
def test_rejects_garbled_tables(text, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.parse(text)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        waveform.read(tmp_path / "absent.txt")
    table = waveform.parse("time sd\n0 0\n1 1\n")
    with pytest.raises(waveform.WaveformError, match="no column 'env'"):
        table["env"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    signal = np.array([0.0, 1.0, 3.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(time, signal, 2.0, "rising"), [2.0])
    assert np.allclose(measure.crossings(time, signal, 2.0, "falling"), [3.5])
    assert np.allclose(measure.crossings(time, signal, 0.5, "both"), [0.5, 5.0])
    assert len(measure.crossings(time, signal, 5.0, "rising")) == 0


def test_digital_edges_need_a_full_swing():
    time = np.arange(0.0, 1e-6, 0.5e-9)
    sd = pulses(time, [100e-9, 200e-9, 500e-9, 700e-9])
    # glitch to half supply, which is no edge
    sd += np.where((time > 300e-9) & (time < 350e-9), 0.5 * VDD, 0.0)
    rising, falling = measure.digital_edges(time, sd, VDD)
    assert np.allclose(rising, [100e-9 + 0.2 * EDGE, 500e-9 + 0.2 * EDGE])
    assert np.allclose(falling, [200e-9 + 0.2 * EDGE, 700e-9 + 0.2 * EDGE])


def test_digital_edges_skip_an_unknown_start():
    time = np.arange(0.0, 1e-6, 0.5e-9)
    sd = VDD * piecewise(time, [(0, 0.5), (99e-9, 0.5), (101e-9, 0.9), (399e-9, 0.9),
                                (401e-9, 0.1), (1e-6, 0.1)])
    rising, falling = measure.digital_edges(time, sd, VDD)
    assert len(rising) == 0
    assert np.allclose(falling, [400.5e-9])


def test_window_mean_and_value():
    time = np.array([0.0, 0.1, 0.35, 0.5, 1.0])
    signal = 2.0 * time + 1.0
    assert measure.window_mean(time, signal, 0.2, 0.6) == pytest.approx(1.8)
    step = np.where(time < 0.4, 1.0, 3.0)
    assert measure.window_mean(time, step, 0.0, 1.0) == pytest.approx(2.15)
    assert measure.value_at(time, signal, 0.45) == pytest.approx(1.9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, signal, -0.1, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, signal, 0.5, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, signal, 1.5)


# ------------------------------------------------------------------------------
# burst
# ------------------------------------------------------------------------------

def test_burst_levels():
    sd = pulses(BURST_TIME, [ASSERT_TIME, DEASSERT_TIME])
    figures, notes = measure.burst(BURST_TIME, sd, BURST_ENV, VDD)
    assert figures["assert_mvppd"] == pytest.approx(20.0, rel=1e-6)
    assert figures["deassert_mvppd"] == pytest.approx(15.0, rel=1e-6)
    assert figures["hysteresis_db"] == pytest.approx(20 * math.log10(20 / 15), rel=1e-6)
    assert figures["edges"] == 2
    assert notes == []


def test_burst_swapped_edges_differ():
    sd = VDD - pulses(BURST_TIME, [ASSERT_TIME, DEASSERT_TIME])
    figures, notes = measure.burst(BURST_TIME, sd, BURST_ENV, VDD)
    assert figures["assert_mvppd"] == pytest.approx(15.0, rel=1e-6)
    assert "deassert_mvppd" not in figures
    assert "hysteresis_db" not in figures
    assert figures["edges"] == 2
    assert len(notes) == 2


def test_burst_chatter_counts_edges():
    sd = pulses(BURST_TIME, [ASSERT_TIME, 1.0e-6, 1.05e-6, DEASSERT_TIME])
    figures, _ = measure.burst(BURST_TIME, sd, BURST_ENV, VDD)
    assert figures["edges"] == 4
    assert figures["deassert_mvppd"] == pytest.approx(8 + 16 * 0.8, rel=1e-6)


def test_burst_silent():
    figures, notes = measure.burst(BURST_TIME, np.zeros_like(BURST_TIME), BURST_ENV, VDD)
    assert figures == {"edges": 0}
    assert len(notes) == 2


# ------------------------------------------------------------------------------
# burst_timing
# ------------------------------------------------------------------------------

TIMING_TIME = np.arange(0.0, 1.6e-6, 0.5e-9)
TIMING_ENV = piecewise(TIMING_TIME, [(0, 0), (200e-9, 0), (201e-9, 0.04), (500e-9, 0.04),
                                     (501e-9, 0), (800e-9, 0), (801e-9, 1.0), (1100e-9, 1.0),
                                     (1101e-9, 0), (1.6e-6, 0)])
TIMING_SD = pulses(TIMING_TIME, [225.5e-9, 570.5e-9, 810.5e-9, 1250.5e-9])


@pytest.mark.parametrize("idle, on", [(320e-6, 280e-6), (250e-6, 300e-6)])
def test_burst_timing(idle, on):
    idd = np.where(TIMING_TIME < 300e-9, idle, on)
    figures, _ = measure.burst_timing(TIMING_TIME, TIMING_SD, TIMING_ENV, idd, VDD)
    assert figures["assert_ns"] == pytest.approx(25.0, rel=1e-6)
    assert figures["deassert_ns"] == pytest.approx(70.0, rel=1e-6)
    assert figures["deassert_large_ns"] == pytest.approx(150.0, rel=1e-6)
    assert figures["idd_idle_ua"] == pytest.approx(1e6 * idle, rel=1e-9)
    assert figures["idd_on_ua"] == pytest.approx(1e6 * on, rel=1e-9)
    assert figures["idd_ua"] == pytest.approx(1e6 * max(idle, on), rel=1e-9)


def test_burst_timing_missing_edges():
    idd = np.full_like(TIMING_TIME, 1e-4)
    figures, notes = measure.burst_timing(TIMING_TIME, np.zeros_like(TIMING_TIME),
                                          TIMING_ENV, idd, VDD)
    assert "assert_ns" not in figures and "deassert_ns" not in figures
    assert any("does not rise" in note for note in notes)
    assert figures["idd_ua"] == pytest.approx(100.0)

    stuck = pulses(TIMING_TIME, [225.5e-9, 570.5e-9, 810.5e-9])
    figures, notes = measure.burst_timing(TIMING_TIME, stuck, TIMING_ENV, idd, VDD)
    assert "deassert_large_ns" not in figures
    assert "assert_ns" in figures
    assert any("after the second burst" in note for note in notes)


def test_burst_timing_needs_two_bursts():
    idd = np.full_like(TIMING_TIME, 1e-4)
    one_burst = np.where(TIMING_TIME < 700e-9, TIMING_ENV, 0.0)
    with pytest.raises(measure.MeasureError, match="1 bursts"):
        measure.burst_timing(TIMING_TIME, TIMING_SD, one_burst, idd, VDD)


# ------------------------------------------------------------------------------
# ripple
# ------------------------------------------------------------------------------

def test_ripple():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    square = np.where(np.sin(2 * np.pi * 100e6 * time) >= 0, 0.03, -0.03)
    vddpin = VDD + square + np.where(time < 50e-9, 0.3, 0.0)
    glitch = 0.6 * VDD * ((time > 300e-9) & (time < 310e-9))
    figures, _ = measure.ripple(time, glitch, vddpin, VDD)
    assert figures == {"asserts": 0, "ripple_mvpp": pytest.approx(60.0, rel=1e-6)}
    figures, _ = measure.ripple(time, glitch + pulses(time, [500e-9]), vddpin, VDD)
    assert figures["asserts"] == 1


# ------------------------------------------------------------------------------
# assert_mc
# ------------------------------------------------------------------------------

MC_TIME = np.arange(0.0, 3.6e-6, 1e-9)
MC_ENV = piecewise(MC_TIME, [(0, 0), (1e-6, 0), (3.5e-6, 0.04), (3.6e-6, 0.04)])


def ramp_time(mvppd):
    return 1e-6 + mvppd / 16 * 1e-6


@pytest.mark.parametrize("level", [10.0, 20.5, 35.0])
def test_assert_mc_level(level):
    sd = pulses(MC_TIME, [0.5e-6, 0.7e-6, ramp_time(level)])
    figures, notes = measure.assert_mc(MC_TIME, sd, MC_ENV, VDD, settle=1e-6)
    assert figures["assert_db"] == pytest.approx(20 * math.log10(level / 20), abs=1e-5)
    assert figures["stuck_high"] == 0 and figures["deaf"] == 0
    assert notes == []


def test_assert_mc_stuck_high():
    sd = np.full_like(MC_TIME, VDD)
    figures, notes = measure.assert_mc(MC_TIME, sd, MC_ENV, VDD, settle=1e-6)
    assert figures["assert_db"] == pytest.approx(20 * math.log10(0.5 / 20))
    assert figures["stuck_high"] == 1
    assert notes == ["stuck high at the ramp start"]
    figures, _ = measure.assert_mc(MC_TIME, sd, MC_ENV, VDD, settle=ramp_time(4.0))
    assert figures["assert_db"] == pytest.approx(20 * math.log10(4.0 / 20), abs=0.04)


def test_assert_mc_settle_hides_start_up():
    sd = pulses(MC_TIME, [0.1e-6, 0.6e-6, ramp_time(20.0)])
    figures, _ = measure.assert_mc(MC_TIME, sd, MC_ENV, VDD, settle=1e-6)
    assert figures["stuck_high"] == 0
    figures, _ = measure.assert_mc(MC_TIME, sd, MC_ENV, VDD, settle=0.3e-6)
    assert figures["stuck_high"] == 1


def test_assert_mc_deaf():
    sd = np.zeros_like(MC_TIME)
    figures, notes = measure.assert_mc(MC_TIME, sd, MC_ENV, VDD, settle=1e-6)
    assert figures == {"assert_db": pytest.approx(20 * math.log10(2)), "stuck_high": 0,
                       "deaf": 1}
    assert notes == ["deaf"]
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.assert_mc(MC_TIME, sd, 0.5 * MC_ENV, VDD, settle=1e-6)


# ------------------------------------------------------------------------------
# power_up
# ------------------------------------------------------------------------------

UP_TIME = np.arange(0.0, 10e-6, 10e-9)
UP_SUPPLY = piecewise(UP_TIME, [(0, 0), (1e-6, VDD), (10e-6, VDD)])
UP_SPREAD = 0.1 * (1 - np.exp(-np.clip(UP_TIME - 0.5e-6, 0, None) / 1e-6))
# threshold within 2 % of its final value from here on
UP_SETTLED = 0.5e-6 - 1e-6 * math.log(0.02 * (1 - math.exp(-9.49)) + math.exp(-9.49))


@pytest.mark.parametrize("sd_fall, expected", [
    (2e-6, UP_SETTLED - 0.9e-6),
    (6e-6, 6e-6 - 0.9e-6),
])
def test_power_up_later_of_two(sd_fall, expected):
    sd = pulses(UP_TIME, [0.3e-6, sd_fall])
    thp, thn = 0.7 + UP_SPREAD / 2, 0.7 - UP_SPREAD / 2
    figures, _ = measure.power_up(UP_TIME, UP_SUPPLY, thp, thn, sd, VDD)
    assert figures["start_us"] == pytest.approx(1e6 * expected, abs=2e-3)
    swapped, _ = measure.power_up(UP_TIME, UP_SUPPLY, thn, thp, sd, VDD)
    assert swapped["start_us"] == pytest.approx(figures["start_us"])


def test_power_up_already_settled_and_stuck():
    flat = np.full_like(UP_TIME, 0.7)
    figures, _ = measure.power_up(UP_TIME, UP_SUPPLY, flat + 0.05, flat, 0 * UP_TIME, VDD)
    assert figures["start_us"] == 0.0
    with pytest.raises(measure.MeasureError, match="still high"):
        measure.power_up(UP_TIME, UP_SUPPLY, flat + 0.05, flat, flat, VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_end_to_end(tmp_path):
    sd = pulses(BURST_TIME, [ASSERT_TIME, DEASSERT_TIME])
    write_table(tmp_path / "burst.txt", ["time", "sd", "env"], [BURST_TIME, sd, BURST_ENV])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "zinsd.measure", "burst"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"assert_mvppd", "deassert_mvppd", "hysteresis_db", "edges"}
    assert figures["assert_mvppd"] == pytest.approx(20.0, rel=1e-5)
    assert figures["deassert_mvppd"] == pytest.approx(15.0, rel=1e-5)
    assert figures["hysteresis_db"] == pytest.approx(2.49877, rel=1e-5)
    assert figures["edges"] == 2


def test_command_silent_burst_keeps_edges(tmp_path, capsys):
    path = tmp_path / "silent.txt"
    write_table(path, ["time", "sd", "env"], [BURST_TIME, 0 * BURST_TIME, BURST_ENV])
    assert measure.main(["burst", "--file", str(path), "--vdd", "1.2"]) == 0
    output = capsys.readouterr().out
    assert figures_of(output) == {"edges": 0}
    assert output.count("note:") == 2


@pytest.mark.parametrize("names, text, message", [
    (None, None, "cannot read"),
    (["time", "sd"], None, "missing columns env"),
    (["time", "sd", "env"], "0 0 0\n1e-9 1.2 abc\n", "not a number"),
])
def test_command_failures(tmp_path, capsys, names, text, message):
    path = tmp_path / "burst.txt"
    if names and text:
        path.write_text(" ".join(names) + "\n" + text)
    elif names:
        write_table(path, names, [BURST_TIME, BURST_TIME][: len(names)])
    assert measure.main(["burst", "--file", str(path), "--vdd", "1.2"]) != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert message in captured.err


def test_command_needs_supply_and_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["ripple", "--vdd", "1.2"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1,2")
    assert measure.main(["ripple"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
