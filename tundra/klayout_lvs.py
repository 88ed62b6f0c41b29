"""Run the kit's KLayout LVS deck on one cell and read its verdict."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

DECK = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "sg13g2.lvs")
REPORT_HEADER = b"#%lvsdb-klayout"
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LOG_ENTRY = re.compile(r"^\s*M\(([EWI])\s+B\('((?:[^'\\]|\\.)*)'\)")

STATUS = {
    db.NetlistCrossReference.Match: "match",
    db.NetlistCrossReference.MatchWithWarning: "match with warning",
    db.NetlistCrossReference.Mismatch: "mismatch",
    db.NetlistCrossReference.NoMatch: "no match",
    db.NetlistCrossReference.Skipped: "skipped",
    db.NetlistCrossReference.None_: "not compared",
}


class Failure(Exception):
    pass


# Inputs

def check_file(path, what):
    if not os.path.isfile(path):
        raise Failure("%s %s does not exist" % (what, path))
    if os.path.getsize(path) == 0:
        raise Failure("%s %s is empty" % (what, path))


def check_gds(path, cell):
    check_file(path, "GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("cannot read GDS %s: %s" % (path, error))
    if layout.cell(cell) is None:
        raise Failure("GDS %s has no cell %s" % (path, cell))


def check_netlist(path, cell):
    check_file(path, "netlist")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure("cannot read netlist %s: %s" % (path, error))
    if cell.lower() not in [name.lower() for name in SUBCKT.findall(text)]:
        raise Failure("netlist %s has no .subckt %s" % (path, cell))


# Deck run

def deck_path():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise Failure("PDK_ROOT is not set")
    path = os.path.join(pdk_root, *DECK)
    if not os.path.isfile(path):
        raise Failure("the LVS deck %s does not exist" % path)
    return path


def outputs(out, cell):
    return {
        "report": os.path.join(out, cell + ".lvsdb"),
        "log": os.path.join(out, cell + ".log"),
        "extracted": os.path.join(out, cell + "_extracted.cir"),
        "console": os.path.join(out, cell + ".klayout.txt"),
    }


def run_deck(gds, netlist, cell, out, timeout):
    deck = deck_path()
    klayout = shutil.which("klayout")
    if klayout is None:
        raise Failure("klayout is not on PATH")

    # Stale results must never be read as this run's verdict.
    files = outputs(out, cell)
    for path in files.values():
        if os.path.exists(path):
            os.remove(path)

    # The two VSS rails are not joined with implicit_nets. Both rails carry
    # substrate ties, and the deck connects ptap to the p-substrate, so the
    # extraction already gives one VSS net. A rail that loses its ties shows
    # up as a second VSS net and fails here.
    command = [
        klayout, "-b", "-r", deck,
        "-rd", "input=" + os.path.abspath(gds),
        "-rd", "topcell=" + cell,
        "-rd", "schematic=" + os.path.abspath(netlist),
        "-rd", "report=" + os.path.abspath(files["report"]),
        "-rd", "log=" + os.path.abspath(files["log"]),
        "-rd", "target_netlist=" + os.path.abspath(files["extracted"]),
        "-rd", "run_mode=flat",
    ]
    with open(files["console"], "w") as console:
        try:
            result = subprocess.run(command, cwd=out, stdout=console, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise Failure("the deck did not finish within %d s" % timeout)
    if result.returncode != 0:
        with open(files["console"], errors="replace") as console:
            errors = [line.strip() for line in console if line.startswith("ERROR")]
        raise Failure("the deck exited with status %d: %s"
                      % (result.returncode, "; ".join(errors[:3]) or "no error message, see " + files["console"]))
    return files


# Verdict

def log_verdict(path):
    """The deck's own verdict line, which covers compare and its port check."""
    if not os.path.isfile(path):
        raise Failure("the deck wrote no log %s" % path)
    with open(path, errors="replace") as handle:
        text = handle.read()
    if MISMATCH_LINE in text:
        raise Failure("the deck log says the netlists do not match")
    if text.count(MATCH_LINE) != 1:
        raise Failure("the deck log %s has no verdict line" % path)


def name_of(item):
    if item is None:
        return "(none)"
    if isinstance(item, db.Circuit):
        return item.name
    return item.expanded_name()


def pair_problems(xref, circuits):
    problems = []
    kinds = (
        ("net", xref.each_net_pair),
        ("device", xref.each_device_pair),
        ("pin", xref.each_pin_pair),
        ("subcircuit", xref.each_subcircuit_pair),
    )
    for kind, each in kinds:
        for pair in each(circuits):
            if pair.status() != db.NetlistCrossReference.Match:
                problems.append("%s %s/%s: %s" % (kind, name_of(pair.first()), name_of(pair.second()),
                                                  STATUS.get(pair.status(), "unknown status")))
    return problems


def xref_log_problems(lvs):
    """Error and warning entries of the cross-reference log.

    The Python API does not expose this log, and the deck's port check
    (flag_missing_ports) writes only there: two swapped pins leave every
    pair at match. We write the report back in short form and read the
    entries from its Z section.
    """
    with tempfile.TemporaryDirectory() as scratch:
        copy = os.path.join(scratch, "report.lvsdb")
        lvs.write(copy, True)
        with open(copy) as handle:
            lines = handle.read().split("\n")
    if "Z(" not in lines:
        raise Failure("the report has no cross-reference section")
    problems = []
    for line in lines[lines.index("Z("):]:
        if not line.lstrip().startswith("M("):
            continue
        entry = LOG_ENTRY.match(line)
        if entry is None:
            raise Failure("unreadable log entry in the report: %s" % line.strip())
        severity, message = entry.groups()
        if severity != "I":
            problems.append(re.sub(r"\\(.)", r"\1", message))
    return problems


def report_verdict(path, cell):
    """Raises Failure unless the report is a clean match of cell."""
    check_file(path, "report")
    with open(path, "rb") as handle:
        if handle.readline().strip() != REPORT_HEADER:
            raise Failure("report %s is not a KLayout LVS database" % path)
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except RuntimeError as error:
        raise Failure("cannot read report %s: %s" % (path, error))
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise Failure("report %s has no cross-reference" % path)

    problems = []
    for entry in lvs.each_log_entry():
        if entry.severity() in (db.LogEntryData.Error, db.LogEntryData.Warning):
            problems.append("extraction: %s" % entry.message())

    compared = False
    for circuits in xref.each_circuit_pair():
        layout, schematic = circuits.first(), circuits.second()
        if layout is not None and schematic is not None \
                and layout.name.lower() == cell.lower() and schematic.name.lower() == cell.lower():
            compared = True
        if circuits.status() != db.NetlistCrossReference.Match:
            problems.append("circuit %s/%s: %s" % (name_of(layout), name_of(schematic),
                                                   STATUS.get(circuits.status(), "unknown status")))
        problems += pair_problems(xref, circuits)
    if not compared:
        raise Failure("report %s does not compare cell %s" % (path, cell))

    problems += xref_log_problems(lvs)
    if problems:
        raise Failure("mismatch: " + "; ".join(problems))


def write_verdict(out, cell, line):
    with open(os.path.join(out, cell + ".verdict"), "w") as handle:
        handle.write(line + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds")
    parser.add_argument("--netlist")
    parser.add_argument("--out")
    parser.add_argument("--report", help="only read the verdict of this existing report")
    parser.add_argument("--timeout", type=int, default=600, help="seconds for the deck run")
    args = parser.parse_args()
    if args.report is None and None in (args.gds, args.netlist, args.out):
        parser.error("--gds, --netlist and --out are needed unless --report is given")

    out = None
    try:
        if args.report is not None:
            report_verdict(args.report, args.cell)
        else:
            out = args.out
            os.makedirs(out, exist_ok=True)
            verdict = os.path.join(out, args.cell + ".verdict")
            if os.path.exists(verdict):
                os.remove(verdict)
            check_gds(args.gds, args.cell)
            check_netlist(args.netlist, args.cell)
            files = run_deck(args.gds, args.netlist, args.cell, out, args.timeout)
            report_verdict(files["report"], args.cell)
            log_verdict(files["log"])
    except Failure as failure:
        if out is not None:
            write_verdict(out, args.cell, "%s FAIL %s" % (args.cell, failure))
        print("klayout_lvs: %s FAIL: %s" % (args.cell, failure))
        return 1

    if out is not None:
        write_verdict(out, args.cell, "%s match" % args.cell)
    print("klayout_lvs: %s match" % args.cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
