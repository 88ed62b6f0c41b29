"""Place tundra cells beside, below and above kit standard cells in every flip and run the kit DRC deck on the pairs."""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import traceback

import klayout.db as db
import klayout.rdb as rdb

PR_BOUNDARY = (189, 4)
DBU = 0.001
# Row heights and site width in nm, set from tundra/template.tcl in check()
ROW = None
DOUBLE_ROW = None
SITE = None
TOP = "abut_pairs"

# Pairs sit 25 um apart, not just the 5 um that keeps spacing rules apart,
# because the latch-up rules look for ties up to 20 um away and a neighbouring
# pair must not supply them.
GAP = 25000
GRID = 1000

KIT_GDS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
DECK = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
DECK_TIMEOUT = 1800

# KLayout log lines of the main deck, per process, and of sg13g2_maximal
TABLES_STARTED = re.compile(r": tables selected: (.+)$")
TABLES_FINISHED = re.compile(r": KLayout DRC run for tables '(.+)' completed in ")
EXTRA_STARTED = ": IHP-SG13G2 Klayout DRC maximum runset output at: "
EXTRA_FINISHED = ": KLayout DRC run for maximum ruleSet completed in "

# run_drc.py options: every table of the main deck plus the extra rules of
# sg13g2_maximal, as in sign-off. Density is left out and antenna is off by
# default. The deck runs as one part: with --mp=4 it starts a KLayout process
# for each of its 37 tables and took 65 s on tdcdly_x1's pairs, against 62 s
# as one part.
DECK_PARTS = 1
DECK_OPTIONS = ["--no_density", "--run_mode=deep", "--mp=%d" % DECK_PARTS, "--density_thr=%d" % DECK_PARTS]

ORIENTATIONS = {
    "R0": db.Trans.R0,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
    "R180": db.Trans.R180,
}
# kit flips with VSS at the bottom edge and at the top edge
BOTTOM_FLIPS = ("R0", "MY")
TOP_FLIPS = ("MX", "R180")


class Unusable(Exception):
    pass


def um(value):
    return "%.3f" % (value * DBU)


def counted(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def box_text(box):
    return "(%s, %s; %s, %s)" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


# Cells

def read_layout(path, what):
    if not os.path.isfile(path):
        raise Unusable("%s %s does not exist" % (what, path))
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable("cannot read %s %s: %s" % (what, path, str(error).splitlines()[0]))
    return layout


class Placed:
    """A cell copied into the pairs layout, with its boundary."""

    def __init__(self, target, source, name, height, where):
        if not source.has_cell(name):
            raise Unusable("%s holds no cell %s" % (where, name))
        if target.has_cell(name):
            raise Unusable("cell %s is given twice" % name)
        self.cell = target.create_cell(name)
        self.cell.copy_tree(source.cell(name))
        self.name = name

        layer = target.find_layer(*PR_BOUNDARY)
        region = db.Region() if layer is None else db.Region(self.cell.begin_shapes_rec(layer))
        if region.is_empty():
            raise Unusable("%s: cell %s has no boundary on %d/%d" % (where, name, *PR_BOUNDARY))
        self.box = region.bbox()
        if self.box.height() != height:
            raise Unusable("%s: cell %s is %s um tall, not %s um" % (where, name, um(self.box.height()), um(height)))
        self.extent = self.cell.bbox()

    def trans(self, flip, x, y):
        """Transformation that puts the flipped boundary's lower-left corner at (x, y)."""
        oriented = ORIENTATIONS[flip]
        corner = (oriented * self.box).p1
        return db.Trans(x - corner.x, y - corner.y) * oriented


# Pairs

class Pair:
    def __init__(self, name, members):
        self.name = name
        self.members = members
        self.box = db.Box()
        for placed, trans in members:
            self.box += trans * placed.extent

    def shift(self, trans):
        self.members = [(placed, trans * member) for placed, member in self.members]
        self.box = trans * self.box

    def origin(self):
        ours, trans = self.members[0]
        return (trans * ours.box).p1


def pairs_of(ours, partner, kit):
    width = ours.box.width()
    for flip in ORIENTATIONS:
        base = (ours, ours.trans(flip, 0, 0))
        if not kit:
            for other in ORIENTATIONS:
                name = "%s %s | %s %s right" % (ours.name, flip, partner.name, other)
                yield Pair(name, [base, (partner, partner.trans(other, width, 0))])
            continue
        for flips, y in ((BOTTOM_FLIPS, 0), (TOP_FLIPS, ROW)):
            for side, x in (("left", -partner.box.width()), ("right", width)):
                for kit_flip in flips:
                    name = "%s %s | %s %s %s" % (ours.name, flip, partner.name, kit_flip, side)
                    yield Pair(name, [base, (partner, partner.trans(kit_flip, x, y))])

        # Kit rows sharing our outer VSS rails, flush with our left edge and
        # one site to the right so that the tie contacts fall differently
        for flips, y, side in ((TOP_FLIPS, -ROW, "below"), (BOTTOM_FLIPS, DOUBLE_ROW, "above")):
            for x, shift in ((0, ""), (SITE, " +1 site")):
                for kit_flip in flips:
                    name = "%s %s | %s %s %s%s" % (ours.name, flip, partner.name, kit_flip, side, shift)
                    yield Pair(name, [base, (partner, partner.trans(kit_flip, x, y))])


def place(top, groups):
    """One row of pairs per group, rows stacked upwards."""
    pairs = []
    y = 0
    for ours, partner, kit in groups:
        x = 0
        row_top = y
        count = 0
        for pair in pairs_of(ours, partner, kit):
            left = GRID * math.ceil((x - pair.box.left) / GRID)
            bottom = GRID * math.ceil((y - pair.box.bottom) / GRID)
            pair.shift(db.Trans(left, bottom))
            for placed, trans in pair.members:
                top.insert(db.CellInstArray(placed.cell.cell_index(), trans))
            pairs.append(pair)
            count += 1
            x = pair.box.right + GAP
            row_top = max(row_top, pair.box.top)
        print("abut_kit: %s | %s: %d pairs" % (ours.name, partner.name, count))
        y = row_top + GAP
    return pairs


# DRC run

def run_deck(deck, gds, run_dir):
    if not os.path.isfile(deck):
        raise Unusable("DRC deck %s does not exist" % deck)
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    command = [sys.executable, deck, "--path=" + gds, "--topcell=" + TOP, "--run_dir=" + run_dir] + DECK_OPTIONS
    log = os.path.join(run_dir, "run_drc.out")
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise Unusable("cannot start the DRC deck: %s" % error)
        try:
            status = process.wait(timeout=DECK_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise Unusable("DRC deck timed out after %d s (log %s)" % (DECK_TIMEOUT, log))
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()

    # run_drc.py exits 1 both on violations and on its own failures, and it
    # skips a result database it cannot merge with only a logged error, so
    # its log is read as well.
    verdicts = [line for line in lines if "KLayout DRC Check Passed" in line or "KLayout DRC Check Failed" in line]
    errors = [line for line in lines if "| ERROR" in line and "=====" not in line
              and "Check Failed" not in line and "Violated rules are" not in line]
    errors += [line for line in lines if line.startswith("Traceback")]
    if errors:
        raise Unusable("DRC deck reported '%s' (exit %d, log %s)" % (errors[0].strip(), status, log))
    if len(verdicts) != 1:
        raise Unusable("DRC deck gave no verdict (exit %d, log %s)" % (status, log))
    clean = "Passed" in verdicts[0]
    if status != (0 if clean else 1):
        raise Unusable("DRC deck exit %d does not match its verdict (log %s)" % (status, log))

    # With --mp above 1 every table runs in a KLayout process of its own and
    # run_drc.py logs no summary of the extra rules, so each KLayout run's
    # own start and end lines are matched instead.
    started = sorted(match.group(1) for match in map(TABLES_STARTED.search, lines) if match)
    finished = sorted(match.group(1) for match in map(TABLES_FINISHED.search, lines) if match)
    if not started or started != finished:
        raise Unusable("DRC deck started tables %s but finished %s (log %s)"
                       % (", ".join(started) or "none", ", ".join(finished) or "none", log))
    if sum(EXTRA_STARTED in line for line in lines) != 1 or sum(EXTRA_FINISHED in line for line in lines) != 1:
        raise Unusable("DRC deck did not run its extra rules exactly once (log %s)" % log)

    expected = "%s_%s_full.lyrdb" % (os.path.splitext(os.path.basename(gds))[0], TOP)
    found = sorted(name for name in os.listdir(run_dir) if name.endswith(".lyrdb"))
    if found != [expected]:
        raise Unusable("DRC run folder %s holds %s, not just %s" % (run_dir, found or "no result database", expected))
    return os.path.join(run_dir, expected), clean


# Result database

def load_results(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Unusable("result database %s is missing or empty" % path)
    results = rdb.ReportDatabase("")
    try:
        results.load(path)
    except RuntimeError as error:
        raise Unusable("cannot read result database %s: %s" % (path, str(error).splitlines()[0]))
    if results.top_cell_name != TOP:
        raise Unusable("result database %s is for cell '%s', not %s" % (path, results.top_cell_name, TOP))
    rules = 0
    pending = list(results.each_category())
    while pending:
        category = pending.pop()
        rules += 1
        pending.extend(category.each_sub_category())
    if not rules:
        raise Unusable("result database %s holds no rule, so the deck ran none" % path)
    return results, rules


def placements(results, cell_id, depth=0):
    """Transformations from a marker's cell into the top cell."""
    cell = results.cell_by_id(cell_id)
    if cell.name() == TOP:
        return [db.DCplxTrans()]
    if depth > 32:
        return []
    found = []
    for reference in cell.each_reference():
        for upper in placements(results, reference.parent_cell_id, depth + 1):
            found.append(upper * reference.trans)
    return found


def value_box(value):
    for test, shape in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                        ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, shape)().bbox()
    if value.is_text():
        return db.DBox(value.text().position(), value.text().position())
    return None


def markers(results, pairs):
    """Per rule: the marker count and every marker centre as (pair index, y, x)."""
    found = {}
    for item in results.each_item():
        rule = results.category_by_id(item.category_id()).name()
        entry = found.setdefault(rule, {"count": 0, "hits": []})
        entry["count"] += 1
        boxes = [box for box in map(value_box, item.each_value()) if box is not None]
        for trans in placements(results, item.cell_id()):
            for box in boxes:
                centre = (trans * box).center()
                point = db.Point(round(centre.x / DBU), round(centre.y / DBU))
                index = next((number for number, pair in enumerate(pairs) if pair.box.contains(point)), len(pairs))
                entry["hits"].append((index, point.y, point.x))
    return found


def report(rule, entry, pairs):
    hit = sorted(entry["hits"])
    inside = {index for index, _, _ in hit if index < len(pairs)}
    print("abut_kit: %s: %s in %s" % (rule, counted(entry["count"], "marker"), counted(len(inside), "pair")))
    if not hit:
        print("    no marker has a location")
        return
    index, y, x = hit[0]
    at = "(%s, %s)" % (um(x), um(y))
    if index == len(pairs):
        print("    outside every pair: %s at %s" % (rule, at))
        return
    pair = pairs[index]
    origin = pair.origin()
    print("    %s: %s at %s, (%s, %s) from our cell's lower-left corner, pair box %s"
          % (pair.name, rule, at, um(x - origin.x), um(y - origin.y), box_text(pair.box)))


# Main

def check(arguments):
    kit_names = arguments.kit_cells.split(",")
    if not all(kit_names) or len(set(kit_names)) != len(kit_names):
        raise Unusable("--kit-cells '%s' has an empty or repeated name" % arguments.kit_cells)
    global ROW, DOUBLE_ROW, SITE
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from invariants import Template, Unreadable
    try:
        template = Template(arguments.template)
        ROW = int(round(float(template.raw("row_height")) / DBU))
        DOUBLE_ROW = int(round(float(template.raw("cell_height")) / DBU))
        SITE = int(round(float(template.raw("site_width")) / DBU))
    except (Unreadable, ValueError) as error:
        raise Unusable("template: %s" % error)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise Unusable("PDK_ROOT is not set")

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)

    # Our cells and the kit's
    ours = []
    for path in arguments.gds:
        name = os.path.splitext(os.path.basename(path))[0]
        ours.append(Placed(layout, read_layout(path, "GDS"), name, DOUBLE_ROW, path))
    kit_path = os.path.join(pdk_root, *KIT_GDS)
    kit_layout = read_layout(kit_path, "kit GDS")
    kit = [Placed(layout, kit_layout, name, ROW, "kit GDS") for name in kit_names]

    # Pairs
    groups = [(cell, partner, True) for cell in ours for partner in kit]
    groups += [(cell, cell, False) for cell in ours]
    pairs = place(top, groups)
    os.makedirs(arguments.out, exist_ok=True)
    gds = os.path.join(arguments.out, "pairs.gds")
    layout.write(gds)
    print("abut_kit: wrote %d pairs to %s" % (len(pairs), gds))

    # DRC
    started = time.time()
    if arguments.rdb:
        path, clean = arguments.rdb, None
    else:
        path, clean = run_deck(os.path.join(pdk_root, *DECK), gds, os.path.join(arguments.out, "drc"))
    results, rules = load_results(path)
    found = markers(results, pairs)
    if clean is not None and clean == bool(found):
        raise Unusable("DRC deck verdict disagrees with %s, which has markers for %d rules" % (path, len(found)))
    if arguments.rdb:
        print("abut_kit: %s in %s" % (counted(rules, "rule"), path))
    else:
        print("abut_kit: deck checked %s in %.1f s with --mp=%d, result database %s"
              % (counted(rules, "rule"), time.time() - started, DECK_PARTS, path))

    if not found:
        print("abut_kit: pass, no violation in %d pairs" % len(pairs))
        return 0
    for rule in sorted(found):
        report(rule, found[rule], pairs)
    print("abut_kit: FAIL, %s violated" % counted(len(found), "rule"))
    return 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", action="append", required=True, help="our cell's GDS, named CELL.gds")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--kit-cells", required=True, help="comma-separated sg13g2_stdcell cell names")
    parser.add_argument("--template", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "template.tcl"),
                        help="the cell template (default: tundra/template.tcl)")
    parser.add_argument("--rdb", help="check this result database instead of running the deck")
    arguments = parser.parse_args()

    # Anything that stops the check is exit 2, never a pass or a plain failure.
    try:
        return check(arguments)
    except Unusable as error:
        print("abut_kit: %s" % error)
    except Exception:
        traceback.print_exc(file=sys.stdout)
        print("abut_kit: crashed")
    return 2


if __name__ == "__main__":
    sys.exit(main())
