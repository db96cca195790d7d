import numpy as np
import pytest

from levwake.waves import WaveError, crossings, integrate, read_waves, rising, sample, window_max


def write(path, names, rows):
    lines = [" " + " ".join(f"{name:<19}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


ROWS = [[0.0, 0.0, 1.8], [1e-9, 0.9, 1.8], [2e-9, 1.8, 0.0]]


@pytest.mark.parametrize("names", [["time", "v(q0)", "v(q1)"], ["time", "q0", "q1"], ["TIME", "V(Q0)", "Q1"]])
def test_column_spellings(tmp_path, names):
    wave = read_waves(write(tmp_path / "w.txt", names, ROWS), scale="time")
    assert np.array_equal(wave["q0"], [0.0, 0.9, 1.8])
    assert np.array_equal(wave["v(Q1)"], [1.8, 1.8, 0.0])
    assert np.array_equal(wave.time, [0.0, 1e-9, 2e-9])


def test_sweep_scale(tmp_path):
    wave = read_waves(write(tmp_path / "d.txt", ["v-sweep", "v(sense_out)"], [[0.0, 1.8], [0.9, 0.0]]))
    assert wave.names[0] == "v-sweep"
    assert np.array_equal(wave.scale, [0.0, 0.9])
    with pytest.raises(WaveError, match="expected 'time'"):
        read_waves(tmp_path / "d.txt", scale="time")


def test_ngspice_layout(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(
        " time                v(clk_src)          q0                 \n"
        " 0.000000000000e+00  0.000000000000e+00  0.000000000000e+00 \n"
        " 1.000000000000e-13  1.800000000000e+00 -1.000000000000e-03 \n"
    )
    wave = read_waves(path, scale="time")
    assert wave["clk_src"][1] == 1.8
    assert wave["q0"][1] == -1e-3


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("time q0\n", "fewer than two rows"),
        ("time q0\n0 0\n1e-9 0", "truncated"),
        ("time q0\n0 0\n1e-9 0.5e\n", "line 3: non-numeric field '0.5e'"),
        ("time q0\n0 0\n1e-9\n", "line 3: 1 fields, header has 2"),
        ("time q0\n0 0\n1e-9 0 0\n", "line 3: 3 fields"),
        ("time q0\n0 0\n2e-9 0\n1e-9 0\n", "line 4: time does not increase"),
        ("time q0\n0 0\n0 1\n", "line 3: time does not increase"),
        ("time q0\n0 0\n1e-9 nan\n", "line 3: NaN"),
        ("time q0\n0 0\n1e-9 -inf\n", "line 3: NaN or infinite"),
        ("time q0 v(q0)\n0 0 0\n1e-9 0 0\n", "appears twice"),
        ("time\n0\n1e-9\n", "fewer than two columns"),
        ("time q0\n0 0\n\n1e-9 0\n", "line 3: 0 fields"),
    ],
)
def test_garbled(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message) as caught:
        read_waves(path, scale="time")
    assert str(path) in str(caught.value)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(WaveError, match="not found"):
        read_waves(tmp_path / "absent.txt")
    wave = read_waves(write(tmp_path / "w.txt", ["time", "q0", "q1"], ROWS))
    with pytest.raises(WaveError, match="no column 'q2'"):
        wave["q2"]
    with pytest.raises(WaveError, match="missing columns q2, se"):
        wave.require(["q0", "q2", "se"])


def test_crossings_interpolate_and_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    times, directions = crossings(time, values, 0.25)
    assert np.allclose(times, [0.25, 2.75, 3.5])
    assert list(directions) == [1, -1, 1]
    assert np.allclose(rising(time, values, 0.75), [0.75])


def test_crossing_at_a_point_on_the_threshold():
    time = np.array([0.0, 1.0, 2.0])
    times, directions = crossings(time, np.array([0.0, 0.5, 1.0]), 0.5)
    assert np.allclose(times, [1.0]) and list(directions) == [1]


def test_window_max_and_integral():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 0.0])
    assert window_max(time, values, 0.5, 0.75) == pytest.approx(1.5)
    assert window_max(time, values, 0.5, 2.5) == pytest.approx(2.0)
    assert integrate(time, values, 0.0, 3.0) == pytest.approx(2.0)
    assert integrate(time, values, 0.5, 1.5) == pytest.approx(1.5)
    with pytest.raises(WaveError, match="outside"):
        integrate(time, values, 0.5, 3.5)
    with pytest.raises(WaveError, match="empty"):
        integrate(time, values, 2.0, 1.0)


def test_sample():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 1.0])
    assert [sample(time, values, t) for t in (0.0, 0.5, 1.0, 2.0, 3.0)] == pytest.approx([0.0, 1.0, 2.0, 1.5, 1.0])
    with pytest.raises(WaveError, match="outside"):
        sample(time, values, 3.5)
    with pytest.raises(WaveError, match="outside"):
        sample(time, values, -0.1)
