"""Collects the datasheet's waveforms and tables from the sign-off runs into build/datasheet."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from doc.monitor_area import NetlistError, estimate  # noqa: E402
from measure.waveform import WaveformError, read_table  # noqa: E402

RUN_NAME = re.compile(r"(?P<corner>[a-z_]+?)_(?:temp_(?P<temp>-?\d+)|sample_(?P<sample>\d+))$")
STARTUP_STEP = 2e-9


class DataError(Exception):
    pass


def figures(log):
    """name = number lines of a post script's log."""
    if not log.is_file():
        raise DataError(f"{log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition("=")
        if not value:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise DataError(f"{log}: cannot read {line!r}") from None
    return values


def trip_runs(folder):
    runs = []
    for run in sorted((folder / "spec" / "trip").iterdir()):
        match = RUN_NAME.fullmatch(run.name)
        if not match:
            raise DataError(f"unexpected run folder {run}")
        values = figures(run / "post.log")
        for name in ("vrise_v", "vfall_v", "hyst_mv"):
            if name not in values:
                raise DataError(f"{run}: no {name}")
        runs.append((match, values))
    if not runs:
        raise DataError(f"no trip runs in {folder}")
    return runs


def write_startup(folder, out, rf_on):
    run = folder / "spec" / "startup" / "typ"
    try:
        table = read_table(run / "startup.txt", ["time", "v(vstor)", "v(pg)", "v(vload)"])
    except WaveformError as error:
        raise DataError(f"startup waveform: {error}") from None
    values = figures(run / "post.log")

    # From 5 us before RF on, resampled, so the CSV stays small
    time = table["time"]
    grid = np.arange(rf_on - 5e-6, time[-1], STARTUP_STEP)
    if len(grid) < 100:
        raise DataError("the startup run ends before RF has been on for long")
    with open(out / "startup.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "vstor_v", "pg_v", "vload_v"])
        columns = [np.interp(grid, time, table[name]) for name in ("v(vstor)", "v(pg)", "v(vload)")]
        for row in zip((grid - rf_on) * 1e6, *columns):
            writer.writerow([f"{value:.6g}" for value in row])
    with open(out / "startup_figures.txt", "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.6g}\n")


def write_trip_corners(folder, out):
    with open(out / "trip_corners.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "vrise_v", "vfall_v", "hyst_mv"])
        for match, values in trip_runs(folder):
            if match["temp"] is None:
                continue
            writer.writerow([match["corner"], match["temp"], values["vrise_v"], values["vfall_v"], values["hyst_mv"]])


def write_trip_mismatch(folder, out, samples):
    rows = [(int(match["sample"]), values) for match, values in trip_runs(folder) if match["sample"]]
    if len(rows) != samples:
        raise DataError(f"{len(rows)} mismatch samples in {folder}, expected {samples}")
    with open(out / "trip_mismatch.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "vrise_v", "vfall_v", "hyst_mv"])
        for sample, values in sorted(rows, key=lambda row: row[0]):
            writer.writerow([sample, values["vrise_v"], values["vfall_v"], values["hyst_mv"]])


def write_soa(folder, out):
    values = figures(folder / "spec" / "soa" / "typ" / "post.log")
    wanted = [f"vmax_{case}_{kind}_v" for case in ("rf_loaded", "rf_open", "rf_off", "monitor") for kind in ("lv", "hv")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise DataError(f"soa run has no {', '.join(missing)}")
    with open(out / "soa.txt", "w") as handle:
        for name in wanted:
            handle.write(f"{name} = {values[name]:.6g}\n")


def rectifier_area(report):
    """The drawn rectifier's area in um2, from a signoff run's report."""
    if not report.is_file():
        raise DataError(f"{report} is missing; run signoff run signoff/rectifier.toml first")
    try:
        return float(json.loads(report.read_text())["figures"]["rectifier.area_um2"])
    except (KeyError, TypeError, ValueError):
        raise DataError(f"{report} has no figure rectifier.area_um2") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--startup", type=Path, default=ROOT / "build" / "signoff" / "ds_startup")
    parser.add_argument("--trip", type=Path, default=ROOT / "build" / "signoff" / "ds_trip")
    parser.add_argument("--mismatch", type=Path, default=ROOT / "build" / "signoff" / "ds_trip_mismatch")
    parser.add_argument("--soa", type=Path, default=ROOT / "build" / "signoff" / "ds_soa")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "rectifier" / "report.json")
    parser.add_argument("--rf-on", type=float, default=250e-6)
    parser.add_argument("--samples", type=int, default=50)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    try:
        write_startup(args.startup, args.out, args.rf_on)
        write_trip_corners(args.trip, args.out)
        write_trip_mismatch(args.mismatch, args.out, args.samples)
        write_soa(args.soa, args.out)
        area = rectifier_area(args.report)
        monitor = estimate("monitor", "rectifier", area)
    except (DataError, NetlistError, OSError) as error:
        print(f"datasheet_data: {error}", file=sys.stderr)
        return 1
    (args.out / "rectifier_area.txt").write_text(f"area_um2 = {area:.6g}\n")
    with open(args.out / "monitor_area.txt", "w") as handle:
        for name, value in monitor.items():
            handle.write(f"{name} = {value:.6g}\n")
    print(f"datasheet data written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
