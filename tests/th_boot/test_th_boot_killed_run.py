"""A datasheet run killed halfway leaves nothing that a later summary or test reads as a result:
the run folder has no completion mark, and the summary, the report of an existing run and the
model fit's run lookup all refuse it; the next finished run is the one read.

The run is killed once its first simulation is under way, known by an event, never by a clock:
CACE calls ngspice by name from PATH (cace/parameter/parameter_ngspice.py, run_subprocess
"ngspice" with the inherited environment), so the child's PATH starts with a shim `ngspice` that
writes one line (its arguments) into a FIFO and then execs the real ngspice. The test waits with
select() on the FIFO and on the child itself (a pidfd, readable once the child has exited): woken
by a simulation starting or by the child dying."""
import os
import select
import shutil
import signal
import subprocess
import sys

import pytest

from scrim import cace_run, cells, paths, summary

CELL = cells.get("th_boot")
VARIANT = "killed"
FIFO_ENV = "SCRIM_NGSPICE_STARTED"     # the shim's FIFO, in the child's environment


def _shim(tmp_path):
    """A folder holding the shim `ngspice` and the FIFO it writes to: (folder, FIFO)."""
    real = shutil.which("ngspice")       # resolved before the child's PATH is changed
    assert real, "ngspice not on PATH"
    folder = tmp_path / "shim"
    folder.mkdir()
    fifo = tmp_path / "ngspice_started"
    os.mkfifo(fifo)
    sh = folder / "ngspice"
    sh.write_text(f'#!/bin/sh\nprintf \'%s\\n\' "$*" > "${FIFO_ENV}"\nexec "{real}" "$@"\n')
    sh.chmod(0o755)
    return folder, fifo


def _start(folder, shim, fifo):
    y = cace_run.dump(cace_run.short_datasheet(folder, VARIANT, params=("settling",), cell=CELL),
                      folder / f"{CELL.name}.yaml", CELL)
    code = f"from scrim import cace_run; cace_run.run({str(y)!r}, jobs=1)"
    env = {**os.environ, "PATH": f"{shim}{os.pathsep}{os.environ.get('PATH', '')}", FIFO_ENV: str(fifo)}
    return subprocess.Popen([sys.executable, "-c", code], cwd=paths.ROOT, start_new_session=True,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, env=env)


def _wait_for_a_simulation(proc, fifo):
    """Block until a shim line names a batch simulation (True) or the child has exited (False)."""
    fd = os.open(fifo, os.O_RDWR | os.O_NONBLOCK)    # read and write: never EOF while we hold it
    pid = os.pidfd_open(proc.pid)
    got = b""
    try:
        while True:
            ready, _, _ = select.select([fd, pid], [], [])
            if fd in ready:
                got += os.read(fd, 65536)
                if any(b"--batch" in ln for ln in got.split(b"\n")):
                    return True
            if pid in ready:
                return False
    finally:
        os.close(fd)
        os.close(pid)


def test_killed_run_is_refused(tmp_path):
    runs = cace_run.out_dir(CELL) / "runs" / VARIANT
    shutil.rmtree(runs, ignore_errors=True)
    folder = cace_run.out_dir(CELL) / VARIANT
    shim, fifo = _shim(tmp_path)
    proc = _start(folder, shim, fifo)
    started = _wait_for_a_simulation(proc, fifo)    # kill once the first simulation is under way
    assert started and proc.poll() is None, "the run ended before it could be killed"
    sims = list(runs.glob("RUN_*/parameters/*/run_*/*.spice"))
    run_dir = sims[0].parents[3] if sims else None
    assert run_dir is not None
    os.killpg(proc.pid, signal.SIGKILL)
    proc.wait()
    assert not (run_dir / cace_run.COMPLETE).exists()
    with pytest.raises(cace_run.IncompleteRun):
        summary.collect(run_dir)
    assert cace_run.latest_complete(runs) is None
    for args in (["-m", "scrim.summary", str(run_dir)],
                 ["-m", "scrim.cace_run", "--full", "--from-run", str(run_dir)]):
        p = subprocess.run([sys.executable, *args], cwd=paths.ROOT, capture_output=True, text=True,
                           env={**os.environ, "SCRIM_CELL": CELL.name})
        assert p.returncode == 2 and "completion mark" in p.stderr, (args, p.stdout, p.stderr)
    # a crashed CACE (exit neither 0 nor 2) is refused the same way
    cace_run.mark_complete(run_dir, -9)
    with pytest.raises(cace_run.IncompleteRun, match="exit -9"):
        summary.collect(run_dir)
