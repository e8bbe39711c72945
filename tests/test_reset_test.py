import os
import shutil
import subprocess
import sys

import pytest

from reset_test import ROOT

SCRIPT = ROOT / "tools" / "reset_test.py"


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env)


def copy_rtl(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def figure(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, stdout
    return int(lines[0].split("=")[1])


def test_logic_comes_out_of_reset_defined():
    done = run_script()
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == 0


@pytest.mark.parametrize("file, line", [
    ("cdr.sv", "      integrator  <= 14'sd0;\n"),
    ("pi_decode.sv", "      code <= 6'd0;\n"),
])
def test_a_register_without_reset_is_caught(tmp_path, file, line):
    folder = copy_rtl(tmp_path)
    text = (folder / file).read_text()
    assert line in text
    (folder / file).write_text(text.replace(line, "", 1))
    done = run_script("--rtl", str(folder))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) > 0


def test_broken_rtl_fails(tmp_path):
    folder = copy_rtl(tmp_path)
    (folder / "seq.sv").write_text((folder / "seq.sv").read_text().replace("endmodule", ""))
    done = run_script("--rtl", str(folder))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_missing_icarus_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run_script(env=env)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout
