#!/usr/bin/env python3
"""Known-answer cases of the rule script"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "rules_tests"
SCRIPT = ROOT / "scripts" / "rules.py"
MISSES = Path(__file__).with_name("misses.txt")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# Margin tolerance of the figures, um
TOLERANCE = 0.003


def box(x1, y1, x2, y2):
    """Return a box from corners in um."""
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def write(name, shapes):
    """Write one case as a GDS with a top cell of the case's name."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, item in shapes:
        top.shapes(layout.layer(*layer)).insert(item)
    path = OUT / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    """Return the shapes of a 1 um substrate tie at (x, y)."""
    return [(ACTIV, box(x, y, x + 1, y + 1)), (PSD, box(x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, box(x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x, y, width=1.0):
    """Return an N+ area, width by 1 um, at (x, y)."""
    return [(ACTIV, box(x, y, x + width, y + 1))]


def lines(layer, first_width, gap, second_width, run, offset=0.0):
    """Return two parallel lines, the second beside the first at the gap, overlapping over the run."""
    return [(layer, box(0, 0, first_width, run)),
            (layer, box(first_width + gap, offset, first_width + gap + second_width, offset + run))]


def cases():
    """Yield each case: name, shapes, and the figures it must give."""
    # Tie distance
    yield "lub_inside", tie(0, 0) + nplus(19.9, 0), {"lub_violations": 0, "lub_margin_um": 0.1}
    yield "lub_outside", tie(0, 0) + nplus(20.1, 0), {"lub_violations": 1, "lub_margin_um": -0.1}
    yield "lub_diagonal", tie(0, 0) + nplus(15.0, 13.0, 0.5), \
        {"lub_violations": 0, "lub_margin_um": 20.0 - (14.5 ** 2 + 13.0 ** 2) ** 0.5}
    yield "lub_in_well", tie(0, 0) + nplus(30, 0) + [(NWELL, box(29, -1, 32, 2))], \
        {"lub_violations": 0, "lub_margin_um": 20.0}
    yield "lub_no_tie", nplus(0, 0), {"lub_violations": 1}
    yield "lub_worst_first", tie(0, 0) + nplus(19.7, 0) + nplus(-19.9, 0), \
        {"lub_violations": 0, "lub_margin_um": 0.1}
    yield "lub_worst_last", tie(0, 0) + nplus(19.9, 0) + nplus(-19.7, 0), \
        {"lub_violations": 0, "lub_margin_um": 0.1}

    # Wide lines on every metal, just inside and just outside each limit
    for name, width, space in (("Metal1", 0.30, 0.22), ("Metal2", 0.39, 0.24), ("Metal3", 0.39, 0.24),
                               ("Metal4", 0.39, 0.24), ("Metal5", 0.39, 0.24)):
        layer = METALS[name]
        key = name.lower()
        yield f"{key}_wide_inside", lines(layer, width + 0.01, space + 0.01, 0.2, 5), \
            {"wide_space_violations": 0, "wide_space_margin_um": 0.01}
        yield f"{key}_wide_outside", lines(layer, width + 0.01, space - 0.01, 0.2, 5), \
            {"wide_space_violations": 1, "wide_space_margin_um": -0.01}
        yield f"{key}_narrow", lines(layer, width, space - 0.01, 0.2, 5), \
            {"wide_space_violations": 0, "wide_space_margin_um": 2.0}
        yield f"{key}_short_run", lines(layer, width + 0.01, space - 0.01, 0.2, 0.9), \
            {"wide_space_violations": 0, "wide_space_margin_um": 2.0}

    # Lines above 10 um wide over a run above 10 um
    yield "metal2_ten_inside", lines(METALS["Metal2"], 10.5, 0.61, 0.5, 11), \
        {"wide_space_violations": 0, "wide_space_margin_um": 0.01}
    yield "metal2_ten_outside", lines(METALS["Metal2"], 10.5, 0.59, 0.5, 11), \
        {"wide_space_violations": 1, "wide_space_margin_um": -0.01}
    yield "metal2_ten_short_run", lines(METALS["Metal2"], 10.5, 0.59, 0.5, 9.5), \
        {"wide_space_violations": 0, "wide_space_margin_um": 0.35}

    # TopMetal2
    yield "topmetal2_inside", lines(METALS["TopMetal2"], 5.5, 5.01, 2.0, 51), \
        {"wide_space_violations": 0, "wide_space_margin_um": 0.01}
    yield "topmetal2_outside", lines(METALS["TopMetal2"], 5.5, 4.99, 2.0, 51), \
        {"wide_space_violations": 1, "wide_space_margin_um": -0.01}
    yield "topmetal2_narrow", lines(METALS["TopMetal2"], 5.0, 4.99, 2.0, 51), \
        {"wide_space_violations": 0, "wide_space_margin_um": 2.0}

    # Unequal margins in both orders
    metal1 = METALS["Metal1"]
    pair = [(metal1, box(0, 0, 0.2, 5)), (metal1, box(0.45, 0, 0.85, 5)), (metal1, box(1.15, 0, 1.35, 5))]
    yield "metal1_worst_left", pair, {"wide_space_violations": 0, "wide_space_margin_um": 0.03}
    mirrored = [(metal1, box(0, 0, 0.2, 5)), (metal1, box(0.5, 0, 0.9, 5)), (metal1, box(1.15, 0, 1.35, 5))]
    yield "metal1_worst_right", mirrored, {"wide_space_violations": 0, "wide_space_margin_um": 0.03}


def figures(text):
    """Return the figures that the rule script printed."""
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


def run(paths):
    """Run the rule script; return its exit status and output."""
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    listed = set()
    if MISSES.exists():
        listed = {line.split()[0] for line in MISSES.read_text().splitlines() if line.strip() and not line.startswith("#")}
    misses = []

    # Known answers
    for name, shapes, expected in cases():
        path = write(name, shapes)
        status, text = run([path])
        got = figures(text)
        wrong = [key for key, value in expected.items()
                 if key not in got or abs(got[key] - value) > (0 if key.endswith("violations") else TOLERANCE)]
        if status != 0 or wrong:
            misses.append(name)
            print(f"check: {name} MISS: expected {expected}, got {got}, status {status}")
        else:
            print(f"check: {name} ok")

    # Two files with unequal margins, in both orders
    for order in (("metal1_worst_left", "metal1_wide_inside"), ("metal1_wide_inside", "metal1_worst_left")):
        name = "files_" + "_then_".join(order)
        status, text = run([OUT / f"{case}.gds" for case in order])
        got = figures(text)
        if status != 0 or abs(got.get("wide_space_margin_um", 99) - 0.01) > TOLERANCE:
            misses.append(name)
            print(f"check: {name} MISS: expected a least margin of 0.01 um, got {got}, status {status}")
        else:
            print(f"check: {name} ok")

    # A layout whose cell the netlist does not hold
    netlist = OUT / "netlist.spice"
    netlist.write_text(".subckt lub_inside a b\n.ends\n")
    for name, case, refuse in (("netlist_holds_cell", "lub_inside", False), ("netlist_lacks_cell", "lub_outside", True)):
        status = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), str(OUT / f"{case}.gds")],
                                capture_output=True, text=True).returncode
        if (status != 0) != refuse:
            misses.append(name)
            print(f"check: {name} MISS: status {status}")
        else:
            print(f"check: {name} ok")

    # Files the script must refuse
    garbled = OUT / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    for name, path in (("missing", OUT / "missing.gds"), ("garbled", garbled)):
        status, text = run([path])
        if status == 0:
            misses.append(name)
            print(f"check: {name} MISS: the script passed a file it cannot read")
        else:
            print(f"check: {name} ok, refused")

    unlisted = [name for name in misses if name not in listed]
    stale = sorted(listed - set(misses))
    print(f"check: {len(misses)} misses, {len(unlisted)} not listed in {MISSES.name}")
    for name in stale:
        print(f"check: {name} is listed as a miss but passed")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
