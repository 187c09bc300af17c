"""Figures of merit from sampled waveforms and spectra."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that the measurement cannot judge."""


EDGES = ("rise", "fall")


def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{name}: time and values must be 1-D arrays of equal length")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time is not monotonic")
    return t, v


def _value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def _window(t, v, start=None, stop=None):
    # the cut is made at interpolated points so results do not depend on where samples fall
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    first = _value_at(t, v, start)
    last = _value_at(t, v, stop)
    if not stop > start:
        raise MeasureError(f"empty window from {start:g} to {stop:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([first], v[inside], [last]))
    return times, values


def _crossings(t, v, level, edge):
    if edge == "rise":
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        found = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def crossing(t, v, level, edge, start=None):
    """Time of the first crossing of level on the given edge at or after start."""
    t, v = _waveform(t, v)
    times, values = _window(t, v, start)
    found = _crossings(times, values, float(level), edge)
    if found.size == 0:
        after = "" if start is None else f" after {float(start):g} s"
        raise MeasureError(f"no {edge} crossing of {float(level):g}{after}")
    return float(found[0])


def t1090(t, v, start, v_initial, v_final):
    """10-90% transition time of a step or ramp from v_initial toward v_final.

    A falling transition is timed from its 90% level down to its 10% level.
    """
    swing = float(v_final) - float(v_initial)
    if swing == 0 or not math.isfinite(swing):
        raise MeasureError("initial and final values must differ")
    t, v = _waveform(t, v)
    edge = "rise" if swing > 0 else "fall"
    low = v_initial + 0.1 * swing
    high = v_initial + 0.9 * swing
    if (_value_at(t, v, start) - low) * swing >= 0:
        raise MeasureError(f"waveform is already past the 10% level {low:g} at {start:g} s")
    begin = crossing(t, v, low, edge, start)
    end = crossing(t, v, high, edge, start)
    return end - begin


def overshoot(t, v, v_final, start, stop):
    """Peak of v above v_final within the window, in volts."""
    t, v = _waveform(t, v)
    _, values = _window(t, v, start, stop)
    return float(values.max() - v_final)


def settled(t, v, t_from, t_to):
    """Time-weighted mean of v over the window."""
    t, v = _waveform(t, v)
    count = np.count_nonzero((t >= t_from) & (t <= t_to))
    if count < 2:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s holds {count} samples, 2 needed")
    times, values = _window(t, v, t_from, t_to)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def integrated_noise(f, density, f_low, f_high):
    """RMS noise from a density in V/sqrt(Hz), integrated from f_low to f_high.

    The power density is taken as a power law between samples, which is exact
    for white and 1/f segments on a coarse logarithmic grid.
    """
    f, density = _waveform(f, density, "noise density")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("noise frequencies must be positive and increasing")
    if not 0 < f_low < f_high:
        raise MeasureError(f"invalid band {f_low:g} to {f_high:g} Hz")
    if f_low < f[0] or f_high > f[-1]:
        raise MeasureError(f"data from {f[0]:g} to {f[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("noise density is zero or negative")

    log_f = np.log(f)
    log_s = 2 * np.log(density)
    inside = (f > f_low) & (f < f_high)
    edges = np.log([f_low, f_high])
    log_f = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    log_s = np.concatenate(([np.interp(edges[0], np.log(f), 2 * np.log(density))],
                            log_s[inside],
                            [np.interp(edges[1], np.log(f), 2 * np.log(density))]))

    total = 0.0
    for index in range(log_f.size - 1):
        width = log_f[index + 1] - log_f[index]
        slope = (log_s[index + 1] - log_s[index]) / width
        # integral of S(f) df with S = S0 (f/f0)^slope, in the log domain
        start = log_s[index] + log_f[index]
        exponent = (slope + 1) * width
        if abs(exponent) < 1e-9:
            total += math.exp(start) * width
        else:
            total += math.exp(start) * math.expm1(exponent) / (slope + 1)
    return math.sqrt(total)


def phase_margin(f, loop_gain):
    """Phase margin, unity-gain frequency and low-frequency gain of a loop.

    loop_gain is the return ratio T, positive at low frequency for negative
    feedback. Returns (pm_deg, ugf_hz, dc_gain_db).
    """
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or loop_gain.shape != f.shape or f.size < 2:
        raise MeasureError("frequency and loop gain must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("non-finite loop gain data")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("loop frequencies must be positive and increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {f[0]:g} Hz, the loop starts below unity gain")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # a return ratio near -1 at low frequency means the sign convention is wrong
    if abs(phase[0]) > 135:
        raise MeasureError(f"T has a phase of {phase[0]:.0f} deg at {f[0]:g} Hz, not positive at low frequency")

    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise MeasureError("|T| never falls below 1")
    index = below[0]
    log_f = np.log10(f[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at_ugf = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + phase_at_ugf), float(ugf), float(20 * np.log10(magnitude[0]))


def worst(values, kind):
    """The worst of several figures: the largest for 'max', the smallest for 'min'."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to judge")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite value among the figures")
    if kind == "max":
        return max(values)
    if kind == "min":
        return min(values)
    raise MeasureError(f"kind must be 'max' or 'min', not {kind!r}")


def _ramp_spans(t, en, threshold):
    rises = _crossings(t, en, threshold, "rise")
    falls = _crossings(t, en, threshold, "fall")
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        spans.append((float(rise), float(later[0]) if later.size else float(t[-1])))
    return spans


def _early_slope(t, v, release, t10, width):
    # windows start between release and the 10% crossing but may end past it,
    # so a step at release that jumps beyond 10% is still seen
    times, values = _window(t, v, release)
    steepest = -math.inf
    for index in np.flatnonzero(times < t10):
        end = max(int(np.searchsorted(times, times[index] + width)), index + 2)
        if end >= times.size:
            break
        slope = (values[end] - values[index]) / (times[end] - times[index])
        steepest = max(steepest, slope)
    if steepest == -math.inf:
        raise MeasureError("too few samples after release to judge the early slope")
    return float(steepest)


def ramp_figures(t, vso, done, en, vddl, v_target=1.2, tolerance=0.03,
                 v_release_max=0.05, noise=0.002):
    """Figures of every soft-start ramp in a transient record.

    A ramp starts where EN rises through vddl/2 and ends at the next EN fall
    or the end of the record. Its 10-90% time is taken from the value of vso
    at release to v_final, the mean over the last 5% of the ramp. Each ramp
    gives a dict with its figures, works (1 or 0) and the reason for a 0.
    """
    t, vso = _waveform(t, vso, "vso")
    _, done = _waveform(t, done, "done")
    _, en = _waveform(t, en, "en")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    threshold = vddl / 2
    spans = _ramp_spans(t, en, threshold)
    if not spans:
        raise MeasureError("EN never rises, so the record holds no ramp")

    ramps = []
    for number, (release, end) in enumerate(spans, start=1):
        try:
            ramps.append(_one_ramp(t, vso, done, release, end, threshold, v_target,
                                   tolerance, v_release_max, noise))
        except MeasureError as error:
            raise MeasureError(f"ramp {number} (EN rise at {release:g} s): {error}") from None
    return ramps


def _one_ramp(t, vso, done, release, end, threshold, v_target, tolerance, v_release_max, noise):
    span = end - release
    v_release = _value_at(t, vso, release)
    v_final = settled(t, vso, end - 0.05 * span, end)
    swing = v_final - v_release
    if swing <= 0:
        raise MeasureError(f"vso does not rise (from {v_release:.4g} V to {v_final:.4g} V)")

    rise_time = t1090(t, vso, release, v_release, v_final)
    t10 = crossing(t, vso, v_release + 0.1 * swing, "rise", release)
    t90 = crossing(t, vso, v_release + 0.9 * swing, "rise", release)
    peak = overshoot(t, vso, v_final, release, end)
    fall = rising_fall(t, vso, t10, end, v_final)
    steepest = _early_slope(t, vso, release, t10, 0.01 * rise_time)
    mean_slope = 0.8 * swing / rise_time

    done_rises = _crossings(*_window(t, done, release, end), threshold, "rise")
    reasons = []
    if v_release >= v_release_max:
        reasons.append(f"vso is {v_release * 1e3:.1f} mV at release")
    times, values = _window(t, vso, release, t90)
    dip = float(np.max(np.maximum.accumulate(values) - values))
    if dip > noise:
        reasons.append(f"vso falls {dip * 1e3:.1f} mV below its running maximum before 90%")
    if abs(v_final - v_target) > tolerance * v_target:
        reasons.append(f"final vso {v_final:.4f} V is outside {v_target:g} V +/-{tolerance:.0%}")
    passed = crossing(t, vso, 0.9 * v_final, "rise", release)
    _, done_early = _window(t, done, release, passed)
    if np.any(done_early >= threshold):
        reasons.append("ss_done is high before vso passes 90% of its final value")
    if done_rises.size != 1:
        reasons.append(f"ss_done rises {done_rises.size} times")

    return {
        "release": release,
        "end": end,
        "t10": t10,
        "t90": t90,
        "v_release": v_release,
        "v_final": v_final,
        "t1090": rise_time,
        "overshoot": peak,
        "slope_early": steepest / mean_slope,
        "fall": fall,
        "done_edges": int(done_rises.size),
        "works": 0 if reasons else 1,
        "reason": "; ".join(reasons),
    }


def rising_fall(t, v, start, stop, v_final):
    """Largest fall of v below its running maximum from start until v first reaches v_final.

    Past that point a fall is the settling of an overshoot, which the overshoot figure covers.
    Ramps take it from their 10% crossing, after the dip of about 2 mV that the release
    itself makes.
    """
    t, v = _waveform(t, v)
    times, values = _window(t, v, start, stop)
    reached = np.flatnonzero(values >= v_final)
    if reached.size:
        values = values[:reached[0] + 1]
    return float(np.max(np.maximum.accumulate(values) - values))


def release_delays(t, en, ramp_en, vddl):
    """Time from every EN rise to the next rise of the sequencer's ramp_en, both through vddl/2."""
    t, en = _waveform(t, en, "en")
    _, ramp_en = _waveform(t, ramp_en, "ramp_en")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    rises = _crossings(t, en, vddl / 2, "rise")
    if rises.size == 0:
        raise MeasureError("EN never rises")
    starts = _crossings(t, ramp_en, vddl / 2, "rise")
    delays = []
    for rise in rises:
        later = starts[starts >= rise]
        if later.size == 0:
            raise MeasureError(f"ramp_en does not rise after the EN rise at {rise:g} s")
        delays.append(float(later[0] - rise))
    return delays


def dip_figures(t, vso, done, vdd, run, vddl, fraction=0.9, v_off=0.05):
    """Figures of a VDD dip after a finished ramp, with the logic and EN kept up.

    The dip starts where VDD falls through fraction of its final value. The ramp
    core is released again where run last rises through half of VDD between the
    end of the lowest VDD and vso passing fraction of its final value. The
    step is the VSO peak from the lowest VDD to that release. done_cleared is 1
    when SS_DONE falls between the dip's start and the release, early_done is 1
    when it is high again anywhere from that fall to VSO passing fraction of its
    final value, and done_after is 1 when SS_DONE is high at the end of the record.
    """
    t, vso = _waveform(t, vso, "vso")
    _, done = _waveform(t, done, "done")
    _, vdd = _waveform(t, vdd, "vdd")
    _, run = _waveform(t, run, "run")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    vdd_final = float(vdd[-1])
    if vdd_final <= 0 or abs(vdd[0] - vdd_final) > 0.01 * vdd_final:
        raise MeasureError(f"VDD does not start and end at the same level ({vdd[0]:.3g} V, {vdd_final:.3g} V)")

    start = crossing(t, vdd, fraction * vdd_final, "fall")
    times, values = _window(t, vdd, start)
    if values.min() > 0.1 * vdd_final:
        raise MeasureError(f"VDD dips only to {values.min():.3g} V")
    lowest = float(times[np.flatnonzero(values <= values.min() + 1e-6)[-1]])
    span = t[-1] - lowest
    v_final = settled(t, vso, t[-1] - 0.05 * span, t[-1])
    if v_final < v_off:
        raise MeasureError(f"vso settles at {v_final * 1e3:.1f} mV after the dip, there is no ramp")
    passed = crossing(t, vso, fraction * v_final, "rise", lowest)
    release = last_release(t, run - vdd / 2, lowest, passed)
    step = float(_window(t, vso, lowest, release)[1].max())
    v_release = _value_at(t, vso, release)
    threshold = vddl / 2
    times, values = _window(t, done, start, passed)
    low = np.flatnonzero(values < threshold)
    cleared = int(low.size > 0 and times[low[0]] <= release)
    early = int(np.any(values[low[0]:] >= threshold)) if low.size else 1
    after = int(done[-1] >= threshold)
    return {"start": start, "release": release, "vso_step": step, "v_final": v_final,
            "t1090": t1090(t, vso, release, v_release, v_final),
            "done_cleared": cleared, "early_done": early, "done_after": after}


def clear_delay(t, ready, done, vddl, start):
    """Time SS_DONE stays high after the first fall of ready at or after start, both through vddl/2.

    SS_DONE must be high at start. The delay is 0 when SS_DONE falls before ready does.
    """
    t, ready = _waveform(t, ready, "ready")
    _, done = _waveform(t, done, "done")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    threshold = vddl / 2
    if _value_at(t, done, start) < threshold:
        raise MeasureError(f"SS_DONE is low at {start:g} s, there is no finished ramp to clear")
    reset = crossing(t, ready, threshold, "fall", start)
    cleared = crossing(t, done, threshold, "fall", start)
    return max(cleared - reset, 0.0)


def restart_figures(t, vso, done, rst, vddl, v_target=1.2, fraction=0.9, guard=20e-6):
    """Figures of a record in which the ramp core is reset and released several times.

    A segment runs from a fall of rst to its next rise or the end of the
    record, and it is complete once vso passes fraction of v_final, the
    settled value at the end of the record. The early slope of every segment
    is taken over the mean 10-90% slope of the complete ones. Overshoot is the
    peak of the complete segments up to guard before the next reset, so the
    disturbance that causes that reset is not counted as overshoot.
    """
    t, vso = _waveform(t, vso, "vso")
    _, done = _waveform(t, done, "done")
    _, rst = _waveform(t, rst, "rst")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    level = 0.5 * (float(rst.max()) + float(rst.min()))
    releases = _crossings(t, rst, level, "fall")
    resets = _crossings(t, rst, level, "rise")
    if releases.size == 0:
        raise MeasureError("rst never falls, so the record holds no ramp")
    v_final = settled(t, vso, t[-1] - 0.02 * (t[-1] - t[0]), t[-1])
    if abs(v_final - v_target) > 0.03 * v_target:
        raise MeasureError(f"vso settles at {v_final:.4f} V at the end of the record")

    segments = []
    for release in releases:
        later = resets[resets > release]
        end = float(later[0]) if later.size else float(t[-1])
        segments.append((float(release), end))

    def complete(release, end):
        return _window(t, vso, release, end)[1].max() >= fraction * v_final

    slopes = []
    for release, end in segments:
        if complete(release, end):
            v_release = _value_at(t, vso, release)
            slopes.append(0.8 * (v_final - v_release) / t1090(t, vso, release, v_release, v_final))
    if not slopes:
        raise MeasureError("no segment of the record runs to the end of its ramp")
    mean_slope = float(np.mean(slopes))

    steepest = 0.0
    worst_release = 0.0
    done_errors = 0
    for release, end in segments:
        v_release = _value_at(t, vso, release)
        worst_release = max(worst_release, v_release)
        low = v_release + 0.1 * (v_final - v_release)
        _, values = _window(t, vso, release, end)
        t10 = crossing(t, vso, low, "rise", release) if values.max() >= low else end
        width = 0.8 * (v_final - v_release) / mean_slope / 100
        steepest = max(steepest, _early_slope(t, vso, release, min(t10, end), width) / mean_slope)
        rises = _crossings(*_window(t, done, release, end), vddl / 2, "rise")
        if complete(release, end):
            passed = crossing(t, vso, fraction * v_final, "rise", release)
            early = np.any(_window(t, done, release, passed)[1] >= vddl / 2)
            done_errors += int(rises.size != 1 or early)
        else:
            done_errors += int(rises.size)
    held = _crossings(t, done, vddl / 2, "rise").size - sum(
        _crossings(*_window(t, done, release, end), vddl / 2, "rise").size for release, end in segments)
    done_errors += abs(int(held))

    peak = -math.inf
    for release, end in segments:
        stop = end if end == float(t[-1]) else end - guard
        if stop > release and complete(release, stop):
            peak = max(peak, overshoot(t, vso, v_final, release, stop))
    if peak == -math.inf:
        raise MeasureError("no complete segment to judge the overshoot on")
    return {"segments": len(segments), "complete": len(slopes), "slope_early": steepest,
            "overshoot": peak, "done_errors": done_errors, "v_release": worst_release}


def release_rise(t, v, rst, after, delay=5e-6):
    """Release time and the rise of v after it.

    The release is where rst first falls through half its swing after a given
    time. The rise is the highest v within delay of the release, over the level
    of v where rst began to fall, at 90% of its swing, so the charge that the
    reset switches inject as they open does not count.
    """
    t, v = _waveform(t, v, "v")
    _, rst = _waveform(t, rst, "rst")
    low, high = float(rst.min()), float(rst.max())
    release = crossing(t, rst, 0.5 * (low + high), "fall", after)
    begin = crossing(t, rst, low + 0.9 * (high - low), "fall", after)
    peak = float(_window(t, v, release, release + delay)[1].max())
    return release, peak - _value_at(t, v, begin)


def window_rise(t, v, start, stop, width):
    """Largest rise of v over any interval of the given width inside start to stop.

    For a piecewise-linear record the largest rise has one end on a sample, so
    only those intervals are tried.
    """
    t, v = _waveform(t, v)
    if not width > 0:
        raise MeasureError(f"the width must be positive, not {width:g} s")
    times, _ = _window(t, v, start, stop)
    if not stop - start >= width:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is shorter than {width:g} s")
    begins = np.concatenate((times, times - width))
    begins = begins[(begins >= start) & (begins <= stop - width)]
    rises = np.interp(begins + width, t, v) - np.interp(begins, t, v)
    return float(rises.max())


def disable_figures(t, vso, en, vddl, vy=None, v_off=0.05):
    """Disable time and the lowest vy after the first EN fall.

    t_off runs from EN falling through vddl/2 to the point after which vso
    stays below v_off. Returns a dict with t_off and vy_min (None without vy).
    """
    t, vso = _waveform(t, vso, "vso")
    _, en = _waveform(t, en, "en")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    fall = crossing(t, en, vddl / 2, "fall")
    times, values = _window(t, vso, fall)
    if values[0] < v_off:
        raise MeasureError(f"vso is already below {v_off * 1e3:g} mV when EN falls")
    if values[-1] >= v_off:
        raise MeasureError(f"vso is still {values[-1] * 1e3:.1f} mV at the end of the record")
    last = np.flatnonzero(values >= v_off)[-1]
    share = (values[last] - v_off) / (values[last] - values[last + 1])
    off = times[last] + share * (times[last + 1] - times[last])

    vy_min = None
    if vy is not None:
        _, vy = _waveform(t, vy, "vy")
        vy_min = float(_window(t, vy, fall)[1].min())
    return {"t_off": float(off - fall), "vy_min": vy_min}


def last_release(t, margin, start, stop):
    """Last rise of margin (run less half of VDD) through 0 between start and stop."""
    found = _crossings(*_window(t, margin, start, stop), 0.0, "rise")
    if found.size == 0:
        raise MeasureError(f"no rise crossing of run through half of VDD from {start:g} to {stop:g} s")
    return float(found[-1])


def powerup_figures(t, vso, done, vdd, run, en, vddl, fraction=0.9, v_off=0.05):
    """Power-up figures with EN high while VDD ramps from 0.

    The ramp core is released where run last rises through half of VDD at that
    instant before vso passes fraction of its final value, so a release while
    VDD is still ramping is found, and run following VDD while VDD is too low
    to drive the reset is not taken for one. Returns vso_peak_before_release in
    volts and early_done, 1 when ss_done is high before vso passes fraction of
    its final value.
    """
    t, vso = _waveform(t, vso, "vso")
    _, done = _waveform(t, done, "done")
    _, vdd = _waveform(t, vdd, "vdd")
    _, run = _waveform(t, run, "run")
    _, en = _waveform(t, en, "en")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    if en[-1] < vddl / 2:
        raise MeasureError("EN is not high at the end of the power-up record")
    vdd_final = float(vdd[-1])
    if vdd_final <= 0 or vdd[0] > 0.1 * vdd_final:
        raise MeasureError(f"VDD does not ramp up from 0 (from {vdd[0]:.3g} V to {vdd_final:.3g} V)")

    span = t[-1] - t[0]
    v_final = settled(t, vso, t[-1] - 0.05 * span, t[-1])
    if v_final < v_off:
        raise MeasureError(f"vso settles at {v_final * 1e3:.1f} mV, there is no ramp to judge")
    passed = crossing(t, vso, fraction * v_final, "rise")
    release = last_release(t, run - vdd / 2, t[0], passed)
    peak = float(_window(t, vso, t[0], release)[1].max())
    _, done_before = _window(t, done, t[0], passed)
    early = int(np.any(done_before >= vddl / 2))
    return {"release": release, "vso_peak_before_release": peak, "v_final": v_final,
            "early_done": early}


def _vdd_at(t, vdd, when):
    return float(np.interp(when, t, vdd))


def supervisor_thresholds(t, vdd, ok, floor=0.1):
    """Trip points of a supply supervisor over one sweep of VDD up and back down.

    ok counts as high where it is above half of VDD, and as low wherever VDD is
    below floor, where no gate can drive it. The sweep turns at its highest VDD.
    rise is VDD at the last rise of ok before the turn, fall is VDD at the first
    fall after it, and edges_up and edges_down count every edge of ok on each side.
    """
    t, vdd = _waveform(t, vdd, "vdd")
    _, ok = _waveform(t, ok, "ok")
    margin = np.where(vdd < floor, -1.0, ok - vdd / 2)
    top = int(np.argmax(vdd))
    if top == 0 or top == t.size - 1:
        raise MeasureError("VDD does not rise and fall again in the record")
    turn = float(t[top])
    rises = _crossings(t, margin, 0.0, "rise")
    falls = _crossings(t, margin, 0.0, "fall")
    up_rises, up_falls = rises[rises <= turn], falls[falls <= turn]
    down_rises, down_falls = rises[rises > turn], falls[falls > turn]
    if up_rises.size == 0:
        raise MeasureError("ok never rises while VDD goes up")
    if down_falls.size == 0:
        raise MeasureError("ok never falls while VDD comes down")
    rise = _vdd_at(t, vdd, up_rises[-1])
    fall = _vdd_at(t, vdd, down_falls[0])
    return {"rise": rise, "fall": fall, "hysteresis": rise - fall,
            "edges_up": int(up_rises.size + up_falls.size),
            "edges_down": int(down_rises.size + down_falls.size)}


def count_rises(t, vdd, ok, floor=0.1):
    """Rises of ok through half of VDD, with ok taken as low wherever VDD is below floor."""
    t, vdd = _waveform(t, vdd, "vdd")
    _, ok = _waveform(t, ok, "ok")
    margin = np.where(vdd < floor, -1.0, ok - vdd / 2)
    return int(_crossings(t, margin, 0.0, "rise").size)


def sag_figures(t, vdd, vso, ok, fraction=0.01, settle=100e-6):
    """VDD at which a settled VSO has moved by fraction, and the supervisor's trip in the same sag.

    The sag starts where VDD first falls 1 mV below its initial value, and the
    settled VSO is its mean over settle before that. vso comes from a circuit whose
    reset the supervisor cannot reach, and ok is the supervisor's output in a
    second circuit on the same supply; the trip is its first fall through half of
    VDD after the sag starts. margin is the trip less the level of the move, and
    deviation is VSO at the trip less its settled value.
    """
    t, vdd = _waveform(t, vdd, "vdd")
    _, vso = _waveform(t, vso, "vso")
    _, ok = _waveform(t, ok, "ok")
    below = np.flatnonzero(vdd < vdd[0] - 1e-3)
    if below.size == 0:
        raise MeasureError("VDD never sags")
    start = float(t[below[0]])
    if start - settle < t[0]:
        raise MeasureError(f"the sag starts at {start:g} s, before {settle:g} s of settled record")
    v_settled = settled(t, vso, start - settle, start)
    if v_settled <= 0:
        raise MeasureError(f"vso is {v_settled:.4g} V before the sag")
    times, values = _window(t, np.abs(vso - v_settled), start)
    moved = _crossings(times, values, fraction * v_settled, "rise")
    if moved.size == 0:
        raise MeasureError(f"vso never moves by {fraction:.1%} in the sag")
    level = _vdd_at(t, vdd, moved[0])
    trip = crossing(t, ok - vdd / 2, 0.0, "fall", start)
    v_trip = _vdd_at(t, vdd, trip)
    return {"level": level, "trip": v_trip, "margin": v_trip - level,
            "deviation": _value_at(t, vso, trip) - v_settled, "settled": v_settled}


def _time_where(t, a, b, start, stop, step=10e-9):
    # time within the window where both a and b are positive, on a uniform grid
    points = max(int(math.ceil((stop - start) / step)), 1)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    both = (np.interp(grid, t, a) > 0) & (np.interp(grid, t, b) > 0)
    return float(np.count_nonzero(both)) * (stop - start) / points


def brownout_figures(t, vso, done, vdd, rst, vddl, x=None, y=None, v_target=1.2, fraction=0.9):
    """Figures of a record in which VDD dips several times under a settled ramp, the logic kept up.

    The ramp core is released where rst falls through half of VDD while VDD is
    within 10% of its final value, and each segment runs from one release to the
    next or the end of the record. v_final is VSO's mean over the last 2% of the
    record. Returns:
    overshoot, VSO's peak above v_final from the first release on;
    slope_early, the steepest early slope of every segment over the mean 10-90%
    slope of them all (the definition of ramp_figures);
    done_low, the longest total time within one segment, or before the first
    release, in which SS_DONE is high while VSO is below fraction of v_final;
    done_errors, segments without exactly one SS_DONE rise, plus the rises before
    the first release;
    releases, v_release (the highest VSO at a release) and, with x and y, plates
    (the largest |VX - VY| at a release).
    """
    t, vso = _waveform(t, vso, "vso")
    _, done = _waveform(t, done, "done")
    _, vdd = _waveform(t, vdd, "vdd")
    _, rst = _waveform(t, rst, "rst")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    v_nominal = float(vdd[-1])
    if v_nominal <= 0 or abs(vdd[0] - v_nominal) > 0.01 * v_nominal:
        raise MeasureError(f"VDD does not start and end at the same level ({vdd[0]:.3g} V, {v_nominal:.3g} V)")
    v_final = settled(t, vso, t[-1] - 0.02 * (t[-1] - t[0]), t[-1])
    if abs(v_final - v_target) > 0.03 * v_target:
        raise MeasureError(f"vso settles at {v_final:.4f} V at the end of the record")

    falls = _crossings(t, vdd / 2 - rst, 0.0, "rise")
    releases = [float(when) for when in falls if _vdd_at(t, vdd, when) >= 0.9 * v_nominal]
    if not releases:
        raise MeasureError("rst never falls with VDD up, so the record holds no ramp")
    ends = releases[1:] + [float(t[-1])]
    segments = list(zip(releases, ends))

    level = fraction * v_final
    slopes = []
    for release, end in segments:
        v_release = _value_at(t, vso, release)
        if _window(t, vso, release, end)[1].max() < level:
            raise MeasureError(f"the ramp released at {release:g} s does not reach "
                               f"{fraction:.0%} of the final value before the next release")
        slopes.append(0.8 * (v_final - v_release) / t1090(t, vso, release, v_release, v_final))
    mean_slope = float(np.mean(slopes))

    threshold = vddl / 2
    steepest = 0.0
    done_errors = int(_crossings(*_window(t, done, t[0], releases[0]), threshold, "rise").size)
    for release, end in segments:
        v_release = _value_at(t, vso, release)
        t10 = crossing(t, vso, v_release + 0.1 * (v_final - v_release), "rise", release)
        width = 0.8 * (v_final - v_release) / mean_slope / 100
        steepest = max(steepest, _early_slope(t, vso, release, t10, width) / mean_slope)
        rises = _crossings(*_window(t, done, release, end), threshold, "rise")
        done_errors += int(rises.size != 1)

    spans = [(float(t[0]), releases[0])] + segments
    done_low = max(_time_where(t, done - threshold, level - vso, start, stop) for start, stop in spans)
    figures = {"overshoot": float(_window(t, vso, releases[0])[1].max() - v_final),
               "slope_early": steepest, "done_low": done_low, "done_errors": done_errors,
               "releases": len(releases),
               "v_release": max(_value_at(t, vso, release) for release in releases),
               "v_final": v_final}
    if x is not None and y is not None:
        _, x = _waveform(t, x, "x")
        _, y = _waveform(t, y, "y")
        figures["plates"] = max(abs(_value_at(t, x, when) - _value_at(t, y, when)) for when in releases)
    return figures


def _extreme(values):
    # the signed value of largest magnitude
    return float(values[np.argmax(np.abs(values))])


def line_step_figures(t, vdd, vso, ready, vddl, settle=20e-6):
    """VSO's excursions from its settled value over a VDD step down and the step back up.

    The first step starts where VDD first falls through 1 mV below its initial value, the
    second where VDD rises again through the middle of its two levels, and the
    settled VSO is its mean over settle before the first. down and up are the
    signed excursions of largest magnitude in each step's window, the first up to
    the second step's start and the second to the end of the record, and
    excursion is the larger magnitude. shift is VSO's mean over the last settle
    of the low level, less the settled value. ready must stay above vddl/2 from
    the first step on, or else the core was reset and the record is no step response.
    """
    t, vdd = _waveform(t, vdd, "vdd")
    _, vso = _waveform(t, vso, "vso")
    _, ready = _waveform(t, ready, "ready")
    if not vddl > 0:
        raise MeasureError(f"vddl must be positive, not {vddl}")
    high, low = float(vdd[0]), float(vdd.min())
    if high - low < 0.1:
        raise MeasureError(f"VDD never steps down (from {high:.3g} V to at least {low:.3g} V)")
    if abs(vdd[-1] - high) > 0.01 * high:
        raise MeasureError(f"VDD does not return to {high:.3g} V (ends at {vdd[-1]:.3g} V)")

    start = crossing(t, vdd, high - 1e-3, "fall")
    if start - settle < t[0]:
        raise MeasureError(f"the first step starts at {start:g} s, before {settle:g} s of settled record")
    middle = 0.5 * (high + low)
    bottom = crossing(t, vdd, middle, "fall", start)
    back = crossing(t, vdd, middle, "rise", bottom)
    times, values = _window(t, vdd, bottom, back)
    turn = float(times[np.flatnonzero(values <= low + 1e-3)[-1]])
    if turn - settle < bottom:
        raise MeasureError(f"VDD holds its low level for less than {settle:g} s")

    v_settled = settled(t, vso, start - settle, start)
    down = _extreme(_window(t, vso, start, turn)[1] - v_settled)
    up = _extreme(_window(t, vso, turn, t[-1])[1] - v_settled)
    ready_min = float(_window(t, ready, start, t[-1])[1].min())
    if ready_min < vddl / 2:
        raise MeasureError(f"ready falls to {ready_min:.3g} V during the steps, so the core was reset")
    return {"down": down, "up": up, "excursion": max(abs(down), abs(up)),
            "shift": settled(t, vso, turn - settle, turn) - v_settled,
            "settled": v_settled, "ready_min": ready_min}


def line_step_ramp_figures(t, vso, done, en, vdd, ready, vddl):
    """Figures of one ramp with a VDD step down and back up inside it.

    The ramp's figures are those of ramp_figures. Both steps, where VDD passes
    the middle of its two levels, must fall between the ramp's 10% and 90%
    crossings, and ready must stay above vddl/2 from the first step on.
    """
    t, vdd = _waveform(t, vdd, "vdd")
    _, ready = _waveform(t, ready, "ready")
    ramps = ramp_figures(t, vso, done, en, vddl)
    if len(ramps) != 1:
        raise MeasureError(f"the record holds {len(ramps)} ramps, the steps need exactly one")
    record = dict(ramps[0])
    high, low = float(vdd[0]), float(vdd.min())
    if high - low < 0.1:
        raise MeasureError(f"VDD never steps down (from {high:.3g} V to at least {low:.3g} V)")
    middle = 0.5 * (high + low)
    down = crossing(t, vdd, middle, "fall")
    up = crossing(t, vdd, middle, "rise", down)
    if not record["t10"] < down < up < record["t90"]:
        raise MeasureError(f"the VDD steps at {down:g} and {up:g} s are not inside the ramp's "
                           f"10-90% span ({record['t10']:g} to {record['t90']:g} s)")
    start = crossing(t, vdd, high - 1e-3, "fall")
    record["ready_min"] = float(_window(t, ready, start, t[-1])[1].min())
    if record["ready_min"] < vddl / 2:
        raise MeasureError(f"ready falls to {record['ready_min']:.3g} V during the steps, so the core was reset")
    record["step_down"], record["step_up"] = down, up
    return record
