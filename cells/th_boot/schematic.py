"""th_boot's schematic layout: the hook scrim.schematic calls to group the instances on the sheet."""

BOOT = {"gb", "bt", "bb", "xg", "yp"}   # the boosted or moving internal nodes of the bootstrap


def groups(s):
    """{title: [instance]}, read off the nets: what touches vhold is the switch and hold cap,
    what touches a boosted or moving internal node is the bootstrap, the rest is the logic."""
    out = {"switch and hold capacitor": [], "bootstrap": [], "logic": []}
    items = [(n, [d[k] for k in "dgsb"]) for n, d in s["devices"].items()] + \
            [(n, [c["top"], c["bot"]]) for n, c in s["capacitors"].items()]
    for n, nets in items:
        key = "switch and hold capacitor" if "vhold" in nets else "bootstrap" if BOOT & set(nets) else "logic"
        out[key].append(n)
    return out
