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


def window(time, start=20e-9, end=150e-9):
    """blank of one power-on window that releases at end."""
    return pulses(time, [start, end])


# ramp of the burst bench, 8 to 40 mVppd over 2 us and back, after the window
BURST_TIME = np.arange(0.0, 4.4e-6, 1e-9)
BURST_ENV = piecewise(BURST_TIME, [(0, 0), (0.19e-6, 0), (0.2e-6, 8e-3), (2.2e-6, 40e-3),
                                   (4.2e-6, 8e-3), (4.4e-6, 8e-3)])
BURST_BLANK = window(BURST_TIME)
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
# Window and stimulus
# ------------------------------------------------------------------------------

def test_released_at_the_last_window():
    time = np.arange(0.0, 2e-6, 1e-9)
    blank = pulses(time, [0.1e-6, 0.4e-6, 1.0e-6, 1.3e-6])
    assert measure.released(time, blank, VDD) == pytest.approx(1.3e-6)
    with pytest.raises(measure.MeasureError, match="still high"):
        measure.released(time, pulses(time, [0.1e-6]), VDD)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.released(time, np.zeros_like(time), VDD)


def test_stimulus_must_follow_the_window():
    assert measure.stimulus_start(BURST_TIME, BURST_ENV, 0.15e-6) == pytest.approx(
        0.19e-6 + 0.01 * 40 / 8 * 0.01e-6, abs=1e-12)
    with pytest.raises(measure.MeasureError, match="before the window"):
        measure.stimulus_start(BURST_TIME, BURST_ENV, 0.3e-6)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.stimulus_start(BURST_TIME, 0 * BURST_ENV, 0.15e-6)


# ------------------------------------------------------------------------------
# burst
# ------------------------------------------------------------------------------

def test_burst_levels():
    sd = pulses(BURST_TIME, [ASSERT_TIME, DEASSERT_TIME])
    figures, notes = measure.burst(BURST_TIME, sd, BURST_ENV, BURST_BLANK, VDD)
    assert figures["assert_mvppd"] == pytest.approx(20.0, rel=1e-6)
    assert figures["deassert_mvppd"] == pytest.approx(15.0, rel=1e-6)
    assert figures["hysteresis_db"] == pytest.approx(20 * math.log10(20 / 15), rel=1e-6)
    assert figures["edges"] == 2
    assert notes == []


def test_burst_ignores_the_power_up_glitch():
    sd = pulses(BURST_TIME, [5e-9, 12e-9, ASSERT_TIME, DEASSERT_TIME])
    figures, _ = measure.burst(BURST_TIME, sd, BURST_ENV, BURST_BLANK, VDD)
    assert figures["edges"] == 2
    assert figures["assert_mvppd"] == pytest.approx(20.0, rel=1e-6)


def test_burst_swapped_edges_differ():
    sd = VDD - pulses(BURST_TIME, [ASSERT_TIME, DEASSERT_TIME])
    figures, notes = measure.burst(BURST_TIME, sd, BURST_ENV, BURST_BLANK, VDD)
    assert figures["assert_mvppd"] == pytest.approx(15.0, rel=1e-6)
    assert "deassert_mvppd" not in figures
    assert "hysteresis_db" not in figures
    assert figures["edges"] == 2
    assert len(notes) == 2


def test_burst_chatter_counts_edges():
    sd = pulses(BURST_TIME, [ASSERT_TIME, 1.0e-6, 1.05e-6, DEASSERT_TIME])
    figures, _ = measure.burst(BURST_TIME, sd, BURST_ENV, BURST_BLANK, VDD)
    assert figures["edges"] == 4
    assert figures["deassert_mvppd"] == pytest.approx(8 + 16 * 0.8, rel=1e-6)


def test_burst_silent():
    figures, notes = measure.burst(BURST_TIME, np.zeros_like(BURST_TIME), BURST_ENV,
                                   BURST_BLANK, VDD)
    assert figures == {"edges": 0}
    assert len(notes) == 2


# ------------------------------------------------------------------------------
# burst_timing
# ------------------------------------------------------------------------------

TIMING_TIME = np.arange(0.0, 2.2e-6, 0.5e-9)
TIMING_ENV = piecewise(TIMING_TIME, [(0, 0), (200e-9, 0), (201e-9, 0.04), (500e-9, 0.04),
                                     (501e-9, 0), (700e-9, 0), (701e-9, 0.04),
                                     (1000e-9, 0.04), (1001e-9, 0), (1400e-9, 0),
                                     (1401e-9, 1.0), (1700e-9, 1.0), (1701e-9, 0),
                                     (2.2e-6, 0)])
TIMING_BLANK = window(TIMING_TIME, 20e-9, 80e-9)
TIMING_EDGES = [225.5e-9, 570.5e-9, 740.5e-9, 1060.5e-9, 1410.5e-9, 1850.5e-9]
TIMING_SD = pulses(TIMING_TIME, TIMING_EDGES)


@pytest.mark.parametrize("idle, on", [(320e-6, 280e-6), (250e-6, 300e-6)])
def test_burst_timing(idle, on):
    idd = np.where(TIMING_TIME < 300e-9, idle, on)
    figures, notes = measure.burst_timing(TIMING_TIME, TIMING_SD, TIMING_ENV, idd,
                                          TIMING_BLANK, VDD)
    assert figures["assert_ns"] == pytest.approx(25.0, rel=1e-6)
    assert figures["deassert_ns"] == pytest.approx(70.0, rel=1e-6)
    assert figures["assert2_ns"] == pytest.approx(40.0, rel=1e-6)
    assert figures["deassert2_ns"] == pytest.approx(60.0, rel=1e-6)
    assert figures["deassert_large_ns"] == pytest.approx(150.0, rel=1e-6)
    assert figures["idd_idle_ua"] == pytest.approx(1e6 * idle, rel=1e-9)
    assert figures["idd_on_ua"] == pytest.approx(1e6 * on, rel=1e-9)
    assert figures["idd_ua"] == pytest.approx(1e6 * max(idle, on), rel=1e-9)
    assert notes == []


def test_burst_timing_missing_edges():
    idd = np.full_like(TIMING_TIME, 1e-4)
    figures, notes = measure.burst_timing(TIMING_TIME, np.zeros_like(TIMING_TIME),
                                          TIMING_ENV, idd, TIMING_BLANK, VDD)
    assert not {"assert_ns", "deassert_ns", "assert2_ns"} & set(figures)
    assert any("does not rise during the first" in note for note in notes)
    assert figures["idd_ua"] == pytest.approx(100.0)

    # SD stays high after the first burst, so neither later burst is timed
    stuck = pulses(TIMING_TIME, TIMING_EDGES[:1])
    figures, notes = measure.burst_timing(TIMING_TIME, stuck, TIMING_ENV, idd,
                                          TIMING_BLANK, VDD)
    assert "assert_ns" in figures
    assert not {"deassert_ns", "assert2_ns", "deassert_large_ns"} & set(figures)
    assert any("after the large burst" in note for note in notes)


def test_burst_timing_needs_three_bursts():
    idd = np.full_like(TIMING_TIME, 1e-4)
    two_bursts = np.where(TIMING_TIME < 1200e-9, TIMING_ENV, 0.0)
    with pytest.raises(measure.MeasureError, match="2 bursts"):
        measure.burst_timing(TIMING_TIME, TIMING_SD, two_bursts, idd, TIMING_BLANK, VDD)


# ------------------------------------------------------------------------------
# ripple
# ------------------------------------------------------------------------------

def test_ripple():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    square = np.where(np.sin(2 * np.pi * 100e6 * time) >= 0, 0.03, -0.03)
    vddpin = VDD + square + np.where(time < 180e-9, 0.3, 0.0)
    env = np.where(time > 200e-9, 0.01, 0.0)
    blank = window(time)
    glitch = 0.6 * VDD * ((time > 300e-9) & (time < 310e-9))
    before = pulses(time, [5e-9, 10e-9])
    figures, _ = measure.ripple(time, glitch + before, vddpin, env, blank, VDD)
    assert figures == {"asserts": 0, "ripple_mvpp": pytest.approx(60.0, rel=1e-6)}
    figures, _ = measure.ripple(time, glitch + pulses(time, [500e-9]), vddpin, env,
                                blank, VDD)
    assert figures["asserts"] == 1


def test_noise_quiet():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    env = np.where(time > 200e-9, 0.01, 0.0)
    blank = window(time)
    before = pulses(time, [5e-9, 10e-9])
    figures, _ = measure.noise_quiet(time, before, env, blank, VDD)
    assert figures == {"false_asserts": 0, "quiet_us": pytest.approx(0.8, abs=1e-3)}
    figures, _ = measure.noise_quiet(time, before + pulses(time, [400e-9, 450e-9, 600e-9, 650e-9]),
                                     env, blank, VDD)
    assert figures["false_asserts"] == 2


def test_cal_burst():
    time = np.arange(0.0, 10e-6, 1e-9)
    env = 0.04 * (((time > 0.5e-6) & (time < 6.5e-6)) | ((time > 7.5e-6) & (time < 7.8e-6)))
    cal = pulses(time, [1.0e-6, 1.1e-6])
    blank = pulses(time, [0.05e-6, 0.2e-6, 1.0e-6, 5.0e-6])
    sd = pulses(time, [0.52e-6, 1.0e-6, 5.1e-6, 6.6e-6, 7.52e-6, 7.9e-6])
    figures, _ = measure.cal_burst(time, sd, env, cal, blank, VDD)
    assert figures["window_us"] == pytest.approx(4.0, abs=1e-3)
    assert (figures["rises_in_window"], figures["rises_rest_of_burst"],
            figures["sd_at_burst_end"], figures["rises_quiet"],
            figures["rises_second_burst"], figures["falls_after_second"]) == (0, 1, 1, 0, 1, 1)
    with pytest.raises(measure.MeasureError):
        measure.cal_burst(time, sd, env, 0 * cal, blank, VDD)


# ------------------------------------------------------------------------------
# assert_mc
# ------------------------------------------------------------------------------

# 12 mVppd at 1 us, up to 40 mVppd at 16 mV/us, down to zero, 150 ns quiet
MC_TIME = np.arange(0.0, 5.5e-6, 1e-9)
MC_TOP = 1e-6 + 28 / 16 * 1e-6
MC_ZERO = MC_TOP + 40 / 16 * 1e-6
MC_ENV = piecewise(MC_TIME, [(0, 0), (0.999e-6, 0), (1e-6, 0.012), (MC_TOP, 0.04),
                             (MC_ZERO, 0), (5.5e-6, 0)])
MC_BLANK = window(MC_TIME, 0.2e-6, 0.8e-6)


def up_time(mvppd):
    return 1e-6 + (mvppd - 12) / 16 * 1e-6


def down_time(mvppd):
    return MC_TOP + (40 - mvppd) / 16 * 1e-6


@pytest.mark.parametrize("level, release", [(15.0, 11.0), (20.5, 14.0), (35.0, 30.0)])
def test_assert_mc_levels(level, release):
    sd = pulses(MC_TIME, [0.1e-6, 0.15e-6, up_time(level), down_time(release)])
    figures, notes = measure.assert_mc(MC_TIME, sd, MC_ENV, MC_BLANK, VDD)
    assert figures["assert_db"] == pytest.approx(20 * math.log10(level / 20), abs=1e-5)
    assert figures["assert_mvppd"] == pytest.approx(level, abs=1e-3)
    assert figures["deassert_mvppd"] == pytest.approx(release, abs=1e-3)
    assert figures["hysteresis_db"] == pytest.approx(20 * math.log10(level / release),
                                                     abs=1e-4)
    assert (figures["stuck_high"], figures["deaf"], figures["not_released"]) == (0, 0, 0)
    assert notes == []


def test_assert_mc_stuck_high():
    sd = pulses(MC_TIME, [0.9e-6, down_time(5.0)])
    figures, notes = measure.assert_mc(MC_TIME, sd, MC_ENV, MC_BLANK, VDD)
    assert figures["stuck_high"] == 1
    assert figures["assert_db"] == pytest.approx(20 * math.log10(0.5 / 20))
    assert figures["deassert_mvppd"] == pytest.approx(5.0, abs=1e-3)
    assert "hysteresis_db" not in figures
    assert notes == ["stuck high at the ramp start"]


def test_assert_mc_deaf():
    stop = MC_TIME <= MC_TOP + 2e-9
    figures, notes = measure.assert_mc(MC_TIME[stop], 0 * MC_TIME[stop], MC_ENV[stop],
                                       MC_BLANK[stop], VDD)
    assert figures == {"stuck_high": 0, "deaf": 1, "not_released": 0,
                       "assert_db": pytest.approx(20 * math.log10(2))}
    assert notes == ["deaf"]
    short = MC_TIME <= up_time(30.0)
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.assert_mc(MC_TIME[short], 0 * MC_TIME[short], MC_ENV[short],
                          MC_BLANK[short], VDD)


def test_assert_mc_not_released():
    sd = pulses(MC_TIME, [up_time(18.0)])
    figures, notes = measure.assert_mc(MC_TIME, sd, MC_ENV, MC_BLANK, VDD)
    assert figures["not_released"] == 1
    assert figures["assert_mvppd"] == pytest.approx(18.0, abs=1e-3)
    assert "deassert_mvppd" not in figures
    assert notes == ["not released"]
    early = MC_TIME <= MC_ZERO + 100e-9
    with pytest.raises(measure.MeasureError, match="150 ns of quiet"):
        measure.assert_mc(MC_TIME[early], sd[early], MC_ENV[early], MC_BLANK[early], VDD)


# ------------------------------------------------------------------------------
# power_up
# ------------------------------------------------------------------------------

UP_TIME = np.arange(0.0, 10e-6, 10e-9)
UP_SUPPLY = piecewise(UP_TIME, [(0, 0), (1e-6, VDD), (10e-6, VDD)])
UP_SPREAD = 0.1 * (1 - np.exp(-np.clip(UP_TIME - 0.5e-6, 0, None) / 1e-6))
UP_BLANK = window(UP_TIME, 0.4e-6, 8e-6)
UP_RUN = 0 * UP_TIME
# threshold within 2 % of its final value from here on
UP_SETTLED = 0.5e-6 - 1e-6 * math.log(0.02 * (1 - math.exp(-9.49)) + math.exp(-9.49))


@pytest.mark.parametrize("sd_fall, expected", [
    (2e-6, UP_SETTLED - 0.9e-6),
    (6e-6, 6e-6 - 0.9e-6),
])
def test_power_up_later_of_two(sd_fall, expected):
    sd = pulses(UP_TIME, [0.3e-6, sd_fall])
    thp, thn = 0.7 + UP_SPREAD / 2, 0.7 - UP_SPREAD / 2
    figures, _ = measure.power_up(UP_TIME, UP_SUPPLY, thp, thn, sd, UP_BLANK, UP_RUN, VDD)
    assert figures["start_us"] == pytest.approx(1e6 * expected, abs=2e-3)
    assert figures["ready_us"] == pytest.approx(8 - 0.9, abs=2e-3)
    swapped, _ = measure.power_up(UP_TIME, UP_SUPPLY, thn, thp, sd, UP_BLANK, UP_RUN, VDD)
    assert swapped["start_us"] == pytest.approx(figures["start_us"])


def test_power_up_skips_the_window():
    # the window's switching lowers the threshold by a quarter for 1 us, which
    # must not count as unsettled
    sd = pulses(UP_TIME, [0.3e-6, 2e-6])
    thp, thn = 0.7 + UP_SPREAD / 2, 0.7 - UP_SPREAD / 2
    run = pulses(UP_TIME, [6e-6, 7e-6])
    dip = np.where(run > 0.5 * VDD, 0.25 * UP_SPREAD, 0.0)
    figures, _ = measure.power_up(UP_TIME, UP_SUPPLY, thp - dip, thn, sd, UP_BLANK, run, VDD)
    assert figures["start_us"] == pytest.approx(1e6 * (UP_SETTLED - 0.9e-6), abs=2e-3)
    unmasked, _ = measure.power_up(UP_TIME, UP_SUPPLY, thp - dip, thn, sd, UP_BLANK,
                                   UP_RUN, VDD)
    assert unmasked["start_us"] == pytest.approx(7 - 0.9, abs=2e-3)
    with pytest.raises(measure.MeasureError, match="run is still high"):
        measure.power_up(UP_TIME, UP_SUPPLY, thp, thn, sd, UP_BLANK, 0 * UP_TIME + VDD, VDD)


def test_power_up_already_settled_and_stuck():
    flat = np.full_like(UP_TIME, 0.7)
    figures, _ = measure.power_up(UP_TIME, UP_SUPPLY, flat + 0.05, flat, 0 * UP_TIME,
                                  UP_BLANK, UP_RUN, VDD)
    assert figures["start_us"] == 0.0
    with pytest.raises(measure.MeasureError, match="still high"):
        measure.power_up(UP_TIME, UP_SUPPLY, flat + 0.05, flat, flat, UP_BLANK, UP_RUN, VDD)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.power_up(UP_TIME, UP_SUPPLY, flat + 0.05, flat, 0 * UP_TIME,
                         0 * UP_TIME, UP_RUN, VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_end_to_end(tmp_path):
    sd = pulses(BURST_TIME, [ASSERT_TIME, DEASSERT_TIME])
    write_table(tmp_path / "burst.txt", ["time", "sd", "env", "blank"],
                [BURST_TIME, sd, BURST_ENV, BURST_BLANK])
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
    write_table(path, ["time", "sd", "env", "blank"],
                [BURST_TIME, 0 * BURST_TIME, BURST_ENV, BURST_BLANK])
    assert measure.main(["burst", "--file", str(path), "--vdd", "1.2"]) == 0
    output = capsys.readouterr().out
    assert figures_of(output) == {"edges": 0}
    assert output.count("note:") == 2


@pytest.mark.parametrize("names, text, message", [
    (None, None, "cannot read"),
    (["time", "sd"], None, "missing columns env blank"),
    (["time", "sd", "env", "blank"], "0 0 0 0\n1e-9 1.2 abc 0\n", "not a number"),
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


# ------------------------------------------------------------------------------
# autozero
# ------------------------------------------------------------------------------

AZ_RL = 10e3
AZ_S = 1e-3


def autozero_record(residuals, windows=((2e-6, 5e-6), (15e-6, 19e-6))):
    """Windows, test ramps and a path that trips at S(1 + r) and S_D + r_D S."""
    time = np.arange(0.0, 30e-6, 2e-9)
    starts, releases = zip(*windows)
    por = VDD * (time < starts[0])
    blank = pulses(time, [0.1e-6, releases[0]] + [x for pair in windows[1:] for x in pair])
    cal = pulses(time, [x for start in starts[1:] for x in (start, start + 100e-9)])
    test = np.zeros_like(time)
    path = np.zeros_like(time)
    level = np.zeros_like(time)
    edges = []
    for number, ((start, release), (r_assert, r_deassert)) in enumerate(zip(windows, residuals)):
        ramp = release + 1e-6
        points = [(ramp, 0), (ramp + 0.3e-6, 0.6), (ramp + 3.8e-6, 1.3), (ramp + 4.1e-6, 1.3),
                  (ramp + 4.3e-6, 0.8), (ramp + 6.3e-6, 0.4), (ramp + 6.5e-6, 0)]
        inside = (time >= ramp) & (time <= ramp + 6.5e-6)
        test[inside] = piecewise(time[inside], points)
        drop = AZ_RL * 100e-9 * test
        idle = 2e-3 + 1e-3 * number
        rise = float(measure.crossings(time[inside], drop[inside],
                                       AZ_S * (1 + r_assert), "rising")[0])
        fall = float(measure.crossings(time[inside], drop[inside],
                                       0.5625 * AZ_S + r_deassert * AZ_S, "falling")[0])
        edges += [rise, fall]
        span = (time >= release) & (time < (windows[number + 1][0] if number + 1 < len(windows)
                                            else time[-1] + 1))
        # the trims and thresholds follow SD a few ns after each edge
        high = span & (time >= rise + 3e-9) & (time < fall + 3e-9)
        path[span] = np.where(high[span], idle + 0.3e-3, idle) - drop[span]
        level[span] = np.where(high[span], 0.5625 * AZ_S, AZ_S)
    sd = pulses(time, edges)
    ym = 0.9 + level
    yp = 0.9 + 0.2e-3 * np.ones_like(time)
    yn = 0.9 - 0.2e-3 * np.ones_like(time)
    ys = 1.0 + path
    yr = np.full_like(time, 1.0)
    return time, sd, blank, cal, por, ys, yr, yp, yn, ym, test


@pytest.mark.parametrize("residuals", [((0.05, -0.02), (0.01, 0.03)),
                                       ((-0.01, 0.02), (0.04, -0.06))])
def test_autozero_known_residuals(residuals):
    record = autozero_record(residuals)
    figures, notes = measure.autozero(*record, VDD)
    for number, (r_assert, r_deassert) in enumerate(residuals, 1):
        assert figures[f"residual_assert_s_{number}"] == pytest.approx(r_assert, abs=2e-3)
        assert figures[f"residual_deassert_s_{number}"] == pytest.approx(r_deassert, abs=2e-3)
        assert figures[f"sd_after_{number}"] == 0
    worst = max(abs(value) for pair in residuals for value in pair)
    assert figures["residual_s"] == pytest.approx(worst, abs=2e-3)
    assert figures["window_us_1"] == pytest.approx(3.0, abs=0.01)
    assert figures["window_us_2"] == pytest.approx(4.0, abs=0.01)
    assert figures["window_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["s_mv_1"] == pytest.approx(1.0, rel=1e-3)
    assert notes == []


def test_autozero_counts_sd_after_the_window():
    time, sd, *rest = autozero_record(((0.0, 0.0), (0.0, 0.0)))
    glitch = pulses(time, [5.3e-6, 5.35e-6])
    figures, _ = measure.autozero(time, sd + glitch, *rest, VDD)
    assert figures["sd_after_1"] == 1 and figures["sd_after_2"] == 0
    assert figures["sd_after"] == 1


def test_autozero_skips_a_drop_of_sd_after_the_trip():
    residuals = ((0.05, -0.02), (0.01, 0.03))
    time, sd, *rest = autozero_record(residuals)
    rise = measure.crossings(time, sd, 0.5 * VDD, "rising")[0]
    drop = pulses(time, [rise + 4e-9, rise + 10e-9])
    figures, _ = measure.autozero(time, sd - drop, *rest, VDD)
    assert figures["sd_glitches_1"] == 1 and figures["sd_glitches"] == 1
    assert figures["residual_assert_s_1"] == pytest.approx(0.05, abs=2e-3)
    assert figures["residual_deassert_s_1"] == pytest.approx(-0.02, abs=2e-3)


def test_autozero_failures():
    time, sd, blank, cal, por, ys, yr, yp, yn, ym, test = autozero_record(((0.0, 0.0),
                                                                          (0.0, 0.0)))
    with pytest.raises(measure.MeasureError, match="no CAL edge"):
        measure.autozero(time, sd, blank, 0 * cal, por, ys, yr, yp, yn, ym, test, VDD)
    with pytest.raises(measure.MeasureError, match="POR does not fall"):
        measure.autozero(time, sd, blank, cal, 0 * por + VDD, ys, yr, yp, yn, ym, test, VDD)
    with pytest.raises(measure.MeasureError, match="no test ramp"):
        measure.autozero(time, sd, blank, cal, por, ys, yr, yp, yn, ym, 0 * test, VDD)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.autozero(time, 0 * sd, blank, cal, por, ys, yr, yp, yn, ym, test, VDD)
    single = autozero_record(((0.0, 0.0),), windows=((2e-6, 5e-6),))
    stuck = np.maximum(single[1], VDD * (single[0] > 10e-6))
    with pytest.raises(measure.MeasureError, match="never falls after"):
        measure.autozero(single[0], stuck, *single[2:], VDD)
    figures, _ = measure.autozero(*single, VDD)
    assert figures["residual_s"] == pytest.approx(0.0, abs=2e-3)

    # SD rising only once the ramp has ended, from a later step of the bench
    late = pulses(single[0], [12.6e-6, 13e-6])
    with pytest.raises(measure.MeasureError, match="after the test ramp had ended"):
        measure.autozero(single[0], late, *single[2:], VDD)


def hold_record(first, second):
    """One window and two test ramps 10 us apart, a stand-in for 10 ms."""
    one = autozero_record((first,), windows=((2e-6, 5e-6),))
    two = autozero_record((second,), windows=((2e-6, 15e-6),))
    time = one[0]
    late = time >= 14e-6
    columns = [np.where(late, b, a) for a, b in zip(one[1:], two[1:])]
    columns[1] = one[2]
    return (time, *columns)


@pytest.mark.parametrize("first, second", [((0.01, -0.02), (0.03, -0.01)),
                                           ((0.02, 0.0), (-0.01, 0.04))])
def test_hold_droop(first, second):
    figures, _ = measure.hold(*hold_record(first, second), VDD)
    assert figures["droop_assert_s"] == pytest.approx(second[0] - first[0], abs=3e-3)
    assert figures["droop_deassert_s"] == pytest.approx(second[1] - first[1], abs=3e-3)
    worst = max(abs(second[0] - first[0]), abs(second[1] - first[1]))
    assert figures["droop_s"] == pytest.approx(worst, abs=3e-3)
    assert figures["hold_ms"] == pytest.approx(0.01, abs=1e-4)


def test_hold_needs_two_ramps():
    record = list(hold_record((0.0, 0.0), (0.0, 0.0)))
    record[-1] = np.where(record[0] > 14e-6, 0.0, record[-1])
    with pytest.raises(measure.MeasureError, match="1 test ramps"):
        measure.hold(*record, VDD)
