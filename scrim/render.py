"""PNG of a GDS with the kit's KLayout layer colours (klayout.lay, no display needed).

    python -m scrim.render build/<cell>/layout/ok/<cell>.gds cells/<cell>/docs/plots/layout.png
"""
import argparse
import sys
from pathlib import Path

from .kit import sky130 as kit


def render(gds, png, width=1200, height=1600, hide=kit.RENDER_HIDE):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    lyp = kit.klayout_lyp()
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if any(h in lp.source_name.lower() or h in (lp.name or "").lower() for h in hide):
            lp.visible = False
            view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    a = ap.parse_args(argv)
    Path(a.png).parent.mkdir(parents=True, exist_ok=True)
    render(a.gds, a.png)
    print(f"scrim: {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
