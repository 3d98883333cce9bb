# ------------------------------------------------------------------------------
# measure.py   transient bench measurements and post command
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from zinsd import waveform


LOW_FRACTION     = 0.3       # SD edge hysteresis, fractions of vdd
HIGH_FRACTION    = 0.7
BURST_FLOOR      = 0.01      # burst detection level, fraction of the env span
IDD_WINDOW       = 100e-9
REFERENCE_MVPPD  = 20.0
MINIMUM_MVPPD    = 0.5
RAMP_TOP_MVPPD   = 40.0
RELEASE_WAIT     = 150e-9    # quiet time after the ramp before a sample counts as stuck
SETTLE_TOLERANCE = 0.02


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def crossings(time, signal, level, direction):
    """Times at which signal passes level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if direction == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif direction == "both":
        index = np.flatnonzero(above[:-1] != above[1:])
    else:
        raise ValueError(f"unknown direction '{direction}'")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def digital_edges(time, signal, vdd):
    """Rising and falling edge times of a full swing through 0.3 and 0.7 vdd."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    low, high = LOW_FRACTION * vdd, HIGH_FRACTION * vdd

    # known states only, the band between the levels keeps the last one
    state = np.full(len(signal), -1)
    state[signal <= low] = 0
    state[signal >= high] = 1
    known = np.flatnonzero(state >= 0)
    change = known[np.flatnonzero(state[known][1:] != state[known][:-1]) + 1]
    rising = change[state[change] == 1]
    falling = change[state[change] == 0]

    def cross(index, level):
        fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
        return time[index - 1] + fraction * (time[index] - time[index - 1])

    return cross(rising, high), cross(falling, low)


def window_mean(time, signal, start, stop):
    """Trapezoidal mean of signal over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:.4g} s to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"averaging window {start:.4g} s to {stop:.4g} s lies outside "
                           f"the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, signal, start)], signal[inside],
                             [value_at(time, signal, stop)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def value_at(time, signal, when):
    """Signal at one time, interpolated."""
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the record "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    return float(np.interp(when, time, np.asarray(signal, dtype=float)))


def first_between(times, start, stop=math.inf):
    chosen = times[(times >= start) & (times <= stop)]
    return float(chosen[0]) if len(chosen) else None


def bursts(time, env):
    """Start and end of every envelope burst, at half of its own height."""
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    floor = float(env.min())
    span = float(env.max()) - floor
    if span <= 0:
        raise MeasureError("env is flat, no burst found")
    level = floor + BURST_FLOOR * span
    if env[0] >= level:
        raise MeasureError("env is already up at the start of the record")
    if env[-1] >= level:
        raise MeasureError("env is still up at the end of the record")

    found = []
    ups = crossings(time, env, level, "rising")
    downs = crossings(time, env, level, "falling")
    for up, down in zip(ups, downs):
        inside = np.flatnonzero((time >= up) & (time <= down))
        peak = int(inside[np.argmax(env[inside])])
        half = floor + 0.5 * (float(env[peak]) - floor)
        start = crossings(time, env, half, "rising")
        end = crossings(time, env, half, "falling")
        start = start[start <= time[peak]]
        end = end[end >= time[peak]]
        if not (len(start) and len(end)):
            raise MeasureError(f"burst near {up:.4g} s has no clean half-height edges")
        found.append((float(start[-1]), float(end[0])))
    return found


def decibels(mvppd):
    return 20.0 * math.log10(mvppd / REFERENCE_MVPPD)


def released(time, blank, vdd):
    """End of the last auto-zero window in the record, where blank falls."""
    blank = np.asarray(blank, dtype=float)
    if blank[-1] >= 0.5 * vdd:
        raise MeasureError("blank is still high at the end of the record")
    falls = crossings(time, blank, 0.5 * vdd, "falling")
    if not len(falls):
        raise MeasureError("blank never falls, no auto-zero window in the record")
    return float(falls[-1])


def stimulus_start(time, env, ready):
    """First rise of the envelope, which must come after the window released."""
    env = np.asarray(env, dtype=float)
    top = float(env.max())
    if top <= 0:
        raise MeasureError("env never rises, no stimulus in the record")
    start = float(crossings(time, env, BURST_FLOOR * top, "rising")[0])
    if start < ready:
        raise MeasureError(f"stimulus starts at {start:.4g} s, before the window "
                           f"released at {ready:.4g} s")
    return start


def from_time(start, time, *signals):
    """The part of a record from start on."""
    time = np.asarray(time, dtype=float)
    keep = time >= start
    return (time[keep],) + tuple(np.asarray(signal, dtype=float)[keep] for signal in signals)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Each returns its figures in print order and a list of notes. SD edges count
# only after the power-on window has released.

def burst(time, sd, env, blank, vdd):
    ready = released(time, blank, vdd)
    stimulus_start(time, env, ready)
    time, sd, env = from_time(ready, time, sd, env)
    figures, notes = {}, []
    rises = crossings(time, sd, 0.5 * vdd, "rising")
    falls = crossings(time, sd, 0.5 * vdd, "falling")

    # assert and deassert levels
    if len(rises):
        assert_time = float(rises[0])
        figures["assert_mvppd"] = 1e3 * value_at(time, env, assert_time)
        deassert_time = first_between(falls, assert_time)
        if deassert_time is not None:
            figures["deassert_mvppd"] = 1e3 * value_at(time, env, deassert_time)
        else:
            notes.append("SD never falls after it asserts, no deassert level")
    else:
        notes.append("SD never rises, no assert level")

    # hysteresis
    if "deassert_mvppd" in figures:
        if figures["assert_mvppd"] <= 0 or figures["deassert_mvppd"] <= 0:
            raise MeasureError("env is not positive at an SD crossing")
        figures["hysteresis_db"] = 20.0 * math.log10(figures["assert_mvppd"]
                                                     / figures["deassert_mvppd"])
    else:
        notes.append("no hysteresis without both levels")

    rising, falling = digital_edges(time, sd, vdd)
    figures["edges"] = len(rising) + len(falling)
    return figures, notes


def burst_timing(time, sd, env, idd, blank, vdd, window=IDD_WINDOW):
    ready = released(time, blank, vdd)
    stimulus_start(time, env, ready)
    time, sd, env, idd = from_time(ready, time, sd, env, idd)
    found = bursts(time, env)
    if len(found) != 3:
        raise MeasureError(f"env holds {len(found)} bursts, expected 3")
    (first_start, first_end), (second_start, second_end), (large_start, large_end) = found
    middle = 0.5 * vdd
    rises = crossings(time, sd, middle, "rising")
    falls = crossings(time, sd, middle, "falling")
    figures, notes = {}, []

    # SD edges against the burst edges
    def delay(figure, edges, reference, stop, expected, failure):
        state = value_at(time, sd, reference) >= middle
        edge = first_between(edges, reference, stop) if state == expected else None
        if edge is None:
            notes.append(f"{failure}, no {figure}")
        else:
            figures[figure] = 1e9 * (edge - reference)

    delay("assert_ns", rises, first_start, first_end, False,
          "SD is high before or does not rise during the first burst")
    delay("deassert_ns", falls, first_end, second_start, True,
          "SD is low at the end of or does not fall after the first burst")
    delay("assert2_ns", rises, second_start, second_end, False,
          "SD is high before or does not rise during the second burst")
    delay("deassert2_ns", falls, second_end, large_start, True,
          "SD is low at the end of or does not fall after the second burst")
    delay("deassert_large_ns", falls, large_end, math.inf, True,
          "SD is low at the end of or does not fall after the large burst")

    # supply current, idle and asserted
    idle = window_mean(time, idd, first_start - window, first_start)
    on = window_mean(time, idd, first_end - window, first_end)
    figures["idd_ua"] = 1e6 * max(idle, on)
    figures["idd_idle_ua"] = 1e6 * idle
    figures["idd_on_ua"] = 1e6 * on
    return figures, notes


def asserts_after_release(time, sd, env, blank, vdd):
    """Stimulus start and the SD rising edges from the window's release on."""
    ready = released(time, blank, vdd)
    start = stimulus_start(time, env, ready)
    rising, _ = digital_edges(*from_time(ready, time, sd), vdd)
    return start, len(rising)


def ripple(time, sd, vddpin, env, blank, vdd):
    start, asserts = asserts_after_release(time, sd, env, blank, vdd)
    _, vddpin = from_time(start, time, vddpin)
    return {
        "asserts":     asserts,
        "ripple_mvpp": 1e3 * float(vddpin.max() - vddpin.min()),
    }, []


def noise_quiet(time, sd, env, blank, vdd):
    """SD rising edges while a steady input below threshold runs with noise."""
    start, asserts = asserts_after_release(time, sd, env, blank, vdd)
    return {
        "false_asserts": asserts,
        "quiet_us":      1e6 * float(time[-1] - start),
    }, []


def cal_burst(time, sd, env, cal, blank, vdd):
    """SD around a window that CAL starts while a burst is present."""
    middle = 0.5 * vdd
    start = first_between(rising_edges(time, cal, middle), 0.0)
    if start is None:
        raise MeasureError("CAL never rises")
    release = first_between(crossings(time, blank, middle, "falling"), start)
    if release is None:
        raise MeasureError("the window that CAL starts never releases")
    spans = bursts(time, env)
    if len(spans) != 2:
        raise MeasureError(f"{len(spans)} bursts in the record, expected 2")
    (_, first_end), (second_start, second_end) = spans
    rising, falling = digital_edges(time, sd, vdd)

    def count(edges, begin, end):
        return int(np.count_nonzero((edges > begin) & (edges <= end)))

    figures = {
        "window_us":           1e6 * (release - start),
        "sd_at_cal":           int(value_at(time, sd, start) > middle),
        "rises_in_window":     count(rising, start, release),
        "rises_rest_of_burst": count(rising, release, first_end),
        "sd_at_burst_end":     int(value_at(time, sd, first_end) > middle),
        "rises_quiet":         count(rising, first_end, second_start),
        "rises_second_burst":  count(rising, second_start, second_end + 100e-9),
        "falls_after_second":  count(falling, second_end, time[-1]),
    }
    return figures, []


def assert_mc(time, sd, env, blank, vdd, top_mvppd=RAMP_TOP_MVPPD):
    ready = released(time, blank, vdd)
    start = stimulus_start(time, env, ready)
    time, sd, env = from_time(ready, time, sd, env)
    middle = 0.5 * vdd
    figures = {"stuck_high": 0, "deaf": 0, "not_released": 0}
    notes = []

    # stuck high before any input
    if value_at(time, sd, start) >= middle:
        figures["stuck_high"] = 1
        figures["assert_db"] = decibels(MINIMUM_MVPPD)
        notes.append("stuck high at the ramp start")
        rise = start
    else:
        rise = first_between(crossings(time, sd, middle, "rising"), start)

    # deaf: the deck stops at the ramp top when SD has not risen
    if rise is None:
        reached = 1e3 * float(env.max())
        if reached < (1 - SETTLE_TOLERANCE) * top_mvppd:
            raise MeasureError(f"SD never rises and the ramp stops at {reached:.3g} mVppd, "
                               f"short of {top_mvppd:.3g} mVppd")
        figures["deaf"] = 1
        figures["assert_db"] = decibels(top_mvppd)
        notes.append("deaf")
        return figures, notes

    if not figures["stuck_high"]:
        level = 1e3 * value_at(time, env, rise)
        figures["assert_mvppd"] = level
        figures["assert_db"] = decibels(max(level, MINIMUM_MVPPD))

    # release on the way down
    fall = first_between(crossings(time, sd, middle, "falling"), rise)
    if fall is None:
        down = crossings(time, env, BURST_FLOOR * float(env.max()), "falling")
        if not len(down) or time[-1] < down[-1] + RELEASE_WAIT:
            raise MeasureError(f"SD never falls and the record ends before "
                               f"{1e9 * RELEASE_WAIT:.0f} ns of quiet after the ramp")
        figures["not_released"] = 1
        notes.append("not released")
        return figures, notes
    figures["deassert_mvppd"] = 1e3 * value_at(time, env, fall)
    if "assert_mvppd" in figures and figures["deassert_mvppd"] > 0:
        figures["hysteresis_db"] = 20.0 * math.log10(figures["assert_mvppd"]
                                                     / figures["deassert_mvppd"])
    return figures, notes


TEST_SCALE      = 100e-9     # amperes per volt of the autozero deck's TEST node
TEST_FLOOR      = 0.01       # TEST level that marks the start of a test ramp
SETTLED_SLOPE   = 0.3e6      # TEST volts per second, slow enough to read the trim
SLOPE_SPAN      = 150e-9
KICK_SETTLE     = 300e-9     # after SD rises, before the deassert trim is read
TRIP_GUARD      = 30e-9
GLITCH          = 50e-9      # SD edges closer than this belong to one trip
EDGE_LEAD       = 5e-9       # the path is read this long before an SD edge, ahead of the steering


def rising_edges(time, signal, level):
    return crossings(time, signal, level, "rising")


def trips(time, sd, path, reference, test, ramp, vdd):
    """Residuals of both thresholds on one test ramp that starts at ramp."""
    middle = 0.5 * vdd
    figures = {}

    # quiet stretch before the ramp
    idle = window_mean(time, path, ramp - KICK_SETTLE / 2, ramp)
    signal = window_mean(time, reference, ramp - KICK_SETTLE / 2, ramp)
    if not signal > 0:
        raise MeasureError(f"reference threshold signal {signal:.4g} V is not positive")

    # assert trip
    rise = first_between(rising_edges(time, sd, middle), ramp)
    if rise is None:
        raise MeasureError(f"SD never rises on the test ramp at {ramp:.4g} s")
    figures["residual_assert_s"] = (idle - value_at(time, path, rise - EDGE_LEAD) - signal) / signal

    # deassert trip, against the deassert trim's own idle value, which the
    # slow parts of the ramp give by a straight line through zero current
    # A very slow crossing can toggle SD for a few ns around either trip.
    # Edges closer than GLITCH to the one before belong to the same trip, the
    # deassert trip is the first fall after the assert trip's last edge, and
    # each extra pair of edges counts as a glitch.
    edges = np.sort(crossings(time, sd, middle, "both"))
    edges = edges[edges >= rise]
    clusters = np.split(edges, np.flatnonzero(np.diff(edges) >= GLITCH) + 1)
    glitches = sum((len(cluster) - 1) // 2 for cluster in clusters[:2])
    fall = clusters[1][0] if len(clusters) > 1 and len(clusters[0]) % 2 == 1 else None
    if fall is None:
        raise MeasureError(f"SD never falls after the trip at {rise:.4g} s")
    fast = np.cumsum(np.abs(np.gradient(test, time)) > SETTLED_SLOPE)
    first = np.searchsorted(time, time - SLOPE_SPAN)
    quiet = fast - np.where(first > 0, fast[first - 1], 0) == 0
    keep = quiet & (time >= rise + KICK_SETTLE) & (time <= fall - TRIP_GUARD)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"too few settled points between {rise:.4g} s and {fall:.4g} s")
    if np.ptp(test[keep]) == 0:
        raise MeasureError(f"SD rose at {rise:.4g} s, after the test ramp had ended")
    gain, idle_deassert = np.polyfit(TEST_SCALE * test[keep], path[keep], 1)
    if not gain < 0:
        raise MeasureError("YS-YR does not fall with the test current")
    released_signal = window_mean(time, reference, rise + KICK_SETTLE, fall)
    figures["residual_deassert_s"] = ((idle_deassert - value_at(time, path, fall - EDGE_LEAD)
                                       - released_signal) / signal)
    figures["s_mv"] = 1e3 * signal
    figures["sd_glitches"] = glitches
    return figures


def test_ramps(time, test, after):
    """Start of every test ramp after a time, each far enough from it."""
    ramps = [float(moment) for moment in rising_edges(time, test, TEST_FLOOR) if moment > after]
    if not ramps:
        raise MeasureError(f"no test ramp after the window released at {after:.4g} s")
    if ramps[0] - KICK_SETTLE / 2 < after:
        raise MeasureError(f"the test ramp at {ramps[0]:.4g} s follows the release too closely")
    return ramps


def probe_signals(ys, yr, yp, yn, ym):
    """YS-YR and the reference squarers' threshold signal."""
    path = np.asarray(ys, dtype=float) - np.asarray(yr, dtype=float)
    reference = np.asarray(ym, dtype=float) - 0.5 * (np.asarray(yp, dtype=float)
                                                    + np.asarray(yn, dtype=float))
    return path, reference


def autozero(time, sd, blank, cal, por, ys, yr, yp, yn, ym, test, vdd):
    time = np.asarray(time, dtype=float)
    sd, blank, cal, por, test = (np.asarray(x, dtype=float) for x in (sd, blank, cal, por, test))
    path, reference = probe_signals(ys, yr, yp, yn, ym)
    middle = 0.5 * vdd

    # windows: the power-on window starts as POR falls, the others at CAL
    releases = crossings(time, blank, middle, "falling")
    if blank[-1] >= middle or not len(releases):
        raise MeasureError("blank never falls for good, no complete window")
    por_fall = crossings(time, por, middle, "falling")
    if not len(por_fall) or por_fall[0] > releases[0]:
        raise MeasureError("POR does not fall before the first release")
    starts = [float(por_fall[0])]
    cal_rises = rising_edges(time, cal, middle)
    for previous, release in zip(releases[:-1], releases[1:]):
        start = first_between(cal_rises, previous, release)
        if start is None:
            raise MeasureError(f"a window released at {release:.4g} s has no CAL edge")
        starts.append(start)

    # one test ramp after each release; a window without trips fails the
    # bench, and its message carries the windows that were read
    figures, notes, readings, missed = {}, [], [], []
    worst = 0.0
    for number, (start, release) in enumerate(zip(starts, releases), 1):
        stop = releases[number] if number < len(releases) else time[-1]
        keep = time <= stop
        ramp = test_ramps(time[keep], test[keep], release)[0]
        figures[f"window_us_{number}"] = 1e6 * (release - start)
        quiet = (time >= release) & (time <= ramp)
        figures[f"sd_after_{number}"] = len(digital_edges(time[quiet], sd[quiet], vdd)[0])
        try:
            found = trips(time[keep], sd[keep], path[keep], reference[keep],
                          test[keep], ramp, vdd)
        except MeasureError as error:
            missed.append(number)
            readings.append(f"window {number}: {error}")
            continue
        for name, value in found.items():
            figures[f"{name}_{number}"] = value
        readings.append(f"window {number}: assert {found['residual_assert_s']:+.3f} S, "
                        f"deassert {found['residual_deassert_s']:+.3f} S")
        worst = max(worst, abs(found["residual_assert_s"]),
                    abs(found["residual_deassert_s"]))
    if missed:
        raise MeasureError("; ".join(readings))
    count = len(starts)
    figures["residual_s"] = worst
    figures["window_us"] = max(figures[f"window_us_{n}"] for n in range(1, count + 1))
    figures["sd_after"] = sum(figures[f"sd_after_{n}"] for n in range(1, count + 1))
    figures["sd_glitches"] = sum(figures[f"sd_glitches_{n}"] for n in range(1, count + 1))
    return figures, notes


def hold(time, sd, blank, cal, por, ys, yr, yp, yn, ym, test, vdd):
    time = np.asarray(time, dtype=float)
    sd, test = np.asarray(sd, dtype=float), np.asarray(test, dtype=float)
    path, reference = probe_signals(ys, yr, yp, yn, ym)
    release = released(time, blank, vdd)
    ramps = test_ramps(time, test, release)
    if len(ramps) != 2:
        raise MeasureError(f"{len(ramps)} test ramps after the window, expected 2")
    before, after = (trips(time, sd, path, reference, test, ramp, vdd) for ramp in ramps)

    # the second trip against the first, in units of the first S
    figures = {"hold_ms": 1e3 * (ramps[1] - ramps[0])}
    for name in ("residual_assert_s", "residual_deassert_s"):
        figures[name.replace("residual", "droop")] = after[name] - before[name]
    figures["droop_s"] = max(abs(figures["droop_assert_s"]), abs(figures["droop_deassert_s"]))
    return figures, []


def settled_after(time, excess):
    """Time at which excess last turns from positive to not positive."""
    bad = np.flatnonzero(excess > 0)
    if not len(bad):
        return -math.inf
    last = int(bad[-1])
    if last == len(excess) - 1:
        return math.inf
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def power_up(time, vddpin, thp, thn, sd, blank, run, vdd):
    time = np.asarray(time, dtype=float)
    vddpin = np.asarray(vddpin, dtype=float)
    sd = np.asarray(sd, dtype=float)
    threshold = np.abs(np.asarray(thp, dtype=float) - np.asarray(thn, dtype=float))
    calibrating = np.asarray(run, dtype=float) >= 0.5 * vdd

    # supply at 90 %
    if vddpin[-1] <= 0:
        raise MeasureError("vddpin does not end positive")
    target = 0.9 * vddpin[-1]
    if vddpin[0] >= target:
        supply_time = float(time[0])
    else:
        supply_time = float(crossings(time, vddpin, target, "rising")[0])

    # threshold within 2 % and SD low for good; while the window runs, its
    # orientation switching and the IHYS steering move THP-THN on purpose
    final = threshold[-1]
    if final <= 0:
        raise MeasureError("thp equals thn at the end of the record")
    if calibrating[-1]:
        raise MeasureError("run is still high at the end of the record")
    excess = np.where(calibrating, -1.0, np.abs(threshold - final) - SETTLE_TOLERANCE * final)
    threshold_time = settled_after(time, excess)
    sd_time = settled_after(time, sd - 0.5 * vdd)
    if sd_time == math.inf:
        raise MeasureError("SD is still high at the end of the record")

    # end of the power-on window
    ready = released(time, blank, vdd)
    return {
        "start_us": 1e6 * max(0.0, max(threshold_time, sd_time) - supply_time),
        "ready_us": 1e6 * (ready - supply_time),
    }, []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

COLUMNS = {
    "burst":        ("sd", "env", "blank"),
    "burst_timing": ("sd", "env", "idd", "blank"),
    "ripple":       ("sd", "vddpin", "env", "blank"),
    "assert_mc":    ("sd", "env", "blank"),
    "noise_ramp":   ("sd", "env", "blank"),
    "noise_quiet":  ("sd", "env", "blank"),
    "cal_burst":    ("sd", "env", "cal", "blank"),
    "temp_cross":   ("sd", "env", "blank"),
    "power_up":     ("vddpin", "thp", "thn", "sd", "blank", "run"),
    "autozero":     ("sd", "blank", "cal", "por", "ys", "yr", "yp", "yn", "ym", "test"),
    "hold":         ("sd", "blank", "cal", "por", "ys", "yr", "yp", "yn", "ym", "test"),
}

FUNCTIONS = {
    "burst":        burst,
    "burst_timing": burst_timing,
    "ripple":       ripple,
    "assert_mc":    assert_mc,
    "noise_ramp":   burst,
    "noise_quiet":  noise_quiet,
    "cal_burst":    cal_burst,
    "temp_cross":   burst,
    "power_up":     power_up,
    "autozero":     autozero,
    "hold":         hold,
}


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    return f"{name} = {value:.6g}"


def parse_arguments(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--file", help="wrdata table (default $SIGNOFF_DIR/<bench>.txt)")
    common.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser = argparse.ArgumentParser(prog="python3 -m zinsd.measure")
    benches = parser.add_subparsers(dest="bench", required=True)
    for bench in COLUMNS:
        benches.add_parser(bench, parents=[common])
    return parser.parse_args(argv)


def resolve(arguments):
    path = arguments.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --file given")
        path = os.path.join(folder, f"{arguments.bench}.txt")

    vdd = arguments.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("SIGNOFF_VDD is not set and no --vdd given")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd} V is not a positive number")
    return path, vdd


def run(arguments):
    path, vdd = resolve(arguments)
    table = waveform.read(path)
    missing = [name for name in COLUMNS[arguments.bench] if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing columns {' '.join(missing)} "
                           f"(columns: {' '.join(table.names)})")

    signals = [table[name] for name in COLUMNS[arguments.bench]]
    figures, notes = FUNCTIONS[arguments.bench](table.time, *signals, vdd)

    lines = [format_figure(name, value) for name, value in figures.items()]
    for note in notes:
        if "=" in note:
            raise MeasureError(f"note would read as a figure: {note}")
        lines.append(f"note: {note}")
    return lines


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        lines = run(arguments)
    except (MeasureError, waveform.WaveformError) as error:
        print(f"zinsd.measure {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
