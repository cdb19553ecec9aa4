import numpy as np
import pytest

from measure import pce
from measure import rectifier_bench as bench
from measure.waveform import WaveformError, read_table

PERIOD = 1 / 915e6


def means_of(case, name):
    table = read_table(case(name))
    return pce.window_means(table["time"], table["v(vout)"] ** 2, PERIOD)


def test_far_preset_passes_a_window_check_but_not_the_fit(case):
    centres, means = means_of(case, "pce_preset_far.txt")
    assert len(means) == 6
    assert abs(means[-1] - means[-2]) / means[-1] < 0.005
    final, _, _ = pce.extrapolate(centres, means)
    assert pce.settled_gap(means, final) > pce.SETTLED_GAP
    assert final > means[-1]


def test_near_preset_extrapolates_to_the_settled_power(case):
    centres, means = means_of(case, "pce_preset_near.txt")
    final, tau, residual = pce.extrapolate(centres, means)
    # settles to 2.0 V, so mean(V^2) goes to 4.0 V^2 plus the ripple's 0.0002
    assert final == pytest.approx(4.0002, rel=5e-4)
    assert tau == pytest.approx(1e-6, rel=0.2)
    assert pce.settled_gap(means, final) < pce.SETTLED_GAP
    assert residual < 1e-5


def test_flat_output_is_settled():
    time = np.linspace(0, 1400 * PERIOD, 14001)
    signal = 2.0 + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    centres, means = pce.window_means(time, signal ** 2, PERIOD)
    final, _, _ = pce.extrapolate(centres, means)
    assert pce.settled_gap(means, final) < 1e-4


def test_too_few_windows_fail():
    time = np.linspace(0, 500 * PERIOD, 5001)
    with pytest.raises(WaveformError, match="too few"):
        pce.extrapolate(*pce.window_means(time, np.ones_like(time), PERIOD))


def test_shunt_rc_from_the_fundamental(case):
    table = read_table(case("pce_rf_pin.txt"))
    voltage = pce.fundamental(table["time"], table["v(rf)"], 915e6)
    current = pce.fundamental(table["time"], table["i(vsense)"], 915e6)
    resistance, capacitance = pce.shunt_rc(voltage, current, 915e6)
    assert abs(voltage) == pytest.approx(1.0, rel=1e-3)
    assert resistance == pytest.approx(10e3, rel=0.01)
    assert capacitance == pytest.approx(0.5e-12, rel=0.01)


def test_shunt_rc_sign_of_current_matters(case):
    table = read_table(case("pce_rf_pin.txt"))
    voltage = pce.fundamental(table["time"], table["v(rf)"], 915e6)
    current = pce.fundamental(table["time"], table["i(vsense)"], 915e6)
    with pytest.raises(WaveformError, match="no real power"):
        pce.shunt_rc(voltage, -current, 915e6)


def test_pce_percent():
    # 2.17 V across 1 Mohm from -15 dBm is 14.9 %
    assert pce.pce_percent(2.17 ** 2, 1e6, 10 ** (-15 / 10) * 1e-3) == pytest.approx(14.89, abs=0.01)


def test_lsection_matches_50_ohm():
    from measure.lsection import input_impedance, match
    cseries, lshunt, share = match(6.58e3, 297e-15)
    z = input_impedance(cseries, lshunt, 6.58e3, 297e-15)
    assert z.real == pytest.approx(50, rel=1e-4)
    assert abs(z.imag) < 0.01
    assert 0.4 < share < 0.9


STRING = ["VSS", "n1", "n2", "VOUT"]
GATES = {"g2": "n2"}
CHAIN = bench.Chain("cells.spice", ["XWn1_1 n1 VSS ddnwpsub w=2u l=12u"])


SHOWMOD = "\n".join(f" model xdut.xwn1_1:{name}\n\n        fcs                   0.9\n" for name in ("doutcapco", "doutcapar"))


def fake_simulate(vout_of_time):
    """Stand-in for ngspice that writes the log and two tables of a settled run, presets met."""
    def simulate(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        (folder / "run.log").write_text(SHOWMOD)
        stop = float(text.split("\ntran ")[1].split()[1])
        time = np.linspace(0, stop, int(stop / bench.PERIOD) * 2 + 1)
        preset = dict(item.split("=") for item in text.split("\n.ic ")[1].split("\n")[0].split())
        rf = np.sin(2 * np.pi * bench.F_RF * time)
        waves = {"v(vout)": vout_of_time(time), "v(rf)": rf, "i(vsense)": rf / 1e4}
        for name in ("out", "nodes"):
            columns = text.split(f"\nwrdata {name}.txt ")[1].split("\n")[0].split()
            values = [waves.get(column, np.full_like(time, float(preset.get(column, 0.5)))) for column in columns]
            write(folder / f"{name}.txt", ["time"] + columns, [time] + values)
    return simulate


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def test_failed_settling_fit_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    # an output that falls straight on towards zero has no usable exponential final value
    monkeypatch.setattr(bench, "simulate", fake_simulate(lambda time: 2.0 * (1 - time / 8e-6)))
    with pytest.raises(bench.BenchError, match="run 1 at -15 dBm: settling fit"):
        bench.settled(tmp_path, -15.0, STRING, GATES, 2.0, CHAIN)


def test_settled_output_passes_with_gate_offsets(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "simulate", fake_simulate(lambda time: 2.0 + 0.0 * time))
    figures = bench.settled(tmp_path, -15.0, STRING, GATES, 2.0, CHAIN)
    assert figures["runs"] == 1
    assert figures["vout"] == pytest.approx(2.0)
    # gate preset one node step (2.0 V / 3) below its cathode
    assert figures["offsets"]["g2"] == pytest.approx(-2.0 / 3, abs=1e-6)


def test_first_preset_puts_gates_one_step_below_cathodes():
    preset = bench.first_preset(STRING, GATES, 3.0)
    assert preset == pytest.approx({"n1": 1.0, "n2": 2.0, "g2": 1.0, "vout": 3.0})


def test_dropped_presets_fail():
    preset = {"n1": 1.0, "g2": 1.0, "vout": 3.0}
    with pytest.raises(bench.BenchError, match="presets did not take effect at 2 nets"):
        bench.check_presets({"n1": 1.0, "g2": 0.0, "vout": 0.0}, preset)


def test_gate_drive_at_forward_and_reverse_peaks():
    from measure.gatedrive import charges, drive
    time = np.arange(0, 40 * 64 + 1) * PERIOD / 64
    phase = np.sin(2 * np.pi * time / PERIOD)
    cathode = 1.0 + 0.5 * phase
    gate = cathode - 0.2 - 0.05 * phase
    figures = drive(time, np.full_like(time, 1.0), cathode, gate)
    assert figures["vsg_forward_v"] == pytest.approx(0.65, abs=2e-3)
    assert figures["vsg_forward_diode_v"] == pytest.approx(0.5, abs=2e-3)
    assert figures["compensation_forward_v"] == pytest.approx(0.15, abs=2e-3)
    assert figures["vsg_reverse_v"] == pytest.approx(0.25, abs=2e-3)
    # the channel current comes without its sign, as the kit's PSP reports it
    magnitude = 1e-6 * np.clip(-phase, 0, None) + 1e-8 * np.clip(phase, 0, None)
    forward, reverse = charges(time, magnitude, np.full_like(time, 1.0), cathode)
    assert forward == pytest.approx(1e-6 * PERIOD / np.pi, rel=1e-3)
    assert reverse == pytest.approx(1e-8 * PERIOD / np.pi, rel=1e-3)


def test_restart_dip_is_left_out_of_the_fit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def output(time):
        # first run still climbing on a slow tail, later runs dip for 0.2 us after the restart
        if time[-1] > 4e-6:
            return 2.0 + 0.006 * (1 - np.exp(-time / 20e-6))
        return 2.0 - 0.005 * np.exp(-time / 0.05e-6)

    monkeypatch.setattr(bench, "simulate", fake_simulate(output))
    figures = bench.settled(tmp_path, -15.0, STRING, GATES, 2.0, CHAIN)
    assert figures["runs"] == 2
    assert figures["vout"] == pytest.approx(2.0, rel=1e-4)


def test_fitted_windows():
    means = np.array([1.0, 0.9, 0.8, 0.85, 0.9, 0.92, 0.93])
    assert bench.fitted_windows(means, 1) == slice(2, None)
    # a restart's dip and climb: the fit starts past the steepest step of the climb
    climb = np.array([2.11, 2.105, 2.11, 2.118, 2.13, 2.138, 2.143, 2.146, 2.148, 2.149, 2.1495])
    assert bench.fitted_windows(climb, 2) == slice(4, None)


def test_real_power_of_a_sine_with_known_phase():
    time = np.arange(201 * 64 + 1) * PERIOD / 64
    voltage = 0.5 * np.sin(2 * np.pi * time / PERIOD)
    for degrees in (0, 60, 90, 150):
        current = 1e-4 * np.sin(2 * np.pi * time / PERIOD - np.radians(degrees))
        power = pce.window_mean(time, voltage * current, PERIOD)
        assert power == pytest.approx(0.5 * 1e-4 * np.cos(np.radians(degrees)) / 2, abs=1e-12)


def test_loss_split_adds_up():
    split = pce.loss_split(2e-6, 5e-6, 1e-6, 1e-5)
    assert split == pytest.approx({"p_rf_pct": 50, "chain_eff_pct": 40, "inductor_pct": 10, "reflected_pct": 40})
    with pytest.raises(WaveformError, match="RF pin takes"):
        pce.loss_split(2e-6, -1e-7, 1e-6, 1e-5)


def split_tables(case, name="pce_split.txt"):
    table = read_table(case(name))
    return {"out": table, "nodes": table, "mean_square": 4.0, "rp_kohm": 10.0, "cp_ff": 500.0}


FINGERS = [("X11", "sg13_lv_pmos"), ("X55", "sg13_lv_pmos")]


def test_split_of_a_known_run(case):
    split = bench.split_figures(split_tables(case), -15.0, ("n4", "n5", FINGERS))
    available = 1e-3 * 10 ** (-15 / 10)
    assert split["p_rf_pct"] == pytest.approx(100 * 12.5e-6 / available, rel=1e-6)
    assert split["chain_eff_pct"] == pytest.approx(100 * 4e-6 / 12.5e-6, rel=1e-6)
    assert split["inductor_pct"] == pytest.approx(100 * 1e-6 / available, rel=1e-6)
    assert split["reflected_pct"] == pytest.approx(100 - 100 * 13.5e-6 / available, rel=1e-6)
    assert split["loaded_q"] == pytest.approx(2 * np.pi * 915e6 * 10e3 * 500e-15)
    # two fingers, half sines of 2 uA and 10 nA peak
    assert split["fwd_charge_fc"] == pytest.approx(2 * 2e-6 * PERIOD / np.pi * 1e15, rel=5e-3)
    assert split["rev_charge_fc"] == pytest.approx(2 * 1e-8 * PERIOD / np.pi * 1e15, rel=5e-3)


@pytest.mark.parametrize("reverse_first", [False, True])
def test_device_charges_either_way_round(reverse_first):
    time = np.arange(201 * 64 + 1) * PERIOD / 64
    sine = np.sin(2 * np.pi * time / PERIOD) * (-1 if reverse_first else 1)
    anode, cathode = 1.0 + 0.3 * sine, np.full_like(time, 1.0)
    # the fingers sit drain-first and source-first, and PSP reports both as magnitudes
    finger = np.where(sine > 0, 3e-6, 2e-8) * np.abs(sine)
    out = {"time": time, "@n.xdut.x11.nsg13_lv_pmos[ids]": finger, "@n.xdut.x55.nsg13_lv_pmos[ids]": finger}
    nodes = {"v(xdut.n4)": anode, "v(xdut.n5)": cathode}
    forward, reverse = bench.device_charges(out, nodes, "n4", "n5", FINGERS)
    assert forward == pytest.approx(2 * 3e-6 * PERIOD / np.pi, rel=1e-3)
    assert reverse == pytest.approx(2 * 2e-8 * PERIOD / np.pi, rel=1e-3)
    # named the other way round, the device's forward and reverse charges change places
    assert bench.device_charges(out, {"v(xdut.n4)": cathode, "v(xdut.n5)": anode}, "n4", "n5", FINGERS) == \
        pytest.approx((reverse, forward))


def test_garbled_or_incomplete_split_fails(case):
    with pytest.raises(WaveformError, match="not a number"):
        split_tables(case, "pce_split_garbled.txt")
    tables = split_tables(case)
    del tables["out"]["@n.xdut.x55.nsg13_lv_pmos[ids]"]
    with pytest.raises(bench.BenchError, match=r"saved no @n.xdut.x55"):
        bench.split_figures(tables, -15.0, ("n4", "n5", FINGERS))
    tables = split_tables(case)
    tables["out"]["i(vsense)"] = -tables["out"]["i(vsense)"]
    with pytest.raises(bench.BenchError, match="RF pin takes"):
        bench.split_figures(tables, -15.0, ("n4", "n5", FINGERS))


def test_pce_bench_prints_the_split(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    guess = np.sqrt(0.2 * bench.available_watts(-15.0) * bench.LOAD)
    monkeypatch.setattr(bench, "simulate", fake_simulate(lambda time: np.full_like(time, guess)))
    bench.pce_bench(tmp_path, STRING, GATES, CHAIN, ("n1", "n2", [("X3", "sg13_lv_pmos"), ("X4", "sg13_lv_pmos")]))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("pce_pct", "rp_kohm", "cp_ff", "p_rf_pct", "chain_eff_pct", "inductor_pct", "reflected_pct",
                 "loaded_q", "fwd_charge_fc", "rev_charge_fc"):
        assert name in printed
    assert "@n.xdut.x3.nsg13_lv_pmos[ids]" in (tmp_path / "pce" / "run1" / "run.sp").read_text()
