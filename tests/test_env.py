"""The entry points stop with one clear line, never a traceback, when the machine lacks something."""
import os
import shutil
import subprocess
import sys

import pytest

from scrim import env, paths


def run(mod, environ):
    return subprocess.run([sys.executable, "-m", mod], cwd=paths.ROOT, env=environ,
                          capture_output=True, text=True)


@pytest.mark.parametrize("mod", ["scrim.env", "scrim.sizing", "scrim.characterize"])
def test_missing_pdk_root_is_one_line(mod):
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = run(mod, e)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "$PDK_ROOT" in lines[0], p.stderr
    assert "Traceback" not in p.stderr


def test_wrong_pdk_root_is_one_line(tmp_path):
    p = run("scrim.env", {**os.environ, "PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "sky130A" in p.stderr


def test_missing_tool_is_named(tmp_path):
    # a PATH holding every tool but magic (and the python running us)
    for t in env.TOOLS:
        if t != "magic":
            os.symlink(shutil.which(t), tmp_path / t)
    p = run("scrim.env", {**os.environ, "PATH": str(tmp_path)})
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "magic" in lines[0] and "ngspice" not in lines[0], p.stderr


def test_complete_machine_passes():
    p = run("scrim.env", dict(os.environ))
    assert p.returncode == 0, p.stderr
