import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("git", "make", "signoff", "klayout", "ngspice", "magic", "netgen")


def system_path():
    """The tools' folders and the operating system's own, so python3 is the system's (PEP 668)."""
    folders = []
    for tool in TOOLS:
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        folder = str(Path(found).parent)
        if folder not in folders:
            folders.append(folder)
    folders += [folder for folder in ("/usr/bin", "/bin") if folder not in folders]
    return ":".join(folders)


def test_make_on_a_fresh_clone_prints_the_filter(tmp_path):
    path = system_path()
    python = shutil.which("python3", path=path)
    assert python and os.path.realpath(python).startswith("/usr/"), f"python3 on {path} is {python}"
    clone = tmp_path / "boxkey"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith(("PYENV", "VIRTUAL_ENV", "PYTHON"))}
    environment.update(HOME=str(tmp_path), PATH=path)
    result = subprocess.run(["make"], cwd=clone, env=environment, capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert re.search(r"ac tt: fp_mhz=1[0-9.]+, qp=[0-9.]+", result.stdout), result.stdout[-2000:]
    assert re.search(r"tran tt: .*pass_gain_db=", result.stdout), result.stdout[-2000:]
