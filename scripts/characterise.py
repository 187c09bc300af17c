#!/usr/bin/env python3
"""Noise and supply rejection of the settled output, broken down by device and by block.

Runs the noise_contrib, psrr, psrr_paths, vti_loop and buf_loop benches through
`signoff sim benches/characterise.toml`, then writes the datasheet's tables to
build/characterise/tables.md and its noise, supply-rejection and loop-gain plots to doc/.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from himslope import measure  # noqa: E402
from himslope.rawfile import read  # noqa: E402

BAND = (10.0, 100e3)
PATH_HZ = (100e3, 500e3)
PSRR_HZ = (1e3, 10e3, 100e3, 500e3, 1e6, 10e6)
# psrr.sp prints these, and the figures read from its sweep must agree with them
PRINTED = {100e3: "psrr_db", 500e3: "psrr_500k_db"}
SPECTRA = {
    "onoise_n.xdut.xvti.xma.nsg13_hv_pmos": "vti xma (reference mirror)",
    "onoise_n.xdut.xvti.xmb1.nsg13_hv_pmos": "vti xmb1 (copy into R1)",
    "onoise_n.xdut.xvti.xmi1.nsg13_hv_pmos": "vti xmi1 (input pair)",
    "onoise_n.xdut.xbuf.xm1.nsg13_hv_pmos": "buf xm1 (input pair)",
}
SOURCE_SUFFIX = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|"
                           r"rsource|rwell)$")


def split_top(source, target):
    """Copy the analog top with one supply pin for each block instance."""
    lines = Path(source).read_text().splitlines()
    header = next((line for line in lines if line.lower().startswith(".subckt himslope ")), None)
    if header is None:
        sys.exit(f"characterise: no .subckt himslope in {source}")
    blocks, body = [], []
    for line in lines[lines.index(header) + 1:]:
        if line.lower().startswith(".ends"):
            break
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] != "cparasitic" and "vdd" in fields[1:-1]:
            name = fields[0].lower()
            blocks.append(name)
            fields = [fields[0]] + [f"vdd_{name}" if node == "vdd" else node for node in fields[1:-1]] + [fields[-1]]
            line = " ".join(fields)
        body.append(line)
    if not blocks:
        sys.exit(f"characterise: no block instance on vdd in {source}")
    ports = header.split()[2:]
    text = [".subckt himslope_split " + " ".join(ports + [f"vdd_{block}" for block in blocks])]
    text += body + [".ends himslope_split"]
    Path(target).write_text("\n".join(text) + "\n")
    return ports, blocks


def psrr_deck(ports, blocks, split_file, deck):
    """Deck that drives each block's supply alone with 1 V of ac and prints the gain to VSO."""
    supplies = "\n".join(f"vsup_{block} sup_{block} 0 dc {{vdd}} ac 0" for block in blocks)
    nodes = {"vref": "vref", "ibias": "ibias", "en": "en", "range": "range", "vso": "vso",
             "done": "done", "ready": "ready", "vddl": "vddl", "vdd": "vdd", "vss": "0"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        sys.exit(f"characterise: unknown top pins {missing}")
    instance = "xdut " + " ".join(nodes[port] for port in ports) + " " + \
        " ".join(f"sup_{block}" for block in blocks) + " himslope_split"
    runs = []
    for block in blocks:
        lines = [f"alter @vsup_{block}[acmag] = 1", "ac dec 10 10 10meg"]
        for frequency in PATH_HZ:
            key = f"{block}_{frequency / 1e3:g}k"
            lines += [f"meas ac re_{key} find vr(vso) at={frequency:g}",
                      f"meas ac im_{key} find vi(vso) at={frequency:g}",
                      f"echo \"vso_re_{key} = $&re_{key}\"",
                      f"echo \"vso_im_{key} = $&im_{key}\""]
        lines.append(f"alter @vsup_{block}[acmag] = 0")
        runs.append("\n".join(lines))
    Path(deck).write_text(f"""himslope supply rejection after the ramp, one block's supply at a time
.include benches/ea_load.inc
.include benches/fixture.inc
.include {split_file}

vdd vdd 0 {{vdd}}
{supplies}
vbench vbench 0 {{vdd}}
vddl vddl 0 {{vddl}}
vref0 vref0 0 0.6
ven en0 0 {{vddl}}
ren en0 en 1k
vrange range0 0 0
rrange range0 range 1k

xfix vref0 vref ibias vso done ready en range vbench 0 fixture
{instance}

.control
set num_threads=1
op
if v(xdut.x) < 1.8
  echo "psrr_paths: x is not at the top of its range, so this is no settled state"
  quit 1
end
{chr(10).join(runs)}
.endc
.end
""")


def figures(log):
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def commit():
    """Short commit of the working tree, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        sys.exit("characterise: no git commit to name the run by")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def frequency_label(frequency):
    if frequency >= 1e6:
        return f"{frequency / 1e6:g} MHz"
    return f"{frequency / 1e3:g} kHz"


def rejection_curve(folder):
    """Frequency and rejection in dB of one psrr run, checked against the figures that run printed."""
    plot = read(folder / "psrr.raw", ["v(vso)"], axis="frequency")
    frequency = np.asarray(plot.axis.real, dtype=float)
    gain = np.abs(np.asarray(plot["v(vso)"]))
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        sys.exit(f"characterise: {folder / 'psrr.raw'} holds a zero or non-finite gain")
    if frequency[0] > PSRR_HZ[0] * 1.001 or frequency[-1] < PSRR_HZ[-1] * 0.999:
        sys.exit(f"characterise: {folder / 'psrr.raw'} runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    rejection = -20 * np.log10(gain)
    printed = figures(folder / "run.log")
    for at, name in PRINTED.items():
        if name not in printed:
            sys.exit(f"characterise: {folder / 'run.log'} holds no {name}")
        if abs(rejection_at(frequency, rejection, at) - printed[name]) > 0.05:
            sys.exit(f"characterise: {name} = {printed[name]:g} in {folder / 'run.log'}, but its sweep "
                     f"reads {rejection_at(frequency, rejection, at):.3f} dB")
    return frequency, rejection


def rejection_at(frequency, rejection, at):
    return float(np.interp(math.log10(at), np.log10(frequency), rejection))


def plot_rejection(curves, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for corner, (frequency, rejection) in curves.items():
        axes.semilogx(frequency, rejection, linewidth=1.2, label=corner)
    axes.axhline(40, color="grey", linewidth=0.8, linestyle="--", label="stretch aim, 40 dB")
    axes.axvline(500e3, color="grey", linewidth=0.8, linestyle=":", label="buck, 500 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("VSO supply rejection after the ramp")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path)


def noise_totals(path):
    """Integrated output noise of each device, V rms over the bench's band."""
    devices = {}
    total = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^onoise_total(_\S+)?\s*=\s*(\S+)$", line.strip())
        if not match:
            continue
        value = float(match.group(2))
        if match.group(1) is None:
            total = value
        elif not SOURCE_SUFFIX.search(match.group(1)):
            devices[match.group(1)[1:]] = value
    if total is None or not devices:
        sys.exit(f"characterise: no noise totals in {path}")
    return total, devices


def device_label(name):
    parts = name.split(".")
    return ".".join(part for part in parts[1:-1] if part != "xdut") or name


def block_of(name):
    parts = [part for part in name.split(".") if part.startswith("x") and part != "xdut"]
    return parts[0][1:] if parts else "bench"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--extracted", action="store_true", help="use the drawn core's extraction")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    ports, blocks = split_top("circuits/himslope.spice", out / "himslope_split.spice")
    psrr_deck(ports, blocks, out / "himslope_split.spice", out / "psrr_paths.sp")

    command = ["signoff", "sim", "benches/characterise.toml", "noise_contrib", "psrr", "psrr_paths", "vti_loop",
               "buf_loop", "--corner", args.corners, "-j", "2", "--out", str(out / "runs")]
    if not args.extracted:
        command += ["-D", "ramp_layout="]
    print(" ".join(command))
    if subprocess.run(command).returncode != 0:
        sys.exit("characterise: signoff sim failed")
    runs = out / "runs" / "spec"
    corners = args.corners.split(",")

    view = "extracted ramp core" if args.extracted else "schematic"
    tables = [f"Run: `{' '.join(command)}` on commit {commit()} ({view})", ""]

    # noise by device and by block
    worst = None
    rows = {}
    for corner in corners:
        total, devices = noise_totals(runs / "noise_contrib" / corner / "noise_totals.txt")
        rows[corner] = (total, devices)
        if worst is None or total > rows[worst][0]:
            worst = corner
    total, devices = rows[worst]
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    # ngspice's device totals keep the correlation of each device's own sources, so their
    # squares add up to more than the total's; shares are of that sum
    summed = sum(value ** 2 for value in devices.values())
    tables += [f"Output noise, {BAND[0]:g} Hz to {BAND[1] / 1e3:g} kHz, by device at {worst} "
               f"(total {total * 1e6:.1f} uVrms; the device figures squared add up to "
               f"{math.sqrt(summed) * 1e6:.1f} uVrms)", "",
               "| Device | uVrms | Share of the summed power |", "|---|---|---|"]
    for name, value in ranked[:10]:
        tables.append(f"| {device_label(name)} | {value * 1e6:.1f} | {100 * value ** 2 / summed:.1f}% |")
    by_block = {}
    for name, value in devices.items():
        by_block[block_of(name)] = by_block.get(block_of(name), 0.0) + value ** 2
    tables += ["", f"Output noise by block at {worst}", "", "| Block | uVrms | Share of the summed power |",
               "|---|---|---|"]
    for block, power in sorted(by_block.items(), key=lambda item: -item[1]):
        tables.append(f"| {block} | {math.sqrt(power) * 1e6:.1f} | {100 * power / summed:.1f}% |")

    # supply rejection against frequency, from the sweep of psrr.sp
    curves = {}
    for corner in corners:
        curves[corner] = rejection_curve(runs / "psrr" / corner)
    tables += ["", "Supply rejection of VSO after the ramp, VDD driven", "",
               "| Frequency | " + " | ".join(f"{corner} (dB)" for corner in corners) + " |",
               "|---|" + "---|" * len(corners)]
    for frequency in PSRR_HZ:
        tables.append(f"| {frequency_label(frequency)} | " +
                      " | ".join(f"{rejection_at(*curves[corner], frequency):.1f}" for corner in corners) + " |")

    # supply rejection by block
    gains = {}
    for corner in corners:
        values = figures(runs / "psrr_paths" / corner / "run.log")
        for block in blocks:
            for frequency in PATH_HZ:
                key = f"{block}_{frequency / 1e3:g}k"
                if f"vso_re_{key}" not in values or f"vso_im_{key}" not in values:
                    sys.exit(f"characterise: psrr_paths at {corner} printed no vso_re_{key}")
                gains.setdefault(frequency, {}).setdefault(block, {})[corner] = complex(
                    values[f"vso_re_{key}"], values[f"vso_im_{key}"])
    for frequency in PATH_HZ:
        tables += ["", f"Supply rejection at {frequency_label(frequency)}, each block's supply driven alone", "",
                   "| Block | " + " | ".join(f"{corner} (dB)" for corner in corners) + " |",
                   "|---|" + "---|" * len(corners)]
        for block in blocks:
            cells = [f"{-20 * math.log10(abs(gains[frequency][block][corner])):.1f}"
                     if abs(gains[frequency][block][corner]) > 0 else "no path" for corner in corners]
            tables.append(f"| {block[1:]} | " + " | ".join(cells) + " |")
        totals = [sum(gains[frequency][block][corner] for block in blocks) for corner in corners]
        tables.append("| all, summed | " + " | ".join(f"{-20 * math.log10(abs(value)):.1f}" for value in totals)
                      + " |")
    plot_rejection(curves, Path(args.doc) / "psrr.png")
    (out / "tables.md").write_text("\n".join(tables) + "\n")
    print("\n".join(tables))

    # noise spectrum
    plot = read(runs / "noise_contrib" / worst / "noise_spectra.raw", ["onoise_spectrum", *SPECTRA],
                axis="frequency")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.loglog(plot.axis, plot["onoise_spectrum"] * 1e9, color="black", linewidth=1.5, label="VSO, total")
    for name, label in SPECTRA.items():
        axes.loglog(plot.axis, plot[name] * 1e9, linewidth=1, label=label)
    band = (max(BAND[0], plot.axis[0]), min(BAND[1], plot.axis[-1]))
    check = measure.integrated_noise(plot.axis, plot["onoise_spectrum"], *band)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.set_title(f"VSO noise after the ramp, {worst}, {check * 1e6:.1f} uVrms in 10 Hz to 100 kHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(Path(args.doc) / "noise_spectrum.png")

    # loop gains at typical
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    for bench, label in (("vti_loop", "V-to-I loop"), ("buf_loop", "buffer loop")):
        loop = read(runs / bench / corners[0] / f"{bench}.raw", ["tloop"], axis="frequency")
        gain = np.asarray(loop["tloop"])
        axes[0].semilogx(loop.axis.real, 20 * np.log10(np.abs(gain)), label=label)
        axes[1].semilogx(loop.axis.real, np.degrees(np.unwrap(np.angle(gain))), label=label)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title(f"Loop gains at {corners[0]}")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(Path(args.doc) / "loop_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
