#!/usr/bin/env python3
"""Build gm/ID sizing tables for the sg13_hv devices from ngspice DC sweeps."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", -40.0), "ff": ("mos_ff", 105.0)}
WIDTH_UM = 10.0
VDS = 1.0
INSTANCE = re.compile(r"^x\S+\s+(?:\S+\s+){4}(sg13_hv_[np]mos)\s.*?\bl=([0-9.]+)u", re.I)


def lengths_in_use(folder):
    found = {device: set() for device in DEVICES}
    for path in sorted(Path(folder).glob("*.spice")):
        for line in path.read_text().splitlines():
            match = INSTANCE.match(line)
            if match:
                found[match.group(1).lower()].add(float(match.group(2)))
    for device, lengths in found.items():
        if not lengths:
            sys.exit(f"gmid: no {device} found in {folder}")
    return {device: sorted(lengths) for device, lengths in found.items()}


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def deck(device, lengths, library, temp):
    sign = -1.0 if device.endswith("pmos") else 1.0
    lines = [f"gm/ID sweep {device}, {library}, {temp:g} C", f".lib cornerMOShv.lib {library}",
             f".temp {temp:g}", "vg g 0 0"]
    vectors = []

    # one device a length, each with its own drain source, all on the swept gate
    for index, length in enumerate(lengths):
        diffusion = WIDTH_UM * 0.34
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"x{index} d{index} g 0 0 {device} w={WIDTH_UM}u l={length}u "
                     f"as={diffusion:.3f}p ad={diffusion:.3f}p ps={2 * WIDTH_UM + 0.68:.2f}u "
                     f"pd={2 * WIDTH_UM + 0.68:.2f}u")
        model = f"@n.x{index}.n{device}"
        vectors += [f"abs(i(vd{index}))", f"{model}[gm]", f"{model}[gds]", f"{model}[cgg]"]

    saves = " ".join(f"@n.x{index}.n{device}[{name}]" for index in range(len(lengths))
                     for name in ("gm", "gds", "cgg"))
    lines += [".control", "set num_threads=1", f"save all {saves}",
              f"dc vg 0 {sign * 2.0} {sign * 0.005}", "wrdata sweep.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, lengths, library, temp, workdir):
    (workdir / "sweep.sp").write_text(deck(device, lengths, library, temp))
    data = workdir / "sweep.txt"
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not data.exists():
        sys.exit(f"gmid: ngspice failed for {device} at {library}\n"
                 f"{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # wrdata writes the sweep value before each vector
    rows = []
    columns = 8 * len(lengths)
    for line in data.read_text().splitlines():
        fields = [float(value) for value in line.split()]
        if len(fields) != columns:
            sys.exit(f"gmid: unparsed line for {device} at {library}: {line[:80]!r}")
        vgs = abs(fields[0])
        for index, length in enumerate(lengths):
            drain_current, gm, gds, cgg = (fields[8 * index + 1], fields[8 * index + 3],
                                           fields[8 * index + 5], abs(fields[8 * index + 7]))
            if drain_current <= 0 or gm <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs, 4),
                "id_per_w_a_um": drain_current / WIDTH_UM,
                "gm_id_per_v": gm / drain_current,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else 0.0,
            })
    rows.sort(key=lambda row: (row["l_um"], row["vgs_v"]))
    return rows


def table_arguments(tool, description, out, corners):
    """Command line of a sizing-table script: output folder, circuits folder and corners.

    Returns the arguments, the kit root and the corners asked for, each one checked."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=out)
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--corners", default=",".join(corners))
    args = parser.parse_args()
    chosen = args.corners.split(",")
    for corner in chosen:
        if corner not in corners:
            sys.exit(f"{tool}: unknown corner {corner!r}")
    return args, os.environ.get("PDK_ROOT", "/opt/pdk"), chosen


def main():
    args, pdk_root, corners = table_arguments("gmid", __doc__, "build/gmid", CORNERS)
    lengths = lengths_in_use(args.circuits)

    for corner in corners:
        library, temp = CORNERS[corner]
        folder = Path(args.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        for device in DEVICES:
            with tempfile.TemporaryDirectory() as tmp:
                workdir = Path(tmp)
                (workdir / ".spiceinit").write_text(spiceinit(pdk_root))
                rows = sweep(device, lengths[device], library, temp, workdir)
            if not rows:
                sys.exit(f"gmid: no rows for {device} at {corner}")
            path = folder / f"{device}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            listed = ", ".join(f"{length:g}" for length in lengths[device])
            print(f"{path}: {len(rows)} rows, L = {listed} um, W = {WIDTH_UM:g} um, "
                  f"|VDS| = {VDS:g} V, {corner}, {temp:g} C")


if __name__ == "__main__":
    main()
