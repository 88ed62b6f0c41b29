"""Check a tundra cell's LEF and GDS against the cell template."""

import argparse
import os
import re
import sys

import klayout.db as db

# GDS layers of SG13G2 (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

METAL1_LEF = "Metal1"
METAL2_LEF = "Metal2"
SUPPLY_USE = {"VSS": "GROUND", "VDD": "POWER"}

NUMBER = re.compile(r"-?(\d+(\.\d*)?|\.\d+)")
TOKEN = re.compile(r'"[^"]*"|;|[^\s;"]+')


class Unreadable(Exception):
    pass


def nanometres(text, where):
    if not NUMBER.fullmatch(text):
        raise Unreadable("%s: '%s' is not a number" % (where, text))
    scaled = float(text) * 1000
    rounded = int(round(scaled))
    if abs(scaled - rounded) > 1e-6:
        raise Unreadable("%s: %s um is off the 1 nm grid" % (where, text))
    return rounded


def um(value):
    return "%.3f" % (value / 1000.0)


def box_text(box):
    return "(%s, %s; %s, %s)" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


def read_text(path, what):
    if not os.path.isfile(path):
        raise Unreadable("%s %s does not exist" % (what, path))
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable("cannot read %s %s: %s" % (what, path, error))


# Template

def tcl_list(text, where):
    """Split a Tcl list of bare words and brace groups; quotes, backslashes and substitutions are refused."""
    items = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return items
        if text[position] == "{":
            depth = 0
            for end in range(position, len(text)):
                if text[end] == "{":
                    depth += 1
                elif text[end] == "}":
                    depth -= 1
                    if depth == 0:
                        break
            if depth != 0:
                raise Unreadable("%s: unbalanced braces" % where)
            if end + 1 < len(text) and not text[end + 1].isspace():
                raise Unreadable("%s: text after a closing brace" % where)
            items.append(text[position + 1:end])
            position = end + 1
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
            word = text[position:end]
            if re.search(r'[{}\[\]$"\\;]', word):
                raise Unreadable("%s: cannot read the word '%s'" % (where, word))
            items.append(word)
            position = end


class Template:
    def __init__(self, path):
        self.path = path
        self.values = {}
        opened = closed = False
        line_pattern = re.compile(r"variable\s+([A-Za-z_]\w*)\s+(\S.*)")
        for number, raw in enumerate(read_text(path, "template").splitlines(), 1):
            line = raw.strip()
            where = "%s line %d" % (path, number)
            if not line or line.startswith("#"):
                continue
            if closed:
                raise Unreadable("%s: text after the closing brace" % where)
            if re.fullmatch(r"namespace\s+eval\s+::tundra::template\s+\{", line) and not opened and not self.values:
                opened = True
                continue
            if line == "}" and opened:
                closed = True
                continue
            match = line_pattern.fullmatch(line)
            if not match:
                raise Unreadable("%s: unparsed line '%s'" % (where, line))
            name, value = match.groups()
            words = tcl_list(value, where)
            if len(words) != 1:
                raise Unreadable("%s: %s has more than one word" % (where, name))
            if name in self.values:
                raise Unreadable("%s: %s set twice" % (where, name))
            self.values[name] = words[0]
        if opened and not closed:
            raise Unreadable("%s: namespace eval is not closed" % path)

    def raw(self, key):
        if key not in self.values:
            raise Unreadable("template %s: key %s missing" % (self.path, key))
        return self.values[key]

    def items(self, key, text=None):
        return tcl_list(self.raw(key) if text is None else text, "template " + key)

    def words(self, key):
        words = self.items(key)
        for word in words:
            if not re.fullmatch(r"\w+", word):
                raise Unreadable("template %s: '%s' is not a plain word" % (key, word))
        return words

    def word(self, key):
        words = self.words(key)
        if len(words) != 1:
            raise Unreadable("template %s: expected one word" % key)
        return words[0]

    def length(self, key, text=None, even=False):
        value = nanometres(self.raw(key) if text is None else text, "template " + key)
        if value <= 0:
            raise Unreadable("template %s: must be positive" % key)
        # Shapes centred on a point need an even size to stay on the 1 nm grid
        if even and value % 2:
            raise Unreadable("template %s: %s is not an even number of nm" % (key, um(value)))
        return value

    def span(self, key, text=None):
        parts = self.items(key, text)
        if len(parts) != 2:
            raise Unreadable("template %s: expected {low high}" % key)
        low, high = (nanometres(part, "template " + key) for part in parts)
        if low >= high:
            raise Unreadable("template %s: low end not below high end" % key)
        return low, high

    def spans(self, key):
        spans = [self.span(key, item) for item in self.items(key)]
        if not spans:
            raise Unreadable("template %s: empty" % key)
        return spans


class Rules:
    """Every template value the checks use, in nm, read once so a missing key stops the run up front."""

    def __init__(self, template):
        self.site_name = template.word("site_name")
        self.site_class = template.word("site_class")
        self.site_symmetry = template.words("site_symmetry")
        for key in ("site_width", "cell_height", "tie_contact_size", "tie_contact_offset", "nwell_overhang",
                    "psd_overhang", "track_x", "track_y", "metal1_space", "metal2_space"):
            setattr(self, key, template.length(key))
        self.rail_width = template.length("rail_width", even=True)
        self.substrate_ties = template.spans("substrate_ties")
        self.well_tie = template.span("well_tie")
        self.tie_psd = template.spans("tie_psd")
        self.nwell_y = template.span("nwell_y")
        self.pmos_psd = template.spans("pmos_psd")

        self.rails = []
        for item in template.items("rails"):
            parts = template.items("rails", item)
            if len(parts) != 2 or parts[0] not in SUPPLY_USE:
                raise Unreadable("template rails: expected {VSS|VDD y}, found {%s}" % item)
            self.rails.append((parts[0], nanometres(parts[1], "template rails")))
        if not self.rails:
            raise Unreadable("template rails: empty")

        metal1_pads = self.pads(template, "via1_landings")
        metal2_pads = dict(self.pads(template, "via1_metal2_pads"))
        self.landings = []
        for name, metal1_pad in metal1_pads:
            if name not in metal2_pads:
                raise Unreadable("template via1_metal2_pads: no pad for %s" % name)
            self.landings.append((name, metal1_pad, metal2_pads.pop(name)))
        if metal2_pads:
            raise Unreadable("template via1_metal2_pads: %s is not in via1_landings" % ", ".join(sorted(metal2_pads)))

    @staticmethod
    def pads(template, key):
        """{name width height} items as (name, (width, height)) in nm, names unique."""
        pads = []
        for item in template.items(key):
            parts = template.items(key, item)
            if len(parts) != 3:
                raise Unreadable("template %s: expected {name width height}, found {%s}" % (key, item))
            if parts[0] in dict(pads):
                raise Unreadable("template %s: %s given twice" % (key, parts[0]))
            pads.append((parts[0], tuple(template.length(key, part, even=True) for part in parts[1:])))
        if not pads:
            raise Unreadable("template %s: empty" % key)
        return pads


# LEF

class Pin:
    def __init__(self, name):
        self.name = name
        self.use = "SIGNAL"
        self.shapes = []


class Macro:
    def __init__(self, name):
        self.name = name
        self.classes = None
        self.size = None
        self.origin = None
        self.symmetry = None
        self.site = None
        self.pins = {}
        self.obstructions = []


MACRO_STATEMENTS = {"FOREIGN", "PROPERTY", "SOURCE", "EEQ", "FIXEDMASK"}
PIN_USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
PIN_STATEMENTS = {"DIRECTION", "SHAPE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
                  "MUSTJOIN", "TAPERRULE", "PROPERTY"}


def statements(text):
    """Yield (line number, tokens, whether the tokens cover the line) for every line with text."""
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if line:
            yield number, TOKEN.findall(line), not TOKEN.sub("", line).strip()


def read_lef(path, cell):
    lines = list(statements(read_text(path, "LEF")))
    start = None
    open_macro = None
    for index, (number, tokens, clean) in enumerate(lines):
        if tokens[:1] == ["MACRO"]:
            if len(tokens) != 2:
                raise Unreadable("%s line %d: unparsed '%s'" % (path, number, " ".join(tokens)))
            if open_macro:
                raise Unreadable("%s: MACRO %s at line %d is not terminated before line %d"
                                 % (path, open_macro[0], open_macro[1], number))
            open_macro = (tokens[1], number)
            if tokens[1] == cell:
                if start is not None:
                    raise Unreadable("%s: MACRO %s appears twice" % (path, cell))
                start = index
        elif open_macro and tokens == ["END", open_macro[0]]:
            open_macro = None
    if open_macro:
        raise Unreadable("%s: MACRO %s at line %d is not terminated" % (path, open_macro[0], open_macro[1]))
    if start is None:
        raise Unreadable("%s: no MACRO %s" % (path, cell))
    return parse_macro(path, cell, lines[start + 1:])


def parse_macro(path, cell, lines):
    macro = Macro(cell)
    seen = set()
    pin = None
    port = None
    layer = None

    for number, tokens, clean in lines:
        where = "%s line %d" % (path, number)

        def refuse(reason="unparsed"):
            raise Unreadable("%s: %s '%s' in MACRO %s" % (where, reason, " ".join(tokens), cell))

        if not clean:
            refuse("stray quote in")

        keyword = tokens[0]
        simple = tokens[-1] == ";" and ";" not in tokens[:-1]
        body = tokens[1:-1]

        if port is not None:
            if tokens == ["END"]:
                port = None
                layer = None
            elif keyword == "LAYER" and simple and (len(body) == 1 or (len(body) == 3 and body[1] in ("SPACING", "DESIGNRULEWIDTH"))):
                layer = body[0]
            elif keyword == "RECT" and simple:
                if body[:1] == ["MASK"]:
                    body = body[2:]
                if len(body) != 4:
                    refuse("RECT needs four numbers:")
                if layer is None:
                    refuse("RECT before any LAYER:")
                x1, y1, x2, y2 = (nanometres(value, where) for value in body)
                port.append((layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            else:
                refuse()
        elif pin is not None:
            if tokens == ["END", pin.name]:
                pin = None
            elif tokens == ["PORT"]:
                port = pin.shapes
            elif keyword == "USE" and simple and len(body) == 1 and body[0] in PIN_USES:
                pin.use = body[0]
            elif simple and (keyword in PIN_STATEMENTS or keyword.startswith("ANTENNA")) and body:
                pass
            else:
                refuse()
        else:
            if keyword in ("CLASS", "SIZE", "ORIGIN", "SYMMETRY", "SITE"):
                if keyword in seen:
                    refuse("second")
                seen.add(keyword)
            if tokens == ["END", cell]:
                return macro
            elif keyword == "PIN" and len(tokens) == 2:
                if tokens[1] in macro.pins:
                    refuse("second")
                pin = macro.pins[tokens[1]] = Pin(tokens[1])
            elif tokens == ["OBS"]:
                port = macro.obstructions
            elif keyword == "CLASS" and simple and body:
                macro.classes = body
            elif keyword == "SIZE" and simple and len(body) == 3 and body[1] == "BY":
                macro.size = (nanometres(body[0], where), nanometres(body[2], where))
            elif keyword == "ORIGIN" and simple and len(body) == 2:
                macro.origin = tuple(nanometres(value, where) for value in body)
            elif keyword == "SYMMETRY" and simple:
                macro.symmetry = body
            elif keyword == "SITE" and simple and len(body) == 1:
                macro.site = body[0]
            elif keyword in MACRO_STATEMENTS and simple:
                pass
            else:
                refuse()
    raise Unreadable("%s: MACRO %s is not terminated" % (path, cell))


# GDS

class Gds:
    def __init__(self, path, cell):
        if not os.path.isfile(path):
            raise Unreadable("GDS %s does not exist" % path)
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise Unreadable("cannot read GDS %s: %s" % (path, error))
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise Unreadable("GDS %s has no cell %s" % (path, cell))
        scale = self.layout.dbu * 1000
        if scale < 1 - 1e-9 or abs(scale - round(scale)) > 1e-9:
            raise Unreadable("GDS %s: database unit %g um is not a whole number of nm" % (path, self.layout.dbu))
        self.scale = int(round(scale))

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index)).merged()
        if self.scale != 1:
            region = region.transformed(db.ICplxTrans(self.scale))
        return region

    def extent(self):
        box = self.cell.bbox()
        if self.scale != 1:
            box = box.transformed(db.ICplxTrans(self.scale))
        return box


# Checks

def uncovered(region, box):
    return db.Region(box) - region


def check_size(macro, rules, gds):
    if macro.size is None:
        return ["no SIZE in MACRO %s" % macro.name], ""
    width, height = macro.size
    problems = []
    if height != rules.cell_height:
        problems.append("LEF height %s um, template cell_height %s um" % (um(height), um(rules.cell_height)))
    if width <= 0 or width % rules.site_width:
        problems.append("LEF width %s um is not a whole multiple of site_width %s um"
                        % (um(width), um(rules.site_width)))
    if macro.origin not in (None, (0, 0)):
        problems.append("LEF ORIGIN %s %s, expected 0 0" % tuple(um(value) for value in macro.origin))
    boundary = gds.region(PR_BOUNDARY)
    if boundary.is_empty():
        problems.append("no prBoundary %d/%d in the GDS cell" % PR_BOUNDARY)
    elif boundary.bbox() != db.Box(0, 0, width, height):
        problems.append("GDS prBoundary %d/%d box %s differs from the LEF SIZE"
                        % (PR_BOUNDARY + (box_text(boundary.bbox()),)))
    return problems, "%s x %s um, %d sites, prBoundary %d/%d agrees" \
        % ((um(width), um(height), width // rules.site_width) + PR_BOUNDARY)


def check_statement(macro, statement, found, wanted):
    if found is None:
        return ["no %s in MACRO %s" % (statement, macro.name)], ""
    text = "%s %s" % (statement, " ".join(found))
    if found != wanted:
        return ["%s, expected %s %s" % (text, statement, " ".join(wanted))], ""
    return [], text


def check_symmetry(macro, rules):
    found = macro.symmetry
    if found is not None and sorted(found) == sorted(rules.site_symmetry):
        found = rules.site_symmetry
    return check_statement(macro, "SYMMETRY", found, rules.site_symmetry)


def rail_box(rules, width, y):
    half = rules.rail_width // 2
    return db.Box(0, y - half, width, y + half)


def check_rails(macro, rules, gds):
    if macro.size is None:
        return ["no SIZE in MACRO %s, so the rail length is unknown" % macro.name], ""
    gds_metal1 = gds.region(METAL1)
    problems = []
    for net, y in rules.rails:
        rail = rail_box(rules, macro.size[0], y)
        pin = macro.pins.get(net)
        if pin is None:
            problems.append("no pin %s for the rail at y = %s" % (net, um(y)))
        elif pin.use != SUPPLY_USE[net]:
            problems.append("pin %s has USE %s, expected %s" % (net, pin.use, SUPPLY_USE[net]))
        else:
            missing = uncovered(db.Region([box for layer, box in pin.shapes if layer == METAL1_LEF]), rail)
            if not missing.is_empty():
                problems.append("LEF pin %s Metal1 misses %s of the rail %s"
                                % (net, box_text(missing.bbox()), box_text(rail)))
        missing = uncovered(gds_metal1, rail)
        if not missing.is_empty():
            problems.append("GDS Metal1 misses %s of the %s rail %s" % (box_text(missing.bbox()), net, box_text(rail)))
    return problems, "LEF pins and GDS Metal1 cover %s" \
        % ", ".join("%s at y = %s" % (net, um(y)) for net, y in rules.rails)


def check_ties(macro, rules, gds):
    if macro.size is None:
        return ["no SIZE in MACRO %s, so the strip length is unknown" % macro.name], ""
    width = macro.size[0]
    size = rules.tie_contact_size
    slots = [rules.tie_contact_offset + rules.site_width * k for k in range(width // rules.site_width + 1)]
    slots = [slot for slot in slots if slot + size <= width]
    activ = gds.region(ACTIV)
    contacts = gds.region(CONT)
    problems = []
    count = 0
    for low, high in rules.substrate_ties + [rules.well_tie]:
        strip = db.Box(0, low, width, high)
        missing = uncovered(activ, strip)
        if not missing.is_empty():
            problems.append("Activ misses %s of the tie strip %s" % (box_text(missing.bbox()), box_text(strip)))
        found = set()
        for polygon in contacts.interacting(db.Region(strip)).each():
            box = polygon.bbox()
            if polygon.is_box() and box.width() == size and box.height() == size \
                    and strip.contains(box.p1) and strip.contains(box.p2) and box.left in slots:
                found.add(box.left)
            else:
                problems.append("contact %s on the tie strip %s is off the tie contact grid"
                                % (box_text(box), box_text(strip)))
        empty = [um(slot) for slot in slots if slot not in found]
        if empty:
            problems.append("no tie contact at x = %s on the strip %s" % (", ".join(empty), box_text(strip)))
        count += len(found)
    return problems, "Activ covers the tie strips, %d tie contacts on the grid" % count


def check_edges(layer_name, region, gds, width, spans, overhang):
    """The layer covers every span across the cell plus the overhang, and is exactly those spans at the side edges."""
    expected = db.Region([db.Box(-overhang, low, width + overhang, high) for low, high in spans])
    problems = []
    missing = expected - region
    if not missing.is_empty():
        problems.append("%s misses %s" % (layer_name, box_text(missing.bbox())))
    extent = gds.extent() + expected.bbox()
    span_text = ", ".join("%s..%s" % (um(low), um(high)) for low, high in spans)
    for edge in (0, width):
        band = db.Region(db.Box(edge - overhang, extent.bottom - 1, edge + overhang, extent.top + 1))
        wrong = (region & band) ^ (expected & band)
        if not wrong.is_empty():
            problems.append("%s in the band x = %s..%s is not exactly y = %s (differs in %s)"
                            % (layer_name, um(edge - overhang), um(edge + overhang), span_text,
                               box_text(wrong.bbox())))
    return problems, "%s covers x = %s..%s at y = %s and is exactly that at both side edges" \
        % (layer_name, um(-overhang), um(width + overhang), span_text)


def check_nwell(macro, rules, gds):
    if macro.size is None:
        return ["no SIZE in MACRO %s" % macro.name], ""
    return check_edges("NWell", gds.region(NWELL), gds, macro.size[0], [rules.nwell_y], rules.nwell_overhang)


def check_psd(macro, rules, gds):
    if macro.size is None:
        return ["no SIZE in MACRO %s" % macro.name], ""
    return check_edges("pSD", gds.region(PSD), gds, macro.size[0],
                       sorted(rules.tie_psd + rules.pmos_psd), rules.psd_overhang)


def distance_squared(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def centred(x, y, size):
    width, height = size
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def clear(pad, shapes, space):
    return all(distance_squared(pad, shape) >= space * space for shape in shapes)


def find_landing(metal, others, others_metal2, rules):
    """An access point in the merged pin metal with a Via1 landing that fits, and the points tried.

    A landing fits when its Metal1 pad lies inside the pin and keeps metal1_space from other Metal1, and
    the Metal2 pad of the same via keeps metal2_space from every Metal2 shape that is not the pin's own.
    """
    rail_tracks = {y // rules.track_y for net, y in rules.rails if y % rules.track_y == 0}
    tried = on_rails = 0
    for polygon in metal.each():
        box = polygon.bbox()
        for i in range(-(-box.left // rules.track_x), box.right // rules.track_x + 1):
            for j in range(-(-box.bottom // rules.track_y), box.top // rules.track_y + 1):
                x, y = i * rules.track_x, j * rules.track_y
                if not polygon.inside(db.Point(x, y)):
                    continue
                if j in rail_tracks:
                    on_rails += 1
                    continue
                tried += 1
                for name, metal1_pad, metal2_pad in rules.landings:
                    pad = centred(x, y, metal1_pad)
                    if uncovered(metal, pad).is_empty() and clear(pad, others, rules.metal1_space) \
                            and clear(centred(x, y, metal2_pad), others_metal2, rules.metal2_space):
                        return "(%s, %s) %s" % (um(x), um(y), name), tried, on_rails
    return None, tried, on_rails


def check_pins(macro, rules):
    signals = [pin for pin in macro.pins.values() if pin.use not in ("POWER", "GROUND")]
    if not signals:
        return ["no signal pin in MACRO %s" % macro.name], ""
    problems = []
    found = []
    for pin in signals:
        layers = sorted({layer for layer, box in pin.shapes if layer != METAL1_LEF})
        if not pin.shapes:
            problems.append("pin %s has no shapes" % pin.name)
            continue
        if layers:
            problems.append("pin %s has shapes on %s, not only %s" % (pin.name, ", ".join(layers), METAL1_LEF))
            continue
        foreign = [shape for other in macro.pins.values() if other is not pin for shape in other.shapes]
        foreign += macro.obstructions
        others = [box for layer, box in foreign if layer == METAL1_LEF]
        others_metal2 = [box for layer, box in foreign if layer == METAL2_LEF]
        metal = db.Region([box for layer, box in pin.shapes]).merged()
        point, tried, on_rails = find_landing(metal, others, others_metal2, rules)
        if point:
            found.append("%s at %s" % (pin.name, point))
        else:
            problems.append("pin %s covers %d access points off the rail tracks and %d on them, none with a Via1 "
                            "landing inside the pin, %s um clear of other Metal1 and with its Metal2 pad "
                            "%s um clear of other Metal2"
                            % (pin.name, tried, on_rails, um(rules.metal1_space), um(rules.metal2_space)))
    return problems, "; ".join(found)


def main():
    parser = argparse.ArgumentParser(
        description="Check a tundra cell's LEF and GDS against the cell template.",
        epilog="Exit status 0 when every check passes, 1 when one fails, 2 when an input can't be read.")
    parser.add_argument("--template", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args()

    try:
        rules = Rules(Template(arguments.template))
        macro = read_lef(arguments.lef, arguments.cell)
        gds = Gds(arguments.gds, arguments.cell)
    except Unreadable as error:
        sys.stderr.write("invariants: %s\n" % error)
        return 2

    results = [
        ("size", check_size(macro, rules, gds)),
        ("class", check_statement(macro, "CLASS", macro.classes, [rules.site_class])),
        ("symmetry", check_symmetry(macro, rules)),
        ("site", check_statement(macro, "SITE", [macro.site] if macro.site else None, [rules.site_name])),
        ("rails", check_rails(macro, rules, gds)),
        ("ties", check_ties(macro, rules, gds)),
        ("nwell", check_nwell(macro, rules, gds)),
        ("psd", check_psd(macro, rules, gds)),
        ("pins", check_pins(macro, rules)),
    ]
    for name, (problems, summary) in results:
        if problems:
            print("FAIL %s: %s" % (name, "; ".join(problems)))
        else:
            print("pass %s: %s" % (name, summary))
    return 1 if any(problems for name, (problems, summary) in results) else 0


if __name__ == "__main__":
    sys.exit(main())
