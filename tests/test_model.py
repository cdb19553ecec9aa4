import numpy as np
import pytest

from measure import model
from measure.rectifier_bench import BenchError

KNOWN = dict(isc_ref=1.2e-4, isc_slope=1.2, voc_ref=7.0, voc_slope=0.3, vknee=0.15, ioff=4e-12, ileak_slope=0.13)


def table_rows(params, temp=27.0):
    rows = [(None, voltage, float(model.output_current(params, None, voltage, temp))) for voltage in model.LEAK_VOLTAGES]
    rows += [(dbm, vout, float(model.output_current(params, dbm, vout, temp))) for dbm, vout in model.FIT_POINTS]
    return rows


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_fit_gives_back_known_parameters(tmp_path, temp):
    path = tmp_path / "fit_points.txt"
    model.write_table(path, table_rows(KNOWN, temp))
    params, worst = model.fit(model.read_fit_table(path), temp)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-3), name
    assert worst < 1e-4


def test_fit_tells_a_doubled_current_and_a_flipped_slope_apart(tmp_path):
    # the knee stays near the fit points' voltages: 2.48 V at -15 dBm, 2.16 V at -13 dBm
    changed = dict(KNOWN, isc_ref=2 * KNOWN["isc_ref"], voc_ref=0.88, voc_slope=-KNOWN["voc_slope"])
    path = tmp_path / "fit_points.txt"
    model.write_table(path, table_rows(changed))
    params, _ = model.fit(model.read_fit_table(path))
    assert params["isc_ref"] == pytest.approx(2.4e-4, rel=1e-3)
    assert params["voc_slope"] == pytest.approx(-0.3, rel=1e-3)


def test_output_current_is_a_source_with_a_knee():
    params = dict(KNOWN, isc_slope=1.0, voc_slope=0.0, ioff=0.0)
    # -10 dBm: 12 uA well below the knee, half of it at voc, and e^-2 of it two knees above
    assert model.output_current(params, -10.0, 1.0) == pytest.approx(12e-6, rel=1e-6)
    assert model.output_current(params, -10.0, 7.0) == pytest.approx(6e-6, rel=1e-6)
    assert model.output_current(params, -10.0, 7.3) == pytest.approx(12e-6 / (1 + np.exp(2)), rel=1e-6)


def test_leakage_flows_into_vout_with_rf_off():
    assert model.output_current(KNOWN, None, 2.0) == pytest.approx(-4e-12 * np.exp(0.26), rel=1e-6)
    assert model.output_current(KNOWN, -60.0, 2.0) == pytest.approx(model.output_current(KNOWN, None, 2.0), rel=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no fit table"):
        model.read_fit_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("pav_dbm vout_v current\n-18 1.0 2e-6\n", "header"),
    ("pav_dbm vout_v iout_a\n-18 1.0 2e-6\n-18 1.4 x\n", "not a row"),
    ("pav_dbm vout_v iout_a\n-18 1.0\n", "not a row"),
    ("pav_dbm vout_v iout_a\n-18 nan 2e-6\n", "NaN"),
    ("", "header"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "fit_points.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_fit_table(path)


def test_table_without_a_second_power_fails():
    highest = max(dbm for dbm, _ in model.FIT_POINTS)
    rows = [row for row in table_rows(KNOWN) if row[0] != highest]
    with pytest.raises(model.ModelError, match="two powers"):
        model.fit(rows)


def test_table_without_rf_off_rows_fails():
    rows = [row for row in table_rows(KNOWN) if row[0] is not None]
    with pytest.raises(model.ModelError, match="RF-off"):
        model.fit(rows)


def test_points_that_no_source_meets_fail():
    rows = table_rows(KNOWN)
    rows[3] = (rows[3][0], rows[3][1], 0.5 * rows[3][2])
    with pytest.raises(model.ModelError):
        model.fit(rows)


def test_load_line_crossing():
    # 4 V behind 1 Mohm into 1 Mohm settles at 2 V, whichever order the points come in
    low, high = (1.9, 2.1e-6), (2.1, 1.9e-6)
    assert model.load_line_crossing(low, high, 1e6) == pytest.approx(2.0)
    assert model.load_line_crossing(high, low, 1e6) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        model.load_line_crossing((1.9, 1.0e-6), (2.1, 3.0e-6), 1e6)


def test_compiled_model_solves_the_same_equations(tmp_path):
    from scipy.optimize import brentq

    osdi = model.compile_model(tmp_path)
    for dbm, load in [(-15.0, 1e6), (-20.0, 5e5), (-10.0, 1e6)]:
        vout = model.model_output(tmp_path / f"run_{dbm:g}_{load:g}", osdi, KNOWN, dbm, load, 27.0)
        expected = brentq(lambda v: model.output_current(KNOWN, dbm, v) - v / load, 0.0, 10.0)
        assert vout == pytest.approx(expected, abs=1e-4), (dbm, load)
