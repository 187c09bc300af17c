"""Parameters of the Verilog-A model from block runs, and figures of its ramps and of the averaged buck."""

import math
import re

import numpy as np

from .measure import MeasureError, crossing, settled, t1090

# the model holds sixteen points: the ends of the sweep and these shares of its top
# the low shares follow the follower's exponential start, where x rests at release
FOLLOWER_LEVELS = (0.0002, 0.0005, 0.001, 0.0025, 0.006, 0.015, 0.04, 0.1, 0.25, 0.5, 0.75, 0.9, 0.97, 0.995)


# input levels of the buffer's transfer near ground, where its output stage leaves its floor
BUFFER_LEVELS = (0.0, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3)


def array_cards(netlist, cell="ramp", top="x", bottom="y"):
    """The capacitor array of a cell as SPICE cards with the bottom plate on ground.

    Every cap_cmim of the cell between top and bottom is kept, with its own
    sizes, so the array of an extracted netlist is measured as drawn.
    """
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words:
            lines.append(line)

    cards = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if "cap_cmim" not in lowered or not lowered[0].startswith("x"):
            continue
        model = lowered.index("cap_cmim")
        if model != 3 or {lowered[1], lowered[2]} != {top, bottom}:
            continue
        sizes = [word for word in words[4:] if re.fullmatch(r"[A-Za-z]\w*=\S+", word)]
        cards.append(f"xarray{len(cards) + 1} {top} 0 cap_cmim {' '.join(sizes)}")
    if not cards:
        raise MeasureError(f"no cap_cmim between {top} and {bottom} in cell {cell}")
    return cards


def _sweep(x, v, name):
    """A DC sweep as two float arrays, checked to be 1-D, of equal length and increasing in x."""
    x = np.asarray(x, dtype=float)
    v = np.asarray(v, dtype=float)
    if x.ndim != 1 or v.shape != x.shape or x.size < 3:
        raise MeasureError(f"{name} sweep must be two 1-D arrays of equal length")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} sweep is not increasing in its input")
    return x, v


def follower_points(x, v, levels=FOLLOWER_LEVELS):
    """Points of the follower curve vso_int(x) for a piecewise-linear model.

    The first point is the start of the sweep and the last its end; between
    them come the first crossings of each level, as a share of the curve's top.
    Returns (xs, vs, top).
    """
    x, v = _sweep(x, v, "follower")
    top = float(v.max())
    if top <= 0:
        raise MeasureError("vso_int never rises in the follower sweep")
    xs = [float(x[0])]
    vs = [float(v[0])]
    for level in levels:
        value = level * top
        if value <= vs[-1]:
            raise MeasureError(f"the follower starts at {v[0]:.4g} V, above {level:g} of its top")
        where = crossing(x, v, value, "rise", xs[-1])
        if where <= xs[-1]:
            raise MeasureError(f"the follower crosses {level:g} of its top twice at x = {where:.4g} V")
        xs.append(where)
        vs.append(value)
    if x[-1] <= xs[-1]:
        raise MeasureError("the follower sweep ends before its last level")
    xs.append(float(x[-1]))
    vs.append(float(v[-1]))
    return xs, vs, top


def buffer_points(vin, vout, levels=BUFFER_LEVELS):
    """Points of the buffer's transfer vso(vso_int) near ground, at the input levels given.

    Returns (xs, vs); the first is the output with the input at ground, the
    buffer's floor.
    """
    vin, vout = _sweep(vin, vout, "buffer")
    if vin[0] > levels[0] or vin[-1] < levels[-1]:
        raise MeasureError(f"buffer sweep from {vin[0]:g} to {vin[-1]:g} V does not cover the levels")
    vs = [float(np.interp(level, vin, vout)) for level in levels]
    if np.any(np.diff(vs) <= 0):
        raise MeasureError("the buffer's output does not rise with its input near ground")
    return [float(level) for level in levels], vs


def ramp_fit(t, x, vint, ich, release, top, rest=5e-6):
    """Capacitance and reset level of the ramp node from a core transient charged with ich.

    The multiplied capacitance is ich over the slope of x while vso_int runs
    from 10% to 90% of top. In reset the plates are shorted and the charge
    current runs through the multiplier as diodes, so x rests at the diode's
    operating point; xrest is its mean over the rest time before the release,
    and xline is the line through the ramp taken back to the release.
    Returns a dict with ceff, xrest, xline, x10 and x90.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    vint = np.asarray(vint, dtype=float)
    if not ich > 0 or not top > 0:
        raise MeasureError("charge current and top must be positive")
    if not t[0] <= release - rest:
        raise MeasureError(f"the record starts after {release - rest:g} s, inside the rest time")
    t10 = crossing(t, vint, 0.1 * top, "rise", release)
    t90 = crossing(t, vint, 0.9 * top, "rise", release)
    inside = (t >= t10) & (t <= t90)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than 10 samples between 10% and 90% of vso_int")
    slope, intercept = np.polyfit(t[inside] - release, x[inside], 1)
    if slope <= 0:
        raise MeasureError("x does not rise between 10% and 90% of vso_int")
    xrest = settled(t, x, release - rest, release - 0.1 * rest)
    if not 0 < xrest < intercept + 0.1:
        raise MeasureError(f"x rests at {xrest:.4g} V in reset, not at a diode voltage below the ramp")
    return {"ceff": float(ich / slope), "xrest": float(xrest), "xline": float(intercept),
            "x10": float(np.interp(t10, t, x)), "x90": float(np.interp(t90, t, x))}


def noise_fit(f, density, f_low=10.0, f_high=100e3):
    """White and flicker parts of an output noise density in V/sqrt(Hz).

    S(f) = white + flicker / f^exponent in V^2/Hz, fitted in relative error
    over the band; the exponent is searched from 0.7 to 1.6.
    Returns (white, flicker, exponent).
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or density.shape != f.shape:
        raise MeasureError("noise frequencies and density must be 1-D arrays of equal length")
    inside = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 noise points from {f_low:g} to {f_high:g} Hz")
    power = density[inside] ** 2
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasureError("noise density is zero, negative or not finite")

    best = None
    for exponent in np.arange(0.7, 1.6001, 0.005):
        matrix = np.column_stack((1 / power, f[inside] ** -exponent / power))
        (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(power.size), rcond=None)
        if white < 0 or flicker < 0:
            continue
        error = float(np.sum((matrix @ (white, flicker) - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, float(white), float(flicker), float(exponent))
    if best is None:
        raise MeasureError("no white and flicker parts fit the noise density")
    return best[1:]


def fresh_ramp(t, vso, en, vddl):
    """10-90% time of the first ramp after EN rises, with the same levels as the ramp rows.

    The initial value is vso at the EN rise and the final value the mean over
    the last 5% of the record.
    """
    release = crossing(t, en, vddl / 2, "rise")
    v_release = float(np.interp(release, t, vso))
    v_final = settled(t, vso, t[-1] - 0.05 * (t[-1] - release), t[-1])
    return {"release": release, "v_release": v_release, "v_final": v_final,
            "t1090": t1090(t, vso, release, v_release, v_final)}


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"transistor figure {transistors:g} is not positive")
    return 100 * abs(model - transistors) / transistors


def inductor_windows(t, il, vso, en, out, vddl, hold, done_share=0.95, v_empty=0.02, tolerance=1e-4,
                     guard=1e-6):
    """Judge the inductor current of every start and restart in a buck record.

    A window runs from the release of the ramp core, hold after an EN rise,
    to the handoff, where vso first passes done_share of its settled value
    (the rising trip of SS_DONE), or to guard before the next EN fall if that
    comes first, since the controller turns off with EN. The output must be
    below v_empty at each release. The current is
    monotonic in a window when it never falls more
    than tolerance (A) below its running maximum. Returns a dict with the
    windows, the worst dip, the peak current of the whole record and the
    highest output at a release.
    """
    t = np.asarray(t, dtype=float)
    il = np.asarray(il, dtype=float)
    vso = np.asarray(vso, dtype=float)
    en = np.asarray(en, dtype=float)
    out = np.asarray(out, dtype=float)
    threshold = vddl / 2
    rises = _edges(t, en, threshold, "rise")
    falls = _edges(t, en, threshold, "fall")
    if rises.size == 0:
        raise MeasureError("EN never rises in the buck record")
    v_final = settled(t, vso, t[-1] - 0.02 * (t[-1] - t[0]), t[-1])
    if en[-1] < threshold or v_final <= 0:
        raise MeasureError("the buck record does not end in a settled ramp")
    level = done_share * v_final

    windows = []
    for rise in rises:
        later = falls[falls > rise]
        stop = float(later[0]) - guard if later.size else float(t[-1])
        release = rise + hold
        if release >= stop:
            raise MeasureError(f"EN falls at {stop:g} s, before the release after its rise at {rise:g} s")
        try:
            handoff = crossing(t, vso, level, "rise", release)
        except MeasureError:
            handoff = math.inf
        end = min(stop, handoff)
        v_out = float(np.interp(release, t, out))
        if v_out > v_empty:
            raise MeasureError(f"the output is at {v_out * 1e3:.1f} mV at the release at {release:g} s, "
                               "so it was not discharged")
        inside = (t > release) & (t < end)
        values = np.concatenate(([np.interp(release, t, il)], il[inside], [np.interp(end, t, il)]))
        dips = np.maximum.accumulate(values) - values
        worst = int(np.argmax(dips))
        windows.append({"start": float(release), "end": float(end), "handoff": bool(handoff <= stop),
                        "dip": float(dips[worst]), "v_out": v_out,
                        "monotonic": int(dips[worst] <= tolerance)})
    return {"windows": windows,
            "monotonic": int(all(window["monotonic"] for window in windows)),
            "dip": max(window["dip"] for window in windows),
            "peak": float(il.max()),
            "v_out": max(window["v_out"] for window in windows)}


def _edges(t, v, level, edge):
    if edge == "rise":
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        found = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])
