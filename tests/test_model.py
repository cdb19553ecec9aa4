import numpy as np
import pytest

from measure import model
from measure.rectifier_bench import BenchError

KNOWN = dict(voc_gain=25.0, voc_drop=0.3, rout_ref=1.5e5, rout_slope=0.4, ioff=4e-12, ileak_slope=0.13)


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


def test_fit_tells_a_doubled_resistance_and_a_flipped_drop_apart(tmp_path):
    changed = dict(KNOWN, rout_ref=2 * KNOWN["rout_ref"], voc_drop=-KNOWN["voc_drop"])
    path = tmp_path / "fit_points.txt"
    model.write_table(path, table_rows(changed))
    params, _ = model.fit(model.read_fit_table(path))
    assert params["rout_ref"] == pytest.approx(3.0e5, rel=1e-3)
    assert params["voc_drop"] == pytest.approx(-0.3, rel=1e-3)


def test_output_current_is_thevenin_well_below_the_open_circuit_voltage():
    params = dict(KNOWN, rout_slope=0.0, ioff=0.0)
    # -10 dBm: 25 * sqrt(0.1) - 0.3 = 7.606 V open circuit behind 150 kohm
    assert model.output_current(params, -10.0, 1.0) == pytest.approx((25 * np.sqrt(0.1) - 0.3 - 1.0) / 1.5e5, rel=1e-6)
    assert abs(model.output_current(params, -10.0, 9.0)) < 1e-12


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


def test_points_that_no_thevenin_source_meets_fail():
    rows = table_rows(KNOWN)
    rows[2] = (rows[2][0], rows[2][1], 0.5 * rows[2][2])
    with pytest.raises(model.ModelError):
        model.fit(rows)


def test_load_line_crossing():
    # 4 V behind 1 Mohm into 1 Mohm settles at 2 V, whichever order the points come in
    low, high = (1.9, 2.1e-6), (2.1, 1.9e-6)
    assert model.load_line_crossing(low, high, 1e6) == pytest.approx(2.0)
    assert model.load_line_crossing(high, low, 1e6) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        model.load_line_crossing((1.9, 1.0e-6), (2.1, 3.0e-6), 1e6)
