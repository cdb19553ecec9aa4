"""Settled PCE and sensitivity runs of the rectifier, as sign-off command benches.

Each settled run presets the chain's string nodes to their shares of an estimated
VOUT and each main gate net one node step below its cathode, simulates 200-cycle
windows, and fits the window means of V(VOUT)^2 with an exponential. A run whose
last mean lies more than 0.25 % from the fitted final value is continued by a new
run with every node preset to its mean over the last window. The chain is the extracted
netlist with a kit n-well junction added for each drawn well, which the extraction leaves out.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import pce
from measure.gatedrive import charges
from measure.netlist import NetlistError, gate_nets, main_device, main_string
from measure.waveform import WaveformError, emit, read_table

ROOT = Path(__file__).resolve().parents[1]
WELLS = ROOT / "build" / "gds" / "rectifier_wells.spice"
F_RF = 915e6
PERIOD = 1 / F_RF
LOAD = 1e6
PAD = 50e-15
FIRST_WINDOWS = 27
# A restart dips by tens of mV and takes about 1 us (five windows) to climb back, so a later run
# must outlast that climb before its tail says anything.
WINDOWS = 14
# At 40 steps per RF cycle the integration error pumps the main gate nets down by about
# 3 mV/us, more than their bias holds at slow_cold; 80 steps cut it to about 0.2 mV/us.
STEPS_PER_CYCLE = 80
RUNS = 12
# The sensitivity search starts at the row's limit and walks in 2 dB steps. A run at
# low power that still drifts after 4 runs fails there, well inside the bench's minutes.
SENS_START = (-18.0, -16.0)
SENS_STEP = 2.0
SENS_POWERS = 5
SENS_RUNS = 4
PRESET_TOLERANCE = 0.01
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# main device whose charge per cycle the pce bench prints, counted from VSS
PROBED_DEVICE = 5

# Past fcs*php of forward bias ngspice charges a diode's sidewall with the F1 of its area term, so
# the kit's junction model jumps by about 2 fC at 0.255 V (corner term) and 0.319 V (area term), and
# the well of n1 swings 0.35 V forward. We move the sidewall linearization of both terms to 0.9 of
# php, which leaves the depletion charge below that point as it was and pushes the jumps out.
SIDEWALL_FC = 0.9
SIDEWALL_MODELS = ("doutcapcorner", "doutcaparea")
FORWARD_LIMIT = SIDEWALL_FC * 0.51


class BenchError(Exception):
    """A simulation or measurement that failed."""


def available_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


# n-well junctions, which the extraction leaves out

def well_lines(path):
    """The ddnwpsub instances of the layout's well list; a list without any is refused."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no well list; build the layout first (make layout)")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    bad = [line for line in lines if not re.match(r"^X\S+\s+\S+\s+VSS\s+ddnwpsub\s", line, re.IGNORECASE)]
    if bad:
        raise BenchError(f"{path}: not a well junction: {bad[0]!r}")
    if not lines:
        raise BenchError(f"{path}: lists no well")
    return lines


def with_wells(netlist, wells, name="rectifier"):
    """Text of `netlist` with the well lines placed just before the end of subcircuit `name`."""
    text = Path(netlist).read_text()
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{name}\s", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"{netlist}: no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"{netlist}: subcircuit {name} has no .ends")
    return "\n".join(lines[:end] + wells + lines[end:]) + "\n"


def patch_wells(folder, netlist, well_list):
    """Write the netlist with the wells into `folder`; return its path and the well lines."""
    wells = well_lines(well_list)
    folder.mkdir(parents=True, exist_ok=True)
    patched = folder / "rectifier_wells.spice"
    patched.write_text(with_wells(netlist, wells))
    return patched, wells


def instance_names(wells):
    return [line.split()[0].lower() for line in wells]


def well_nets(wells):
    """Nets of the wells that can go forward; VSS and VOUT never do."""
    return sorted({line.split()[1].lower() for line in wells} - {"vss", "vout"})


def sidewall_lines(wells, paths):
    """altermod lines for the wells of every rectifier instance in `paths`, and showmod lines to check them."""
    names = instance_names(wells)
    lines = [f"altermod {path}.{name}:{model}_mod fcs = {SIDEWALL_FC}"
             for path in paths for name in names for model in SIDEWALL_MODELS]
    lines += [f"showmod d.{paths[0]}.{names[0]}.{model} : fcs" for model in SIDEWALL_MODELS]
    return lines


def sidewall_fix(wells):
    return "\n".join(sidewall_lines(wells, ["xdut"]))


def check_sidewall_fix(log):
    """Both capacitance terms of the wells must show the moved sidewall linearization."""
    values = [float(value) for value in re.findall(r"^\s*fcs\s+(\S+)\s*$", log, re.MULTILINE)]
    if len(values) != len(SIDEWALL_MODELS):
        raise BenchError(f"the run printed {len(values)} sidewall coefficients of the wells, expected {len(SIDEWALL_MODELS)}")
    if any(abs(value - SIDEWALL_FC) > 1e-9 for value in values):
        raise BenchError(f"sidewall coefficients {values} were not set to {SIDEWALL_FC}")


def check_forward(nodes, wells):
    """Fail where a well is forward-biased past the point where the model's charge is continuous."""
    for net in well_nets(wells):
        column = f"v(xdut.{net})"
        if column not in nodes:
            raise BenchError(f"the well of {net} sits on no net that the run saved")
        if nodes[column].min() < -FORWARD_LIMIT:
            raise BenchError(f"the well of {net} reaches {nodes[column].min():.3f} V, past the "
                             f"{-FORWARD_LIMIT:.3f} V up to which the junction model's charge is continuous")


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_control(preset, stop, before_tran="", probes="v(vout) v(rf) i(vsense)", nets=()):
    """Presets, options and the control block that every settled-chain deck ends with.

    The node table holds every preset net and then `nets`, inner nets saved without a preset.
    """
    inner = [node for node in preset if node != "vout"]
    presets = " ".join(f"v(xdut.{node})={preset[node]:.6f}" for node in inner)
    columns = " ".join(f"v(xdut.{node})" for node in inner + list(nets))
    step = PERIOD / STEPS_PER_CYCLE
    return f""".ic v(vout)={preset['vout']:.6f} {presets}

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save {probes} {columns}
{before_tran}tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata out.txt {probes}
wrdata nodes.txt {columns}
.endc
.end
"""


def chain_deck(title, dbm, output, netlist=None, board=""):
    """Title, the chain fed through the board at `dbm`, and the `output` line on VOUT.

    `board` holds parameters for the board instance, such as "cseries=0.4p lshunt=36n".
    """
    amplitude = np.sqrt(8 * 50 * available_watts(dbm))
    netlist = netlist or os.environ['SIGNOFF_NETLIST']
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
.include {ROOT / 'benches' / 'board.spice'}

VRF emf 0 sin(0 {amplitude:.6g} {F_RF:g})
Xboard emf rf_board 0 board {board}
VSENSE rf_board rf 0
Xdut rf vout 0 rectifier
{output}
"""


class Chain:
    """The patched netlist and its wells, the board's parameters and the extra probes of a settled run."""

    def __init__(self, netlist, wells, board="", probes=()):
        self.netlist = netlist
        self.wells = wells
        self.board = board
        self.probes = list(probes)

    def nets(self, preset):
        """Well nets to save beside the presets; RF is already in the output table."""
        return [net for net in well_nets(self.wells) if net not in preset and net != "rf"]


def deck(dbm, preset, stop, chain):
    """`preset` maps VOUT and every inner net of the chain to its initial voltage."""
    probes = " ".join(["v(vout)", "v(rf)", "i(vsense)"] + chain.probes)
    return (chain_deck(f"rectifier settled run at {dbm:g} dBm", dbm, f"RLOAD vout 0 {LOAD:g}", chain.netlist, chain.board)
            + run_control(preset, stop, sidewall_fix(chain.wells) + "\n", probes, chain.nets(preset)))


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}; see run.log")
    trouble = [line for line in output.splitlines()
               if line.lower().startswith("error") or "aborted" in line or "Timestep too small" in line]
    if trouble:
        raise BenchError(f"ngspice failed in {folder}: {trouble[0].strip()}")


def first_preset(string, gates, vout_guess):
    """String nodes at their shares of VOUT, gate nets one node step below their cathodes."""
    step = vout_guess / (len(string) - 1)
    preset = {node: index * step for index, node in enumerate(string[1:-1], start=1)}
    preset.update({gate: preset.get(cathode, vout_guess) - step for gate, cathode in gates.items()})
    preset["vout"] = vout_guess
    return preset


def check_presets(first, preset, tolerance=PRESET_TOLERANCE):
    """A failed operating point drops every .ic silently, so the first sample must match the presets."""
    missed = {node: first[node] for node in preset if abs(first[node] - preset[node]) > tolerance}
    if missed:
        node = max(missed, key=lambda name: abs(missed[name] - preset[name]))
        raise BenchError(f"presets did not take effect at {len(missed)} nets ({node} started at "
                         f"{missed[node]:.4f} V, preset {preset[node]:.4f} V): the operating point failed")


def monotonic_tail(means, shortest=4):
    """First index of the windows after the last turn of the means.

    The chain first redistributes charge between its stages, which can carry the
    output past its final value, so only the tail after that turn is fitted.
    """
    steps = np.sign(np.diff(means))
    turns = np.nonzero(steps[1:] * steps[:-1] < 0)[0]
    start = turns[-1] + 1 if len(turns) else 0
    return min(start, len(means) - shortest)


def fit_output(centres, means, label):
    """Return the fitted final value of the output's window means, or fail clearly."""
    try:
        final, _, _ = pce.extrapolate(centres, means)
    except WaveformError as error:
        raise BenchError(f"{label}: {error}") from None
    return final


def fitted_windows(means, run, shortest=4):
    """Window slice that a run's settling fit uses.

    The first run starts with the chain redistributing charge between its stages, so
    only the tail after the last turn is fitted. A later run starts from window means,
    without the board's reactive state or the nodes' RF swing, so it dips and climbs
    back, first faster and then slower. Its fit starts past the steepest step after
    the last turn, where the climb has become a settling tail.
    """
    start = monotonic_tail(means, shortest)
    if run == 1:
        return slice(start, None)
    steps = np.abs(np.diff(means[start:]))
    steepest = start + int(np.argmax(steps)) + 1 if len(steps) else start
    return slice(min(steepest, len(means) - shortest), None)


def settled(folder, dbm, string, gates, vout_guess, chain, runs=RUNS):
    """Run until settled; return a dict of figures of the last run, with its two tables.

    Each restart presets every net, gate nets included, to its own mean over the last
    window, so the runs continue one another. Each run is fitted on its own, because a
    restart dips and recovers, and a fit across runs reads that as a slow tail.
    """
    preset = first_preset(string, gates, vout_guess)
    label = f"{dbm:g} dBm"
    history = []
    for run in range(1, runs + 1):
        run_folder = folder / f"run{run}"
        windows = FIRST_WINDOWS if run == 1 else WINDOWS
        simulate(run_folder, deck(dbm, preset, windows * pce.CYCLES * PERIOD, chain))
        check_sidewall_fix((run_folder / "run.log").read_text(errors="replace"))
        try:
            out = read_table(run_folder / "out.txt", ["time", "v(vout)", "v(rf)", "i(vsense)"] + chain.probes)
            nodes = read_table(run_folder / "nodes.txt", [f"v(xdut.{node})" for node in preset if node != "vout"])
        except WaveformError as error:
            raise BenchError(str(error)) from None
        first = {node: nodes[f"v(xdut.{node})"][0] for node in preset if node != "vout"}
        first["vout"] = out["v(vout)"][0]
        check_presets(first, preset)
        check_forward(dict(nodes, **{"v(xdut.rf)": out["v(rf)"]}), chain.wells)

        time, vout = out["time"], out["v(vout)"]
        centres, means = pce.window_means(time, vout ** 2, PERIOD)
        keep = fitted_windows(means, run)
        final = fit_output(centres[keep], means[keep], f"run {run} at {label}")
        gap = pce.settled_gap(means, final)
        history.append(gap)
        print(f"run {run} at {label}: last mean {np.sqrt(means[-1]):.4f} V, "
              f"fitted {np.sqrt(final):.4f} V, gap {100 * gap:.3f} %", file=sys.stderr)

        last = time >= time[-1] - pce.CYCLES * PERIOD
        waves = {node: nodes[f"v(xdut.{node})"] for node in preset if node != "vout"}
        waves["vout"] = vout
        if gap <= pce.SETTLED_GAP:
            voltage = pce.fundamental(time, out["v(rf)"], F_RF)
            current = pce.fundamental(time, out["i(vsense)"], F_RF)
            resistance, capacitance = pce.shunt_rc(voltage, current, F_RF)
            waves[string[-1]] = vout
            offsets = {gate: float(np.mean(waves[gate][last] - waves[cathode][last])) for gate, cathode in gates.items()}
            return {
                "mean_square": means[-1],
                "vout": float(np.sqrt(means[-1])),
                "residual_pct": 100 * gap,
                "rp_kohm": resistance / 1e3,
                "cp_ff": (capacitance + PAD) * 1e15,
                "runs": run,
                "offsets": offsets,
                "out": out,
                "nodes": nodes,
            }
        preset = {node: float(np.mean(wave[last])) for node, wave in waves.items()}
    raise BenchError(f"not settled after {runs} runs at {label} (gaps {', '.join(f'{100 * g:.2f} %' for g in history)})")


def current_probe(instance, model):
    """ngspice's name for the channel current of a kit MOS finger inside the DUT."""
    return f"@n.xdut.{instance.lower()}.n{model.lower()}[ids]"


# Probes of the pce bench. The inductor's loss is the power of its series resistor Rshunt.
INDUCTOR_PROBE = "@r.xboard.rshunt[p]"


def device_charges(out, nodes, anode, cathode, fingers):
    """Forward and reverse charge per RF cycle of one main device, summed over its fingers."""
    columns = [current_probe(*finger) for finger in fingers]
    missing = [column for column in columns + [f"v(xdut.{anode})", f"v(xdut.{cathode})"]
               if column not in out and column not in nodes]
    if missing:
        raise BenchError(f"the run saved no {missing[0]}")
    # PSP gives each finger's channel current as a magnitude, whichever way round its drain is
    current = sum(np.abs(out[column]) for column in columns)
    try:
        return charges(out["time"], current, nodes[f"v(xdut.{anode})"], nodes[f"v(xdut.{cathode})"], pce.CYCLES)
    except WaveformError as error:
        raise BenchError(str(error)) from None


def split_figures(figures, dbm, device):
    """Loss split, loaded Q and the probed device's charges from a settled run's tables."""
    out, nodes = figures["out"], figures["nodes"]
    time = out["time"]
    available = available_watts(dbm)
    try:
        rf_power = pce.window_mean(time, out["v(rf)"] * out["i(vsense)"], PERIOD)
        inductor_power = pce.window_mean(time, out[INDUCTOR_PROBE], PERIOD)
        split = pce.loss_split(figures["mean_square"] / LOAD, rf_power, inductor_power, available)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    split["loaded_q"] = 2 * np.pi * F_RF * figures["rp_kohm"] * 1e3 * figures["cp_ff"] * 1e-15
    forward, reverse = device_charges(out, nodes, *device)
    split["fwd_charge_fc"] = 1e15 * forward
    split["rev_charge_fc"] = 1e15 * reverse
    return split


def pce_bench(folder, string, gates, chain, device):
    dbm = -15.0
    chain = Chain(chain.netlist, chain.wells, chain.board, [current_probe(*finger) for finger in device[2]] + [INDUCTOR_PROBE])
    figures = settled(folder / "pce", dbm, string, gates, np.sqrt(0.2 * available_watts(dbm) * LOAD), chain)
    split = split_figures(figures, dbm, device)
    emit("pce_pct", pce.pce_percent(figures["mean_square"], LOAD, available_watts(dbm)))
    emit("vout_v", figures["vout"])
    emit("rp_kohm", figures["rp_kohm"])
    emit("cp_ff", figures["cp_ff"])
    emit("residual_pct", figures["residual_pct"])
    emit("runs", figures["runs"])
    if figures["offsets"]:
        emit("gate_offset_min_v", min(figures["offsets"].values()))
        emit("gate_offset_max_v", max(figures["offsets"].values()))
    for name in ("p_rf_pct", "chain_eff_pct", "inductor_pct", "reflected_pct", "loaded_q", "fwd_charge_fc", "rev_charge_fc"):
        emit(name, split[name])


def sens_bench(folder, string, gates, chain, target=1.0):
    """Available power for `target` across the load, interpolated in dB between two settled powers."""
    guess = lambda dbm: np.sqrt(0.08 * available_watts(dbm) * LOAD)
    vout = {}

    def solve(powers):
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {dbm: pool.submit(settled, folder / f"sens_{dbm:g}", dbm, string, gates, guess(dbm), chain, SENS_RUNS)
                    for dbm in powers}
            for dbm, job in jobs.items():
                vout[dbm] = job.result()["vout"]
                print(f"{dbm:g} dBm gives {vout[dbm]:.4f} V", file=sys.stderr)

    solve(SENS_START)
    while True:
        known = sorted(vout)
        for low, high in zip(known, known[1:]):
            if vout[low] <= target <= vout[high]:
                slope = (high - low) / (20 * np.log10(vout[high] / vout[low]))
                emit("pav_dbm", round(low + slope * 20 * np.log10(target / vout[low]), 1))
                emit("vout_low_v", vout[low])
                emit("vout_high_v", vout[high])
                emit("settled_powers", len(vout))
                return
        if len(vout) >= SENS_POWERS:
            raise BenchError(f"no pair of the {len(vout)} settled powers brackets {target:g} V across 1 Mohm")
        if vout[known[0]] > target:
            solve([known[0] - SENS_STEP])
        elif vout[known[-1]] < target:
            solve([known[-1] + SENS_STEP])
        else:
            raise BenchError("the output does not rise with the input power")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["pce", "sens"])
    parser.add_argument("--wells", default=str(WELLS), help="well list written by layout/rectifier.py")
    parser.add_argument("--board", default="", help="parameters for the board instance, such as 'cseries=0.4p lshunt=36n'")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        string = main_string(netlist)
        gates = gate_nets(netlist)
        patched, wells = patch_wells(folder, netlist, args.wells)
        chain = Chain(str(patched), wells, args.board)
        if args.bench == "pce":
            pce_bench(folder, string, gates, chain, main_device(netlist, PROBED_DEVICE))
        else:
            sens_bench(folder, string, gates, chain)
    except KeyError as error:
        print(f"rectifier_bench: {error} is not set; run it from signoff", file=sys.stderr)
        return 2
    except (BenchError, NetlistError, WaveformError) as error:
        print(f"rectifier_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
