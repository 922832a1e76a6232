import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import step_check  # noqa: E402


def test_step_check_prints_the_difference_of_the_two_durations(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    scales = {}
    monkeypatch.setattr(step_check.windowed, "run_bench",
                        lambda bench, place, scale: scales.update({os.path.basename(place): scale}))
    durations = {"full": 15.0, "half": 14.85}
    monkeypatch.setattr(step_check.measure, "figures",
                        lambda bench, place, vdd: {"duration_ms": durations[os.path.basename(place)]})
    step_check.main()
    assert scales == {"full": 1.0, "half": 0.5}
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duration_ms"]) == pytest.approx(15.0)
    assert float(printed["half_step_duration_ms"]) == pytest.approx(14.85)
    assert float(printed["step_diff_pct"]) == pytest.approx(100 * 0.15 / 14.85, rel=1e-5)


def test_step_check_fails_when_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def stopped(bench, place, scale):
        raise measure.MeasureError("stopped")

    monkeypatch.setattr(step_check.windowed, "run_bench", stopped)
    with pytest.raises(measure.MeasureError):
        step_check.main()
