#!/usr/bin/env python3
"""Replay the transistors' start of a model bench run into the averaged buck.

The whole circuit's ramp deck of a model bench folder is rerun to STOP with
VSO_INT, X and RST saved, and its VSO drives the buck's reference with the
controller enabled at the release (RST falling). --floorless drives it with
VSO_INT plus the settled buffer offset instead, clipped at 0, which is what a
buffer without a floor would give.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from himslope.rawfile import read  # noqa: E402

SIGNALS = ["v(vso)", "v(xdut.vso_int)", "v(xdut.x)", "v(xdut.rst)"]


def run(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "simulation(s) aborted" in result.stdout + result.stderr:
        sys.exit(f"error: {folder / deck} failed, see its log")
    (folder / (deck + ".log")).write_text(result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="model bench folder, for example build/f_tt/spec/model/tt")
    parser.add_argument("--deck", default="ramp_r1", help="ramp_r0 or ramp_r1")
    parser.add_argument("--stop", type=float, default=0.6e-3)
    parser.add_argument("--floorless", action="store_true")
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    work = folder / f"replay_{args.deck}"
    work.mkdir(exist_ok=True)

    # the kit's own init file loads the psp and r3_cmc models
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (work / ".spiceinit").write_text(init.read_text())
    os.environ["PDK"] = "ihp-sg13g2"

    text = (folder / f"{args.deck}.sp").read_text()
    text = re.sub(r"^save .*$", "save " + " ".join(SIGNALS), text, flags=re.M)
    text = re.sub(r"^tran .*$", f"tran 0.2u {args.stop} 0 0.2u", text, flags=re.M)
    text = re.sub(r"^let x = .*\n", "", text, flags=re.M)
    text = re.sub(r"^write .*$", "write start.raw " + " ".join(SIGNALS), text, flags=re.M)
    (work / "start.sp").write_text(text)
    run(work, "start.sp")

    start = read(work / "start.raw", SIGNALS)
    t = start.axis
    rst = start["v(xdut.rst)"]
    falls = np.flatnonzero((rst[:-1] > rst.max() / 2) & (rst[1:] <= rst.max() / 2))
    release = float(t[falls[-1]])

    grid = np.linspace(0, args.stop, 5001)
    vso = np.interp(grid, t, start["v(vso)"])
    if args.floorless:
        inner = np.interp(grid, t, start["v(xdut.vso_int)"])
        reference = np.maximum(inner + vso[-1] - inner[-1], 0)
    else:
        reference = vso

    points = "\n".join(f"+ {a:.9g} {b:.9g}" for a, b in zip(grid, reference))
    (work / "buck.sp").write_text(f"""replay of the transistors' start into the averaged buck
.include {ROOT}/benches/model/buck.inc
vref ref 0 pwl(
{points} )
venb enb 0 pwl(0 0 {release:.9g} 0 {release + 10e-9:.9g} 1)
xbuck ref enb out out il buck
.control
set num_threads=1
tran 0.2u {args.stop} 0 0.2u
write buck.raw v(ref) v(il)
.endc
.end
""")
    run(work, "buck.sp")

    buck = read(work / "buck.raw", ["v(ref)", "v(il)"])
    after = buck.axis > release
    current = buck["v(il)"][after]
    dips = np.maximum.accumulate(current) - current
    worst = int(np.argmax(dips))
    print(f"release_us = {release * 1e6:.6g}")
    print(f"ref_release_mv = {np.interp(release, buck.axis, buck['v(ref)']) * 1e3:.6g}")
    print(f"dip_ma = {dips[worst] * 1e3:.6g}")
    print(f"dip_after_us = {(buck.axis[after][worst] - release) * 1e6:.6g}")


if __name__ == "__main__":
    main()
