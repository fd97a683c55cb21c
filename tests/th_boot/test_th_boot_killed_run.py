"""A datasheet run killed halfway leaves nothing that a later summary or test reads as a result:
the run folder has no completion mark, and the summary, the report of an existing run and the
model fit's run lookup all refuse it; the next finished run is the one read."""
import os
import shutil
import signal
import subprocess
import sys
import time

import pytest

from scrim import cace_run, cells, paths, summary

CELL = cells.get("th_boot")
VARIANT = "killed"
POLL = 0.2            # s between looks at the run folder
MAX_LOOKS = 3000      # a count, not a time limit: the bench starts long before this


def _start(folder):
    y = cace_run.dump(cace_run.short_datasheet(folder, VARIANT, params=("settling",), cell=CELL),
                      folder / f"{CELL.name}.yaml", CELL)
    code = f"from scrim import cace_run; cace_run.run({str(y)!r}, jobs=1)"
    return subprocess.Popen([sys.executable, "-c", code], cwd=paths.ROOT, start_new_session=True,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def test_killed_run_is_refused(tmp_path):
    runs = cace_run.out_dir(CELL) / "runs" / VARIANT
    shutil.rmtree(runs, ignore_errors=True)
    folder = cace_run.out_dir(CELL) / VARIANT
    proc = _start(folder)
    run_dir = None
    for _ in range(MAX_LOOKS):           # kill once the first simulation is under way
        started = list(runs.glob("RUN_*/parameters/*/run_*/*.spice"))
        if started:
            run_dir = started[0].parents[3]
            break
        assert proc.poll() is None, "the run ended before it could be killed"
        time.sleep(POLL)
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
