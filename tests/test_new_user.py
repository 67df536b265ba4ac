import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_make_on_a_fresh_clone_prints_the_filter(tmp_path):
    for tool in ("git", "make", "signoff", "klayout"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    clone = tmp_path / "boxkey"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    environment = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["make"], cwd=clone, env=environment, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert re.search(r"ac tt: fp_mhz=1[0-9.]+, qp=[0-9.]+", result.stdout), result.stdout[-2000:]
    assert re.search(r"tran tt: .*pass_gain_db=", result.stdout), result.stdout[-2000:]
