"""Draws the datasheet's curves from the tables that make datasheet-data writes into build/datasheet."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"

TRIP_MIN, TRIP_MAX = 1.35, 1.85
CORNER_COLOURS = {"typ": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:green"}


def read_csv(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make datasheet-data first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} has no rows")
    return rows


def read_figures(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def startup():
    rows = read_csv(DATA / "startup.csv")
    columns = {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}
    t_pg = read_figures(DATA / "startup_figures.txt")["t_pg_us"]

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(columns["time_us"], columns["vstor_v"], label="VSTOR")
    axes.plot(columns["time_us"], columns["pg_v"], label="PG")
    axes.plot(columns["time_us"], columns["vload_v"], "--", label="VLOAD (1 Mohm)")
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.axvline(t_pg, color="grey", linewidth=0.8, linestyle=":")
    axes.annotate(f"PG asserted, {t_pg:.2f} us", (t_pg, 0.3), xytext=(-6, 0), textcoords="offset points", ha="right")
    axes.set_xlabel("time from RF on (us)")
    axes.set_ylabel("V")
    axes.set_title("Start-up at -15 dBm, typ, 10 pF preset to 1.2 V", fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "startup_typ.png")


def trip():
    rows = read_csv(DATA / "trip_corners.csv")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, colour in CORNER_COLOURS.items():
        points = sorted((float(row["temp_c"]), float(row["vrise_v"]), float(row["vfall_v"])) for row in rows if row["corner"] == corner)
        if len(points) != 3:
            raise ValueError(f"trip_corners.csv has {len(points)} temperatures at {corner}, expected 3")
        temp, rising, falling = map(np.array, zip(*points))
        axes.plot(temp, rising, "o-", color=colour, label=f"{corner} rising")
        axes.plot(temp, falling, "s--", color=colour, label=f"{corner} falling")
    axes.axhspan(TRIP_MIN, TRIP_MAX, color="grey", alpha=0.08, label="rising trip window")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VSTOR at the trip (V)")
    axes.set_xticks([0, 27, 70])
    axes.set_title("Power-good trip on the 0.1 V/ms ramp", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.set_ylim(1.3, 1.9)
    axes.grid(alpha=0.3)
    save(figure, "trip_temperature.png")


def mismatch():
    rows = read_csv(DATA / "trip_mismatch.csv")
    rising = np.array([float(row["vrise_v"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    bins = np.arange(np.floor(rising.min() * 200) / 200, rising.max() + 0.005, 0.005)
    axes.hist(rising, bins=bins, color="tab:blue", edgecolor="white")
    axes.set_xlabel("rising trip (V)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_title(
        f"Rising trip, typ 27 C, {len(rising)} mismatch samples: mean {rising.mean():.3f} V, sigma {1000 * rising.std(ddof=1):.1f} mV",
        fontsize=9,
    )
    axes.grid(alpha=0.3)
    save(figure, "trip_mismatch.png")


def pce():
    # The rectifier model's sweep goes here; make datasheet-data does not write pce_model.csv until the model exists
    if not (DATA / "pce_model.csv").is_file():
        raise FileNotFoundError("build/datasheet/pce_model.csv is missing; it needs the rectifier model's sweep")
    rows = read_csv(DATA / "pce_model.csv")
    figure, (pce_axes, vout_axes) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner, colour in CORNER_COLOURS.items():
        points = sorted((float(row["pav_dbm"]), float(row["pce_pct"]), float(row["vout_v"])) for row in rows if row["corner"] == corner)
        if not points:
            raise ValueError(f"pce_model.csv has no rows at {corner}")
        power, efficiency, vout = map(np.array, zip(*points))
        pce_axes.plot(power, efficiency, "o-", color=colour, label=corner)
        vout_axes.plot(power, vout, "o-", color=colour, label=corner)
    pce_axes.set_ylabel("PCE (%)")
    vout_axes.set_ylabel("VOUT into 1 Mohm (V)")
    for axes in (pce_axes, vout_axes):
        axes.set_xlabel("available input power (dBm)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Rectifier model, 915 MHz, 1 Mohm", fontsize=10)
    save(figure, "pce_model.png")


PLOTS = {"startup": startup, "trip": trip, "mismatch": mismatch, "pce": pce}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; default: every plot that has its data")
    args = parser.parse_args(argv)
    names = args.plots or ["startup", "trip", "mismatch"]
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    try:
        for name in names:
            PLOTS[name]()
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
