"""Model bench: block runs give the Verilog-A model its parameters, then the model is held against the transistors and drives the averaged buck."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .rawfile import RawFileError, read

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "himslope.va"

# the reset hold of lvl, 13.2 to 13.5 us in the restart bench; it delays the ramp and leaves its 10-90% time alone
HOLD = 13.3e-6
RECORD_R0 = 1.6e-3
RECORD_R1 = 5.8e-3
CORE_R0 = 1.5e-3
CORE_R1 = 5.6e-3
POINTS = 16
BUFFER_POINTS = 8

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|error on line|fatal|unknown subckt"
                   r"|could not find|no such vector|doAnalyses", re.I)


class BenchError(Exception):
    """A simulation of the model bench that failed or gave no figure."""


def render(template, values):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"no value for @{name}@")
        return str(values[name])
    return PLACEHOLDER.sub(replace, template)


class Runner:
    def __init__(self, folder, header, netlist, osdi):
        self.folder = folder
        self.common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "OSDI": osdi}
        self.common["TOP"] = render((DECKS / "top.inc").read_text(), self.common).strip()

    def run(self, name, deck, expect=(), **values):
        text = render((DECKS / deck).read_text(), {**self.common, **values})
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        fatal = FATAL.search(log)
        if result.returncode != 0 or fatal:
            reason = fatal.group(0) if fatal else f"exit {result.returncode}"
            tail = " | ".join(log.strip().splitlines()[-3:])
            raise BenchError(f"{name}: ngspice failed ({reason}): {tail}")
        figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
        missing = [key for key in expect if key not in figures]
        if missing:
            raise BenchError(f"{name}: no figure {', '.join(missing)} (see {name}.log)")
        return figures


def model_card(parameters):
    lines = [".model hsmodel himslope_model"]
    for key, value in parameters.items():
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines)


def block_runs(runner, netlist):
    """Parameters of the model from the bias bank, the ramp core, the buffer and the settled circuit."""
    figures = {}
    bias = runner.run("bias", "bias.sp", ["ich_r0_na", "ich_r1_na", "headroom_v"])
    figures.update(bias)

    cards = model.array_cards(Path(netlist).read_text())
    array = runner.run("array", "array.sp", ["c_pf"], ARRAY="\n".join(cards))
    figures["c_pf"] = array["c_pf"]
    figures["array_units"] = len(cards)

    settled = runner.run("noise", "noise.sp", ["vso_v", "vso_int_v", "vso_floor_v"])
    figures.update(settled)
    spectrum = read(runner.folder / "noise.raw", ["onoise_spectrum"], axis="frequency")
    density = abs(spectrum["onoise_spectrum"])
    figures["vn_uvrms"] = measure.integrated_noise(spectrum.axis, density, 10.0, 100e3) * 1e6
    white, flicker, exponent = model.noise_fit(spectrum.axis, density)

    follower = runner.run("follower", "follower.sp", ["r1_kohm", "iref_na"], VINT=settled["vso_int_v"])
    figures.update(follower)
    sweep = read(runner.folder / "follower.raw", ["v(x)", "v(vso_int)"], axis="v(v-sweep)")
    xs, vs, top = model.follower_points(sweep["v(x)"], sweep["v(vso_int)"])
    if len(xs) != POINTS:
        raise BenchError(f"the follower curve has {len(xs)} points, the model takes {POINTS}")
    if abs(top / settled["vso_int_v"] - 1) > 0.005:
        raise BenchError(f"the follower settles at {top:.4f} V, the whole circuit at {settled['vso_int_v']:.4f} V")

    buffer = runner.run("buffer", "buffer.sp", ["f3db_hz", "trel_s", "vrel_v"])
    figures["buffer_f3db_mhz"] = buffer["f3db_hz"] / 1e6
    transfer = read(runner.folder / "buffer_dc.raw", ["v(inp)", "v(vso)"], axis="v(v-sweep)")
    bxs, bvs = model.buffer_points(transfer["v(inp)"], transfer["v(vso)"])
    if len(bxs) != BUFFER_POINTS:
        raise BenchError(f"the buffer curve has {len(bxs)} points, the model takes {BUFFER_POINTS}")
    figures["buffer_floor_mv"] = bvs[0] * 1e3
    figures["buffer_trel_us"] = buffer["trel_s"] * 1e6
    figures["buffer_vrel_mv"] = buffer["vrel_v"] * 1e3
    figures["buffer_offset_start_mv"] = (bvs[-1] - bxs[-1]) * 1e3

    fits = {}
    for name, ich, stop, step in (("r0", bias["ich_r0_na"], CORE_R0, "0.5u"),
                                  ("r1", bias["ich_r1_na"], CORE_R1, "2u")):
        raw = f"core_{name}.raw"
        runner.run(f"core_{name}", "core.sp", ICH=f"{ich}n", IREF=f"{follower['iref_na']}n",
                   TSTOP=f"{stop}", TMAX=step, RAW=raw)
        plot = read(runner.folder / raw, ["v(x)", "v(vso_int)"])
        fits[name] = model.ramp_fit(plot.axis, plot["v(x)"], plot["v(vso_int)"], ich * 1e-9, 20.05e-6, top)

    # one capacitance and one current that does not scale with ich give both ranges' slopes;
    # the current holds the leakage seen at 105 c, which weighs four times as much at range 1
    c = figures["c_pf"] * 1e-12
    ich_r0 = bias["ich_r0_na"] * 1e-9
    ich_r1 = bias["ich_r1_na"] * 1e-9
    slope_r0 = ich_r0 / fits["r0"]["ceff"]
    slope_r1 = ich_r1 / fits["r1"]["ceff"]
    ceff = (ich_r0 - ich_r1) / (slope_r0 - slope_r1)
    leak = slope_r0 * ceff - ich_r0
    figures["ratio"] = ceff / c
    figures["ileak_na"] = leak * 1e9
    figures["ratio_r0"] = fits["r0"]["ceff"] / c
    figures["ratio_r1"] = fits["r1"]["ceff"] / c
    figures["ich_ratio"] = bias["ich_r0_na"] / bias["ich_r1_na"]
    for name in fits:
        figures[f"xrest_{name}_v"] = fits[name]["xrest"]
        figures[f"xline_{name}_v"] = fits[name]["xline"]
    figures["vfinal_int_v"] = top
    figures["voffset_mv"] = (settled["vso_v"] - settled["vso_int_v"]) * 1e3
    figures["noise_white_nv"] = math.sqrt(white) * 1e9
    figures["noise_flicker_uv"] = math.sqrt(flicker) * 1e6
    figures["noise_exponent"] = exponent

    parameters = {
        "ich_r0": bias["ich_r0_na"] * 1e-9,
        "ich_r1": bias["ich_r1_na"] * 1e-9,
        "ratio": figures["ratio"],
        "ileak": leak,
        "c": c,
        # the line through the ramp, back at the release: x rests about 10 mV lower in reset,
        # and the switch's charge at the release settles within a few us
        "xrest_r0": fits["r0"]["xline"],
        "xrest_r1": fits["r1"]["xline"],
        "headroom": bias["headroom_v"],
        "thold": HOLD,
        "vfinal": top,
        "voffset": settled["vso_v"] - settled["vso_int_v"],
        "tbuf": 1 / (2 * math.pi * buffer["f3db_hz"]),
        "trel": buffer["trel_s"],
        "vrel": buffer["vrel_v"],
        "noise_white": white,
        "noise_flicker": flicker,
        "noise_exponent": exponent,
    }
    for index, (x, v) in enumerate(zip(xs, vs)):
        parameters[f"fx{index}"] = x
        parameters[f"fv{index}"] = v
    for index, (x, v) in enumerate(zip(bxs, bvs)):
        parameters[f"bx{index}"] = x
        parameters[f"bv{index}"] = v
    return parameters, figures


def ramp_time(runner, name, deck, vddl, level, stop, **values):
    raw = f"{name}.raw"
    runner.run(name, deck, RANGE=level, TSTOP=f"{stop}", TMAX="2u", RAW=raw, **values)
    plot = read(runner.folder / raw, ["v(vso)", "v(en)"])
    return model.fresh_ramp(plot.axis, plot["v(vso)"], plot["v(en)"], vddl)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m himslope.model_bench",
                                     description="Run the model bench in $SIGNOFF_DIR and print its figures.")
    parser.add_argument("--model-only", action="store_true",
                        help="skip the transistor ramps (the grid)")
    args = parser.parse_args(argv)

    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDL")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
        netlist = os.environ["SIGNOFF_NETLIST"]

        osdi = folder / "himslope.osdi"
        compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
        if compiled.returncode != 0 or not osdi.exists():
            raise BenchError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")

        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], netlist, osdi)
        parameters, figures = block_runs(runner, netlist)
        card = model_card(parameters)
        (folder / "model_card.sp").write_text(card + "\n")

        ramps = {}
        for name, level, stop in (("r0", "0", RECORD_R0), ("r1", "{vddl}", RECORD_R1)):
            ramps[name] = ramp_time(runner, f"model_{name}", "model_ramp.sp", vddl, level, stop, MODEL=card)
            figures[f"model_t1090_{name}_ms"] = ramps[name]["t1090"] * 1e3
            if not args.model_only:
                transistors = ramp_time(runner, f"ramp_{name}", "ramp.sp", vddl, level, stop)
                figures[f"t1090_{name}_ms"] = transistors["t1090"] * 1e3
                figures[f"err_{name}_pct"] = model.error_pct(ramps[name]["t1090"], transistors["t1090"])

        noise = runner.run("model_noise", "model_noise.sp", ["model_vso_v"], MODEL=card)
        spectrum = read(folder / "model_noise.raw", ["onoise_spectrum"], axis="frequency")
        figures["vn_model_uvrms"] = measure.integrated_noise(
            spectrum.axis, abs(spectrum["onoise_spectrum"]), 10.0, 100e3) * 1e6
        figures["model_vso_v"] = noise["model_vso_v"]

        loop = runner.run("buck_loop", "buck_loop.sp", ["buck_fc_hz", "buck_pm_deg"])
        figures["buck_fc_khz"] = loop["buck_fc_hz"] / 1e3
        figures["buck_pm_deg"] = loop["buck_pm_deg"]
        runner.run("buck", "buck.sp", MODEL=card, HOLD=HOLD)
        plot = read(folder / "buck.raw", ["v(vso)", "v(en)", "v(range)", "v(out)", "v(il)"])
        buck = model.inductor_windows(plot.axis, plot["v(il)"], plot["v(vso)"], plot["v(en)"],
                                      plot["v(out)"], vddl, HOLD)
        for number, window in enumerate(buck["windows"], start=1):
            if not window["monotonic"]:
                print(f"note: start {number} at {window['start'] * 1e3:.3f} ms: the inductor current "
                      f"falls {window['dip'] * 1e3:.2f} mA before the handoff", file=sys.stderr)
        figures["il_monotonic"] = buck["monotonic"]
        figures["il_dip_ma"] = buck["dip"] * 1e3
        for name, slow in (("r0", False), ("r1", True)):
            dips = [window["dip"] for window in buck["windows"]
                    if (np.interp(window["start"], plot.axis, plot["v(range)"]) > vddl / 2) == slow]
            if not dips:
                raise BenchError(f"the buck record holds no start at {name}")
            figures[f"il_dip_{name}_ma"] = max(dips) * 1e3
        figures["il_peak_a"] = buck["peak"]
        figures["starts"] = len(buck["windows"])
        figures["vout_release_mv"] = buck["v_out"] * 1e3
    except (BenchError, RawFileError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"error: model bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
