# netgen cases for the LVS verdict reader

Each folder holds one pair of netlists, top cell `tcell`, written by hand for the purpose:
`layout.spice` in the form of Magic's `ext2spice lvs` output (device wrapper cells with Magic's
suffix, our own subcell `thold` holding the MIM cap) and `schem.spice` in the form of xschem's
LVS netlist. `clean` is the reference; every other folder differs from it by one fault, or by
one change just inside a tolerance that must still pass (listed in tests/test_lvs_reader.py).

netgen's output on each pair (report, JSON report, stdout) is committed in
tests/fixtures/netgen/<case>/; rewrite it with `python -m scrim.lvs --write-fixtures`.

The property-tolerance cases (`w_*`, `l_*`) are `clean` with the switch MS's W or L in
layout.spice moved a hair past or a hair inside the kit setup's tolerance (1 %, netgen's delta
|a - b| over the mean), above and below; the `pins_many_*` cases add a ladder of eight nfets to
`clean` (21 pins) and rename or drop one pin of the layout.
