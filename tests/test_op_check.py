import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import op_check  # noqa: E402

GAVE_UP = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""
RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_point_that_gave_up_fails_even_when_later_points_recover():
    assert not op_check.converged(GAVE_UP + RECOVERED)
    assert not op_check.converged(RECOVERED + GAVE_UP)


def test_gmin_stepping_that_completes_is_a_converged_point():
    assert op_check.converged(RECOVERED)
    assert op_check.converged("inl_lsb = 0.02\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools/op_check.py")], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_the_script_reads_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text(RECOVERED)
    assert run(tmp_path).returncode == 0
    (tmp_path / "run.log").write_text(GAVE_UP)
    assert run(tmp_path).returncode != 0


def test_a_missing_or_empty_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("")
    assert run(tmp_path).returncode != 0
