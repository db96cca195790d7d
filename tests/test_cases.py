from pathlib import Path

import pytest

from levwake.waves import WaveError, read_waves

CASES = Path(__file__).resolve().parent / "cases"


def test_good_case_reads():
    wave = read_waves(CASES / "wave_good.txt", scale="time")
    assert list(wave.time) == pytest.approx([0.0, 1e-9, 2e-9])
    assert list(wave["q0"]) == pytest.approx([1.8, 1.8, 0.0])


@pytest.mark.parametrize("name, words", [
    ("wave_truncated.txt", "truncated"),
    ("wave_not_numeric.txt", "line 3"),
    ("wave_time_backwards.txt", "line 4"),
    ("wave_ragged.txt", "line 3"),
    ("wave_absent.txt", "not found"),
])
def test_bad_cases_fail(name, words):
    with pytest.raises(WaveError, match=words):
        read_waves(CASES / name, scale="time")
