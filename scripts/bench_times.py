#!/usr/bin/env python3
"""Print the wall time of each bench run of a sign-off, from its run folders."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    # a deck's run logs run.log, a command bench's command.log
    kind = "command" if (folder / "command.log.cmd").exists() else "run"
    start = folder / f"{kind}.log.cmd"
    logs = [folder / f"{kind}.log", folder / "post.log"]
    ends = [log.stat().st_mtime for log in logs if log.exists()]
    if not start.exists() or not ends:
        return None
    return max(ends) - start.stat().st_mtime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run, such as build/signoff/himslope/spec")
    args = parser.parse_args(argv)

    spec = Path(args.spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"error: no bench runs in {spec}", file=sys.stderr)
        return 1

    print(f"{'bench':<14} {'runs':>5} {'longest s':>10} {'sum s':>8}")
    total = 0.0
    for bench in benches:
        times = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not times or None in times:
            print(f"error: {bench.name} has a run folder without its logs", file=sys.stderr)
            return 1
        total += sum(times)
        print(f"{bench.name:<14} {len(times):>5} {max(times):>10.1f} {sum(times):>8.1f}")
    print(f"{'all':<14} {'':>5} {'':>10} {total:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
