"""lclayout technology file for 3.3 V cells of sg13_hv_nmos and sg13_hv_pmos.

Rule names refer to the SG13G2 Layout Rules, Rev. 0.4, section 5: NWell (5.1),
Activ (5.5), ThickGateOxide (5.7), GatPoly (5.8), pSD (5.10), Cont (5.14),
Metal1 (5.16), Metal(n=2-5) (5.17) and Via1 (5.19). Lengths are in nanometres.
"""

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from senslice import slice as template
from senslice.slice import RULES

db_unit = 1e-9

output_map = {
    l_ndiffusion: template.ACTIV,
    l_pdiffusion: template.ACTIV,
    l_poly: template.GATPOLY,
    l_poly_contact: template.CONT,
    l_ndiff_contact: template.CONT,
    l_pdiff_contact: template.CONT,
    l_metal1: template.METAL1,
    l_metal1_label: template.METAL1_TEXT,
    l_metal1_pin: template.METAL1_PIN,
    l_via1: template.VIA1,
    l_metal2: template.METAL2,
    l_metal2_label: template.METAL2_TEXT,
    l_metal2_pin: template.METAL2_PIN,
    l_abutment_box: template.PRBOUNDARY,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Diffusion carries no wires. lclayout offers a contact on every grid point
# that touches Activ, so the grid leaves out the Metal1 track at 1.68 um, and
# slice.contact_safe_width keeps Activ edges clear of the other tracks (Cnt.c).
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'v',
    l_metal1: 'hv',
    l_metal2: 'v',
}

min_spacing = {
    (l_ndiffusion, l_ndiffusion): RULES["Act.b"],
    (l_pdiffusion, l_pdiffusion): RULES["Act.b"],
    (l_ndiffusion, l_pdiffusion): RULES["Act.b"],
    (l_nwell, l_nwell): RULES["NW.b"],
    (l_nwell, l_pwell): 0,                  # one well is drawn, NWell in the finish step
    (l_poly, l_poly): RULES["Gat.b1"],
    (l_poly, l_ndiffusion): RULES["Gat.d"],
    (l_poly, l_pdiffusion): RULES["Gat.d"],
    (l_poly, l_ndiff_contact): RULES["Cnt.f"],
    (l_poly, l_pdiff_contact): RULES["Cnt.f"],
    (l_poly_contact, l_ndiffusion): RULES["Cnt.e"],
    (l_poly_contact, l_pdiffusion): RULES["Cnt.e"],
    (l_poly_contact, l_poly_contact): RULES["Cnt.b"],
    (l_poly_contact, l_ndiff_contact): RULES["Cnt.b"],
    (l_poly_contact, l_pdiff_contact): RULES["Cnt.b"],
    (l_ndiff_contact, l_ndiff_contact): RULES["Cnt.b"],
    (l_pdiff_contact, l_pdiff_contact): RULES["Cnt.b"],
    (l_metal1, l_metal1): RULES["M1.b"],
    (l_via1, l_via1): RULES["V1.b"],
    (l_metal2, l_metal2): RULES["Mn.b"],
}

pin_layer = l_metal1
power_layer = [l_metal1]

connectable_layers = {l_nwell}

gate_length = template.GATE_LENGTH
gate_length_nmos = template.GATE_LENGTH
gate_length_pmos = template.GATE_LENGTH     # Gat.a4 is 0.40, the library draws 0.45 for both
gate_extension = RULES["Gat.c"]

# lclayout places an NMOS this far above the cell's lower edge and a PMOS this
# far below its upper edge, which puts Activ on the slice's device bands
transistor_offset_y = template.NMOS_BAND[0]
assert template.HEIGHT - transistor_offset_y == template.PMOS_BAND[1]

unit_cell_width = template.GATE_PITCH
unit_cell_height = template.HEIGHT

# half a Metal2 pitch, so that the grid holds the gate centres, the contact
# columns between gates and the Metal2 tracks
routing_grid_pitch_x = template.METAL2_PITCH_X // 2
routing_grid_pitch_y = template.METAL1_PITCH_Y
grid_offset_x = template.METAL2_OFFSET_X
grid_offset_y = 0

grid_ys = list(template.LCLAYOUT_TRACKS)

power_rail_width = template.RAIL_WIDTH

# widths are drawn as the schematic gives them
transistor_channel_width_sizing = 1

minimum_gate_width_nfet = template.MIN_WIDTH
minimum_gate_width_pfet = template.MIN_WIDTH

minimum_pin_width = RULES["M1.a"]

wire_width = {
    l_poly: template.GATE_LENGTH,           # as wide as the gate it feeds
    l_metal1: 200,                          # M1.a 0.16, widened to keep M1.d on short stubs
    l_metal2: RULES["Mn.a"],
}
wire_width_horizontal = {
    l_poly: template.GATE_LENGTH,
    l_metal1: 200,
    l_metal2: RULES["Mn.a"],
}

via_size = {
    l_poly_contact: RULES["Cnt.a"],
    l_ndiff_contact: RULES["Cnt.a"],
    l_pdiff_contact: RULES["Cnt.a"],
    l_via1: RULES["V1.a"],
}

minimum_width = {
    l_poly: template.GATE_LENGTH,
    l_metal1: RULES["M1.a"],
    l_metal2: RULES["Mn.a"],
}

# Not rules: the enclosures of nplus and pplus by the wells are set out of
# reach so that lclayout finds no place for a tie of its own. The finish step
# draws the ties under the rails.
_NO_TIES = 100_000

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): RULES["Cnt.c"],
    (l_pdiffusion, l_pdiff_contact): RULES["Cnt.c"],
    (l_nplus, l_ndiff_contact): RULES["Cnt.c"],
    (l_pplus, l_pdiff_contact): RULES["Cnt.c"],
    (l_poly, l_poly_contact): RULES["Cnt.d"],
    (l_metal1, l_ndiff_contact): RULES["M1.c1"],
    (l_metal1, l_pdiff_contact): RULES["M1.c1"],
    (l_metal1, l_poly_contact): RULES["M1.c1"],
    (l_metal1, l_via1): RULES["V1.c1"],
    (l_metal2, l_via1): RULES["Mn.c1"],
    (l_nwell, l_nplus): _NO_TIES,
    (l_pwell, l_pplus): _NO_TIES,
}

minimum_notch = {
    l_ndiffusion: RULES["Act.b"],
    l_pdiffusion: RULES["Act.b"],
    l_poly: RULES["Gat.b"],
    l_metal1: RULES["M1.b"],
    l_metal2: RULES["Mn.b"],
}

min_area = {
    l_metal1: RULES["M1.d"],
    l_metal2: RULES["Mn.d"],
}

orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 4,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
