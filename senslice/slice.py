"""The slice template shared by every row cell of the library.

Coordinates are integers in nanometres (the GDS database unit of 1 nm), with
the origin at the lower left corner of the cell boundary. doc/slice.rst states
the same numbers with the rules that set them.
"""

from dataclasses import dataclass

KIT = "ihp-sg13g2"
DBU_UM = 0.001

# layers of the kit (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PRBOUNDARY = (189, 0)
TEXT = (63, 0)

# rule values of the SG13G2 Layout Rules, section 5, in nm (areas in nm2)
RULES = {
    "NW.b": 620,    # NWell space or notch, same net
    "NW.c1": 620,   # NWell enclosure of P+Activ inside ThickGateOx
    "NW.d1": 620,   # NWell space to external N+Activ inside ThickGateOx
    "NW.e1": 620,   # NWell enclosure of NWell tie inside ThickGateOx
    "NW.f1": 620,   # NWell space to substrate tie inside ThickGateOx
    "pSD.c": 180,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,   # pSD enclosure of P+Activ in PWell
    "pSD.d1": 30,   # pSD space to N+Activ in NWell
    "pSD.i1": 400,  # pSD enclosure of PFET gate inside ThickGateOx
    "pSD.j1": 400,  # pSD space to NFET gate inside ThickGateOx
    "pSD.k": 250000,  # pSD area
    "TGO.a": 270,   # ThickGateOx extension over Activ
    "TGO.c": 340,   # ThickGateOx extension over GatPoly over Activ
    "TGO.f": 860,   # ThickGateOx width
    "Gat.a3": 450,  # GatPoly width for the channel length of a 3.3 V NFET
    "Gat.b": 180,   # GatPoly space or notch
    "Gat.b1": 250,  # space between unrelated 3.3 V GatPoly over Activ
    "Gat.c": 180,   # GatPoly extension over Activ
    "Gat.d": 70,    # GatPoly space to Activ
    "Act.b": 210,   # Activ space
    "Cnt.a": 160,   # Cont width
    "Cnt.b": 180,   # Cont space
    "Cnt.c": 70,    # Activ enclosure of Cont
    "Cnt.d": 70,    # GatPoly enclosure of Cont
    "Cnt.e": 140,   # Cont on GatPoly space to Activ
    "Cnt.f": 110,   # Cont on Activ space to GatPoly
    "M1.a": 160,    # Metal1 width
    "M1.b": 180,    # Metal1 space
    "M1.c1": 50,    # Metal1 endcap enclosure of Cont
    "M1.d": 90000,  # Metal1 area
    "V1.a": 190,    # Via1 width
    "V1.b": 220,    # Via1 space
    "V1.c": 10,     # Metal1 enclosure of Via1
    "V1.c1": 50,    # Metal1 endcap enclosure of Via1
    "Mn.a": 200,    # Metal2 width
    "Mn.b": 210,    # Metal2 space
    "Mn.c1": 50,    # Metal2 endcap enclosure of Via1
    "Mn.d": 144000,  # Metal2 area
}
AREA_RULES = ("pSD.k", "M1.d", "Mn.d")

SITE_NAME = "senslice_hv"
SITE_WIDTH = 480
HEIGHT = 5040
GATE_PITCH = 960

RAIL_WIDTH = 440
VSS_Y = 0
VDD_Y = HEIGHT

# substrate tie under the VSS rail and well tie under the VDD rail, across the
# full width, so that the ties of rows that share a rail overlap at any site
# offset (Act.b). One contact sits in the middle of each site, so that the
# contacts of two such rows coincide (Cnt.b).
TIE_HALF = 150
TIE_INSET = 0
TIE_CONTACT_PITCH = SITE_WIDTH
TIE_CONTACT_OFFSET = SITE_WIDTH // 2
SUBSTRATE_TIE_Y = (-TIE_HALF, TIE_HALF)
WELL_TIE_Y = (HEIGHT - TIE_HALF, HEIGHT + TIE_HALF)

# device bands (Activ of the channels)
NMOS_BAND = (580, 1780)
PMOS_BAND = (3020, 4460)
GATE_LENGTH = RULES["Gat.a3"]
# the narrowest Activ that holds one contact
MIN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]

# lclayout centres the first gate one pitch in and draws Activ 0.63 um either
# side of a gate, just enough for one contact (Cnt.a 0.16 um, Cnt.c 0.07 um) on
# a Metal2 track half a pitch away
ACTIV_REACH = GATE_PITCH // 2 + RULES["Cnt.a"] // 2 + RULES["Cnt.c"]
ACTIV_EDGE = GATE_PITCH - ACTIV_REACH
GATE_EDGE = GATE_PITCH - GATE_LENGTH // 2

# wells, implants and oxide. The ties end at the cell edges, so NWell reaches
# past them by NW.e1 and ThickGateOx by TGO.a. The tie's pSD reaches half a
# site past, which gives a one-site cell the pSD.k area.
NWELL_Y = (2400, 5810)
NWELL_OVERHANG = RULES["NW.e1"]
PSD_PMOS_Y = (2400, 4860)
PSD_TIE_Y = (-180, 180)
PSD_TIE_OVERHANG = 240
TGO_OVERHANG = RULES["TGO.a"]
# ThickGateOx reaches 0.43 past each rail centre, so that the band two rows share
# is TGO.f wide and no corner of two rows leaves a thinner neck
TGO_Y = (-430, 5470)

# routing
POLY_CONTACT_TRACKS = (2100, 2520)
METAL1_PITCH_Y = 420
METAL1_SIGNAL_TRACKS = tuple(METAL1_PITCH_Y * k for k in range(2, 11))
NMOS_CONTACT_TRACKS = (840, 1260)
PMOS_CONTACT_TRACKS = (3360, 3780, 4200)
METAL2_PITCH_X = 480
METAL2_OFFSET_X = 240

# lclayout's grid: the rails' centre lines and the signal tracks but 1.68 um,
# where a contact on a wide NMOS would break Cnt.c at the top of its band
LCLAYOUT_TRACKS = tuple(sorted({VSS_Y, VDD_Y, *METAL1_SIGNAL_TRACKS} - {1680}))


@dataclass(frozen=True)
class Slice:
    """The template's numbers, gathered so that a test can vary one of them."""

    height: int = HEIGHT
    nmos_band: tuple = NMOS_BAND
    pmos_band: tuple = PMOS_BAND
    nwell_y: tuple = NWELL_Y
    nwell_overhang: int = NWELL_OVERHANG
    psd_pmos_y: tuple = PSD_PMOS_Y
    psd_tie_y: tuple = PSD_TIE_Y
    tgo_y: tuple = TGO_Y
    substrate_tie_y: tuple = SUBSTRATE_TIE_Y
    well_tie_y: tuple = WELL_TIE_Y
    tie_inset: int = TIE_INSET
    tgo_overhang: int = TGO_OVERHANG
    psd_tie_overhang: int = PSD_TIE_OVERHANG
    site: int = SITE_WIDTH
    activ_edge: int = ACTIV_EDGE
    gate_edge: int = GATE_EDGE
    gate_extension: int = RULES["Gat.c"]
    nmos_contact_tracks: tuple = NMOS_CONTACT_TRACKS
    poly_contact_tracks: tuple = POLY_CONTACT_TRACKS


def tie_space(s: Slice):
    """The narrowest space between the ties of two cells that abut in a row or
    overlap by whole sites in rows that share a rail, or None when the ties
    touch or overlap at every such offset."""
    spaces = [2 * s.tie_inset - k * s.site for k in range(0, 2 * s.tie_inset // s.site + 2)]
    positive = [space for space in spaces if space > 0]
    return min(positive) if positive else None


def margins(s: Slice) -> dict:
    """Each rule-bound distance of the template, keyed by the rule that bounds it.
    Distances are in nm, areas (AREA_RULES) in nm2, and None means that the
    shapes merge wherever the rule could apply."""
    half_contact = RULES["Cnt.a"] // 2
    return {
        "NW.c1": min(s.pmos_band[0] - s.nwell_y[0], s.nwell_overhang + s.activ_edge),
        "NW.d1": s.nwell_y[0] - s.nmos_band[1],
        "NW.e1": min(s.nwell_y[1] - s.well_tie_y[1], s.nwell_overhang + s.tie_inset),
        "NW.f1": s.nwell_y[0] - s.substrate_tie_y[1],
        "pSD.c1": min(s.psd_tie_y[1] - s.substrate_tie_y[1], s.substrate_tie_y[0] - s.psd_tie_y[0],
                      s.psd_tie_overhang + s.tie_inset),
        "pSD.d1": s.well_tie_y[0] - s.psd_pmos_y[1],
        "pSD.i1": min(s.pmos_band[0] - s.psd_pmos_y[0], s.psd_pmos_y[1] - s.pmos_band[1]),
        "pSD.j1": min(s.psd_pmos_y[0] - s.nmos_band[1], s.nmos_band[0] - s.psd_tie_y[1]),
        "pSD.k": (s.site + 2 * s.psd_tie_overhang) * (s.psd_tie_y[1] - s.psd_tie_y[0]),
        "TGO.a": min(s.tie_inset + s.tgo_overhang, s.activ_edge + s.tgo_overhang,
                     s.tgo_y[1] - s.well_tie_y[1], s.substrate_tie_y[0] - s.tgo_y[0]),
        "TGO.c": min(s.gate_edge + s.tgo_overhang, s.nmos_band[0] - s.tgo_y[0], s.tgo_y[1] - s.pmos_band[1]),
        "TGO.f": 2 * min(s.tgo_y[1] - s.height, -s.tgo_y[0]),
        "Act.b": tie_space(s),
        "Gat.c": s.gate_extension,
        "Cnt.c": min(min(t - half_contact - s.nmos_band[0], s.nmos_band[1] - t - half_contact)
                     for t in s.nmos_contact_tracks),
        "Cnt.e": min(min(t - half_contact - s.nmos_band[1], s.pmos_band[0] - t - half_contact)
                     for t in s.poly_contact_tracks),
    }


def violations(s: Slice) -> list:
    """The rules that the template breaks, as (rule, distance, limit) rows."""
    return [(rule, value, RULES[rule]) for rule, value in margins(s).items()
            if value is not None and value < RULES[rule]]


def contact_safe_width(width: int, nmos: bool) -> bool:
    """True when no grid track touches the device's free Activ edge without
    lying a full contact enclosure inside it. lclayout takes any grid point
    that touches Activ as a contact place, so a track just inside or on the
    edge would give a contact that Activ does not enclose by Cnt.c."""
    reach = RULES["Cnt.a"] // 2 + RULES["Cnt.c"]
    if nmos:
        edge = NMOS_BAND[0] + width
        return all(not (edge - reach < y <= edge + 1) for y in LCLAYOUT_TRACKS)
    edge = PMOS_BAND[1] - width
    return all(not (edge - 1 <= y < edge + reach) for y in LCLAYOUT_TRACKS)


def cell_width(gate_columns: int) -> int:
    """Width of a cell with the given number of gate columns, as lclayout draws it."""
    return (gate_columns + 1) * GATE_PITCH
