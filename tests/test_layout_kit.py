import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOAD = ("import tempfile; from orchardcells.layout import kit; kit.load_pcells(); "
        "print('tempdir', tempfile.gettempdir())")


def load_in_child(tmp_path):
    environment = os.environ | {"TMPDIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_pcells_load_beside_a_taken_preprocessor_name(tmp_path):
    # The kit writes <module>_pre.py into the temporary folder. A folder of that name stands for
    # another process's file, which a shared folder would collide with.
    (tmp_path / "rfcmim_code_pre.py").mkdir()
    done = load_in_child(tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    assert f"tempdir {tmp_path}" in done.stdout


def test_pcells_leave_no_file_in_the_temporary_folder(tmp_path):
    done = load_in_child(tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    assert list(tmp_path.iterdir()) == []
