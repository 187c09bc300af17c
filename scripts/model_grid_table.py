"""Write the results of the model grid into doc/model_grid.md, failed points included."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLUMNS = (
    ("ich_r0_na", "ICH r0 (nA)", "{:.1f}"),
    ("ratio", "N+1", "{:.3f}"),
    ("c_pf", "C (pF)", "{:.3f}"),
    ("ileak_na", "leak (nA)", "{:.2f}"),
    ("vfinal_int_v", "VSO_INT final (V)", "{:.4f}"),
    ("model_t1090_r0_ms", "10-90% r0 (ms)", "{:.4f}"),
    ("model_t1090_r1_ms", "10-90% r1 (ms)", "{:.4f}"),
    ("vn_model_uvrms", "noise (uVrms)", "{:.1f}"),
    ("starts", "starts", "{:.0f}"),
    ("il_monotonic", "il monotonic", "{:.0f}"),
    ("il_dip_r0_ma", "dip r0 (mA)", "{:.2f}"),
    ("il_dip_r1_ma", "dip r1 (mA)", "{:.2f}"),
    ("il_peak_a", "peak il (A)", "{:.3f}"),
)


def point(folder):
    log = folder / "command.log"
    if not log.exists():
        return None, "no command.log: the run did not start"
    figures = {}
    errors = []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                errors.append(f"{match.group(1)} is {match.group(2)}")
        elif line.startswith("error"):
            errors.append(line.split(":", 2)[-1].strip())
    return figures, "; ".join(errors)


def table(spec, corner, vdds, temps):
    lines = ["| VDD (V) | T (C) | " + " | ".join(title for _, title, _ in COLUMNS) + " | Result |",
             "|---" * (len(COLUMNS) + 3) + "|"]
    failures = 0
    for vdd in vdds:
        for temp in temps:
            folder = spec / f"{corner}_temp_{float(temp)}_vdd_{float(vdd)}"
            figures, error = point(folder)
            cells = []
            for key, _, form in COLUMNS:
                value = (figures or {}).get(key)
                cells.append(form.format(value) if value is not None else "")
            if figures is None or error or any(key not in figures for key, _, _ in COLUMNS):
                result = f"failed: {error or 'figures missing'}"
                failures += 1
            elif figures["il_monotonic"] < 1:
                result = "inductor current not monotonic"
                failures += 1
            else:
                result = "passed"
            lines.append(f"| {vdd} | {temp} | " + " | ".join(cells) + f" | {result} |")
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of the grid run, holding model_grid/")
    parser.add_argument("doc", type=Path, help="document whose Results section is rewritten")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="3.0,3.3,3.6")
    parser.add_argument("--temp", default="-40,27,105")
    args = parser.parse_args(argv)

    text, failures = table(args.spec / "model_grid", args.corner, args.vdd.split(","), args.temp.split(","))
    document = args.doc.read_text() if args.doc.exists() else ""
    head = document.split("\n## Results\n")[0].rstrip("\n")
    summary = ("Every point passed." if failures == 0 else
               f"{failures} of {len(args.vdd.split(',')) * len(args.temp.split(','))} points failed.")
    results = (f"\n\n## Results\n\nWritten by `{args.command}`, process {args.corner}, VDDL 1.2 V. {summary}\n\n"
               f"{text}\n")
    args.doc.write_text(head + results)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
