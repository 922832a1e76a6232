import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "cpu_table.py")


def write_log(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "command.log"), "w") as log:
        log.write(text)


def test_sums_passes_and_runs(tmp_path):
    write_log(tmp_path / "spec" / "brownout" / "tt" / "1",
              "brownout: pass 1 stopped at 1.4 ms (37 s of CPU), switchings outside the windows: \n"
              "brownout: pass 2 ran through (60 s of CPU), 3 windows, 2 switchings inside them\n")
    write_log(tmp_path / "spec" / "brownout" / "tt" / "2",
              "brownout: pass 1 ran through (50 s of CPU), 2 windows, 1 switchings inside them\n")
    write_log(tmp_path / "spec" / "brownout" / "tt_sample_3",
              "brownout: pass 1 from zero ran through (20 s of CPU), 2 windows, 1 switchings inside them\n")
    write_log(tmp_path / "spec" / "brownout" / "tt_sample_12",
              "brownout: pass 1 from zero ran through (30 s of CPU), 2 windows, 1 switchings inside them\n")
    write_log(tmp_path / "spec" / "leakage" / "fast", "node_pa = 2.3\n")
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "     - 2\n     - 3\n     - 147" in run.stdout
    assert "leakage" not in run.stdout
    assert "     - tt, mismatch\n     - 2\n     - 2\n     - 50" in run.stdout
    assert "Total: 197 s of CPU over 4 runs." in run.stdout


def test_missing_run_folder_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "nothing")], capture_output=True, text=True)
    assert run.returncode != 0
