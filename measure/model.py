"""Fit of the Verilog-A rectifier model to the extracted chain, judged at -15 dBm into 1 Mohm.

The chain is run with VOUT forced by a DC source, so the mean output current needs no
settling of an output RC. Points at -15 dBm (away from its 1 Mohm output) and -13 dBm, and
two with RF off, set the model's parameters. The model then predicts VOUT at -15 dBm into
1 Mohm, and the chain is forced 0.1 V either side of that value. The chain's own output is
where the line through those two points meets the 1 Mohm load line.
"""

import argparse
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import pce
from measure.netlist import NetlistError, gate_nets, main_string
from measure.rectifier_bench import (LOAD, PERIOD, WELLS, BenchError, Chain, available_watts, chain_deck, check_forward,
                                     check_presets, check_sidewall_fix, first_preset, patch_wells, run_control,
                                     sidewall_fix, sidewall_lines, simulate)
from measure.waveform import WaveformError, emit, read_table

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "rectifier.va"

# Fit points (available power, forced VOUT). Three at -15 dBm, either side of its 1 Mohm output
# and on the flat part, set the knee; two at -13 dBm set how the source follows the power.
FIT_POINTS = [(-15.0, 1.9), (-15.0, 2.1), (-15.0, 2.4), (-13.0, 2.6), (-13.0, 3.0)]
LEAK_VOLTAGES = (1.0, 2.0)
HELD_OUT_DBM = -15.0
HELD_OUT_SPAN = 0.1
WINDOWS = 9
BOLTZMANN_OVER_CHARGE = 8.617333e-5
PARAMETERS = ("isc_ref", "isc_slope", "voc_ref", "voc_slope", "vknee", "ioff", "ileak_slope")


class ModelError(Exception):
    """A fit table or fit that cannot give the model's parameters."""


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def output_current(params, pav_dbm, vout, temp=27.0):
    """Current that the model delivers out of VOUT; the same equations as model/rectifier.va."""
    vout = np.asarray(vout, dtype=float)
    leak = params["ioff"] * (1 - np.exp(-vout / thermal_voltage(temp))) * np.exp(vout * params["ileak_slope"])
    if pav_dbm is None:
        return -leak
    pav_mw = 10 ** (np.asarray(pav_dbm, dtype=float) / 10)
    isc = params["isc_ref"] * pav_mw ** params["isc_slope"]
    voc = params["voc_ref"] * pav_mw ** params["voc_slope"]
    return isc / (1 + np.exp((vout - voc) / params["vknee"])) - leak


def write_table(path, rows):
    """Rows of (pav_dbm or None for RF off, vout_v, iout_a)."""
    lines = ["pav_dbm vout_v iout_a"]
    lines += [f"{'off' if dbm is None else f'{dbm:g}'} {vout:.6g} {current:.9g}" for dbm, vout, current in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit_table(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no fit table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["pav_dbm", "vout_v", "iout_a"]:
        raise ModelError(f"{path}: header is not 'pav_dbm vout_v iout_a'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != 3:
                raise ValueError
            dbm = None if fields[0] == "off" else float(fields[0])
            vout, current = float(fields[1]), float(fields[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of three numbers: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in (vout, current) + (() if dbm is None else (dbm,))):
            raise ModelError(f"{path}:{number}: NaN or infinite value")
        rows.append((dbm, vout, current))
    return rows


def fit_leak(rows, temp):
    """ioff and ileak_slope from the RF-off rows: ln I is linear in V past a few thermal voltages."""
    points = [(vout, -current) for dbm, vout, current in rows if dbm is None]
    if len(points) < 2 or len({vout for vout, _ in points}) < 2:
        raise ModelError("the fit needs RF-off rows at two voltages at least")
    if any(current <= 0 or vout <= 0 for vout, current in points):
        raise ModelError("an RF-off row does not draw current into VOUT")
    vout = np.array([point[0] for point in points])
    current = np.array([point[1] for point in points])
    shape = np.log(1 - np.exp(-vout / thermal_voltage(temp)))
    basis = np.column_stack([np.ones_like(vout), vout])
    (log_ioff, slope), *_ = np.linalg.lstsq(basis, np.log(current) - shape, rcond=None)
    return {"ioff": float(np.exp(log_ioff)), "ileak_slope": float(slope)}


def fit(rows, temp=27.0, tolerance=0.02):
    """Model parameters from the table's rows; fails unless every point is met within `tolerance`."""
    params = fit_leak(rows, temp)
    rf = [(dbm, vout, current) for dbm, vout, current in rows if dbm is not None]
    powers = sorted({dbm for dbm, _, _ in rf})
    if len(powers) < 2:
        raise ModelError("the fit needs RF rows at two powers at least")

    # first guess: a knee of 0.15 V, the current source just above the largest current at each power
    knee = 0.15
    sources = []
    for dbm in powers:
        points = [(vout, current) for level, vout, current in rf if level == dbm]
        if len({vout for vout, _ in points}) < 2:
            raise ModelError(f"the fit needs two voltages at {dbm:g} dBm")
        if any(current <= 0 for _, current in points):
            raise ModelError(f"a point at {dbm:g} dBm delivers no current")
        isc = 1.05 * max(current for _, current in points)
        vout, current = min(points, key=lambda point: point[1])
        sources.append((dbm, isc, vout + knee * np.log(isc / current - 1)))
    log_power = np.log(10 ** (np.array([source[0] for source in sources]) / 10))
    isc_slope, log_isc = np.polyfit(log_power, np.log([source[1] for source in sources]), 1)
    voc_slope, log_voc = np.polyfit(log_power, np.log([source[2] for source in sources]), 1)
    guess = np.array([log_isc, isc_slope, log_voc, voc_slope, np.log(knee)])

    dbm = np.array([row[0] for row in rf])
    vout = np.array([row[1] for row in rf])
    current = np.array([row[2] for row in rf])
    if len(rf) < len(guess):
        raise ModelError(f"{len(rf)} RF rows are too few for {len(guess)} parameters")

    def unpack(x):
        return dict(params, isc_ref=float(np.exp(x[0])), isc_slope=float(x[1]),
                    voc_ref=float(np.exp(x[2])), voc_slope=float(x[3]), vknee=float(np.exp(x[4])))

    def residual(x):
        return output_current(unpack(x), dbm, vout, temp) / current - 1

    result = least_squares(residual, guess, method="lm", max_nfev=5000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"the fit did not converge: {result.message}")
    worst = float(np.max(np.abs(result.fun)))
    if worst > tolerance:
        raise ModelError(f"the model misses a fit point by {100 * worst:.1f} % of its current")
    return unpack(result.x), worst


def forced_run(folder, dbm, vout, string, gates, chain):
    """Mean current out of VOUT over the last 200 cycles with VOUT held at `vout`."""
    preset = first_preset(string, gates, vout)
    text = chain_deck(f"rectifier at {dbm:g} dBm with VOUT forced to {vout:g} V", dbm, f"VFORCE vout 0 {vout:g}",
                      netlist=chain.netlist, board=chain.board)
    simulate(folder, text + run_control(preset, WINDOWS * pce.CYCLES * PERIOD, sidewall_fix(chain.wells) + "\n",
                                        probes="i(vforce) v(rf)", nets=chain.nets(preset)))
    check_sidewall_fix((folder / "run.log").read_text(errors="replace"))
    try:
        out = read_table(folder / "out.txt", ["time", "i(vforce)", "v(rf)"])
        nodes = read_table(folder / "nodes.txt", [f"v(xdut.{node})" for node in preset if node != "vout"])
    except WaveformError as error:
        raise BenchError(str(error)) from None
    first = {node: nodes[f"v(xdut.{node})"][0] for node in preset if node != "vout"}
    first["vout"] = vout
    check_presets(first, preset)
    check_forward(dict(nodes, **{"v(xdut.rf)": out["v(rf)"]}), chain.wells)
    # the chain's current flows into VOUT and on through the forcing source
    _, means = pce.window_means(out["time"], out["i(vforce)"], PERIOD)
    if means[-1] <= 0:
        raise BenchError(f"{folder.name}: the chain delivers no current at {vout:g} V")
    drift = (means[-1] - means[-2]) / means[-1]
    print(f"{dbm:g} dBm at {vout:g} V: {1e6 * means[-1]:.4f} uA, last window moved {100 * drift:+.2f} %", file=sys.stderr)
    return float(means[-1]), float(drift)


def leak_run(folder, voltages, chain):
    """Reverse currents with RF off, one chain for each voltage, from a transient as the leak bench does."""
    lines = [f"* rectifier with RF off at {', '.join(f'{v:g}' for v in voltages)} V",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {chain.netlist}", ""]
    for index, voltage in enumerate(voltages):
        lines += [f"VSTORE{index} store{index} 0 pwl(0 0 10u {voltage:g})",
                  f"RSTORE{index} store{index} source{index} 1k",
                  f"VAMMETER{index} source{index} vout{index} 0",
                  f"X{index} 0 vout{index} 0 rectifier"]
    lines += ["", "* the string's inner nodes charge through nA, so wait out their millisecond time constants",
              ".options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-14", ".control"]
    lines += sidewall_lines(chain.wells, [f"x{index}" for index in range(len(voltages))])
    lines += ["tran 10u 40m 0 100u"]
    lines += [f"meas tran irev{index} avg i(vammeter{index}) from=35m to=40m" for index in range(len(voltages))]
    lines += [f'echo "irev{index} = $&irev{index}"' for index in range(len(voltages))]
    lines += [".endc", ".end", ""]
    simulate(folder, "\n".join(lines))
    log = (folder / "run.log").read_text(errors="replace")
    check_sidewall_fix(log)
    currents = []
    for index in range(len(voltages)):
        found = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"irev{index} = ")]
        try:
            currents.append(float(found[-1]))
        except (IndexError, ValueError):
            raise BenchError(f"{folder}: no reverse current at {voltages[index]:g} V in run.log") from None
    return currents


def compile_model(folder):
    target = folder / "rectifier.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return target


def model_card(params, temp):
    values = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return f"* rectifier model fitted at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {temp:g} C\n" \
           f".model rectifier rectifier_model {values}\n"


def model_output(folder, osdi, params, dbm, load, temp):
    """VOUT of the compiled model at `dbm` into `load`, from an operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "run.sp").write_text(f"""* rectifier model at {dbm:g} dBm into {load:g} ohm
.temp {temp:g}
{model_card(params, temp)}NRECT vout 0 rectifier pav_dbm={dbm:g}
RLOAD vout 0 {load:g}
.control
op
print v(vout)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    found = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().startswith("v(vout) =")]
    if result.returncode != 0 or not found or "rror" in result.stdout + result.stderr:
        raise BenchError(f"the model run in {folder} failed; see run.log")
    return float(found[-1])


def load_line_crossing(low, high, load):
    """VOUT where the line through two (vout, current) points meets current = vout / load."""
    (v1, i1), (v2, i2) = low, high
    slope = (i2 - i1) / (v2 - v1)
    denominator = 1 / load - slope
    if denominator <= 0:
        raise BenchError("the chain's current does not fall against the load line")
    return (i1 - slope * v1) / denominator


def pairs(jobs):
    """Run the callables two at a time and return their results in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return [job.result() for job in [pool.submit(job) for job in jobs]]


def bench(folder, well_list=WELLS):
    netlist = os.environ["SIGNOFF_NETLIST"]
    string, gates = main_string(netlist), gate_nets(netlist)
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    chain = Chain(*patch_wells(folder, netlist, well_list))

    # fit points
    leak = leak_run(folder / "leak", LEAK_VOLTAGES, chain)
    forced = pairs([lambda point=point: forced_run(folder / f"fit_{point[0]:g}_{point[1]:g}", *point, string, gates, chain)
                    for point in FIT_POINTS])
    rows = [(None, voltage, -current) for voltage, current in zip(LEAK_VOLTAGES, leak)]
    rows += [(dbm, vout, current) for (dbm, vout), (current, _) in zip(FIT_POINTS, forced)]
    write_table(folder / "fit_points.txt", rows)
    params, worst = fit(read_fit_table(folder / "fit_points.txt"), temp)
    (folder / "parameters.spice").write_text(model_card(params, temp))

    # model at the held-out point
    osdi = compile_model(folder)
    vout_model = model_output(folder / "model", osdi, params, HELD_OUT_DBM, LOAD, temp)

    # transistors at the held-out point
    levels = (vout_model - HELD_OUT_SPAN, vout_model + HELD_OUT_SPAN)
    held = pairs([lambda level=level: forced_run(folder / f"held_{level:.3f}", HELD_OUT_DBM, level, string, gates, chain)
                  for level in levels])
    vout_chain = load_line_crossing((levels[0], held[0][0]), (levels[1], held[1][0]), LOAD)

    emit("dvout_mv", 1e3 * (vout_model - vout_chain))
    emit("vout_model_v", vout_model)
    emit("vout_chain_v", vout_chain)
    emit("pce_pct", pce.pce_percent(vout_model ** 2, LOAD, available_watts(HELD_OUT_DBM)))
    emit("isc_ref_ua", params["isc_ref"] * 1e6)
    emit("isc_slope", params["isc_slope"])
    emit("voc_ref_v", params["voc_ref"])
    emit("voc_slope", params["voc_slope"])
    emit("vknee_v", params["vknee"])
    emit("ioff_pa", params["ioff"] * 1e12)
    emit("ileak_slope_per_v", params["ileak_slope"])
    emit("fit_error_pct", 100 * worst)
    emit("drift_pct", 100 * max(abs(drift) for _, drift in forced + held))
    emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wells", default=str(WELLS), help="well list written by layout/rectifier.py")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            os.environ[name]
        bench(folder, args.wells)
    except KeyError as error:
        print(f"model: {error} is not set; run it from signoff", file=sys.stderr)
        return 2
    except (BenchError, ModelError, NetlistError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
