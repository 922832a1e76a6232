import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweep_results  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "sweep_results.py")


def write_configs(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text('[[cell]]\nname = "macro"\nextracted = "build/macro.spice"\n\n'
                    '[[cell]]\nname = "leaf"\n\n'
                    '[[bench]]\nname = "drawn"\ncommand = "true"\ncell = "macro"\n\n'
                    '[[bench]]\nname = "leafy"\ncommand = "true"\ncell = ["leaf"]\n\n'
                    '[[bench]]\nname = "plain"\ncommand = "true"\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{base}"\n\n[[bench]]\nname = "own"\ncommand = "true"\ncell = "macro"\n')
    return str(top)


def test_netlist_follows_the_bench_cell(tmp_path):
    config = write_configs(tmp_path)
    assert sweep_results.netlist(config, "drawn") == "extracted"
    assert sweep_results.netlist(config, "own") == "extracted"
    assert sweep_results.netlist(config, "leafy") == "schematic"
    assert sweep_results.netlist(config, "plain") == "schematic"


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(SystemExit):
        sweep_results.netlist(write_configs(tmp_path), "nothing")


def test_unknown_run_name_is_refused(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "no_such_run"], capture_output=True, text=True)
    assert run.returncode == 2


def test_missing_runs_fail_the_page(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path), "brownout"], capture_output=True, text=True,
                         cwd=os.path.join(os.path.dirname(__file__), ".."))
    assert run.returncode == 1
    assert "brownout: not run" in run.stdout
