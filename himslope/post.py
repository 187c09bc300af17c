"""Figures from the raw files of a testbench run, printed as name = number lines."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import measure
from .rawfile import RawFileError, read


class PostError(Exception):
    """A run folder or setting that the figures cannot be taken from."""


def _number(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise PostError(f"non-finite figure {value}")
    return f"{value:.6g}"


def _vddl(args):
    if args.vddl is not None:
        return args.vddl
    text = os.environ.get("SIGNOFF_VDDL")
    if text is None:
        raise PostError("the logic supply is unknown: set SIGNOFF_VDDL or give --vddl")
    try:
        return float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDDL is not a number: {text!r}") from None


def _note(text):
    print(f"note: {text}", file=sys.stderr)


def _release_delays(plot, vddl):
    # benches through the sequencer record its ramp_en, which rises two clocks after EN
    ramp_en = plot.get("v(ramp_en)")
    if ramp_en is None:
        return []
    delays = measure.release_delays(plot.axis, plot["v(en)"], ramp_en, vddl)
    return [("release_us", delay * 1e6) for delay in delays]


def ramp(folder, args):
    vddl = _vddl(args)
    plot = read(folder / "ramp.raw", ["v(vso)", "v(ss_done)", "v(en)"], optional=["v(ramp_en)"])
    ramps = measure.ramp_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(en)"], vddl)

    figures = []
    for number, record in enumerate(ramps, start=1):
        figures.append(("t1090_ms", record["t1090"] * 1e3))
        figures.append(("overshoot_mv", record["overshoot"] * 1e3))
        figures.append(("slope_early", record["slope_early"]))
        if not record["works"]:
            _note(f"ramp {number} fails: {record['reason']}")
    figures.append(("works", int(all(record["works"] for record in ramps))))
    figures.append(("ramps", len(ramps)))
    return figures + _release_delays(plot, vddl)


def range_change(folder, args):
    vddl = _vddl(args)
    plot = read(folder / "ramp.raw", ["v(vso)", "v(ss_done)", "v(en)"], optional=["v(ramp_en)"])
    ramps = measure.ramp_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(en)"], vddl)
    if len(ramps) != 2:
        raise PostError(f"ramp.raw holds {len(ramps)} ramps, the bench makes 2")
    for number, record in enumerate(ramps, start=1):
        if not record["works"]:
            _note(f"ramp {number} fails: {record['reason']}")
    return [("t1090_first_ms", ramps[0]["t1090"] * 1e3),
            ("t1090_second_ms", ramps[1]["t1090"] * 1e3),
            ("fall_mv", max(record["fall"] for record in ramps) * 1e3),
            ("overshoot_mv", max(record["overshoot"] for record in ramps) * 1e3),
            ("works", int(all(record["works"] for record in ramps)))] + _release_delays(plot, vddl)


def dip(folder, args):
    vddl = _vddl(args)
    names = ["v(vso)", "v(ss_done)", "v(vdd)", "v(ready)", "v(en)", "v(ramp_en)", args.run]
    plot = read(folder / "dip.raw", names)
    result = measure.dip_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(vdd)"],
                                 plot[args.run.lower()], vddl)
    figures = [("vso_step_mv", result["vso_step"] * 1e3),
               ("done_cleared", result["done_cleared"]),
               ("early_done", result["early_done"]),
               ("done_after", result["done_after"]),
               ("t1090_ms", result["t1090"] * 1e3)]

    # SS_DONE that never falls has no clear time, and its row must then fail for want of a figure
    try:
        delay = measure.clear_delay(plot.axis, plot["v(ready)"], plot["v(ss_done)"], vddl, result["start"])
    except measure.MeasureError as error:
        _note(f"done_clear_ns is not printed: {error}")
    else:
        figures.append(("done_clear_ns", delay * 1e9))
    return figures + _release_delays(plot, vddl)


def start(folder, args):
    vddl = _vddl(args)
    plot = read(folder / "start.raw", ["v(vso)", "v(ss_done)", "v(en)", "v(rst)", "v(vso_int)"])
    ramps = measure.ramp_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(en)"], vddl)
    if len(ramps) != 1:
        raise PostError(f"start.raw holds {len(ramps)} ramps, a fresh start holds exactly one")
    record = ramps[0]
    if not record["works"]:
        _note(f"the ramp fails: {record['reason']}")

    release, rise = measure.release_rise(plot.axis, plot["v(vso_int)"], plot["v(rst)"], record["release"])
    # the buffer holds vso on its floor for about 20 us after the release, so a step of vso_int
    # reaches vso later, as the buffer's loop catches up
    vso_rise = measure.window_rise(plot.axis, plot["v(vso)"], release, release + 100e-6, 5e-6)
    return [("t1090_ms", record["t1090"] * 1e3),
            ("int_rise_5us_mv", rise * 1e3),
            ("vso_rise_5us_mv", vso_rise * 1e3),
            ("slope_early", record["slope_early"]),
            ("works", record["works"])]


def restart(folder, args):
    vddl = _vddl(args)
    plot = read(folder / "restart.raw", ["v(vso)", "v(ss_done)", "v(rst)"])
    result = measure.restart_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(rst)"], vddl)
    if args.releases is not None and result["segments"] != args.releases:
        raise PostError(f"the record holds {result['segments']} releases of the ramp core, "
                        f"the bench makes {args.releases}")
    return [("slope_early", result["slope_early"]),
            ("overshoot_mv", result["overshoot"] * 1e3),
            ("done_errors", result["done_errors"]),
            ("vso_release_mv", result["v_release"] * 1e3),
            ("releases", result["segments"])]


def disable(folder, args):
    vddl = _vddl(args)
    plot = read(folder / "disable.raw", ["v(vso)", "v(en)"], optional=["v(y)"])
    vy = plot.get("v(y)")
    if vy is None:
        _note("disable.raw holds no v(y), so vy_min_mv is not printed")
    result = measure.disable_figures(plot.axis, plot["v(vso)"], plot["v(en)"], vddl, vy)

    figures = [("t_off_us", result["t_off"] * 1e6)]
    if result["vy_min"] is not None:
        figures.append(("vy_min_mv", result["vy_min"] * 1e3))
    return figures


def noise(folder, args):
    plot = read(folder / "noise.raw", ["onoise_spectrum"], axis="frequency")
    total = measure.integrated_noise(plot.axis, plot["onoise_spectrum"], 10.0, 100e3)
    return [("vn_uvrms", total * 1e6)]


def loop(folder, args):
    if not args.name:
        raise PostError("kind loop needs --name NAME for NAME.raw")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", args.name) or args.name.startswith("."):
        raise PostError(f"invalid raw file name {args.name!r}")
    plot = read(folder / f"{args.name}.raw", ["tloop"], axis="frequency")
    if plot["tloop"].dtype.kind != "c":
        raise PostError(f"{args.name}.raw: tloop is not complex, write it from an AC analysis")
    pm, ugf, gain = measure.phase_margin(plot.axis, plot["tloop"])
    return [("pm_deg", pm), ("ugf_hz", ugf), ("gain_db", gain)]


def powerup(folder, args):
    vddl = _vddl(args)
    names = ["v(vso)", "v(ss_done)", "v(vdd)", "v(en)", args.run]
    plot = read(folder / "powerup.raw", names)
    result = measure.powerup_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(vdd)"],
                                     plot[args.run.lower()], plot["v(en)"], vddl)
    return [("vso_step_mv", result["vso_peak_before_release"] * 1e3),
            ("early_done", result["early_done"])]


def supervisor(folder, args):
    plot = read(folder / "sup_dc.raw", ["v(vdd)", "v(vok)", "v(vok_nb)", "i(vdds)"])
    result = measure.supervisor_thresholds(plot.axis, plot["v(vdd)"], plot["v(vok)"])
    unbiased = measure.count_rises(plot.axis, plot["v(vdd)"], plot["v(vok_nb)"])
    top = plot["v(vdd)"] >= plot["v(vdd)"].max() - 1e-3
    if top.sum() < 2:
        raise PostError("sup_dc.raw holds no settled top of the sweep to take the current from")
    return [("rise_v", result["rise"]),
            ("fall_v", result["fall"]),
            ("hyst_mv", result["hysteresis"] * 1e3),
            ("edges_up", result["edges_up"]),
            ("edges_down", result["edges_down"]),
            ("ok_unbiased", unbiased),
            ("idd_ua", float(plot["i(vdds)"][top].mean()) * 1e6)]


def sag(folder, args):
    plot = read(folder / "sag.raw", ["v(vdd)", "v(vso_core)", "v(xdut.vok)"])
    result = measure.sag_figures(plot.axis, plot["v(vdd)"], plot["v(vso_core)"], plot["v(xdut.vok)"])
    return [("vdd_1pct_v", result["level"]),
            ("trip_v", result["trip"]),
            ("margin_mv", result["margin"] * 1e3),
            ("vso_trip_mv", result["deviation"] * 1e3)]


def brownout(folder, args):
    vddl = _vddl(args)
    names = ["v(vso)", "v(ss_done)", "v(vdd)", "v(rst)", "v(x)", "v(y)"]
    plot = read(folder / "brownout.raw", names)
    result = measure.brownout_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(vdd)"],
                                      plot["v(rst)"], vddl, plot["v(x)"], plot["v(y)"])
    return [("overshoot_mv", result["overshoot"] * 1e3),
            ("slope_early", result["slope_early"]),
            ("done_low_us", result["done_low"] * 1e6),
            ("done_errors", result["done_errors"]),
            ("resets", result["releases"] - 1),
            ("vso_release_mv", result["v_release"] * 1e3),
            ("plates_release_mv", result["plates"] * 1e3)]


def line_step(folder, args):
    vddl = _vddl(args)
    plot = read(folder / "line_step.raw", ["v(vdd)", "v(vso)", "v(ready)"])
    result = measure.line_step_figures(plot.axis, plot["v(vdd)"], plot["v(vso)"], plot["v(ready)"], vddl)
    return [("excursion_mv", result["excursion"] * 1e3),
            ("fall_mv", result["down"] * 1e3),
            ("rise_mv", result["up"] * 1e3),
            ("shift_mv", result["shift"] * 1e3),
            ("ready_min_v", result["ready_min"])]


def line_step_ramp(folder, args):
    vddl = _vddl(args)
    names = ["v(vso)", "v(ss_done)", "v(en)", "v(vdd)", "v(ready)"]
    plot = read(folder / "line_step_ramp.raw", names)
    record = measure.line_step_ramp_figures(plot.axis, plot["v(vso)"], plot["v(ss_done)"], plot["v(en)"],
                                            plot["v(vdd)"], plot["v(ready)"], vddl)
    if not record["works"]:
        _note(f"the ramp fails: {record['reason']}")
    return [("fall_mv", record["fall"] * 1e3),
            ("overshoot_mv", record["overshoot"] * 1e3),
            ("t1090_ms", record["t1090"] * 1e3),
            ("works", record["works"]),
            ("ready_min_v", record["ready_min"])]


KINDS = {"ramp": ramp, "start": start, "restart": restart, "disable": disable, "noise": noise, "loop": loop,
         "powerup": powerup, "range": range_change, "dip": dip, "supervisor": supervisor, "sag": sag,
         "brownout": brownout, "line_step": line_step, "line_step_ramp": line_step_ramp}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m himslope.post",
                                     description="Print the figures of a testbench run.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vddl", type=float, help="logic supply in volts (default: $SIGNOFF_VDDL)")
    parser.add_argument("--name", help="raw file name without .raw, for kind loop")
    parser.add_argument("--run", default="v(run)",
                        help="vector that rises when the ramp core is released, for kinds powerup and dip")
    parser.add_argument("--releases", type=int,
                        help="releases of the ramp core that the record must hold, for kind restart")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(folder)
        if not folder.is_dir():
            raise PostError(f"run folder {folder} does not exist")
        lines = [f"{name} = {_number(value)}" for name, value in KINDS[args.kind](folder, args)]
    except (PostError, RawFileError, measure.MeasureError) as error:
        print(f"error: {args.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
