"""Write GDS cells from shapes files of 'LAYER/DATATYPE x1 y1 x2 y2' lines in um, one per triple of arguments."""

import re
import sys

import klayout.db as db

NUMBER = r"-?\d+(?:\.\d+)?"
LINE = re.compile(r"(\d+)/(\d+)" + (r"\s+(%s)" % NUMBER) * 4)


def write_gds(shapes, out, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    with open(shapes) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            match = LINE.fullmatch(line)
            if not match:
                sys.stderr.write("make_gds: %s line %d: unparsed '%s'\n" % (shapes, number, line))
                return 2
            layer, datatype = int(match.group(1)), int(match.group(2))
            x1, y1, x2, y2 = (float(value) for value in match.groups()[2:])
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(out)
    return 0


def main():
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 3:
        sys.stderr.write("usage: make_gds.py SHAPES OUT.gds CELL [SHAPES OUT.gds CELL ...]\n")
        return 2
    for index in range(0, len(arguments), 3):
        status = write_gds(*arguments[index:index + 3])
        if status:
            return status
    return 0


if __name__ == "__main__":
    sys.exit(main())
