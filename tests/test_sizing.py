"""`make sizing` (python -m scrim.sizing) runs the current cell's sizing hook; a cell without one
stops with one line. (th_boot's sizing: tests/th_boot/.)"""
import pytest

import synthcell
from scrim import cells, sizing


def test_cell_without_sizing_is_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cells, "_current", synthcell.make(tmp_path))
    assert sizing.main([]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and f"cell {synthcell.NAME} has no sizing" in err[0]


def test_hook_gets_the_arguments(tmp_path, monkeypatch):
    c = synthcell.make(tmp_path)
    seen = []
    monkeypatch.setattr(c, "hook", lambda m, a, d=None: (lambda argv: seen.append((m, a, argv)) or 0))
    monkeypatch.setattr(cells, "_current", c)
    assert sizing.main(["--report", "x.md"]) == 0
    assert seen == [("sizing", "main", ["--report", "x.md"])]


def test_unknown_cell_is_one_line(monkeypatch, capsys):
    monkeypatch.setattr(cells, "_current", None)
    monkeypatch.setenv("SCRIM_CELL", "no_such_cell")
    assert sizing.main([]) == 2
    assert "no cell 'no_such_cell'" in capsys.readouterr().err
