"""The SkyWater 130 nm kit (sky130A) as the layout flow uses it: rule figures, layer names and
numbers, the kit's Magic device generators, the places of its decks and setups.

Only what belongs to the kit lives here, not what belongs to a floorplan (a cell's own figures
are in its design_inputs.yaml `layout:` and its floorplan module). The flow's generators and
checks (scrim.layout, scrim.devices, scrim.router, scrim.magic, scrim.drc, scrim.lvs,
scrim.shieldcheck, scrim.render, scrim.signoff) read their kit figures from this module, as a
technology module is read before the generic code. Lengths in nm unless the name says um.
"""
import re

from .. import env

NAME = "sky130A"

# --- grid and rule figures ------------------------------------------------------------------
STEP = 5                  # manufacturing grid (nm): every vertex on it (KLayout's offgrid section)
TAP_W = 290               # guard-ring tap width (tap 0.29 wide, a licon strip along its middle)
CONTACT = 170             # licon / mcon square as Magic paints it (0.17 um), li strap over it
VIA_STACK = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
VIA1_PAD = (130, 160)     # half-sizes (x, y) of the met1/met2 pads of a via1 (via.5a): 0.26 x 0.32 um
# half-size of the contact as Magic paints it, and the half-sizes (x, y) of the pads below and
# above: via1 0.26 with 0.26 x 0.32 pads (via.5a), via2 0.28 with met2 +0.045 one way (via2.4a)
# and met3 +0.025 (met3.4), via3 0.32 with met4 +0.005 (via3.4)
VIA_SIZE = {"via1": (130, (VIA1_PAD, VIA1_PAD)), "via2": (140, ((190, 190), (190, 190))),
            "via3": (160, ((190, 190), (190, 190)))}
STACK_M3 = (250, 250)     # met3 pad of a via stack: met3 minimum area 0.24 um2 (met3.6)
SHIELD_GAP, SHIELD_W = 450, 400   # a met4 shield off the metal it guards (wide-metal spacing 0.4, met4.5a/b), its width
CAPM_11 = 1340            # MIM top plate to another capacitor's (unrelated) met3: Magic's capm.11
SPACING = {"metal1": 140, "metal2": 140}          # m1.2 / m2.2 (met1.2 / met2.2 in Magic's deck)
NOTCH = SPACING           # same-net notches narrower than this are filled (the KLayout deck flags them)
ROUTE_WIDTH = {"metal1": 170, "metal2": 140}      # router wires (met1.1 0.14, drawn 0.17; met2.1 0.14)

# --- Magic ----------------------------------------------------------------------------------
MAG_UNIT_NM = 5           # .mag files are written at magscale 1 2: one unit is 5 nm
# Magic layer names, in the order the flow paints them
PAINT_ORDER = ("dnwell", "nwell", "psubdiff", "psubdiffcont", "locali", "viali", "metal1", "metal2",
               "metal3", "metal4", "via1", "via2", "via3")
# Magic layers a generated device is read back by (scrim.devices)
PAD_LAYERS = ("metal1", "viali")                  # source/drain, gate and rail pads
DIFF_LAYERS = ("ndiff", "pdiff")
TAP_LAYERS = ("psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont")
WELL_LAYERS = ("pwell", "nwell")
POLY_CONTACT = "polycont"
LI = "locali"
MIM_LAYERS = {"top": "mimcap", "bottom": "metal3", "contact": "mimcapcontact", "over": "metal4"}
MAGIC_DRC_STYLE = "drc(full)"     # the kit's full deck in Magic's tech file
DRC_LIST_MARGIN = 20              # um round a cell that Magic checks and lists (widest rule: dnwell.2, 6.3 um)
DEVICE_LIBRARY = "sky130_fd_pr__"                 # the kit's device names: sky130_fd_pr__nfet_01v8, ...
KIT_DEVICE = re.compile(r"sky130_fd_pr__[a-z0-9_]+")   # lower case: the kit's own; Magic's wrappers add an upper-case suffix


def gencell(device_type):
    """The kit generator of a device type (nfet_01v8, cap_mim_m3_1, ...) for magic::gencell."""
    return f"sky130::{DEVICE_LIBRARY}{device_type}"


def gencell_params(kind, d, face=None):
    """Parameters of the kit's magic::gencell for a FET (guard ring with its met1 rail on the
    side away from the gate contact; `face` 'up' puts the gate contact on top) or a MIM
    capacitor ('cap')."""
    if kind == "cap":
        return f"w {d['w']} l {d['l']}"
    up = face == "up"
    return (f"w {d['w']} l {d['l']} nf {d['nf']} m {d['mult']} topc {int(up)} botc {int(not up)} "
            f"viagb {100 if up else 0} viagt {0 if up else 100}")


def li_gate_params(face):
    """Generator parameters beyond gencell_params for a FET whose gate leaves on li: its poly
    contact on li only (no mcon and met1 in the device, viagate 0), and no li or contacts on the
    side of its guard ring that faces the gate contact (full_metal 0, gbc/gtc 0)."""
    return f"viagate 0 full_metal 0 {'gtc' if face == 'up' else 'gbc'} 0"


# --- GDS ------------------------------------------------------------------------------------
# (layer, datatype) of the drawing layers and of the label (text) purposes
GDS = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18), "poly": (66, 20),
       "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
       "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
       "capm": (89, 44), "psdm": (94, 20)}
GDS_TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
# conductors as extracted: sd is diffusion outside poly; via3 splits at the MIM top plate (on
# capm it lands on the top plate, elsewhere on met3). Derived layers: (a, op, b).
DERIVED = {"sd": ("diff", "not", "poly"), "via3_cap": ("via3", "and", "capm"),
           "via3_m3": ("via3", "not", "capm")}
CONDUCTORS = ("sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2",
              "met3", "via3_m3", "via3_cap", "met4", "capm")
SHOWN = {"sd": "diff", "via3_m3": "via3", "via3_cap": "via3"}     # the drawing layer a conductor is on
CONNECT = (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
           ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
           ("met2", "via2"), ("via2", "met3"), ("met3", "via3_m3"), ("via3_m3", "met4"),
           ("capm", "via3_cap"), ("via3_cap", "met4"))
RENDER_HIDE = ("pwell", "areaid", "pr", "nsdm", "psdm", "hvtp", "npc")   # layers left out of a picture

# --- KLayout DRC deck -------------------------------------------------------------------------
KLAYOUT_DRC_SECTIONS = ("feol", "beol", "offgrid")
# the deck's other switches as the command line runs it: seal and floating metal off, the SRAM
# exclusion on, the aluminium back end
KLAYOUT_DRC_FLAGS = {"SEAL": False, "FLOATING_MET": False, "SRAM_EXCLUDE": True, "backend_flow = AL": True}
# the MIM spacing rules: Magic's why-text ends with the rule name, KLayout names the category
MIM_SPACING_RULES = ("capm.2a", "capm.2b", "capm.2b_a", "capm.11")


# --- where the kit's files are ------------------------------------------------------------------
def tech():
    return env.pdk_path() / "libs.tech"


def magicrc():
    return tech() / "magic" / f"{NAME}.magicrc"


def klayout_drc_deck():
    return tech() / "klayout" / "drc" / f"{NAME}_mr.drc"


def klayout_lyp():
    return tech() / "klayout" / "tech" / f"{NAME}.lyp"


def netgen_setup():
    return tech() / "netgen" / f"{NAME}_setup.tcl"
