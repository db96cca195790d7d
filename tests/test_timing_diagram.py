import importlib.util
from pathlib import Path

from test_macro_figures import SCHEDULE, FakeMacro, write_schedule

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_timing", ROOT / "scripts" / "plot_timing.py")
plot_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_timing)

PNG_START = b"\x89PNG"


def test_diagram_from_a_run(tmp_path):
    FakeMacro().build().write(tmp_path)
    output = tmp_path / "diagram.png"
    assert plot_timing.main([str(tmp_path), "-o", str(output), "--schedule", str(write_schedule(tmp_path))]) == 0
    assert output.read_bytes()[:4] == PNG_START


def test_read_panel_takes_a_changing_bit():
    _, _, read = plot_timing.windows(SCHEDULE)
    bit = plot_timing.changing_bit(SCHEDULE, read)
    before = SCHEDULE.reads()[SCHEDULE.reads().index(read) - 1]
    assert (read.data ^ before.data) >> bit & 1
    assert not (read.data ^ before.data) & ((1 << bit) - 1)


def test_missing_wave_fails(tmp_path, capsys):
    output = tmp_path / "diagram.png"
    assert plot_timing.main([str(tmp_path), "-o", str(output), "--schedule", str(write_schedule(tmp_path))]) == 1
    assert "plot_timing: error" in capsys.readouterr().err
    assert not output.exists()


def test_no_ready_in_the_wake_panel_fails(tmp_path, capsys):
    fake = FakeMacro().build()
    fake.columns["ready"][:] = 0.0
    fake.write(tmp_path)
    output = tmp_path / "diagram.png"
    assert plot_timing.main([str(tmp_path), "-o", str(output), "--schedule", str(write_schedule(tmp_path))]) == 1
    assert "READY does not rise" in capsys.readouterr().err
