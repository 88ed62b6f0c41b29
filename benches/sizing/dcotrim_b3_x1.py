#!/usr/bin/env python3
"""Sizing runs of the dcotrim_b3_x1 stage: a schematic-level 5-stage ring at both corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

CORNERS = {"typ_1p20V_25C": ("tt", 1.2, 25, 24), "slow_1p08V_125C": ("ss", 1.08, 125, 40)}

# Stacks of the trim stage as drawn: enable at Y, then A, then the trim bit at
# the rail. Each size is (NMOS width, PMOS width, length) in um.
VARIANTS = {
    "drawn": {
        "about": "the cell as drawn: main fingers 0.56/0.94, 0.42/0.44, 0.40/0.82; "
                 "T0 0.30/0.44 with a 0.55 um A device, T1 0.30/0.44, T2 0.56/0.82",
        "mains": [(0.56, 0.94, 0.13), (0.42, 0.44, 0.13), (0.40, 0.82, 0.13)],
        "legs": [{"E": (0.30, 0.44, 0.13), "A": (0.30, 0.44, 0.55), "T": (0.30, 0.44, 0.13)},
                 (0.30, 0.44, 0.13), (0.56, 0.82, 0.13)],
    },
    "short_lsb": {
        "about": "as drawn, but T0's A device 0.13 um long",
        "mains": [(0.56, 0.94, 0.13), (0.42, 0.44, 0.13), (0.40, 0.82, 0.13)],
        "legs": [(0.30, 0.44, 0.13), (0.30, 0.44, 0.13), (0.56, 0.82, 0.13)],
    },
    "long_lsb": {
        "about": "as drawn, but T0's A device 0.70 um long",
        "mains": [(0.56, 0.94, 0.13), (0.42, 0.44, 0.13), (0.40, 0.82, 0.13)],
        "legs": [{"E": (0.30, 0.44, 0.13), "A": (0.30, 0.44, 0.70), "T": (0.30, 0.44, 0.13)},
                 (0.30, 0.44, 0.13), (0.56, 0.82, 0.13)],
    },
}


def mos(name, kind, drain, gate, source, size):
    width = size[0] if kind == "n" else size[1]
    body = "VSS" if kind == "n" else "VDD"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return "X%s %s %s %s %s %s w=%gu l=%gu ng=1 m=1" % (name, drain, gate, source, body, model, width, size[2])


def stage(variant):
    lines = [".subckt stage A EN T0 T1 T2 Y VDD VSS",
             mos("NIE", "n", "ENB", "EN", "VSS", (0.30, 0.44, 0.13)),
             mos("PIE", "p", "ENB", "EN", "VDD", (0.30, 0.44, 0.13))]
    for k in range(3):
        lines += [mos("NI%d" % k, "n", "T%dB" % k, "T%d" % k, "VSS", (0.30, 0.30, 0.13)),
                  mos("PI%d" % k, "p", "T%dB" % k, "T%d" % k, "VDD", (0.30, 0.30, 0.13))]
    for f, size in enumerate(variant["mains"]):
        lines += [mos("NEM%d" % f, "n", "Y", "EN", "nm%d" % f, size), mos("NAM%d" % f, "n", "nm%d" % f, "A", "VSS", size),
                  mos("PEM%d" % f, "p", "Y", "ENB", "pm%d" % f, size), mos("PAM%d" % f, "p", "pm%d" % f, "A", "VDD", size)]
    for k, leg in enumerate(variant["legs"]):
        e, a, t = (leg["E"], leg["A"], leg["T"]) if isinstance(leg, dict) else (leg, leg, leg)
        lines += [mos("NE%d" % k, "n", "Y", "EN", "xn%d" % k, e), mos("NA%d" % k, "n", "xn%d" % k, "A", "en%d" % k, a),
                  mos("NT%d" % k, "n", "en%d" % k, "T%d" % k, "VSS", t),
                  mos("PE%d" % k, "p", "Y", "ENB", "xp%d" % k, e), mos("PA%d" % k, "p", "xp%d" % k, "A", "ep%d" % k, a),
                  mos("PT%d" % k, "p", "ep%d" % k, "T%dB" % k, "VDD", t)]
    lines.append(".ends")
    return "\n".join(lines)


def deck(variant, corner):
    process, vdd, temp, stop = CORNERS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = ["dcotrim_b3_x1 sizing ring at %s" % corner,
             ".lib %s/cornerMOSlv.lib mos_%s" % (models, process), ".include %s" % cells,
             ".temp %g" % temp, ".param vdd=%g t0=0 t1=0 t2=0" % vdd, ".option seed=1", stage(variant),
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "ven EN 0 pwl(0 0 0.2n 0 0.25n {vdd})"]
    lines += ["vt%d T%d 0 {t%d*vdd}" % (k, k, k) for k in range(3)]
    # every node carries one nand2_1 A input, as in the ring bench
    for i in range(5):
        lines += ["x%d n%d EN T0 T1 T2 n%d VDD VSS stage" % (i, i, (i + 1) % 5),
                  "xr%d r%d n%d EN VDD VSS sg13g2_nand2_1" % (i, i, i)]
    lines += [".ic v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)=0", ".control", "set num_threads=1"]
    for code in range(8):
        lines += ["alterparam t%d=%d" % (k, (code >> k) & 1) for k in range(3)]
        lines += ["reset", "tran 2p %dn 0 5p uic" % stop,
                  "meas tran first when v(n0)={vdd/2} rise=4", "meas tran last when v(n0)={vdd/2} rise=14",
                  "let f = 10/(last-first)", "echo code%d = $&f" % code]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequencies(text):
    found = dict((int(code), float(value)) for code, value in re.findall(r"^code(\d) = (\S+)\s*$", text, re.M))
    if sorted(found) != list(range(8)):
        raise RuntimeError("ngspice printed frequencies for codes %s, not 0 to 7" % sorted(found))
    return [found[k] for k in range(8)]


def run(variant, corner, folder):
    # the kit's .spiceinit loads the OSDI models from PDK_ROOT and PDK
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    path = os.path.join(folder, "%s.sp" % corner)
    with open(path, "w") as handle:
        handle.write(deck(variant, corner))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, env=environment)
    if result.returncode != 0:
        raise RuntimeError("ngspice failed at %s: %s" % (corner, result.stderr[-400:]))
    return frequencies(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    options = parser.parse_args()
    for name in options.variants:
        variant = VARIANTS[name]
        print("%s: %s" % (name, variant["about"]))
        with tempfile.TemporaryDirectory() as folder:
            for corner in CORNERS:
                f = run(variant, corner, folder)
                steps = [100.0 * (f[k + 1] / f[k] - 1) for k in range(7)]
                print("  %-16s f (GHz) %s" % (corner, " ".join("%.3f" % (x / 1e9) for x in f)))
                print("  %-16s steps (%%) %s, smallest %.2f, range %.3f" % (
                    "", " ".join("%.1f" % s for s in steps), min(steps), f[7] / f[0]))
        sys.stdout.flush()


if __name__ == "__main__":
    main()
