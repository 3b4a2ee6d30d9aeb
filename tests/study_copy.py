# Study runner copies for tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
import ngspice_common  # noqa: E402


def fake_kit(folder, names):
    """A kit root under folder that holds empty files of the given names."""
    for name in names:
        path = folder / ngspice_common.KIT / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    return folder


def run_copy(tmp_path, study, kit, *arguments):
    """(finished process, whether ngspice was called) of a copy of a study runner, with a stand-in ngspice.

    kit is None for an unset PDK_ROOT, "installed" for the machine's kit, a list of file names
    for a fake kit that holds only those, or a path.
    """
    shutil.copytree(ROOT / "study", tmp_path / "study")
    shutil.copytree(ROOT / "bench", tmp_path / "bench")
    mark = tmp_path / "ngspice_called"
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\ntouch '{mark}'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)

    # point PDK_ROOT at the kit of the case
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    env["PATH"] = f"{tools}{os.pathsep}{os.environ.get('PATH', '')}"
    if kit == "installed":
        env["PDK_ROOT"] = os.environ.get("PDK_ROOT", "/opt/pdk")
    elif isinstance(kit, list):
        env["PDK_ROOT"] = str(fake_kit(tmp_path / "kit", kit))
    elif kit is not None:
        env["PDK_ROOT"] = kit

    print(f"running a copy of study/{study}/run.py {' '.join(arguments)}")
    done = subprocess.run([sys.executable, str(tmp_path / "study" / study / "run.py"), *arguments],
                          cwd=tmp_path, env=env, capture_output=True, text=True)
    print(done.stderr)
    return done, mark.exists()


def assert_refused(tmp_path, study, kit, arguments, code, message):
    """Check that a runner exits with code and message, with no traceback and no ngspice run."""
    done, called = run_copy(tmp_path, study, kit, *arguments)
    assert done.returncode == code
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert not called
    if code == 2:
        assert done.stderr.startswith("usage: ")
