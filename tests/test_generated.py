# ------------------------------------------------------------------------------
# test_generated.py   committed netlists match their generators
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_ptat_and_output_blocks(tmp_path):
    subprocess.run([sys.executable, "-m", "lunagap.gen_blocks", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, timeout=60)
    for name in ("lunagap_ptat.spice", "lunagap_output.spice", "lunagap_core.spice", "lunagap.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "ip" / name).read_text(), name


def test_trim_block():
    result = subprocess.run([sys.executable, "-m", "lunagap.gen_trim", "--check"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_r3sel_block():
    result = subprocess.run([sys.executable, "-m", "lunagap.gen_r3sel", "--check"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
