# netgen cases for the LVS verdict reader

Each folder holds one pair of netlists, top cell `tcell`, written by hand for the purpose:
`layout.spice` in the form of Magic's `ext2spice lvs` output (device wrapper cells with Magic's
suffix, our own subcell `thold` holding the MIM cap) and `schem.spice` in the form of xschem's
LVS netlist. `clean` is the reference; every other folder differs from it by one fault (listed
in tests/test_lvs_reader.py).

netgen's output on each pair (report, JSON report, stdout) is committed in
tests/fixtures/netgen/<case>/; rewrite it with `python -m scrim.lvs --write-fixtures`.
