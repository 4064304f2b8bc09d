# Template of every jutrack row cell. Lengths in um.

DBU = 0.001

# SITE AND TRACKS
SITE_NAME = "JuSite"
SITE_WIDTH = 0.48
SITE_HEIGHT = 5.04
M1_TRACK_PITCH = 0.42          # horizontal Metal1 tracks from y = 0
M2_TRACK_PITCH = 0.48          # vertical Metal2 tracks
M2_TRACK_OFFSET = 0.24

# KIT RULES, SG13G2 Open Source Layout Rules, chapter 5
RULES = {
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to external N+Activ
    "NW.e": 0.24,     # NWell enclosure of NWell tie
    "NW.f": 0.24,     # NWell space to substrate tie
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.d": 0.122,   # um2
    "Gat.c": 0.18,    # GatPoly endcap over Activ
    "Gat.d": 0.07,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,    # enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # space to N+Activ in PWell
    "pSD.d1": 0.03,   # space to N+Activ in NWell
    "pSD.i": 0.30,    # enclosure of PFET gate
    "pSD.j": 0.30,    # space to NFET gate
    "pSD.k": 0.25,    # um2
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,   # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,   # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,     # um2
    "M1.e": 0.22,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,    # um2
    "V1.a": 0.19,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "LU.a": 20.0,
    "LU.b": 20.0,
}

# LAYERS, from the kit's sg13g2.map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# RAILS
RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = SITE_HEIGHT

# GUARD STRIPS, centred on the rails
TAP_WIDTH = 0.30
TAP_CONT_PITCH = SITE_WIDTH
TAP_CONT_OFFSET = M2_TRACK_OFFSET

# WELL AND IMPLANT BANDS
NWELL_BOTTOM = SITE_HEIGHT / 2
NWELL_TOP = VDD_Y + TAP_WIDTH / 2 + RULES["NW.e"]
NWELL_OVERHANG = RULES["NW.e"]
PSD_TAP_HALF = max(TAP_WIDTH / 2 + RULES["pSD.c1"],
                   RULES["Cnt.a"] / 2 + RULES["Cnt.g2"])
PSD_PMOS_BOTTOM = NWELL_BOTTOM
PSD_PMOS_TOP = VDD_Y - max(TAP_WIDTH / 2 + RULES["pSD.d1"],
                           RULES["Cnt.a"] / 2 + RULES["Cnt.g1"])
PSD_OVERHANG = RULES["pSD.c1"]

# DEVICE REGIONS
# A vertical gate spans the whole height of its Activ, so the gate rules
# bound the Activ edges. The pmos PCell draws its own pSD pSD.i beyond
# its Activ, which must stay inside the band.
NMOS_BOTTOM = PSD_TAP_HALF + RULES["pSD.j"]
NMOS_TOP = min(NWELL_BOTTOM - RULES["NW.d"], PSD_PMOS_BOTTOM - RULES["pSD.j"])
PMOS_BOTTOM = max(NWELL_BOTTOM + RULES["NW.c"], PSD_PMOS_BOTTOM + RULES["pSD.i"])
PMOS_TOP = min(PSD_PMOS_TOP - RULES["pSD.i"],
               VDD_Y - TAP_WIDTH / 2 - RULES["Act.b"])

# PIN VIAS AND METAL2 PINS
VIA1 = RULES["V1.a"]
M1_PAD = VIA1 + 2 * RULES["V1.c1"]
M2_PIN_WIDTH = RULES["M2.a"]
M2_PIN_LENGTH = 2 * M1_TRACK_PITCH
SIDE_CLEARANCE_M1 = RULES["M1.b"] / 2
SIDE_CLEARANCE_M2 = RULES["M2.b"] / 2

# TAP POLICY
TAP_CELL = "JU_TAP"
TAP_MAX_SPACING = 25.0          # block flow, keeps devices within LU.a and LU.b


def dbu(value):
    return int(round(value / DBU))


def m2_track(index):
    return M2_TRACK_OFFSET + index * M2_TRACK_PITCH


def m1_track(index):
    return index * M1_TRACK_PITCH


def on_m2_track(x):
    steps = (x - M2_TRACK_OFFSET) / M2_TRACK_PITCH
    return abs(dbu(x - M2_TRACK_OFFSET) - dbu(round(steps) * M2_TRACK_PITCH)) == 0


def cell_width(sites):
    return sites * SITE_WIDTH


def flow_settings():
    """Template values that block/flow.tcl reads from its environment, as strings, lengths in um."""
    values = {
        "SITE_NAME": SITE_NAME,
        "SITE_HEIGHT": SITE_HEIGHT,
        "M1_TRACK_PITCH": M1_TRACK_PITCH,
        "M2_TRACK_PITCH": M2_TRACK_PITCH,
        "M2_TRACK_OFFSET": M2_TRACK_OFFSET,
        "RAIL_WIDTH": RAIL_WIDTH,
        "TAP_MAX_SPACING": TAP_MAX_SPACING,
        "MARGIN_X": 14 * M2_TRACK_PITCH,    # Metal2 tracks
        "MARGIN_Y": 2 * SITE_HEIGHT,        # rows, also Metal1 tracks
    }
    return {name: value if isinstance(value, str) else f"{value:g}" for name, value in values.items()}


# RULE CHECK OF THE TEMPLATE VALUES

AREA_RULES = {"Act.d", "M1.d", "M2.d", "pSD.k"}


def check(**overrides):
    """Rules that the template values break, with any value overridden by name."""
    values = {name: value for name, value in globals().items() if name.isupper()}
    unknown = set(overrides) - set(values)
    if unknown:
        raise KeyError(f"no template value {', '.join(sorted(unknown))}")
    values.update(overrides)
    rules = {name: dbu(value) for name, value in values["RULES"].items() if name not in AREA_RULES}
    v = {name: dbu(value) for name, value in values.items() if isinstance(value, float)}
    r = rules
    cont = r["Cnt.a"]
    tap = v["TAP_WIDTH"] // 2
    ntap_bottom = v["VDD_Y"] - tap
    tap_cell_psd = 2 * v["PSD_TAP_HALF"] * (2 * v["SITE_WIDTH"] + 2 * v["PSD_OVERHANG"])
    pin_area = v["M2_PIN_WIDTH"] * v["M2_PIN_LENGTH"]

    rows = [
        ("M1.a", v["RAIL_WIDTH"] >= r["M1.a"]),
        ("Cnt.h", v["RAIL_WIDTH"] >= v["TAP_WIDTH"]),
        ("Act.a", v["TAP_WIDTH"] >= r["Act.a"]),
        ("Cnt.c", v["TAP_WIDTH"] >= cont + 2 * r["Cnt.c"]),
        ("Cnt.b", v["TAP_CONT_PITCH"] >= cont + r["Cnt.b"]),
        ("Cnt.c", v["TAP_CONT_OFFSET"] >= cont // 2 + r["Cnt.c"]),
        ("pSD.c1", v["PSD_TAP_HALF"] >= tap + r["pSD.c1"]),
        ("pSD.c1", v["PSD_OVERHANG"] >= r["pSD.c1"]),
        ("Cnt.g2", v["PSD_TAP_HALF"] >= cont // 2 + r["Cnt.g2"]),
        ("pSD.k", tap_cell_psd >= dbu(values["RULES"]["pSD.k"]) * dbu(1.0)),   # JU_TAP, two sites
        ("pSD.d1", v["PSD_PMOS_TOP"] <= ntap_bottom - r["pSD.d1"]),
        ("Cnt.g1", v["PSD_PMOS_TOP"] <= v["VDD_Y"] - cont // 2 - r["Cnt.g1"]),
        ("pSD.b", v["PSD_PMOS_BOTTOM"] - v["PSD_TAP_HALF"] >= r["pSD.b"]),
        ("NW.e", v["NWELL_TOP"] >= v["VDD_Y"] + tap + r["NW.e"]),
        ("NW.e", v["NWELL_OVERHANG"] >= r["NW.e"]),
        ("NW.f", v["NWELL_BOTTOM"] >= v["VSS_Y"] + tap + r["NW.f"]),
        ("pSD.j", v["NMOS_BOTTOM"] >= v["PSD_TAP_HALF"] + r["pSD.j"]),
        ("pSD.j", v["NMOS_TOP"] <= v["PSD_PMOS_BOTTOM"] - r["pSD.j"]),
        ("NW.d", v["NMOS_TOP"] <= v["NWELL_BOTTOM"] - r["NW.d"]),
        ("NW.c", v["PMOS_BOTTOM"] >= v["NWELL_BOTTOM"] + r["NW.c"]),
        ("pSD.i", v["PMOS_BOTTOM"] >= v["PSD_PMOS_BOTTOM"] + r["pSD.i"]),
        ("pSD.i", v["PMOS_TOP"] <= v["PSD_PMOS_TOP"] - r["pSD.i"]),
        ("Act.b", v["PMOS_TOP"] <= ntap_bottom - r["Act.b"]),
        ("Gat.d", v["PMOS_TOP"] + r["Gat.c"] <= ntap_bottom - r["Gat.d"]),
        ("Gat.d", v["NMOS_BOTTOM"] - r["Gat.c"] >= v["VSS_Y"] + tap + r["Gat.d"]),
        ("V1.c1", v["M1_PAD"] >= v["VIA1"] + 2 * r["V1.c1"]),
        ("M2.a", v["M2_PIN_WIDTH"] >= r["M2.a"]),
        ("M2.c", v["M2_PIN_WIDTH"] >= v["VIA1"] + 2 * r["M2.c"]),
        ("M2.d", pin_area >= dbu(values["RULES"]["M2.d"]) * dbu(1.0)),
        ("M2.b", v["M2_TRACK_PITCH"] - v["M2_PIN_WIDTH"] >= r["M2.b"]),
        ("M2.b", v["M2_TRACK_OFFSET"] - v["M2_PIN_WIDTH"] // 2 >= v["SIDE_CLEARANCE_M2"]),
        ("M1.b", v["M2_TRACK_OFFSET"] - v["M1_PAD"] // 2 >= v["SIDE_CLEARANCE_M1"]),
        ("M1.b", 2 * v["SIDE_CLEARANCE_M1"] >= r["M1.b"]),
        ("M2.b", 2 * v["SIDE_CLEARANCE_M2"] >= r["M2.b"]),
        ("LU.a", v["TAP_MAX_SPACING"] // 2 <= r["LU.a"]),
        ("LU.b", v["TAP_MAX_SPACING"] // 2 <= r["LU.b"]),
        ("tracks", v["SITE_HEIGHT"] % v["M1_TRACK_PITCH"] == 0),
        ("tracks", v["SITE_WIDTH"] == v["M2_TRACK_PITCH"]),
    ]
    return sorted({rule for rule, held in rows if not held})
