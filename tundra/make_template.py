"""Read the cell template from the kit's sg13g2_stdcell views and write tundra/template.tcl.

Run with a Python that has the klayout module:
    $PYTHON_EXE tundra/make_template.py OUT.tcl
"""

import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CELL_LEF = os.path.join(KIT, "lef", "sg13g2_stdcell.lef")
TECH_LEF = os.path.join(KIT, "lef", "sg13g2_tech.lef")
GDS = os.path.join(KIT, "gds", "sg13g2_stdcell.gds")

# The reference cell: the plan's template table follows its edges.
REFERENCE = "sg13g2_inv_1"

# GDS layer numbers of the kit (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


def fail(message):
    sys.stderr.write("make_template: %s\n" % message)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail("missing kit file %s" % path)
    with open(path) as handle:
        return handle.read()


def block(text, keyword, name):
    match = re.search(r"^\s*%s\s+%s\b(.*?)^\s*END\s+%s\b" % (keyword, re.escape(name), re.escape(name)),
                      text, re.S | re.M)
    if not match:
        fail("no %s %s in the kit's LEF" % (keyword, name))
    return match.group(1)


def number(text, pattern, what):
    match = re.search(pattern, text, re.M)
    if not match:
        fail("cannot read %s" % what)
    return float(match.group(1))


def rects(body, layer):
    found = []
    for part in re.split(r"\bLAYER\s+", body)[1:]:
        name = part.split()[0]
        if name != layer:
            continue
        for coords in re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", part):
            found.append(tuple(float(value) for value in coords))
    return found


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        fail("layer %d/%d missing from the kit's GDS" % layer)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def rounded(value):
    return round(value, 4)


def main():
    if len(sys.argv) != 2:
        fail("usage: make_template.py OUT.tcl")
    out = sys.argv[1]

    cell_lef = read(CELL_LEF)
    tech_lef = read(TECH_LEF)

    site = block(cell_lef, "SITE", "CoreSite")
    site_width = number(site, r"SIZE\s+([\d.]+)\s+BY", "CoreSite width")
    row_height = number(site, r"SIZE\s+[\d.]+\s+BY\s+([\d.]+)", "CoreSite height")

    macro = block(cell_lef, "MACRO", REFERENCE)
    width = number(macro, r"SIZE\s+([\d.]+)\s+BY", REFERENCE + " width")
    rails = {}
    for net in ("VSS", "VDD"):
        pin = block(macro, "PIN", net)
        full = [r for r in rects(pin, "Metal1") if r[0] == 0 and r[2] == width]
        if len(full) != 1:
            fail("%s of %s has no single full-width Metal1 rail" % (net, REFERENCE))
        rails[net] = full[0]
    rail_width = rounded(rails["VSS"][3] - rails["VSS"][1])
    if rounded(rails["VDD"][3] - rails["VDD"][1]) != rail_width:
        fail("VDD and VSS rails of %s differ in width" % REFERENCE)
    if rounded((rails["VDD"][1] + rails["VDD"][3]) / 2) != row_height:
        fail("the VDD rail of %s is not centred on the row's top edge" % REFERENCE)

    metal1 = block(tech_lef, "LAYER", "Metal1")
    metal2 = block(tech_lef, "LAYER", "Metal2")
    track_y = number(metal1, r"PITCH\s+([\d.]+)", "Metal1 pitch")
    track_x = number(metal2, r"PITCH\s+([\d.]+)", "Metal2 pitch")
    if "HORIZONTAL" not in metal1 or "VERTICAL" not in metal2:
        fail("Metal1 is not horizontal or Metal2 not vertical in the tech LEF")
    metal1_width = number(metal1, r"^\s*WIDTH\s+([\d.]+)\s*;", "Metal1 width")
    metal1_space = number(metal1, r"^\s*WIDTH\s+0\.00\s+([\d.]+)", "Metal1 spacing")
    metal2_space = number(metal2, r"^\s*WIDTH\s+0\.00\s+([\d.]+)", "Metal2 spacing")
    landings = []
    metal2_pads = []
    for via in ("Via1_XX", "Via1_YY"):
        body = block(tech_lef, "Via", via)
        for layer, found in (("Metal1", landings), ("Metal2", metal2_pads)):
            pads = rects(body, layer)
            if len(pads) != 1:
                fail("%s has no single %s pad" % (via, layer))
            x1, y1, x2, y2 = pads[0]
            found.append("%s %g %g" % (via, rounded(x2 - x1), rounded(y2 - y1)))

    layout = db.Layout()
    layout.read(GDS)
    cell = layout.cell(REFERENCE)
    if cell is None:
        fail("no %s in the kit's GDS" % REFERENCE)

    def spanning(layer):
        return [b for b in boxes(layout, cell, layer) if b.left <= 0 and b.right >= width]

    ties = sorted(spanning(ACTIV), key=lambda b: b.bottom)
    if len(ties) != 2:
        fail("%s has %d full-width Activ strips, not 2" % (REFERENCE, len(ties)))
    substrate_tie, well_tie = ties
    tie_half = rounded(substrate_tie.top)
    if rounded(-substrate_tie.bottom) != tie_half or rounded(well_tie.top - row_height) != tie_half \
            or rounded(row_height - well_tie.bottom) != tie_half:
        fail("the tie strips of %s are not centred on the rails" % REFERENCE)

    psd = sorted(spanning(PSD), key=lambda b: b.bottom)
    if len(psd) != 2:
        fail("%s has %d full-width pSD shapes, not 2" % (REFERENCE, len(psd)))
    psd_tie, psd_pmos = psd
    psd_overhang = rounded(-psd_tie.left)

    wells = spanning(NWELL)
    if len(wells) != 1:
        fail("%s has %d NWell shapes, not 1" % (REFERENCE, len(wells)))
    well = wells[0]

    contacts = [b for b in boxes(layout, cell, CONT) if b.bottom < 0 < b.top]
    if not contacts:
        fail("no tie contacts in %s" % REFERENCE)
    contact_size = rounded(contacts[0].width())
    starts = sorted(rounded(b.left) for b in contacts)
    contact_offset = starts[0]
    pitches = {rounded(b - a) for a, b in zip(starts, starts[1:])}
    if pitches != {site_width}:
        fail("tie contacts of %s are not on the site pitch" % REFERENCE)

    height = 2 * row_height

    def mirror(low, high):
        return rounded(height - high), rounded(height - low)

    top_psd = mirror(psd_pmos.bottom, psd_pmos.top)
    values = [
        ("kit_site", "CoreSite"),
        ("reference_cell", REFERENCE),
        ("site_name", "TundraSite"),
        ("site_class", "CORE"),
        ("site_symmetry", "{X Y}"),
        ("site_width", rounded(site_width)),
        ("row_height", rounded(row_height)),
        ("cell_height", rounded(height)),
        ("rail_width", rail_width),
        ("rails", "{{VSS %g} {VDD %g} {VSS %g}}" % (0, rounded(row_height), rounded(height))),
        ("tie_policy", "every cell carries full-width substrate ties under both VSS rails and a well tie under VDD"),
        ("substrate_ties", "{{%g %g} {%g %g}}" % (-tie_half, tie_half, rounded(height - tie_half), rounded(height + tie_half))),
        ("well_tie", "{%g %g}" % (rounded(well_tie.bottom), rounded(well_tie.top))),
        ("tie_psd", "{{%g %g} {%g %g}}" % (rounded(psd_tie.bottom), rounded(psd_tie.top),
                                           rounded(height - psd_tie.top), rounded(height - psd_tie.bottom))),
        ("tie_contact_size", contact_size),
        ("tie_contact_offset", contact_offset),
        ("nwell_y", "{%g %g}" % (rounded(well.bottom), rounded(height - well.bottom))),
        ("nwell_overhang", rounded(-well.left)),
        ("pmos_psd", "{{%g %g} {%g %g}}" % (rounded(psd_pmos.bottom), rounded(psd_pmos.top), top_psd[0], top_psd[1])),
        ("psd_overhang", psd_overhang),
        ("track_x", rounded(track_x)),
        ("track_y", rounded(track_y)),
        ("metal1_width", metal1_width),
        ("metal1_space", metal1_space),
        ("via1_landings", "{%s}" % " ".join("{%s}" % landing for landing in landings)),
        ("metal2_space", metal2_space),
        ("via1_metal2_pads", "{%s}" % " ".join("{%s}" % pad for pad in metal2_pads)),
    ]

    lines = [
        "# Generated by tundra/make_template.py from the kit's sg13g2_stdcell LEF, tech LEF and GDS",
        "# (reference cell %s). Do not edit: run 'make template'." % REFERENCE,
        "namespace eval ::tundra::template {",
    ]
    for key, value in values:
        text = str(value)
        if isinstance(value, str) and " " in value and not value.startswith("{"):
            text = "{%s}" % value
        lines.append("    variable %s %s" % (key, text))
    lines.append("}")

    temp = out + ".tmp"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(temp, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(temp, out)


if __name__ == "__main__":
    main()
