#!/usr/bin/env python3
"""Build gm/ID sizing tables for the sg13_hv devices from ngspice DC sweeps."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = [0.45, 1.0, 2.0, 4.0, 8.0]
WIDTH_UM = 10.0
VDS = 1.0

DECK = """gm/ID sweep {device} l={length}u
.lib cornerMOShv.lib mos_tt
.temp {temp}
vd d 0 {vds}
vg g 0 0
x1 d g 0 0 {device} w={width}u l={length}u
.control
set num_threads=1
save all @n.x1.n{device}[gm] @n.x1.n{device}[gds] @n.x1.n{device}[cgg]
dc vg 0 {vmax} {step}
let id = abs(i(vd))
let gm = @n.x1.n{device}[gm]
let gds = @n.x1.n{device}[gds]
let cgg = @n.x1.n{device}[cgg]
wrdata {out} id gm gds cgg
.endc
.end
"""


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def sweep(device, length, temp, workdir):
    sign = -1.0 if device.endswith("pmos") else 1.0
    deck = DECK.format(device=device, length=length, width=WIDTH_UM, temp=temp,
                       vds=sign * VDS, vmax=sign * 2.0, step=sign * 0.005, out="sweep.txt")
    (workdir / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    data = workdir / "sweep.txt"
    if result.returncode != 0 or not data.exists():
        sys.exit(f"gmid: ngspice failed for {device} l={length}u\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for line in data.read_text().splitlines():
        fields = [float(value) for value in line.split()]
        if len(fields) != 8:
            sys.exit(f"gmid: unparsed line in {device} l={length}u: {line!r}")
        vgs, drain_current, gm, gds, cgg = abs(fields[0]), fields[1], fields[3], fields[5], abs(fields[7])
        if drain_current <= 0 or gm <= 0:
            continue
        rows.append({
            "l_um": length,
            "vgs_v": round(vgs, 4),
            "id_per_w_a_um": drain_current / WIDTH_UM,
            "gm_id_per_v": gm / drain_current,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_hz": gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0,
        })
    data.unlink()
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        rows = []
        with tempfile.TemporaryDirectory() as tmp:
            workdir = Path(tmp)
            (workdir / ".spiceinit").write_text(spiceinit(pdk_root))
            for length in LENGTHS_UM:
                rows += sweep(device, length, args.temp, workdir)
        if not rows:
            sys.exit(f"gmid: no rows for {device}")
        path = out / f"{device}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"{path}: {len(rows)} rows, W = {WIDTH_UM} um, |VDS| = {VDS} V, tt, {args.temp:g} C")


if __name__ == "__main__":
    main()
