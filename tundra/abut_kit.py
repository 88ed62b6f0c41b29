"""Place tundra cells beside kit standard cells in every flip and run the kit DRC deck on the pairs."""

import argparse
import math
import os
import shutil
import signal
import subprocess
import sys
import time

import klayout.db as db
import klayout.rdb as rdb

PR_BOUNDARY = (189, 4)
DBU = 0.001
ROW = 3780
DOUBLE_ROW = 2 * ROW
TOP = "abut_pairs"

# Pairs are spaced wider than the 5 um minimum because the latch-up rules
# look for ties up to 20 um away, and a neighbouring pair must not supply them.
GAP = 25000
GRID = 1000

KIT_GDS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
DECK = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
DECK_TIMEOUT = 1800

ORIENTATIONS = {
    "R0": db.Trans.R0,
    "MX": db.Trans.M0,
    "MY": db.Trans.M90,
    "R180": db.Trans.R180,
}
BOTTOM_FLIPS = ("R0", "MY")
TOP_FLIPS = ("MX", "R180")


class Unusable(Exception):
    pass


def um(value):
    return "%.3f" % (value * DBU)


def box_text(box):
    return "(%s, %s; %s, %s)" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


def point_text(point):
    return "(%.3f, %.3f)" % (point.x, point.y)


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


def copy_cell(target, source_layout, name, where):
    if not source_layout.has_cell(name):
        raise Unusable("%s holds no cell %s" % (where, name))
    if target.has_cell(name):
        raise Unusable("cell %s is named twice (%s)" % (name, where))
    cell = target.create_cell(name)
    cell.copy_tree(source_layout.cell(name))
    return cell


def boundary(layout, cell, height, where):
    layer = layout.find_layer(*PR_BOUNDARY)
    region = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    if region.is_empty():
        raise Unusable("%s: cell %s has no boundary on %d/%d" % (where, cell.name, *PR_BOUNDARY))
    box = region.bbox()
    if box.height() != height or box.width() <= 0:
        raise Unusable("%s: cell %s is %s um tall, not %s um" % (where, cell.name, um(box.height()), um(height)))
    return box


class Placed:
    """A cell with its boundary, ready to be dropped at a lower-left corner."""

    def __init__(self, cell, box):
        self.cell = cell
        self.box = box
        self.extent = cell.bbox()

    def trans(self, flip, x, y):
        oriented = db.Trans(ORIENTATIONS[flip], 0, 0)
        corner = (oriented * self.box).p1
        return db.Trans(x - corner.x, y - corner.y) * oriented


# Pairs

def pair_variants(ours, partner, kit):
    """Yield (name, [(placed, trans)]) for one of our cells against one partner."""
    width = ours.box.width()
    for flip in ORIENTATIONS:
        base = (ours, ours.trans(flip, 0, 0))
        if kit:
            for flips, y in ((BOTTOM_FLIPS, 0), (TOP_FLIPS, ROW)):
                for side, x in (("left", -partner.box.width()), ("right", width)):
                    for kit_flip in flips:
                        name = "%s %s | %s %s %s" % (ours.cell.name, flip, partner.cell.name, kit_flip, side)
                        yield name, [base, (partner, partner.trans(kit_flip, x, y))]
        else:
            for other in ORIENTATIONS:
                name = "%s %s | %s %s right" % (ours.cell.name, flip, partner.cell.name, other)
                yield name, [base, (partner, partner.trans(other, width, 0))]


def place_pairs(top, groups):
    """Lay each group out as one row of pairs; return [(name, box)] in placement order."""
    pairs = []
    y = 0
    for ours, partner, kit in groups:
        x = 0
        row_top = y
        for name, members in pair_variants(ours, partner, kit):
            extent = db.Box()
            for placed, trans in members:
                extent += trans * placed.extent
            left = GRID * math.ceil((x - extent.left) / GRID)
            bottom = GRID * math.ceil((y - extent.bottom) / GRID)
            shift = db.Trans(left, bottom)
            for placed, trans in members:
                top.insert(db.CellInstArray(placed.cell.cell_index(), shift * trans))
            box = shift * extent
            pairs.append((name, box))
            x = box.right + GAP
            row_top = max(row_top, box.top)
        y = row_top + GAP
    return pairs


# DRC run and its result database

def run_deck(deck, gds, run_dir, tables):
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    # Threads are pinned because run_drc.py otherwise takes one per CPU.
    command = [sys.executable, deck, "--path=" + gds, "--topcell=" + TOP, "--run_dir=" + run_dir,
               "--no_density", "--run_mode=deep", "--mp=1", "--density_thr=1"]
    command += ["--table=" + table for table in tables]
    log = os.path.join(run_dir, "run_drc.out")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=DECK_TIMEOUT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise Unusable("DRC deck timed out after %d s (log %s)" % (DECK_TIMEOUT, log))
    with open(log, errors="replace") as handle:
        output = handle.read()

    for broken in ("Traceback", "exception", "Skipping", "did not generate"):
        if broken in output:
            raise Unusable("DRC deck reported '%s' (exit %d, log %s)" % (broken, status, log))
    if "Check Passed" in output:
        verdict = "clean"
    elif "Check Failed" in output:
        verdict = "violations"
    else:
        raise Unusable("DRC deck gave no verdict (exit %d, log %s)" % (status, log))
    if status != {"clean": 0, "violations": 1}[verdict]:
        raise Unusable("DRC deck exit %d does not match its verdict (log %s)" % (status, log))
    if not tables and "Completed running Sg13g2_maximal checks" not in output:
        raise Unusable("DRC deck did not run its extra rules (log %s)" % log)

    stem = "%s_%s" % (os.path.splitext(os.path.basename(gds))[0], TOP)
    expected = stem + ("_" + "_".join(tables) if tables else "_full") + ".lyrdb"
    found = sorted(name for name in os.listdir(run_dir) if name.endswith(".lyrdb"))
    if found != [expected]:
        raise Unusable("DRC run folder %s holds %s, expected %s" % (run_dir, found or "no result database", expected))
    return os.path.join(run_dir, expected), verdict


def load_results(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Unusable("result database %s is missing or empty" % path)
    results = rdb.ReportDatabase("")
    try:
        results.load(path)
    except RuntimeError as error:
        raise Unusable("cannot read result database %s: %s" % (path, str(error).splitlines()[0]))
    if results.top_cell_name() != TOP:
        raise Unusable("result database %s is for cell '%s', not %s" % (path, results.top_cell_name(), TOP))
    rules = sum(1 for _ in all_categories(results))
    if not rules:
        raise Unusable("result database %s holds no rule, so the deck ran none" % path)
    return results, rules


def all_categories(results):
    pending = list(results.each_category())
    while pending:
        category = pending.pop(0)
        yield category
        pending.extend(category.each_sub_category())


def placements(results, cell_id, depth=0):
    """Transformations from an item's cell into the top cell."""
    cell = results.cell_by_id(cell_id)
    if cell.name() == TOP:
        return [db.DCplxTrans()]
    if depth > 32:
        return []
    found = []
    for reference in cell.each_reference():
        for upper in placements(results, reference.parent_cell_id(), depth + 1):
            found.append(upper * reference.trans())
    return found


def value_box(value):
    for test, shape in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                        ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, shape)().bbox()
    if value.is_text():
        text = value.text()
        return db.DBox(text.position(), text.position())
    return None


def violations(results, pairs):
    """Per rule: marker count, and (pair index, location) of every placed marker."""
    found = {}
    for item in results.each_item():
        rule = results.category_by_id(item.category_id()).path()
        count, hits = found.setdefault(rule, [0, []])
        found[rule][0] = count + 1
        boxes = [box for box in (value_box(value) for value in item.each_value()) if box is not None]
        for trans in placements(results, item.cell_id()):
            for box in boxes:
                centre = (trans * box).center()
                point = db.Point(round(centre.x / DBU), round(centre.y / DBU))
                index = next((number for number, (_, pair_box) in enumerate(pairs) if pair_box.contains(point)), None)
                hits.append((len(pairs) if index is None else index, centre.y, centre.x, centre))
    return found


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", action="append", required=True, help="our cell's GDS, named CELL.gds")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--kit-cells", required=True, help="comma-separated sg13g2_stdcell cell names")
    parser.add_argument("--table", action="append", default=[], help="run only this table of the deck")
    parser.add_argument("--rdb", help="check this result database instead of running the deck")
    arguments = parser.parse_args()

    try:
        return check(arguments)
    except Unusable as error:
        print("abut_kit: %s" % error)
        return 2


def check(arguments):
    kit_names = [name for name in arguments.kit_cells.split(",") if name]
    if not kit_names or len(set(kit_names)) != len(kit_names):
        raise Unusable("--kit-cells '%s' names no cell or one twice" % arguments.kit_cells)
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
        cell = copy_cell(layout, read_layout(path, "GDS"), name, path)
        ours.append(Placed(cell, boundary(layout, cell, DOUBLE_ROW, path)))
    kit_path = os.path.join(pdk_root, *KIT_GDS)
    kit_layout = read_layout(kit_path, "kit GDS")
    kit = []
    for name in kit_names:
        cell = copy_cell(layout, kit_layout, name, "kit GDS")
        kit.append(Placed(cell, boundary(layout, cell, ROW, "kit GDS")))

    # Pairs
    groups = [(cell, partner, True) for cell in ours for partner in kit]
    groups += [(cell, cell, False) for cell in ours]
    pairs = place_pairs(top, groups)
    os.makedirs(arguments.out, exist_ok=True)
    gds = os.path.join(arguments.out, "pairs.gds")
    layout.write(gds)
    for cell, partner, _ in groups:
        count = sum(1 for name, _ in pairs if name.startswith("%s " % cell.cell.name)
                    and name.split(" | ")[1].split(" ")[0] == partner.cell.name)
        print("abut_kit: %s | %s: %d pairs" % (cell.cell.name, partner.cell.name, count))
    print("abut_kit: wrote %d pairs to %s" % (len(pairs), gds))

    # DRC
    started = time.time()
    if arguments.rdb:
        path, verdict = arguments.rdb, None
    else:
        path, verdict = run_deck(os.path.join(pdk_root, *DECK), gds, os.path.join(arguments.out, "drc"),
                                 arguments.table)
    results, rules = load_results(path)
    found = violations(results, pairs)
    if verdict is not None and (verdict == "violations") != bool(found):
        raise Unusable("DRC deck says %s but %s holds %d rules with markers" % (verdict, path, len(found)))
    tables = ", ".join(arguments.table) if arguments.table else "every table"
    print("abut_kit: %d rules (%s) checked in %.1f s, result database %s"
          % (rules, tables, time.time() - started, path))

    if not found:
        print("abut_kit: pass, no violation in %d pairs" % len(pairs))
        return 0
    for rule in sorted(found):
        count, hits = found[rule]
        hit_pairs = {index for index, *_ in hits if index < len(pairs)}
        if not hits:
            print("abut_kit: %s: %d markers without a location" % (rule, count))
            continue
        index, _, _, centre = min(hits, key=lambda hit: hit[:3])
        where = "outside every pair" if index == len(pairs) else "%s %s" % (pairs[index][0], box_text(pairs[index][1]))
        print("abut_kit: %s: %d markers in %d pairs, first %s: %s at %s"
              % (rule, count, len(hit_pairs), where.split(" (")[0], rule, point_text(centre))
              + ("" if index == len(pairs) else ", pair box %s" % box_text(pairs[index][1])))
    print("abut_kit: FAIL, %d rules violated" % len(found))
    return 1


if __name__ == "__main__":
    sys.exit(main())
