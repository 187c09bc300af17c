#!/usr/bin/env python3
"""Build delay and output-slew tables against load for the logic cells of lvl and cmp."""

import csv
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
from gmid import spiceinit, table_arguments  # noqa: E402

CORNERS = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "temp": 27.0, "vdd": 3.3, "vddl": 1.2},
    "ss": {"mos": "mos_ss", "cap": "cap_wcs", "temp": -40.0, "vdd": 3.0, "vddl": 1.08},
    "ff": {"mos": "mos_ff", "cap": "cap_bcs", "temp": 105.0, "vdd": 3.6, "vddl": 1.32},
}
LOADS_FF = [2, 5, 10, 20, 50, 100, 200]
EDGE_NS = 1.0
RISE_AT_NS = 10.0
HALF_PERIOD_NS = 200.0
MAX_STEP_NS = 0.02

# instance names in the block's file, input and output nets with their supplies, other inputs tied
CELLS = {
    "en_inverter": ("lvl", ["xien_n", "xien_p"], ("en", "vddl"), ("enl_b", "vddl"), {}),
    "en_shifter": ("lvl", ["xien_n", "xien_p", "xen_n1", "xen_n2", "xen_p1", "xen_p2", "xen_k1",
                           "xen_k2", "xen_cb", "xen_ci"], ("en", "vddl"), ("en_hi", "vdd"), {}),
    "range_shifter": ("lvl", ["xirg_n", "xirg_p", "xrg_n1", "xrg_n2", "xrg_p1", "xrg_p2", "xrg_o1",
                              "xrg_o2", "xrg_o3", "xrg_o4"], ("range", "vddl"), ("range_h", "vdd"), {}),
    "range_inverter": ("lvl", ["xrg_o3", "xrg_o4"], ("range_b", "vdd"), ("range_h", "vdd"), {}),
    "rst_inverter": ("lvl", ["xrb_n", "xrb_p"], ("rst", "vdd"), ("rst_b", "vdd"), {}),
    "hold_inverter": ("sup", ["xvp_n", "xvp_p"], ("vdd_sense", "vddl"), ("hold", "vddl"), {}),
    "done_gate": ("lvl", ["xdg_n1", "xdg_n2", "xdg_p1", "xdg_p2"], ("done_h", "vdd"),
                  ("done_hb", "vdd"), {"rst_b": "vdd"}),
    "done_shifter": ("lvl", ["xdn_n1", "xdn_n2", "xdn_p1", "xdn_p2", "xdo_n1", "xdo_p1", "xdo_n2",
                             "xdo_p2"], ("done_hb", "vdd"), ("done", "vddl"), {"hold": "vss"}),
    "ready_shifter": ("lvl", ["xrd_n1", "xrd_n2", "xrd_p1", "xrd_p2", "xro_n1", "xro_p1", "xro_n2",
                              "xro_p2"], ("rst", "vdd"), ("ready", "vddl"), {"hold": "vss"}),
    "cmp_inverter1": ("cmp", ["xi1n", "xi1p"], ("n2", "vdd"), ("n3", "vdd"), {}),
    "cmp_inverter2": ("cmp", ["xi2n", "xi2p"], ("n3", "vdd"), ("out", "vdd"), {}),
}


def instance_lines(circuits, block, names):
    text = (Path(circuits) / f"{block}.spice").read_text()
    lines = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            lines[fields[0]] = line
    missing = [name for name in names if name not in lines]
    if missing:
        sys.exit(f"delay: {', '.join(missing)} not in circuits/{block}.spice")
    return [lines[name] for name in names]


def deck(name, lines, corner):
    _, _, (source, source_supply), (target, _), tied = CELLS[name]
    settings = CORNERS[corner]
    swing = settings[source_supply]
    fall_at = RISE_AT_NS + HALF_PERIOD_NS
    ports = ["input", "output"] + list(tied) + ["vdd", "vddl", "vss"]
    text = [f"delay table {name}, {corner}",
            f".lib cornerMOShv.lib {settings['mos']}",
            f".lib cornerCAP.lib {settings['cap']}",
            f".temp {settings['temp']:g}",
            f".subckt cell {' '.join(ports)}",
            *[rename(line, source, target) for line in lines],
            ".ends cell",
            f"vdd vdd 0 {settings['vdd']}", f"vddl vddl 0 {settings['vddl']}", "vss vss 0 0",
            f"vin in 0 pwl(0 0 {RISE_AT_NS}n 0 {RISE_AT_NS + EDGE_NS}n {swing} "
            f"{fall_at}n {swing} {fall_at + EDGE_NS}n 0)"]

    # one copy of the cell for each load, all on the same input
    for index, load in enumerate(LOADS_FF):
        nodes = ["in", f"out{index}"] + [{"vdd": "vdd", "vddl": "vddl", "vss": "vss"}[level]
                                         for level in tied.values()] + ["vdd", "vddl", "vss"]
        text.append(f"x{index} {' '.join(nodes)} cell")
        text.append(f"cl{index} out{index} 0 {load}f")

    outputs = " ".join(f"v(out{index})" for index in range(len(LOADS_FF)))
    text += [".control", "set num_threads=1",
             f"tran 0.01n {fall_at + HALF_PERIOD_NS}n 0 {MAX_STEP_NS}n",
             f"wrdata waves.txt v(in) {outputs}", ".endc", ".end"]
    return "\n".join(text) + "\n"


def rename(line, source, target):
    fields = line.split()
    fields = [("input" if field == source else "output" if field == target else field)
              for field in fields]
    return " ".join(fields)


def crossing(time, wave, level, start, direction):
    after = np.nonzero(time >= start)[0]
    if len(after) < 2:
        return None
    first = after[0]
    above = wave[first:] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for change in changes:
        index = first + change
        if (wave[index + 1] > wave[index]) == (direction > 0):
            fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    return None


def measure(name, corner, workdir):
    _, _, (_, source_supply), (_, target_supply), _ = CELLS[name]
    settings = CORNERS[corner]
    data = np.loadtxt(workdir / "waves.txt")
    time = data[:, 0]
    wave_in = data[:, 1]
    swing_in = settings[source_supply]
    swing_out = settings[target_supply]
    rows = []
    for edge, start in (("rise", RISE_AT_NS * 1e-9), ("fall", (RISE_AT_NS + HALF_PERIOD_NS) * 1e-9)):
        direction_in = 1 if edge == "rise" else -1
        t_in = crossing(time, wave_in, 0.5 * swing_in, start, direction_in)
        for index, load in enumerate(LOADS_FF):
            wave = data[:, 2 * index + 3]
            before = np.interp(start, time, wave)
            direction = -1 if before > 0.5 * swing_out else 1
            t_mid = crossing(time, wave, 0.5 * swing_out, start, direction)
            t_low = crossing(time, wave, (0.2 if direction > 0 else 0.8) * swing_out, start, direction)
            t_high = crossing(time, wave, (0.8 if direction > 0 else 0.2) * swing_out, start, direction)
            if None in (t_in, t_mid, t_low, t_high):
                sys.exit(f"delay: {name} at {corner}, {load} fF: the output does not switch on the "
                         f"{edge} of the input")
            rows.append({"cell": name, "corner": corner, "vdd_v": settings["vdd"],
                         "vddl_v": settings["vddl"], "temp_c": settings["temp"],
                         "input_edge": edge, "output_edge": "rise" if direction > 0 else "fall",
                         "load_ff": load, "delay_ns": round((t_mid - t_in) * 1e9, 4),
                         "slew_2080_ns": round((t_high - t_low) * 1e9, 4)})
    return rows


def simulate(name, lines, corner, pdk_root):
    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(tmp)
        (workdir / ".spiceinit").write_text(spiceinit(pdk_root))
        (workdir / "cell.sp").write_text(deck(name, lines, corner))
        result = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=workdir,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not (workdir / "waves.txt").exists():
            raise SystemExit(f"delay: ngspice failed for {name} at {corner}\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return measure(name, corner, workdir)


def main():
    args, pdk_root, corners = table_arguments("delay", __doc__, "build/delay", CORNERS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for corner in corners:
        # two ngspice runs at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(simulate, name, instance_lines(args.circuits, block, names), corner,
                                pdk_root) for name, (block, names, *_rest) in CELLS.items()]
            rows = [row for job in jobs for row in job.result()]
        path = out / f"{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        settings = CORNERS[corner]
        print(f"{path}: {len(rows)} rows, {len(CELLS)} cells, {corner}, {settings['temp']:g} C, "
              f"VDD {settings['vdd']} V, VDDL {settings['vddl']} V, input edge {EDGE_NS:g} ns")


if __name__ == "__main__":
    main()
