"""th_boot's parasitic groups: which extracted coupling capacitances each parasitic assumption of
the sizing covers (design_inputs.yaml `assumptions`: c_route_hold, c_route_boost,
c_boost_moving, c_cb_fringe, c_pwell_bb, c_nwell_bt, c_vhold_bb). scrim.extract sums the
extracted capacitance of each group and holds it to its assumption (its check's tolerance).

Nets at vin in track (bb, xg, vin) move with the boosted pair gb/bt; the rest (the manifest's
`fixed` nets) are fixed in track.
"""


def groups(fixed):
    """{assumption: [(net, net)]} given the nets fixed in track (the manifest's nets: fixed)."""
    return {
        "c_route_hold": [("vhold", n) for n in fixed if n != "vhold"],
        "c_route_boost": [(a, n) for a in ("gb",) for n in fixed if n != "vhold"]
                         + [("bt", n) for n in fixed if n not in ("vhold", "vss")],
        "c_boost_moving": [(a, n) for a in ("gb", "bt") for n in ("bb", "xg", "vin")
                           if (a, n) != ("bt", "bb")],
        "c_cb_fringe": [("bt", "bb")],
        "c_pwell_bb": [("bb", n) for n in fixed if n != "vhold"],
        "c_nwell_bt": [("bt", "vss")],
        "c_vhold_bb": [("vhold", "bb")],
    }
