A synthetic cell for tests/test_crosscheck.py: `cells/xcheck_cell/` holds a manifest, a spec
table with corner pairs, a datasheet.py naming the CACE parameters (amp, step, mc) whose result
folders the test writes, and a crosscheck.py whose measure() is pure Python (no ngspice): every
figure is `truth(figure, point)`, a smooth function of the point, so the test controls agreement
by writing the datasheet's records from the same function and moving single values.
The test copies the folder to a temporary shelf ($SCRIM_CELLS-like, cells.CELLS) before use.
