"""CPU time of each bench in a sign-off run folder, as the README's CI table.

    python3 doc/ci_table.py build/signoff/smidgen-wake [build/signoff/rectifier ...]

A bench that prints cpu_s (the CPU seconds of its own ngspice runs) is counted by that
figure. Any other run is counted by its wall time, from the first file written in its
folder to the last, which equals its CPU time for a single-threaded ngspice run on a core
of its own and overstates it on a loaded machine.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """(seconds, how) of one run folder."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.is_file():
            found = re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
            if found:
                return float(found[-1]), "cpu"
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"{folder}: an empty run folder")
    return max(times) - min(times), "wall"


def table(out_folders):
    rows = defaultdict(lambda: [0, 0.0, set()])
    for out in map(Path, out_folders):
        if not (out / "spec").is_dir():
            raise SystemExit(f"{out}: no spec folder of a sign-off run")
        # planted faults rerun their rows in a copy of their own
        specs = [(out.name, out / "spec")] + [(f"{out.name} fault {spec.parents[1].name}", spec)
                                               for spec in sorted(out.glob("faults/*/run/spec"))]
        for label, spec in specs:
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                    seconds, how = run_seconds(run)
                    row = rows[f"{label}: {bench.name}"]
                    row[0] += 1
                    row[1] += seconds
                    row[2].add(how)
    return rows


def main(argv):
    if not argv:
        raise SystemExit(__doc__.strip().splitlines()[2].strip())
    rows = table(argv)
    print("| bench | runs | CPU time | counted by |")
    print("|---|---|---|---|")
    for name, (runs, seconds, hows) in sorted(rows.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {seconds / 60:.1f} min | {', '.join(sorted(hows))} |")
    total = sum(row[1] for row in rows.values())
    print(f"| all | {sum(row[0] for row in rows.values())} | {total / 60:.1f} min | |")


if __name__ == "__main__":
    main(sys.argv[1:])
