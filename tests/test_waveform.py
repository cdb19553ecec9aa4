import numpy as np
import pytest

from measure.waveform import WaveformError, crossings, read_table


def test_reads_columns(case):
    table = read_table(case("trip_clean.txt"), ["time", "v(vstor)", "v(pg)"])
    assert len(table["time"]) == 3001
    assert table["v(vstor)"].max() == pytest.approx(3.0)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such waveform"),
    ("broken_garbled.txt", "not a number"),
    ("broken_truncated.txt", "fields where the header has"),
    ("broken_nan.txt", "NaN"),
    ("broken_header_only.txt", "fewer than two samples"),
])
def test_bad_files_fail(case, name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(case(name), ["time"])


def test_missing_column_fails(case):
    with pytest.raises(WaveformError, match="column v\\(pg\\) missing"):
        read_table(case("broken_no_pg.txt"), ["time", "v(vstor)", "v(pg)"])


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75])
